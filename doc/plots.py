# Datasheet curves

import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import sys
import time

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/lervane.toml"
RUNS_DIR = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
GAIN = 16.0
PARALLEL = 2

# The trim run is the long one, so it goes first and the short ones share the other slot.
RUNS = [
    ("trim", "tt"),
    *[("closed_loop", corner) for corner in CORNERS],
    ("loop_gain", "tt"),
    ("loop_gain", "ff_cold"),
    ("linearity", "ss_cold"),
    ("noise", "tt"),
    ("noise", "ss_hot"),
    ("powerdown", "tt"),
    ("psrr", "tt"),
    ("psrr", "ss_hot"),
    ("cmrr_ac", "tt"),
    ("cmrr_ac", "ss_hot"),
    *[("step", corner) for corner in CORNERS],
]

# Columns that each bench's wrdata line writes
COLUMNS = {"closed_loop": 2, "loop_gain": 4, "linearity": 6, "noise": 2, "trim": 10, "powerdown": 4, "psrr": 2, "cmrr_ac": 2, "step": 4}

# Peak-to-peak over rms of Gaussian noise, the bound that 99.9 % of the time stays inside
PEAK_TO_PEAK = 6.6

# OUT settles within 0.1 % of its value 18 us to 22 us after PD falls, as the powerdown bench measures it
SETTLE_BAND = 1e-3
SETTLED_WINDOW = (18e-6, 22e-6)


class PlotError(Exception):
    pass


def run_folder(bench, corner):
    return RUNS_DIR / f"{bench}-{corner}"


def data_path(bench, corner):
    return run_folder(bench, corner) / "spec" / bench / corner / f"{bench}.dat"


def simulate(bench, corner):
    folder = run_folder(bench, corner)
    data_path(bench, corner).unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"plots: {bench} at {corner} started", flush=True)
    start = time.monotonic()
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", os.path.relpath(folder, ROOT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise PlotError(f"{bench} at {corner} exited with {result.returncode} after {seconds:.0f} s (log {os.path.relpath(log, ROOT)}):\n{tail}")
    print(f"plots: {bench} at {corner} done in {seconds:.0f} s", flush=True)
    return seconds


def read_data(bench, corner):
    path = data_path(bench, corner)
    name = os.path.relpath(path, ROOT)
    if not path.is_file():
        raise PlotError(f"{bench} at {corner} wrote no {name}")
    if path.stat().st_size == 0:
        raise PlotError(f"{name} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{name} cannot be read: {error}") from None
    if data.shape[0] < 2:
        raise PlotError(f"{name} holds {data.shape[0]} rows")
    if data.shape[1] != COLUMNS[bench]:
        raise PlotError(f"{name} has {data.shape[1]} columns, not {COLUMNS[bench]}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{name} holds values that are not finite")
    return data


def falling_crossing(x, y, level, log_x=True, last=False):
    """First x (or the last, where asked) at which y falls through level, interpolated on a log axis where asked."""
    below = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    if below.size == 0:
        return None
    i = below[-1] if last else below[0]
    u = np.log10(x[i:i + 2]) if log_x else x[i:i + 2]
    point = u[0] + (level - y[i]) * (u[1] - u[0]) / (y[i + 1] - y[i])
    return 10 ** point if log_x else point


def value_at(x, y, at):
    return float(np.interp(np.log10(at), np.log10(x), y))


def falling_edge(time, signal):
    """Time at which signal last falls through half its highest value, interpolated."""
    half = signal.max() / 2
    if half <= 0:
        return None
    return falling_crossing(time, signal, half, log_x=False, last=True)


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PlotError(f"fewer than two samples from {start * 1e6:g} us to {stop * 1e6:g} us")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def wake_time(time, out, pd):
    """PD's last falling edge, OUT's settled value after it, and the time from that edge to the last
    sample of OUT outside SETTLE_BAND of the settled value."""
    edge = falling_edge(time, pd)
    if edge is None:
        raise PlotError("PD never falls")
    settled = window_mean(time, out, edge + SETTLED_WINDOW[0], edge + SETTLED_WINDOW[1])
    outside = (np.abs(out - settled) > SETTLE_BAND * abs(settled)) & (time > edge)
    if not outside.any():
        raise PlotError("OUT never leaves its settled value after PD falls")
    last = time[np.nonzero(outside)[0][-1]]
    if last >= edge + SETTLED_WINDOW[0]:
        raise PlotError(f"OUT is still outside {SETTLE_BAND:.1%} of its settled value {(last - edge) * 1e6:.1f} us after PD falls")
    return edge, settled, last - edge


def band_rms(frequency, density, low, high):
    """rms of a noise density over low to high, by trapezoids on its own points; both ends must be points."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or not np.isclose(frequency[inside][0], low) or not np.isclose(frequency[inside][-1], high):
        raise PlotError(f"the spectrum has no points at both {low:g} Hz and {high:g} Hz")
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def step_edges(time, drive):
    """Times at which the drive rises and then falls through zero, interpolated."""
    rising = np.nonzero((drive[:-1] < 0) & (drive[1:] >= 0))[0]
    falling = np.nonzero((drive[:-1] >= 0) & (drive[1:] < 0))[0]
    if rising.size == 0 or falling.size == 0 or falling[0] < rising[0]:
        raise PlotError("the step's drive does not rise and then fall through zero")

    def cross(i):
        return float(time[i] + (0 - drive[i]) * (time[i + 1] - time[i]) / (drive[i + 1] - drive[i]))

    return cross(rising[0]), cross(falling[0])


def save(figure, name, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    print(f"plots: wrote doc/{name} ({size // 1024} kB)", flush=True)
    if size > 100_000:
        raise PlotError(f"doc/{name} is {size} bytes, over 100 kB")


def closed_loop_plot():
    figure, axes = plt.subplots(figsize=(6.4, 4))
    figures = {}
    for corner in CORNERS:
        data = read_data("closed_loop", corner)
        frequency, gain = data[:, 0], data[:, 1]
        low = value_at(frequency, gain, 100.0)
        corner_hz = falling_crossing(frequency, gain, low / np.sqrt(2))
        if corner_hz is None:
            raise PlotError(f"closed_loop at {corner}: the gain never falls 3 dB")
        figures[corner] = (low, corner_hz)
        axes.semilogx(frequency, 20 * np.log10(gain), label=f"{corner}, -3 dB at {corner_hz / 1e3:.0f} kHz")
        print(f"plots: closed_loop at {corner}: gain at 100 Hz {low:.4f} V/V, -3 dB at {corner_hz / 1e3:.1f} kHz")

    axes.axhline(20 * np.log10(GAIN) - 3, color="0.6", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain Vout/Vd (dB)")
    axes.set_ylim(-20, 30)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title("Closed-loop gain, 10 pF || 100 kOhm load", fontsize=10)
    save(figure, "closed_loop_gain.png", "Bench closed_loop at tt, ss_hot, ss_cold and ff_cold, on the extracted macro")
    return figures


def loop_gain_plot():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4), sharex=True)
    figures = {}
    for corner in ["tt", "ff_cold"]:
        data = read_data("loop_gain", corner)
        frequency, loop_db, loop_phase = data[:, 0], data[:, 1], data[:, 3]
        unity_hz = falling_crossing(frequency, loop_db, 0.0)
        if unity_hz is None:
            raise PlotError(f"loop_gain at {corner}: the loop gain never crosses 0 dB")
        margin = 180 + value_at(frequency, loop_phase, unity_hz)
        figures[corner] = (loop_db[0], unity_hz, margin)
        label = f"{corner}, {unity_hz / 1e3:.0f} kHz, {margin:.1f} deg margin"
        line, = magnitude.semilogx(frequency, loop_db, label=label)
        phase.semilogx(frequency, loop_phase, color=line.get_color())
        phase.plot([unity_hz], [margin - 180], "o", color=line.get_color(), markersize=4)
        print(f"plots: loop_gain at {corner}: {loop_db[0]:.1f} dB at 1 Hz, crossover {unity_hz / 1e3:.1f} kHz, phase margin {margin:.1f} deg")

    magnitude.axhline(0, color="0.6", linestyle=":", linewidth=1)
    phase.axhline(-180, color="0.6", linestyle=":", linewidth=1)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=8, loc="lower left")
    magnitude.set_title("Loop gain, broken at OUT", fontsize=10)
    save(figure, "loop_gain.png", "Bench loop_gain at tt and ff_cold, on the extracted macro")
    return figures


def linearity_plot():
    data = read_data("linearity", "ss_cold")
    output, slope = data[:, 3], data[:, 5]
    inside = (output >= 0.3) & (output <= 2.7)
    if np.count_nonzero(inside) < 10:
        raise PlotError("linearity at ss_cold: the sweep barely reaches 0.3 to 2.7 V")
    lowest, highest = slope[inside].min(), slope[inside].max()
    print(f"plots: linearity at ss_cold: incremental gain {lowest:.4f} to {highest:.4f} V/V from 0.3 to 2.7 V")

    figure, axes = plt.subplots(figsize=(6.4, 4))
    axes.axvspan(0.3, 2.7, color="0.93")
    axes.axhspan(GAIN * 0.99, GAIN * 1.01, color="tab:green", alpha=0.12, label="16 V/V +-1 %")
    axes.plot(output, slope, label=f"ss_cold, {lowest:.3f} to {highest:.3f} V/V inside")
    axes.set_xlim(0, 3.0)
    axes.set_ylim(GAIN * 0.975, GAIN * 1.025)
    axes.set_xlabel("Output (V)")
    axes.set_ylabel("Incremental gain dVout/dVd (V/V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    axes.set_title("Incremental gain over the output range, 3.0 V, -40 C", fontsize=10)
    save(figure, "linearity.png", "Bench linearity at ss_cold, on the extracted macro")
    return lowest, highest


def trim_plot():
    data = read_data("trim", "tt")
    time_us, out, mid, done = data[:, 0] * 1e6, data[:, 1], data[:, 2], data[:, 3]
    bits = data[:, 4:10]

    # Take the logic's high level from DONE, which must rise once the search ends
    threshold = done.max() / 2
    rises = np.nonzero(done > threshold)[0]
    if threshold < 0.1 or rises.size == 0:
        raise PlotError("trim at tt: DONE never rises")
    done_us = time_us[rises[0]]
    code = (bits > threshold) @ (2 ** np.arange(5, -1, -1))
    print(f"plots: trim at tt: DONE at {done_us:.2f} us, final code {code[-1]}, OUT - VMID at the end {(out[-1] - mid[-1]) * 1e3:.2f} mV")

    # Leave out the supply ramp, which would hide the steps of the search
    shown = time_us >= 9
    figure, (voltage, steps) = plt.subplots(2, 1, figsize=(6.4, 4), sharex=True, height_ratios=(3, 2))
    voltage.plot(time_us[shown], (out - mid)[shown] * 1e3, linewidth=0.8)
    voltage.set_ylabel("OUT - VMID (mV)")
    steps.step(time_us[shown], code[shown], where="post", color="tab:purple")
    steps.set_ylabel("Code")
    steps.set_ylim(-2, 66)
    steps.set_yticks([0, 16, 32, 48, 63])
    steps.set_xlabel("Time (us)")
    for axes in (voltage, steps):
        axes.axvline(done_us, color="0.6", linestyle=":", linewidth=1)
        axes.grid(True, linewidth=0.3)
    steps.annotate(f"DONE, code {code[-1]}", (done_us, code[-1]), xytext=(-70, 12), textcoords="offset points", fontsize=8)
    voltage.set_title("Offset trim search, balanced bridge", fontsize=10)
    save(figure, "trim_search.png", "Bench trim at tt, on the extracted macro")
    return done_us, int(code[-1])


def noise_plot():
    figure, axes = plt.subplots(figsize=(6.4, 4))
    figures = {}
    for corner in ["tt", "ss_hot"]:
        data = read_data("noise", corner)
        frequency, density = data[:, 0], data[:, 1]
        at_10k = 10 ** value_at(frequency, np.log10(density), 1e4)
        rms_uv = band_rms(frequency, density * 1e-3, 0.1, 10.0)
        figures[corner] = (at_10k, rms_uv)
        label = f"{corner}, {at_10k:.1f} nV/rtHz at 10 kHz, {rms_uv:.2f} uV rms ({PEAK_TO_PEAK * rms_uv:.0f} uV p-p) 0.1 to 10 Hz"
        axes.loglog(frequency, density, label=label)
        axes.plot([1e4], [at_10k], "o", markersize=4, color=axes.lines[-1].get_color())
        print(f"plots: noise at {corner}: {at_10k:.2f} nV/rtHz at 10 kHz, {density[0]:.0f} nV/rtHz at {frequency[0]:g} Hz, "
              f"{rms_uv:.3f} uV rms from 0.1 to 10 Hz")

    axes.axvspan(0.1, 10.0, color="0.93")
    axes.set_ylim(20, 20000)
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Input-referred noise against Vd, 0.1 to 10 Hz shaded", fontsize=10)
    save(figure, "noise.png", "Bench noise at tt and ss_hot, on the extracted macro, output noise over the closed-loop gain at each frequency")
    return figures


def step_plot():
    figure, (rise, fall) = plt.subplots(1, 2, figsize=(6.4, 3.6), sharey=True)
    figures = {}
    for corner in CORNERS:
        data = read_data("step", corner)
        time, out, drive = data[:, 0], data[:, 1], data[:, 3]
        edge_rise, edge_fall = step_edges(time, drive)
        start = window_mean(time, out, edge_rise - 0.5e-6, edge_rise)
        high = window_mean(time, out, edge_fall - 2e-6, edge_fall)
        figures[corner] = high - start
        for axes, edge in ((rise, edge_rise), (fall, edge_fall)):
            shown = (time >= edge - 0.5e-6) & (time <= edge + 4e-6)
            axes.plot((time[shown] - edge) * 1e6, out[shown] - start, linewidth=0.9, label=corner)
        print(f"plots: step at {corner}: OUT steps by {(high - start) * 1e3:.1f} mV")

    rise.set_title("Rising, Vd -30 to +30 mV", fontsize=9)
    fall.set_title("Falling, Vd +30 to -30 mV", fontsize=9)
    rise.set_ylabel("OUT from its starting level (V)")
    for axes in (rise, fall):
        axes.set_xlabel("Time from the input edge (us)")
        axes.grid(True, linewidth=0.3)
    fall.legend(fontsize=8, loc="center right")
    figure.suptitle("Large step of 0.96 V at OUT, 10 pF || 100 kOhm", fontsize=10)
    save(figure, "step.png", "Bench step at tt, ss_hot, ss_cold and ff_cold, on the extracted macro")
    return figures


def rejection_plot():
    figure, axes = plt.subplots(figsize=(6.4, 4))
    figures = {}
    for bench, name, style in (("psrr", "supply (VDD)", "-"), ("cmrr_ac", "common mode", "--")):
        for corner in ["tt", "ss_hot"]:
            data = read_data(bench, corner)
            frequency, rejection = data[:, 0], data[:, 1]
            at_10 = value_at(frequency, rejection, 10.0)
            at_100k = value_at(frequency, rejection, 1e5)
            figures[(bench, corner)] = (at_10, at_100k)
            axes.semilogx(frequency, rejection, style, label=f"{name}, {corner}, {at_100k:.1f} dB at 100 kHz")
            print(f"plots: {bench} at {corner}: {at_10:.1f} dB at 10 Hz, {at_100k:.1f} dB at 100 kHz")

    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Rejection, input-referred (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title("Supply and common-mode rejection, no mismatch", fontsize=10)
    save(figure, "rejection.png", "Benches psrr and cmrr_ac at tt and ss_hot, on the extracted macro, no mismatch")
    return figures


def wake_up_plot():
    data = read_data("powerdown", "tt")
    time, out, pd = data[:, 0], data[:, 1], data[:, 3]
    edge, settled, wake = wake_time(time, out, pd)
    print(f"plots: powerdown at tt: PD falls at {edge * 1e6:.3f} us, OUT settles at {settled:.4f} V, wake-up {wake * 1e6:.3f} us")

    # Show the wake, from 5 us before PD falls to 10 us after
    shown = (time >= edge - 5e-6) & (time <= edge + 10e-6)
    time_us = time * 1e6
    figure, (voltage, control) = plt.subplots(2, 1, figsize=(6.4, 4), sharex=True, height_ratios=(3, 1))
    voltage.plot(time_us[shown], out[shown], linewidth=0.9, label="OUT")
    voltage.axhline(settled, color="0.6", linestyle=":", linewidth=1)
    voltage.set_ylabel("OUT (V)")
    control.plot(time_us[shown], pd[shown], color="tab:purple", linewidth=0.9)
    control.set_ylabel("PD (V)")
    control.set_xlabel("Time (us)")
    for axes in (voltage, control):
        axes.axvline(edge * 1e6, color="0.6", linestyle=":", linewidth=1)
        axes.axvline((edge + wake) * 1e6, color="0.6", linestyle=":", linewidth=1)
        axes.grid(True, linewidth=0.3)
    level = 0.5 * settled
    voltage.annotate("", xy=((edge + wake) * 1e6, level), xytext=(edge * 1e6, level),
                     arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.9})
    voltage.text((edge + wake) * 1e6 + 0.2, level, f"{wake * 1e6:.2f} us from PD falling", color="tab:red", fontsize=8, va="center")
    voltage.set_title(f"Wake-up from power-down, Vd = -40 mV, {wake * 1e6:.2f} us to within 0.1 %", fontsize=10)
    save(figure, "wake_up.png", "Bench powerdown at tt, on the extracted macro, IREF's source off while PD is high")
    return wake


def main():
    start = time.monotonic()
    if shutil.which("signoff") is None:
        print("plots: signoff is not on PATH", file=sys.stderr)
        return 1

    # Run the benches, two at a time
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {pool.submit(simulate, bench, corner): (bench, corner) for bench, corner in RUNS}
        for job in concurrent.futures.as_completed(jobs):
            try:
                job.result()
            except PlotError as error:
                print(f"plots: {error}", file=sys.stderr, flush=True)
                failures.append(jobs[job])
    if failures:
        print(f"plots: {len(failures)} of {len(RUNS)} runs failed, no curves drawn", file=sys.stderr)
        return 1

    # Draw the curves
    try:
        closed_loop_plot()
        loop_gain_plot()
        linearity_plot()
        trim_plot()
        noise_plot()
        wake_up_plot()
        rejection_plot()
        step_plot()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: {len(RUNS)} runs and 8 curves in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

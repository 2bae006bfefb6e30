// Trim search against an ideal loop

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam time PERIOD = 1000ns;
    localparam time LATCH_DELAY = 20ns;
    localparam time TRIM_LIMIT = 70us;
    localparam time CHOPPED_LIMIT = 140us;
    localparam time SETTLE_MIN = 6us;
    localparam int STEP_UV = 500;
    localparam int SEARCH_CYCLES = 56;
    localparam int CHOP_HALF_CYCLES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       chop = 1'b0;
    logic       decision;
    logic [5:0] code;
    logic       half, trim, strobe, done, chopclk;

    // Input-referred offset in uV. The chopped part is the amplifier's own,
    // which changes sign in phase 2, and the rest is shared by both phases.
    int  offset_uv;
    int  chopped_uv;
    int  searches = 1;
    int  failures = 0;
    int  cases = 0;
    int  pd_cases = 0;
    int  chop_cases = 0;
    int  strobes;
    int  bad_strobes;
    int  strobe_ends;
    int  phase_checks = 0;
    int  bad_phases;
    int  chop_rises = 0;
    time code_changed;
    time trim_rose;
    time trim_fell;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .pd      (pd),
        .chop    (chop),
        .decision(decision),
        .code    (code),
        .half    (half),
        .trim    (trim),
        .strobe  (strobe),
        .done    (done),
        .chopclk (chopclk)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the latch, which compares OUT with VMID on the rising strobe and
    // holds its answer until the next one
    logic above;
    always @(posedge strobe) begin
        above = offset_uv + (chopclk === 1'b1 ? -chopped_uv : chopped_uv) +
                STEP_UV * (int'(code) - 32) > 0;
        #LATCH_DELAY decision = above;
    end

    // Watch the settling before each strobe and the bit order of each search.
    // Closing the test switch and changing the chopper phase count as steps
    // of the loop too.
    always @(code or posedge trim or chopclk) code_changed = $time;

    int         bit_index;
    logic [6:0] low_mask;
    always @(posedge strobe) begin
        bit_index = 5 - strobes % 6;
        low_mask = (7'd1 << (bit_index + 1)) - 7'd1;
        if ($time - code_changed < SETTLE_MIN || trim !== 1'b1 || strobes >= 6 * searches ||
            ({1'b0, code} & low_mask) != (7'd1 << bit_index)) begin
            bad_strobes++;
        end
        strobes++;
    end

    // Check the chopper phase at every falling clock edge of a trim: phase 1
    // until the sixth strobe has ended, and phase 2 after it in a chopped trim
    always @(posedge trim) begin
        trim_rose = $time;
        strobe_ends = 0;
    end
    always @(negedge trim) trim_fell = $time;
    always @(negedge strobe) strobe_ends++;
    always @(posedge chopclk) chop_rises++;

    always @(negedge clk) begin
        if (trim === 1'b1) begin
            phase_checks++;
            if (chopclk !== (searches == 2 && strobe_ends >= 6)) bad_phases++;
        end
    end

    function automatic int expected_code(int offset);
        int code_value;
        // The search ends on the highest code with OUT at or below VMID
        code_value = 63;
        while (code_value > 0 && offset + STEP_UV * (code_value - 32) > 0) begin
            code_value--;
        end
        return code_value;
    endfunction

    // Code and half-step leg applied in either mode, from the two phase codes
    function automatic logic [6:0] expected_output(logic chopped_mode, int first, int second);
        if (!chopped_mode) return {6'(first), 1'b1};
        return {6'((first + second + 1) / 2), 1'((first + second) % 2 == 0)};
    endfunction

    // Split the offsets seen in phase 1 and phase 2 into their shared and
    // chopped parts. Both must be even.
    task automatic aim(input int first_uv, input int second_uv);
        offset_uv = (first_uv + second_uv) / 2;
        chopped_uv = (first_uv - second_uv) / 2;
    endtask

    task automatic check(input string what, input logic good);
        if (!good) begin
            failures++;
            $display("FAIL offset %0d%+0d uV: %s (code %0d half %b trim %b strobe %b done %b pd %b chop %b chopclk %b)",
                     offset_uv, chopped_uv, what, code, half, trim, strobe, done, pd, chop, chopclk);
        end
    endtask

    // Reset between edges with start and power-down low and chop as given
    task automatic reset_search(input time phase, input logic chop_level);
        #(phase) rst_n = 1'b0;
        start = 1'b0;
        pd = 1'b0;
        chop = chop_level;
        #(3 * PERIOD) rst_n = 1'b1;
    endtask

    // Pulse start after a delay and wait for done, at most twice the limit
    task automatic search(input time delay, input int count, output time started);
        decision = 1'bx;
        strobes = 0;
        bad_strobes = 0;
        bad_phases = 0;
        searches = count;
        #(delay) start = 1'b1;
        started = $time;
        #(PERIOD) start = 1'b0;
        while (done !== 1'b1 && $time - started < 2 * CHOPPED_LIMIT) @(done or clk);
    endtask

    // Check a finished trim with the codes expected in each phase
    task automatic check_result(input time started, input int first, input int second);
        logic [6:0] expected;
        expected = expected_output(chop, first, second);
        check("done raised", done === 1'b1);
        check("trim within the time limit", $time - started < (searches == 2 ? CHOPPED_LIMIT : TRIM_LIMIT));
        check("trim held for whole searches", trim_fell - trim_rose == searches * SEARCH_CYCLES * PERIOD);
        check("final code", code === expected[6:1]);
        check("half with done", half === expected[0]);
        check("trim released", trim === 1'b0);
        check("six strobes a search", strobes == 6 * searches);
        check("settling and bit order at each strobe", bad_strobes == 0);
        check("chopper phase through the trim", bad_phases == 0);
    endtask

    // Watch the outputs at every falling edge for a number of cycles. The
    // chopping clock stays in phase 1, or with elapsed given it divides the
    // clock by 16 from a rising edge that many cycles back, where it started.
    task automatic watch(input string what, input int cycles, input logic [5:0] held_code,
                         input logic held_half, input logic held_done, input int elapsed = -1);
        logic good;
        int   first_strobes;
        good = 1'b1;
        first_strobes = strobes;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            good &= code === held_code && done === held_done && half === held_half &&
                    trim === 1'b0 && strobe === 1'b0 &&
                    chopclk === (elapsed >= 0 && ((elapsed + cycle) / CHOP_HALF_CYCLES) % 2 == 1);
        end
        check(what, good && strobes == first_strobes);
    endtask

    // Set chop between edges and wait for the edge that passes it through
    // the synchroniser, where the chopping clock starts or stops
    task automatic set_chop(input logic level, input time lag);
        @(negedge clk);
        #(lag) chop = level;
        repeat (2) @(posedge clk);
    endtask

    task automatic run_case(input int offset, input int chopped, input time phase);
        time started;
        int  held_code;
        int  first_rises;
        cases++;
        reset_search(phase, 1'b0);
        aim(offset, offset - 2 * chopped);
        first_rises = chop_rises;
        search(2 * PERIOD + phase / 2, 1, started);
        check_result(started, expected_code(offset), expected_code(offset));

        // A later start must leave the result alone
        held_code = code;
        #(3 * PERIOD) start = 1'b1;
        #(20 * PERIOD) start = 1'b0;
        check("code held after done", code === 6'(held_code) && done === 1'b1 && trim === 1'b0);
        check("no strobe after done", strobes == 6 && strobe === 1'b0);
        check("chopper in phase 1 in normal mode", chop_rises == first_rises && chopclk === 1'b0);
    endtask

    // Power down after done, with a start while asleep and one after waking.
    // In chopped mode chop is dropped and raised again while asleep, which
    // must apply the first code and then the mean again.
    task automatic pd_after_done(input int first_uv, input int second_uv, input logic chop_level,
                                 input time phase, input time lag);
        time        started;
        int         first, second;
        logic [6:0] held;
        cases++;
        pd_cases++;
        first = expected_code(first_uv);
        second = chop_level ? expected_code(second_uv) : first;
        reset_search(phase, chop_level);
        aim(first_uv, second_uv);
        search(2 * PERIOD + phase / 2, chop_level ? 2 : 1, started);
        check_result(started, first, second);
        held = expected_output(chop_level, first, second);
        if (chop_level) watch("chopping clock after done", 2 * CHOP_HALF_CYCLES + 3, held[6:1], held[0], 1'b1, 0);

        #(lag) pd = 1'b1;
        if (chop_level) repeat (3) @(posedge clk);
        watch("code and done held in power-down", 5, held[6:1], held[0], 1'b1);
        start = 1'b1;
        watch("start ignored in power-down after done", 4, held[6:1], held[0], 1'b1);
        start = 1'b0;
        watch("code and done held in power-down", 10, held[6:1], held[0], 1'b1);
        if (chop_level) begin
            set_chop(1'b0, phase / 3);
            @(posedge clk);
            watch("first code applied in power-down", 5, 6'(first), 1'b1, 1'b1);
            set_chop(1'b1, phase / 4);
            @(posedge clk);
            watch("mean applied in power-down", 20, held[6:1], held[0], 1'b1);
        end

        // In chopped mode the clock starts on the edge that passes the wake
        // through the synchroniser
        #(phase) pd = 1'b0;
        if (chop_level) repeat (2) @(posedge clk);
        watch("code and done held after waking", 5, held[6:1], held[0], 1'b1, chop_level ? 0 : -1);
        start = 1'b1;
        watch("start after waking leaves the code alone", 20, held[6:1], held[0], 1'b1, chop_level ? 5 : -1);
        start = 1'b0;
        watch("code and done held after the start", 5, held[6:1], held[0], 1'b1, chop_level ? 25 : -1);
    endtask

    // Power down during a search, after some strobes or just after trim closes.
    // With hold set, the first start stays high through the search and after
    // power-down falls, which must not start a second search.
    task automatic pd_in_search(input int offset, input int chopped, input logic chop_level,
                                input time phase, input int after_strobes, input time delay,
                                input logic hold);
        time started;
        int  strobes_at_end;
        cases++;
        pd_cases++;
        reset_search(phase, chop_level);
        aim(offset + chopped, offset - chopped);
        decision = 1'bx;
        strobes = 0;
        bad_strobes = 0;
        bad_phases = 0;
        searches = chop_level ? 2 : 1;
        #(2 * PERIOD + phase / 2) start = 1'b1;
        started = $time;
        if (!hold) #(PERIOD) start = 1'b0;

        // Wait for the point of power-down, within the time limit
        while (trim !== 1'b1 && $time - started < CHOPPED_LIMIT) @(trim or clk);
        while (strobes < after_strobes && $time - started < CHOPPED_LIMIT) @(strobe or clk);
        check("search reached the point of power-down", trim === 1'b1 && strobes == after_strobes);
        #(delay) pd = 1'b1;

        // Two synchroniser stages and one step of the sequence
        #(3 * PERIOD + 10ns);
        check("search ended by power-down", code === 6'd32 && half === 1'b0 && trim === 1'b0 &&
                                            strobe === 1'b0 && done === 1'b0 && chopclk === 1'b0);
        check("settling and bit order before power-down", bad_strobes == 0);
        check("chopper phase before power-down", bad_phases == 0);
        strobes_at_end = strobes;

        watch("idle in power-down", 5, 6'd32, 1'b0, 1'b0);
        if (!hold) start = 1'b1;
        watch("start ignored in power-down", 3, 6'd32, 1'b0, 1'b0);
        if (!hold) start = 1'b0;
        watch("idle in power-down", 5, 6'd32, 1'b0, 1'b0);
        #(phase) pd = 1'b0;
        if (chop_level) repeat (2) @(posedge clk);
        watch("no search after waking without a start", 70, 6'd32, 1'b0, 1'b0, chop_level ? 0 : -1);
        check("no strobe after power-down", strobes == strobes_at_end);

        // A new rising start runs a whole trim
        start = 1'b0;
        search(3 * PERIOD + phase / 3, chop_level ? 2 : 1, started);
        check_result(started, expected_code(offset + chopped),
                     expected_code(chop_level ? offset - chopped : offset + chopped));
    endtask

    // Start rising in power-down from idle. The start falls at drop before
    // power-down ends, or stays high through its fall when drop is zero.
    task automatic start_in_pd(input int offset, input int chopped, input logic chop_level,
                               input time phase, input time rise, input time drop, input time wake);
        time started;
        cases++;
        pd_cases++;
        reset_search(phase, chop_level);
        aim(offset + chopped, offset - chopped);
        strobes = 0;
        bad_strobes = 0;

        #(2 * PERIOD + phase / 2) pd = 1'b1;
        #(rise) start = 1'b1;
        if (drop > 0) #(drop) start = 1'b0;
        check("chopper in phase 1 in power-down", chopclk === 1'b0);
        #(wake) pd = 1'b0;
        if (chop_level) repeat (2) @(posedge clk);
        watch("start in power-down ignored after waking", 70, 6'd32, 1'b0, 1'b0, chop_level ? 0 : -1);
        start = 1'b0;
        watch("idle after start falls", 5, 6'd32, 1'b0, 1'b0, chop_level ? 70 : -1);

        // A start once awake runs a whole trim
        search(2 * PERIOD + phase / 4, chop_level ? 2 : 1, started);
        check_result(started, expected_code(offset + chopped),
                     expected_code(chop_level ? offset - chopped : offset + chopped));
    endtask

    // Chopped trim from reset, then normal mode and back. The mean code and
    // half-step leg are given to the check, not derived from the two codes.
    task automatic chopped_case(input int first_uv, input int second_uv, input int mean,
                                input logic mean_half, input time phase);
        time started;
        int  first;
        cases++;
        chop_cases++;
        first = expected_code(first_uv);
        reset_search(phase, 1'b1);
        aim(first_uv, second_uv);
        search(2 * PERIOD + phase / 2, 2, started);
        check_result(started, first, expected_code(second_uv));
        check("mean code", code === 6'(mean) && half === mean_half);
        watch("chopping clock after done", 3 * 2 * CHOP_HALF_CYCLES, 6'(mean), mean_half, 1'b1, 0);

        // Normal mode applies the first code
        set_chop(1'b0, phase / 2);
        @(posedge clk);
        watch("first code in normal mode", 2 * CHOP_HALF_CYCLES + 5, 6'(first), 1'b1, 1'b1);

        // Back in chopped mode the clock starts again in phase 1, and the
        // code follows one edge later
        set_chop(1'b1, phase / 3);
        @(posedge clk);
        watch("mean code and chopping clock again", 2 * 2 * CHOP_HALF_CYCLES, 6'(mean), mean_half, 1'b1, 1);

        // A later start must leave both codes alone
        start = 1'b1;
        watch("start after done ignored", 2 * 2 * CHOP_HALF_CYCLES, 6'(mean), mean_half, 1'b1,
              1 + 2 * 2 * CHOP_HALF_CYCLES);
        start = 1'b0;
        check("no strobe after done", strobes == 12);
    endtask

    // Phase offsets half a step inside a code
    function automatic int mid_step(int target);
        return (32 - target) * STEP_UV - STEP_UV / 2;
    endfunction

    // Toggle chop during a trim, and toggle it back later unless back is
    // zero. The number of searches follows chop at the start.
    task automatic chop_in_search(input int first_uv, input int second_uv, input logic chop_level,
                                  input time phase, input time toggle, input time back);
        time        started;
        int         first, second;
        logic [6:0] mean;
        cases++;
        chop_cases++;
        first = expected_code(first_uv);
        second = chop_level ? expected_code(second_uv) : first;
        reset_search(phase, chop_level);
        aim(first_uv, second_uv);
        fork
            search(2 * PERIOD + phase / 2, chop_level ? 2 : 1, started);
            begin
                #(toggle) chop = ~chop;
                if (back > 0) #(back) chop = ~chop;
            end
        join
        check_result(started, first, second);
        mean = expected_output(1'b1, first, second);

        // The mode at done decides the code and the clock
        if (chop) begin
            watch("chopping clock after done", 2 * 2 * CHOP_HALF_CYCLES, mean[6:1], mean[0], 1'b1, 0);
            set_chop(1'b0, phase / 2);
            @(posedge clk);
            watch("first code in normal mode", 10, 6'(first), 1'b1, 1'b1);
        end else begin
            watch("first code in normal mode", 2 * 2 * CHOP_HALF_CYCLES, 6'(first), 1'b1, 1'b1);
            set_chop(1'b1, phase / 2);
            @(posedge clk);
            watch("mean code and chopping clock", 2 * 2 * CHOP_HALF_CYCLES, mean[6:1], mean[0], 1'b1, 1);
        end
    endtask

    // Toggle chop while idle, which runs the clock and leaves code 32, then
    // start with the clock high or with chop low
    task automatic chop_in_idle(input int first_uv, input int second_uv, input logic chop_at_start,
                                input time phase);
        time started;
        int  first, second;
        cases++;
        chop_cases++;
        first = expected_code(first_uv);
        second = chop_at_start ? expected_code(second_uv) : first;
        reset_search(phase, 1'b0);
        aim(first_uv, second_uv);
        watch("idle in normal mode", 5, 6'd32, 1'b0, 1'b0);
        set_chop(1'b1, phase / 2);
        watch("chopping clock while idle", 3 * 2 * CHOP_HALF_CYCLES, 6'd32, 1'b0, 1'b0, 0);
        set_chop(1'b0, phase / 3);
        @(posedge clk);
        watch("chopper in phase 1 while idle", 2 * CHOP_HALF_CYCLES + 3, 6'd32, 1'b0, 1'b0);

        // Start with the clock in phase 2 when chopped, so that it must fall
        if (chop_at_start) begin
            set_chop(1'b1, phase / 4);
            watch("chopping clock before start", CHOP_HALF_CYCLES + 1, 6'd32, 1'b0, 1'b0, 0);
        end
        search(phase / 5, chop_at_start ? 2 : 1, started);
        check_result(started, first, second);
    endtask

    task automatic report_group(input string name, input int first_case, input int first_failure);
        $display("group %s: %0d cases, %0d failures", name, cases - first_case, failures - first_failure);
    endtask

    initial begin
        int first_case, first_failure;

        // Offsets half a step inside each final code
        first_case = cases;
        first_failure = failures;
        for (int target = 0; target < 64; target++) begin
            run_case((32 - target) * STEP_UV - STEP_UV / 2, (3 - target % 7) * 750, 137ns + target * 11ns);
        end
        report_group("mid-step", first_case, first_failure);

        // Offsets that put OUT exactly on VMID, which keeps the bit
        first_case = cases;
        first_failure = failures;
        for (int target = 0; target < 64; target++) begin
            run_case((32 - target) * STEP_UV, (target % 5 - 2) * 1000, 613ns + target * 7ns);
        end
        report_group("boundary", first_case, first_failure);

        // Offsets beyond the range of the ladder
        first_case = cases;
        first_failure = failures;
        run_case(-40000, 2000, 250ns);
        run_case(-16500, -1500, 420ns);
        run_case(16500, 1500, 580ns);
        run_case(40000, -2000, 910ns);
        report_group("out-of-range", first_case, first_failure);

        // Power-down after done, from at once to a few cycles later
        first_case = cases;
        first_failure = failures;
        for (int index = 0; index < 8; index++) begin
            int offset;
            offset = (28 - 8 * index) * STEP_UV - STEP_UV / 2;
            pd_after_done(offset, offset, 1'b0, 170ns + index * 97ns, index * 700ns + 30ns);
        end
        report_group("power-down after done", first_case, first_failure);

        // Power-down in settling and after each strobe but the last. The
        // longest delays end the search on the edge that clears the next
        // strobe, the last of them on the edge that would have raised done.
        first_case = cases;
        first_failure = failures;
        for (int index = 0; index < 18; index++) begin
            time delay;
            case (index / 6)
                0: delay = 300ns;
                1: delay = 4500ns;
                default: delay = index % 6 == 0 ? 13500ns : 6500ns;
            endcase
            pd_in_search((31 - 3 * index) * STEP_UV - STEP_UV / 2, 0, 1'b0, 110ns + index * 73ns,
                         index % 6, delay, 1'b0);
        end
        pd_in_search(9 * STEP_UV, 0, 1'b0, 340ns, 0, 2300ns, 1'b1);
        pd_in_search(-21 * STEP_UV - STEP_UV / 2, 0, 1'b0, 770ns, 3, 900ns, 1'b1);
        pd_in_search(-31 * STEP_UV, 0, 1'b0, 520ns, 5, 5300ns, 1'b1);
        report_group("power-down in search", first_case, first_failure);

        // Start rising in power-down, then falling before it ends or held
        // across its fall, down to one and a half cycles before the fall
        first_case = cases;
        first_failure = failures;
        start_in_pd(7 * STEP_UV - STEP_UV / 2, 0, 1'b0, 180ns, 3300ns, 2000ns, 4000ns);
        start_in_pd(-17 * STEP_UV, 0, 1'b0, 640ns, 5700ns, 1000ns, 1500ns);
        start_in_pd(24 * STEP_UV + STEP_UV / 2, 0, 1'b0, 290ns, 4100ns, 0ns, 6000ns);
        start_in_pd(-3 * STEP_UV, 0, 1'b0, 860ns, 8200ns, 0ns, 1500ns);
        start_in_pd(31 * STEP_UV, 0, 1'b0, 450ns, 600ns, 0ns, 2700ns);
        report_group("start in power-down", first_case, first_failure);

        // Chopped trims with an odd and an even sum of the two codes
        first_case = cases;
        first_failure = failures;
        chopped_case(mid_step(27), mid_step(40), 34, 1'b0, 230ns);
        chopped_case(mid_step(40), mid_step(27), 34, 1'b0, 470ns);
        chopped_case(mid_step(30), mid_step(36), 33, 1'b1, 310ns);
        chopped_case(mid_step(36), mid_step(30), 33, 1'b1, 690ns);
        chopped_case(mid_step(32), mid_step(32), 32, 1'b1, 140ns);
        chopped_case(mid_step(31), mid_step(32), 32, 1'b0, 820ns);
        chopped_case(mid_step(12), mid_step(51), 32, 1'b0, 560ns);
        chopped_case(mid_step(20), mid_step(22), 21, 1'b1, 380ns);
        chopped_case(11 * STEP_UV, 3 * STEP_UV, 25, 1'b1, 650ns);
        chopped_case(-4 * STEP_UV, 9 * STEP_UV, 30, 1'b0, 910ns);
        report_group("chopped trim", first_case, first_failure);

        // Codes 0 and 63 in each phase, sums of 0, 1, 63, 125 and 126, and
        // phase offsets beyond the range of the ladder
        first_case = cases;
        first_failure = failures;
        chopped_case(mid_step(0), mid_step(0), 0, 1'b1, 270ns);
        chopped_case(mid_step(0), mid_step(1), 1, 1'b0, 430ns);
        chopped_case(mid_step(1), mid_step(0), 1, 1'b0, 610ns);
        chopped_case(mid_step(0), mid_step(63), 32, 1'b0, 190ns);
        chopped_case(mid_step(63), mid_step(0), 32, 1'b0, 740ns);
        chopped_case(mid_step(63), mid_step(62), 63, 1'b0, 350ns);
        chopped_case(mid_step(62), mid_step(63), 63, 1'b0, 880ns);
        chopped_case(mid_step(63), mid_step(63), 63, 1'b1, 520ns);
        chopped_case(40000, -40000, 32, 1'b0, 260ns);
        chopped_case(-40000, 40000, 32, 1'b0, 720ns);
        chopped_case(16500, 16500, 0, 1'b1, 480ns);
        chopped_case(-16500, -40000, 63, 1'b1, 160ns);
        report_group("chopped trim at the ends", first_case, first_failure);

        // Chop toggled during a normal and a chopped trim, in settling, in
        // either search and around the start of the second search
        first_case = cases;
        first_failure = failures;
        chop_in_search(mid_step(29), mid_step(21), 1'b0, 150ns, 7300ns, 0ns);
        chop_in_search(mid_step(37), mid_step(30), 1'b0, 330ns, 30us, 0ns);
        chop_in_search(14 * STEP_UV, -6 * STEP_UV, 1'b0, 570ns, 12us, 25us);
        chop_in_search(-9 * STEP_UV, 4 * STEP_UV, 1'b0, 790ns, 55us, 0ns);
        chop_in_search(mid_step(26), mid_step(40), 1'b1, 210ns, 6500ns, 0ns);
        chop_in_search(mid_step(44), mid_step(29), 1'b1, 440ns, 40us, 0ns);
        chop_in_search(10 * STEP_UV, -10 * STEP_UV, 1'b1, 660ns, 61us, 0ns);
        chop_in_search(mid_step(34), mid_step(23), 1'b1, 880ns, 90us, 0ns);
        chop_in_search(mid_step(15), mid_step(30), 1'b1, 360ns, 20us, 70us);
        chop_in_search(-15 * STEP_UV, -1 * STEP_UV, 1'b1, 520ns, 58us, 2us);
        report_group("chop in search", first_case, first_failure);

        // Chop toggled while idle, then a normal or a chopped trim
        first_case = cases;
        first_failure = failures;
        chop_in_idle(mid_step(24), mid_step(36), 1'b0, 240ns);
        chop_in_idle(-7 * STEP_UV, 5 * STEP_UV, 1'b1, 610ns);
        chop_in_idle(mid_step(19), mid_step(26), 1'b1, 870ns);
        report_group("chop while idle", first_case, first_failure);

        // Power-down after a chopped trim, with chop changed while asleep
        first_case = cases;
        first_failure = failures;
        for (int index = 0; index < 4; index++) begin
            pd_after_done((20 - 13 * index) * STEP_UV - STEP_UV / 2, (-9 + 7 * index) * STEP_UV - STEP_UV / 2,
                          1'b1, 230ns + index * 149ns, index * 5300ns + 70ns);
        end
        report_group("power-down after a chopped trim", first_case, first_failure);

        // Power-down in each search of a chopped trim, from settling to the
        // edge that would have raised done
        first_case = cases;
        first_failure = failures;
        pd_in_search(11 * STEP_UV, 4 * STEP_UV, 1'b1, 130ns, 0, 300ns, 1'b0);
        pd_in_search(-6 * STEP_UV, 3 * STEP_UV, 1'b1, 380ns, 3, 4500ns, 1'b0);
        pd_in_search(8 * STEP_UV, -5 * STEP_UV, 1'b1, 620ns, 5, 6500ns, 1'b0);
        pd_in_search(-14 * STEP_UV, -3 * STEP_UV, 1'b1, 270ns, 6, 300ns, 1'b0);
        pd_in_search(2 * STEP_UV, 7 * STEP_UV, 1'b1, 840ns, 6, 4500ns, 1'b0);
        pd_in_search(19 * STEP_UV, -2 * STEP_UV, 1'b1, 460ns, 9, 2300ns, 1'b1);
        pd_in_search(-25 * STEP_UV, 6 * STEP_UV, 1'b1, 710ns, 11, 6500ns, 1'b0);
        report_group("power-down in a chopped trim", first_case, first_failure);

        // Start in power-down with chop high
        first_case = cases;
        first_failure = failures;
        start_in_pd(5 * STEP_UV, -4 * STEP_UV, 1'b1, 330ns, 3300ns, 2000ns, 4000ns);
        start_in_pd(-11 * STEP_UV, 2 * STEP_UV, 1'b1, 570ns, 4100ns, 0ns, 6000ns);
        report_group("start in power-down with chop", first_case, first_failure);

        $display("cases = %0d", cases);
        $display("pd_cases = %0d", pd_cases);
        $display("chop_cases = %0d", chop_cases);
        $display("phase_checks = %0d", phase_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

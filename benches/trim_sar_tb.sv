// Trim search against an ideal loop

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam time PERIOD = 1000ns;
    localparam time LATCH_DELAY = 20ns;
    localparam time TRIM_LIMIT = 70us;
    localparam time SETTLE_MIN = 6us;
    localparam int STEP_UV = 500;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       decision;
    logic [5:0] code;
    logic       half, trim, strobe, done;

    // Input-referred offset in uV
    int  offset_uv;
    int  failures = 0;
    int  cases = 0;
    int  pd_cases = 0;
    int  strobes;
    int  bad_strobes;
    time code_changed;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .pd      (pd),
        .decision(decision),
        .code    (code),
        .half    (half),
        .trim    (trim),
        .strobe  (strobe),
        .done    (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the latch, which compares OUT with VMID on the rising strobe and
    // holds its answer until the next one
    logic above;
    always @(posedge strobe) begin
        above = offset_uv + STEP_UV * (int'(code) - 32) > 0;
        #LATCH_DELAY decision = above;
    end

    // Watch the settling before each strobe and the bit order of the search.
    // Closing the test switch counts as a step of the loop too.
    always @(code or posedge trim) code_changed = $time;

    int         bit_index;
    logic [6:0] low_mask;
    always @(posedge strobe) begin
        bit_index = 5 - strobes;
        low_mask = (7'd1 << (bit_index + 1)) - 7'd1;
        if ($time - code_changed < SETTLE_MIN || trim !== 1'b1 || bit_index < 0 ||
            ({1'b0, code} & low_mask) != (7'd1 << bit_index)) begin
            bad_strobes++;
        end
        strobes++;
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

    task automatic check(input string what, input logic good);
        if (!good) begin
            failures++;
            $display("FAIL offset %0d uV: %s (code %0d half %b trim %b strobe %b done %b pd %b)",
                     offset_uv, what, code, half, trim, strobe, done, pd);
        end
    endtask

    // Reset between edges with both pins low
    task automatic reset_search(input time phase);
        #(phase) rst_n = 1'b0;
        start = 1'b0;
        pd = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
    endtask

    // Pulse start after a delay and wait for done, at most twice the limit
    task automatic search(input int offset, input time delay, output time started);
        offset_uv = offset;
        decision = 1'bx;
        strobes = 0;
        bad_strobes = 0;
        #(delay) start = 1'b1;
        started = $time;
        #(PERIOD) start = 1'b0;
        while (done !== 1'b1 && $time - started < 2 * TRIM_LIMIT) @(done or clk);
    endtask

    task automatic check_result(input int offset, input time started);
        check("done raised", done === 1'b1);
        check("trim within the time limit", $time - started < TRIM_LIMIT);
        check("final code", code === 6'(expected_code(offset)));
        check("half with done", half === 1'b1);
        check("trim released", trim === 1'b0);
        check("six strobes", strobes == 6);
        check("settling and bit order at each strobe", bad_strobes == 0);
    endtask

    // Watch the outputs at every falling edge for a number of cycles
    task automatic watch(input string what, input int cycles, input logic [5:0] held_code,
                         input logic held_done);
        logic good;
        int   first_strobes;
        good = 1'b1;
        first_strobes = strobes;
        repeat (cycles) begin
            @(negedge clk);
            good &= code === held_code && done === held_done && half === held_done &&
                    trim === 1'b0 && strobe === 1'b0;
        end
        check(what, good && strobes == first_strobes);
    endtask

    task automatic run_case(input int offset, input time phase);
        time started;
        int  held_code;
        cases++;
        reset_search(phase);
        search(offset, 2 * PERIOD + phase / 2, started);
        check_result(offset, started);

        // A later start must leave the result alone
        held_code = code;
        #(3 * PERIOD) start = 1'b1;
        #(20 * PERIOD) start = 1'b0;
        check("code held after done", code === 6'(held_code) && done === 1'b1 && trim === 1'b0);
        check("no strobe after done", strobes == 6 && strobe === 1'b0);
    endtask

    // Power down after done, with a start while asleep and one after waking
    task automatic pd_after_done(input int offset, input time phase, input time lag);
        time        started;
        logic [5:0] held_code;
        cases++;
        pd_cases++;
        reset_search(phase);
        search(offset, 2 * PERIOD + phase / 2, started);
        check_result(offset, started);
        held_code = code;

        #(lag) pd = 1'b1;
        watch("code and done held in power-down", 5, held_code, 1'b1);
        start = 1'b1;
        watch("start ignored in power-down after done", 4, held_code, 1'b1);
        start = 1'b0;
        watch("code and done held in power-down", 10, held_code, 1'b1);
        #(phase) pd = 1'b0;
        watch("code and done held after waking", 5, held_code, 1'b1);
        start = 1'b1;
        watch("start after waking leaves the code alone", 20, held_code, 1'b1);
        start = 1'b0;
        watch("code and done held after the start", 5, held_code, 1'b1);
    endtask

    // Power down during a search, after some strobes or just after trim closes.
    // With hold set, the first start stays high through the search and after
    // power-down falls, which must not start a second search.
    task automatic pd_in_search(input int offset, input time phase, input int after_strobes,
                                input time delay, input logic hold);
        time started;
        int  strobes_at_end;
        cases++;
        pd_cases++;
        reset_search(phase);
        offset_uv = offset;
        decision = 1'bx;
        strobes = 0;
        bad_strobes = 0;
        #(2 * PERIOD + phase / 2) start = 1'b1;
        started = $time;
        if (!hold) #(PERIOD) start = 1'b0;

        // Wait for the point of power-down, within the time limit
        while (trim !== 1'b1 && $time - started < TRIM_LIMIT) @(trim or clk);
        while (strobes < after_strobes && $time - started < TRIM_LIMIT) @(strobe or clk);
        check("search reached the point of power-down", trim === 1'b1 && strobes == after_strobes);
        #(delay) pd = 1'b1;

        // Two synchroniser stages and one step of the sequence
        #(3 * PERIOD + 10ns);
        check("search ended by power-down", code === 6'd32 && half === 1'b0 && trim === 1'b0 &&
                                            strobe === 1'b0 && done === 1'b0);
        check("settling and bit order before power-down", bad_strobes == 0);
        strobes_at_end = strobes;

        watch("idle in power-down", 5, 6'd32, 1'b0);
        if (!hold) start = 1'b1;
        watch("start ignored in power-down", 3, 6'd32, 1'b0);
        if (!hold) start = 1'b0;
        watch("idle in power-down", 5, 6'd32, 1'b0);
        #(phase) pd = 1'b0;
        watch("no search after waking without a start", 70, 6'd32, 1'b0);
        check("no strobe after power-down", strobes == strobes_at_end);

        // A new rising start runs a whole search
        start = 1'b0;
        search(offset, 3 * PERIOD + phase / 3, started);
        check_result(offset, started);
    endtask

    // Start rising in power-down from idle. The start falls at drop before
    // power-down ends, or stays high through its fall when drop is zero.
    task automatic start_in_pd(input int offset, input time phase, input time rise, input time drop,
                               input time wake);
        time started;
        cases++;
        pd_cases++;
        reset_search(phase);
        offset_uv = offset;
        strobes = 0;
        bad_strobes = 0;

        #(2 * PERIOD + phase / 2) pd = 1'b1;
        #(rise) start = 1'b1;
        if (drop > 0) #(drop) start = 1'b0;
        #(wake) pd = 1'b0;
        watch("start in power-down ignored after waking", 70, 6'd32, 1'b0);
        start = 1'b0;
        watch("idle after start falls", 5, 6'd32, 1'b0);

        // A start once awake runs a whole search
        search(offset, 2 * PERIOD + phase / 4, started);
        check_result(offset, started);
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
            run_case((32 - target) * STEP_UV - STEP_UV / 2, 137ns + target * 11ns);
        end
        report_group("mid-step", first_case, first_failure);

        // Offsets that put OUT exactly on VMID, which keeps the bit
        first_case = cases;
        first_failure = failures;
        for (int target = 0; target < 64; target++) begin
            run_case((32 - target) * STEP_UV, 613ns + target * 7ns);
        end
        report_group("boundary", first_case, first_failure);

        // Offsets beyond the range of the ladder
        first_case = cases;
        first_failure = failures;
        run_case(-40000, 250ns);
        run_case(-16500, 420ns);
        run_case(16500, 580ns);
        run_case(40000, 910ns);
        report_group("out-of-range", first_case, first_failure);

        // Power-down after done, from at once to a few cycles later
        first_case = cases;
        first_failure = failures;
        for (int index = 0; index < 8; index++) begin
            pd_after_done((28 - 8 * index) * STEP_UV - STEP_UV / 2, 170ns + index * 97ns,
                          index * 700ns + 30ns);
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
            pd_in_search((31 - 3 * index) * STEP_UV - STEP_UV / 2, 110ns + index * 73ns, index % 6,
                         delay, 1'b0);
        end
        pd_in_search(9 * STEP_UV, 340ns, 0, 2300ns, 1'b1);
        pd_in_search(-21 * STEP_UV - STEP_UV / 2, 770ns, 3, 900ns, 1'b1);
        pd_in_search(-31 * STEP_UV, 520ns, 5, 5300ns, 1'b1);
        report_group("power-down in search", first_case, first_failure);

        // Start rising in power-down, then falling before it ends or held
        // across its fall, down to one and a half cycles before the fall
        first_case = cases;
        first_failure = failures;
        start_in_pd(7 * STEP_UV - STEP_UV / 2, 180ns, 3300ns, 2000ns, 4000ns);
        start_in_pd(-17 * STEP_UV, 640ns, 5700ns, 1000ns, 1500ns);
        start_in_pd(24 * STEP_UV + STEP_UV / 2, 290ns, 4100ns, 0ns, 6000ns);
        start_in_pd(-3 * STEP_UV, 860ns, 8200ns, 0ns, 1500ns);
        start_in_pd(31 * STEP_UV, 450ns, 600ns, 0ns, 2700ns);
        report_group("start in power-down", first_case, first_failure);

        $display("cases = %0d", cases);
        $display("pd_cases = %0d", pd_cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

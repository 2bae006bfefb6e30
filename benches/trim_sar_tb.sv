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
    logic       decision;
    logic [5:0] code;
    logic       half, trim, strobe, done;

    // Input-referred offset in uV
    int  offset_uv;
    int  failures = 0;
    int  cases = 0;
    int  strobes;
    int  bad_strobes;
    time code_changed;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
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
            $display("FAIL offset %0d uV: %s (code %0d half %b trim %b done %b)",
                     offset_uv, what, code, half, trim, done);
        end
    endtask

    task automatic run_case(input int offset, input time phase);
        time started;
        int  held_code;
        offset_uv = offset;
        decision = 1'bx;
        strobes = 0;
        bad_strobes = 0;
        cases++;

        // Reset between edges, then start off the clock grid
        #(phase) rst_n = 1'b0;
        start = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        #(2 * PERIOD + phase / 2) start = 1'b1;
        started = $time;
        #(PERIOD) start = 1'b0;

        // Wait for done, at most twice the limit
        while (done !== 1'b1 && $time - started < 2 * TRIM_LIMIT) @(done or clk);

        check("done raised", done === 1'b1);
        check("trim within the time limit", $time - started < TRIM_LIMIT);
        check("final code", code === 6'(expected_code(offset)));
        check("half with done", half === 1'b1);
        check("trim released", trim === 1'b0);
        check("six strobes", strobes == 6);
        check("settling and bit order at each strobe", bad_strobes == 0);

        // A later start must leave the result alone
        held_code = code;
        #(3 * PERIOD) start = 1'b1;
        #(20 * PERIOD) start = 1'b0;
        check("code held after done", code === 6'(held_code) && done === 1'b1 && trim === 1'b0);
        check("no strobe after done", strobes == 6 && strobe === 1'b0);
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

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

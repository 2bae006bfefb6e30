// Trim search reset in Icarus

`timescale 1ns / 1ps

module trim_reset_tb;

    localparam time PERIOD = 1000ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       chop = 1'b0;
    logic       decision = 1'b0;
    logic [5:0] code;
    logic       half, trim, strobe, done, chopclk;
    logic [10:0] outputs;

    int unknown_bits = 0;
    int wrong_values = 0;
    int checks = 0;
    int pd_checks = 0;
    int chop_checks = 0;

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

    assign outputs = {chopclk, done, half, strobe, trim, code};

    always #(PERIOD / 2) clk = ~clk;

    // Count output bits that are x or z
    task automatic check_known(input string when);
        int count;
        count = 0;
        for (int i = 0; i < 11; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        end
        checks++;
        if (count != 0) $display("FAIL %0d unknown output bits %s at %0t: %b", count, when, $time, outputs);
        unknown_bits += count;
    endtask

    // Compare with the reset state: code 32, all flags low, chopper in phase 1
    task automatic check_reset_state(input string when);
        check_known(when);
        if (outputs !== {5'b00000, 6'd32}) begin
            wrong_values++;
            $display("FAIL outputs %b %s at %0t, expected code 32 and flags low", outputs, when, $time);
        end
    endtask

    // Run a whole trim, check at every falling edge, and expect done at the end
    task automatic run_trim(input string when, input int cycles = 80);
        start = 1'b1;
        repeat (cycles) @(negedge clk) check_known(when);
        if (done !== 1'b1) begin
            wrong_values++;
            $display("FAIL done is %b after %0d cycles", done, cycles);
        end
    endtask

    // Expect the chopping clock at a level
    task automatic check_chopclk(input string when, input logic level);
        check_known(when);
        if (chopclk !== level) begin
            wrong_values++;
            $display("FAIL chopclk is %b %s at %0t, expected %b", chopclk, when, $time, level);
        end
    endtask

    // Latch stand-in that alternates its answer
    always @(posedge strobe) #20ns decision = ~decision;

    initial begin
        // Assert reset off the clock grid, with no edge since power-up
        #(2 * PERIOD + 230ns) rst_n = 1'b0;
        #1ns check_reset_state("just after reset is asserted");
        #(3 * PERIOD) check_reset_state("during reset");
        rst_n = 1'b1;
        $display("group power-up reset: %0d checks", checks);

        // Idle after release
        repeat (10) @(negedge clk) check_reset_state("idle after reset");
        $display("group idle: %0d checks", checks);

        // Run a whole trim and check at every falling edge
        run_trim("during a trim");
        $display("group trim: %0d checks", checks);

        // Reset in the middle of the next trim
        rst_n = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (30) @(negedge clk);
        #130ns rst_n = 1'b0;
        #1ns check_reset_state("after reset in the search");
        start = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (5) @(negedge clk) check_reset_state("idle after the second reset");
        $display("group reset in search: %0d checks", checks);

        // Reset with power-down and start both high, released with both high
        // so that the start looks like a rising edge to the synchroniser
        pd_checks = checks;
        pd = 1'b1;
        start = 1'b1;
        #(3 * PERIOD + 170ns) rst_n = 1'b0;
        #1ns check_reset_state("just after reset in power-down");
        #(2 * PERIOD) check_reset_state("during reset in power-down");
        rst_n = 1'b1;
        repeat (10) @(negedge clk) check_reset_state("idle in power-down after reset");

        // Hold start across the fall of power-down
        #(310ns) pd = 1'b0;
        repeat (70) @(negedge clk) check_reset_state("start held across the end of power-down");
        start = 1'b0;

        // Pulse start in power-down
        #(2 * PERIOD + 440ns) pd = 1'b1;
        #(3 * PERIOD) start = 1'b1;
        #(2 * PERIOD) start = 1'b0;
        repeat (70) @(negedge clk) check_reset_state("after a start in power-down");
        pd = 1'b0;
        repeat (5) @(negedge clk) check_reset_state("idle after power-down");
        $display("group power-down at reset: %0d checks", checks);

        // Trim once awake, then reset in power-down after done
        run_trim("during a trim after power-down");
        start = 1'b0;
        pd = 1'b1;
        repeat (5) @(negedge clk) check_known("in power-down after done");
        if (done !== 1'b1) begin
            wrong_values++;
            $display("FAIL done is %b in power-down", done);
        end
        #(370ns) rst_n = 1'b0;
        #1ns check_reset_state("after reset in power-down after done");
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (10) @(negedge clk) check_reset_state("idle in power-down after the reset");
        $display("group reset after done in power-down: %0d checks", checks);

        // Reset and power-down together in a search
        pd = 1'b0;
        repeat (3) @(negedge clk);
        start = 1'b1;
        repeat (25) @(negedge clk) check_known("during a trim before power-down");
        #(90ns) pd = 1'b1;
        rst_n = 1'b0;
        #1ns check_reset_state("after reset with power-down in the search");
        start = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (10) @(negedge clk) check_reset_state("idle in power-down after the third reset");
        pd = 1'b0;
        repeat (5) @(negedge clk) check_reset_state("idle after the last power-down");
        $display("group reset in search in power-down: %0d checks", checks);
        pd_checks = checks - pd_checks;

        // Reset with chop high while the idle chopping clock is in phase 2
        chop_checks = checks;
        #(170ns) chop = 1'b1;
        repeat (12) @(negedge clk) check_known("idle with chop high");
        check_chopclk("in phase 2 of the idle clock", 1'b1);
        #(210ns) rst_n = 1'b0;
        #1ns check_reset_state("after reset in phase 2");
        #(2 * PERIOD) check_reset_state("during reset with chop high");
        rst_n = 1'b1;

        // Release with chop high, which starts the clock in phase 1
        repeat (9) @(negedge clk) check_reset_state("idle with chop high after reset");
        repeat (8) @(negedge clk) check_chopclk("in phase 2 after reset", 1'b1);
        @(negedge clk) check_chopclk("back in phase 1 after reset", 1'b0);

        // Reset in the second search of a chopped trim
        start = 1'b1;
        repeat (90) @(negedge clk) check_known("during a chopped trim");
        check_chopclk("in the second search", 1'b1);
        #(330ns) rst_n = 1'b0;
        #1ns check_reset_state("after reset in the second search");
        start = 1'b0;
        chop = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (10) @(negedge clk) check_reset_state("idle after reset in the second search");

        // Whole chopped trim, then reset after done with the clock in phase 2
        chop = 1'b1;
        run_trim("during a whole chopped trim", 130);
        start = 1'b0;
        repeat (10) @(negedge clk) check_known("after a chopped trim");
        check_chopclk("in phase 2 after a chopped trim", 1'b1);
        #(90ns) rst_n = 1'b0;
        #1ns check_reset_state("after reset after a chopped trim");
        chop = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (10) @(negedge clk) check_reset_state("idle after the last reset");
        chop_checks = checks - chop_checks;
        $display("group chopping clock at reset: %0d checks", chop_checks);

        $display("reset_unknown_bits = %0d", unknown_bits);
        $display("reset_wrong_values = %0d", wrong_values);
        $display("pd_checks = %0d", pd_checks);
        $display("chop_checks = %0d", chop_checks);

        // Count wrong reset values with the search's own failures
        $display("failures = %0d", wrong_values);
        $finish;
    end

endmodule

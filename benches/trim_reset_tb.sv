// Trim search reset in Icarus

`timescale 1ns / 1ps

module trim_reset_tb;

    localparam time PERIOD = 1000ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       decision = 1'b0;
    logic [5:0] code;
    logic       half, trim, strobe, done;
    logic [9:0] outputs;

    int unknown_bits = 0;
    int wrong_values = 0;
    int checks = 0;
    int pd_checks = 0;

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

    assign outputs = {done, half, strobe, trim, code};

    always #(PERIOD / 2) clk = ~clk;

    // Count output bits that are x or z
    task automatic check_known(input string when);
        int count;
        count = 0;
        for (int i = 0; i < 10; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        end
        checks++;
        if (count != 0) $display("FAIL %0d unknown output bits %s at %0t: %b", count, when, $time, outputs);
        unknown_bits += count;
    endtask

    // Compare with the reset state: code 32, all flags low
    task automatic check_reset_state(input string when);
        check_known(when);
        if (outputs !== {4'b0000, 6'd32}) begin
            wrong_values++;
            $display("FAIL outputs %b %s at %0t, expected code 32 and flags low", outputs, when, $time);
        end
    endtask

    // Run a whole trim, check at every falling edge, and expect done at the end
    task automatic run_trim(input string when);
        start = 1'b1;
        repeat (80) @(negedge clk) check_known(when);
        if (done !== 1'b1) begin
            wrong_values++;
            $display("FAIL done is %b after 80 cycles", done);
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

        $display("reset_unknown_bits = %0d", unknown_bits);
        $display("reset_wrong_values = %0d", wrong_values);
        $display("pd_checks = %0d", pd_checks);

        // Count wrong reset values with the search's own failures
        $display("failures = %0d", wrong_values);
        $finish;
    end

endmodule

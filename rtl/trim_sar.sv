// Offset trim search

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       chop,
    input  logic       decision,
    output logic [5:0] code,
    output logic       half,
    output logic       trim,
    output logic       strobe,
    output logic       done,
    output logic       chopclk
);

    // The bit under test is set on one edge and the latch fires seven edges
    // later, which leaves 7 us of settling at 1 MHz.
    localparam logic [2:0] SETTLE_LAST = 3'd7;
    localparam logic [2:0] STROBE_CYCLE = 3'd6;
    localparam logic [2:0] DECIDE_CYCLE = 3'd7;
    localparam logic [2:0] CHOP_HALF_LAST = 3'd7;
    localparam logic [5:0] MIDSCALE = 6'b100000;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH,
        HOLD
    } state_t;

    state_t     state;
    logic [2:0] start_sync;
    logic [1:0] pd_sync;
    logic [1:0] chop_sync;
    logic       start_edge;
    logic [2:0] cycle;
    logic [5:0] mask;
    logic [5:0] resolved;
    logic       chopped;
    logic       second;
    logic [5:0] first_code;
    logic [5:0] second_code;
    logic [2:0] chop_count;
    logic       chop_running;
    logic [5:0] pair_first;
    logic [5:0] pair_last;
    logic [6:0] pair_sum;
    logic [5:0] applied_code;
    logic       applied_half;

    // Clear the bit under test when OUT is above VMID. The decision needs no
    // synchroniser because the latch answers within about 20 ns of the rising
    // strobe and holds its answer while it is sampled one period later.
    always_comb begin
        resolved = decision ? (code & ~mask) : code;
    end

    // Pick the applied code and half-step leg. Chopped mode takes the mean of
    // the two phase codes, and an odd sum rounds up with the half-step leg off.
    // On the edge that ends a search the new code is not kept yet, so it is
    // taken straight from the search.
    assign pair_first = (state == HOLD || second) ? first_code : resolved;
    assign pair_last = (state == HOLD) ? second_code : resolved;
    assign pair_sum = {1'b0, pair_first} + {1'b0, pair_last} + 7'd1;
    assign applied_code = chop_sync[1] ? pair_sum[6:1] : pair_first;
    assign applied_half = chop_sync[1] ? pair_sum[0] : 1'b1;

    // Synchronise start, power-down and chop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
            pd_sync    <= 2'b00;
            chop_sync  <= 2'b00;
        end else begin
            start_sync <= {start_sync[1:0], start};
            pd_sync    <= {pd_sync[0], pd};
            chop_sync  <= {chop_sync[0], chop};
        end
    end

    // A search starts on the rising edge of start only while awake, so a
    // start that rises during power-down is dropped even if still held.
    assign start_edge = start_sync[1] & ~start_sync[2];

    // The chopping clock runs only while chop is set, awake and between searches
    assign chop_running = chop_sync[1] && !pd_sync[1] && (state == IDLE || state == HOLD);

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycle       <= 3'd0;
            mask        <= MIDSCALE;
            code        <= MIDSCALE;
            half        <= 1'b0;
            trim        <= 1'b0;
            strobe      <= 1'b0;
            done        <= 1'b0;
            chopped     <= 1'b0;
            second      <= 1'b0;
            first_code  <= MIDSCALE;
            second_code <= MIDSCALE;
            chopclk     <= 1'b0;
            chop_count  <= 3'd0;
        end else if (pd_sync[1] && (state == SETTLE || state == SEARCH)) begin
            // Abandon a search on power-down. The partial code means nothing,
            // so the logic returns to midscale and waits for the next start.
            state       <= IDLE;
            cycle       <= 3'd0;
            mask        <= MIDSCALE;
            code        <= MIDSCALE;
            half        <= 1'b0;
            trim        <= 1'b0;
            strobe      <= 1'b0;
            done        <= 1'b0;
            chopped     <= 1'b0;
            second      <= 1'b0;
            chopclk     <= 1'b0;
            chop_count  <= 3'd0;
        end else begin
            // Divide the clock by 16 between searches, or hold the search's phase
            if (chop_running) begin
                chop_count <= chop_count + 3'd1;
                if (chop_count == CHOP_HALF_LAST) chopclk <= ~chopclk;
            end else begin
                chop_count <= 3'd0;
                chopclk    <= second;
            end

            case (state)
                // Close the test switch on start and fix the number of searches
                IDLE: begin
                    if (start_edge && !pd_sync[1]) begin
                        trim       <= 1'b1;
                        cycle      <= 3'd0;
                        chopped    <= chop_sync[1];
                        second     <= 1'b0;
                        chopclk    <= 1'b0;
                        chop_count <= 3'd0;
                        state      <= SETTLE;
                    end
                end

                // Let the loop settle at code 32
                SETTLE: begin
                    cycle <= cycle + 3'd1;
                    if (cycle == SETTLE_LAST) begin
                        code  <= code | mask;
                        cycle <= 3'd0;
                        state <= SEARCH;
                    end
                end

                // Fire the latch and resolve one bit a step
                SEARCH: begin
                    cycle <= cycle + 3'd1;
                    if (cycle == STROBE_CYCLE) begin
                        strobe <= 1'b1;
                    end
                    if (cycle == DECIDE_CYCLE) begin
                        strobe <= 1'b0;
                        cycle  <= 3'd0;
                        if (mask[0] && chopped && !second) begin
                            // Search again from midscale in phase 2
                            first_code <= resolved;
                            code       <= MIDSCALE;
                            mask       <= MIDSCALE;
                            second     <= 1'b1;
                            chopclk    <= 1'b1;
                            state      <= SETTLE;
                        end else if (mask[0]) begin
                            if (!second) first_code <= resolved;
                            second_code <= resolved;
                            code        <= applied_code;
                            half        <= applied_half;
                            trim        <= 1'b0;
                            done        <= 1'b1;
                            second      <= 1'b0;
                            chopclk     <= 1'b0;
                            state       <= HOLD;
                        end else begin
                            code <= resolved | (mask >> 1);
                            mask <= mask >> 1;
                        end
                    end
                end

                // Apply the kept codes for the present mode until reset,
                // through power-down too
                HOLD: begin
                    code <= applied_code;
                    half <= applied_half;
                end
            endcase
        end
    end

endmodule

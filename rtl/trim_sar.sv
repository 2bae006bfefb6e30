// Offset trim search

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       decision,
    output logic [5:0] code,
    output logic       half,
    output logic       trim,
    output logic       strobe,
    output logic       done
);

    // The bit under test is set on one edge and the latch fires seven edges
    // later, which leaves 7 us of settling at 1 MHz.
    localparam logic [2:0] SETTLE_LAST = 3'd7;
    localparam logic [2:0] STROBE_CYCLE = 3'd6;
    localparam logic [2:0] DECIDE_CYCLE = 3'd7;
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
    logic       start_edge;
    logic [2:0] cycle;
    logic [5:0] mask;
    logic [5:0] resolved;

    // Clear the bit under test when OUT is above VMID. The decision needs no
    // synchroniser because the latch answers within about 20 ns of the rising
    // strobe and holds its answer while it is sampled one period later.
    always_comb begin
        resolved = decision ? (code & ~mask) : code;
    end

    // Synchronise start and power-down
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
            pd_sync    <= 2'b00;
        end else begin
            start_sync <= {start_sync[1:0], start};
            pd_sync    <= {pd_sync[0], pd};
        end
    end

    // A search starts on the rising edge of start only while awake, so a
    // start that rises during power-down is dropped even if still held.
    assign start_edge = start_sync[1] & ~start_sync[2];

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            cycle  <= 3'd0;
            mask   <= MIDSCALE;
            code   <= MIDSCALE;
            half   <= 1'b0;
            trim   <= 1'b0;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else if (pd_sync[1] && (state == SETTLE || state == SEARCH)) begin
            // Abandon a search on power-down. The partial code means nothing,
            // so the logic returns to midscale and waits for the next start.
            state  <= IDLE;
            cycle  <= 3'd0;
            mask   <= MIDSCALE;
            code   <= MIDSCALE;
            half   <= 1'b0;
            trim   <= 1'b0;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (state)
                // Close the test switch on start
                IDLE: begin
                    if (start_edge && !pd_sync[1]) begin
                        trim  <= 1'b1;
                        cycle <= 3'd0;
                        state <= SETTLE;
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
                        if (mask[0]) begin
                            code  <= resolved;
                            trim  <= 1'b0;
                            half  <= 1'b1;
                            done  <= 1'b1;
                            state <= HOLD;
                        end else begin
                            code <= resolved | (mask >> 1);
                            mask <= mask >> 1;
                        end
                    end
                end

                // Hold the code until reset, through power-down too
                HOLD: ;
            endcase
        end
    end

endmodule

// ==========================================================================
// calibration.sv: stage 1 offset search on the 127/128 transition
// ==========================================================================

`timescale 1ns / 1ps

module calibration (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              cal,
    input  logic [7:0]        code,
    output logic              calsel,
    output logic signed [5:0] offset,
    output logic              busy
);

    // Edges from an OFFSET change to its decision, and from the fall of
    // CALSEL to the edge that registers the first code sampled after it.
    // The sample held in the PHI1 where OFFSET changes mixes both trims, so
    // each decision uses the first sample taken after the change.
    localparam int SETTLE  = 6;
    localparam int LATENCY = 5;

    typedef enum logic [1:0] {IDLE, SEARCH, FINISH} state_t;

    state_t     state;
    logic [2:0] count;
    logic [5:0] search;
    logic [5:0] trial_bit;
    logic [5:0] kept;
    logic [2:0] cal_sync;
    logic       start;

    // search runs in offset binary, so the trim code flips its top bit
    assign offset = {~search[5], search[4:0]};

    // CAL rise
    // CAL has no relation to clk, so it passes two synchronising flops. A
    // rise that reaches the search while busy is ignored and the running
    // search goes on. CAL held high through a reset counts as a rise.
    assign start = cal_sync[1] && !cal_sync[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal_sync <= '0;
        else
            cal_sync <= {cal_sync[1:0], cal};
    end

    // successive approximation
    // code >= 128 means the trim is too high, so the trial bit is dropped.
    // An offset beyond the range keeps every bit or none, which stops at
    // 31 or -32.
    assign kept = (code >= 8'd128) ? (search & ~trial_bit) : search;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            search    <= 6'b100000;
            trial_bit <= '0;
            calsel    <= 1'b0;
            busy      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SEARCH;
                        count     <= '0;
                        search    <= 6'b100000;
                        trial_bit <= 6'b100000;
                        calsel    <= 1'b1;
                        busy      <= 1'b1;
                    end
                end

                SEARCH: begin
                    if (count != 3'(SETTLE - 1)) begin
                        count <= count + 3'd1;
                    end else if (trial_bit[0]) begin
                        state  <= FINISH;
                        count  <= '0;
                        search <= kept;
                        calsel <= 1'b0;
                    end else begin
                        count     <= '0;
                        search    <= kept | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                    end
                end

                // busy clears with the code of the first sample after CALSEL fell
                FINISH: begin
                    if (count != 3'(LATENCY - 1)) begin
                        count <= count + 3'd1;
                    end else begin
                        state <= IDLE;
                        busy  <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

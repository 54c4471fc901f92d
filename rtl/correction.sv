// ==========================================================================
// correction.sv: delay alignment and overlap add of the stage decisions
// ==========================================================================
// dec holds t1 and t2 of stages 1 to 6 (dec[2k-2], dec[2k-1] for stage k),
// then the flash thermometer dec[14:12]. The bits of one sample reach the
// rising clock edge in four steps: stages 1-2 on the second edge after the
// sample, stages 3-4 on the third, stages 5-6 on the fourth, the flash on the
// fifth, because odd stages and the flash are re-latched inside the IP.

`timescale 1ns / 1ps

module correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] dec,
    output logic [7:0]  code,
    output logic        valid
);

    // alignment registers
    logic [3:0] pair1_d1, pair1_d2, pair1_d3;
    logic [3:0] pair2_d1, pair2_d2;
    logic [3:0] pair3_d1;
    logic [2:0] fill;

    // overlap add
    function automatic logic signed [9:0] stage_weight(input logic t1, input logic t2,
                                                      input int shift);
        logic signed [9:0] d;
        d = $signed({8'd0, t1}) + $signed({8'd0, t2}) - 10'sd1;
        return d <<< shift;
    endfunction

    logic signed [9:0] sum;
    assign sum = 10'sd126
            + $signed({8'd0, dec[12]}) + $signed({8'd0, dec[13]}) + $signed({8'd0, dec[14]})
            + stage_weight(pair1_d3[0], pair1_d3[1], 6)
            + stage_weight(pair1_d3[2], pair1_d3[3], 5)
            + stage_weight(pair2_d2[0], pair2_d2[1], 4)
            + stage_weight(pair2_d2[2], pair2_d2[3], 3)
            + stage_weight(pair3_d1[0], pair3_d1[1], 2)
            + stage_weight(pair3_d1[2], pair3_d1[3], 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pair1_d1 <= '0;
            pair1_d2 <= '0;
            pair1_d3 <= '0;
            pair2_d1 <= '0;
            pair2_d2 <= '0;
            pair3_d1 <= '0;
            fill     <= '0;
            code     <= '0;
            valid    <= 1'b0;
        end else begin
            pair1_d1 <= dec[3:0];
            pair1_d2 <= pair1_d1;
            pair1_d3 <= pair1_d2;
            pair2_d1 <= dec[7:4];
            pair2_d2 <= pair2_d1;
            pair3_d1 <= dec[11:8];

            // clip to the 8-bit range
            if (sum < 0)
                code <= 8'd0;
            else if (sum > 255)
                code <= 8'd255;
            else
                code <= sum[7:0];

            // the first whole code is registered on the fourth edge
            if (fill != 3'd4)
                fill <= fill + 3'd1;
            valid <= (fill >= 3'd3);
        end
    end

endmodule

// ==========================================================================
// correction_directed.sv: directed test of the correction code formula
// ==========================================================================
// An ideal 1.5-bit pipeline in units of LSB (Vref = 128 LSB) makes the
// decisions of every code centre and of both ends of the range, and feeds
// them with the IP's timing. Each code must equal floor(x + 128), clipped.

`timescale 1ns / 1ps

module correction_directed;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] dec = '0;
    logic [7:0]  code;
    logic        valid;

    correction dut (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code), .valid(valid));

    localparam int NUM = 260;
    real    level    [NUM];
    logic [14:0] bits [NUM];
    int     expected [NUM];
    int     failures = 0;
    int     checked = 0;

    // ideal stages and flash
    function automatic logic [14:0] decide(input real x);
        real r;
        logic [14:0] b;
        r = x;
        for (int k = 0; k < 6; k++) begin
            logic t1, t2;
            t1 = (r > -32.0);
            t2 = (r > 32.0);
            b[2*k]   = t1;
            b[2*k+1] = t2;
            r = 2.0 * r - 128.0 * (int'(t1) + int'(t2) - 1);
        end
        b[12] = (r > -64.0);
        b[13] = (r > 0.0);
        b[14] = (r > 64.0);
        return b;
    endfunction

    initial begin
        // every code centre, then both over-ranges
        for (int n = 0; n < 256; n++)
            level[n] = n - 127.5;
        level[256] = -140.0;
        level[257] = 140.0;
        level[258] = -127.9;
        level[259] = 127.9;
        for (int i = 0; i < NUM; i++) begin
            int ideal;
            bits[i] = decide(level[i]);
            ideal = $floor(level[i] + 128.0);
            expected[i] = ideal < 0 ? 0 : (ideal > 255 ? 255 : ideal);
        end
    end

    // 100 ns clock, decisions change between edges
    always #50 clk = ~clk;

    // sample i: pair 1 at edge i+1, pair 2 at i+2, pair 3 at i+3, flash at i+4
    int edge_count = 0;
    always @(negedge clk) begin
        if (rst_n) begin
            int s;
            s = edge_count;
            dec[3:0]   <= (s < NUM) ? bits[s][3:0] : '0;
            dec[7:4]   <= (s >= 1 && s - 1 < NUM) ? bits[s-1][7:4] : '0;
            dec[11:8]  <= (s >= 2 && s - 2 < NUM) ? bits[s-2][11:8] : '0;
            dec[14:12] <= (s >= 3 && s - 3 < NUM) ? bits[s-3][14:12] : '0;
            edge_count <= edge_count + 1;
        end
    end

    // code of sample i is registered on edge i+4
    always @(posedge clk) begin
        #1;
        if (rst_n && edge_count >= 4 && edge_count - 4 < NUM) begin
            int i;
            i = edge_count - 4;
            checked++;
            if (!valid || code !== expected[i]) begin
                failures++;
                $display("miss: level %0.2f LSB code %0d expected %0d valid %b",
                         level[i], code, expected[i], valid);
            end
        end
    end

    initial begin
        #120 rst_n = 1'b1;
        #((NUM + 8) * 100);
        if (checked != NUM) begin
            $display("checked %0d of %0d codes", checked, NUM);
            failures++;
        end
        $display("%0d passed, %0d failed", checked - failures, failures);
        $finish;
    end

endmodule

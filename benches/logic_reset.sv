// ==========================================================================
// logic_reset.sv: unknown outputs of the digital side around reset
// ==========================================================================

`timescale 1ns / 1ps

module logic_reset;

    localparam int SHOWN       = 20;
    localparam int CYCLE_LIMIT = 200;

    // ------------------------------------------------------------ clock
    // PHI1 shape: rises 2.2 ns into each 100 ns period
    logic clk = 1'b0;

    always begin
        #2.2  clk = 1'b1;
        #47.6 clk = 1'b0;
        #50.2;
    end

    // ------------------------------------------------------------ logic
    logic              rst_n = 1'b0;
    logic              cal   = 1'bx;
    logic [14:0]       dec   = 'x;
    logic [7:0]        code;
    logic              valid;
    logic              calsel;
    logic signed [5:0] offset;

    lulpipe_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal    (cal),
        .dec    (dec),
        .code   (code),
        .valid  (valid),
        .calsel (calsel),
        .offset (offset)
    );

    // ------------------------------------------------------------ decisions
    // Known words change at the sampling edge (99.8 ns into the period).
    // While hidden is set dec carries the value in blind instead.
    int          seed   = 4093;
    bit          hidden = 1'b1;
    logic [14:0] blind  = 'x;

    always begin
        #99.8;
        dec = hidden ? blind : 15'($unsigned($random(seed)));
        #0.2;
    end

    task automatic reveal();
        hidden = 1'b0;
        dec = 15'($unsigned($random(seed)));
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // ------------------------------------------------------------ unknown bits
    int unknown_outputs = 0;
    int instants        = 0;

    task automatic inspect(input string when);
        int found;
        found = 0;
        for (int b = 0; b < 8; b++)
            if (code[b] === 1'bx || code[b] === 1'bz) found++;
        for (int b = 0; b < 6; b++)
            if (offset[b] === 1'bx || offset[b] === 1'bz) found++;
        if (valid === 1'bx || valid === 1'bz) found++;
        if (calsel === 1'bx || calsel === 1'bz) found++;
        instants++;
        if (found > 0) begin
            if (unknown_outputs < SHOWN)
                $display("UNKNOWN %0.1f ns (%s): code %b valid %b calsel %b offset %b",
                         $realtime, when, code, valid, calsel, offset);
            unknown_outputs += found;
        end
    endtask

    // Reset is asserted from time 0, so every instant counts. Rising edges
    // are inspected 1 ns late, after the registers have taken their value.
    always @(posedge clk) begin
        #1;
        inspect("rising edge");
    end

    always @(negedge clk) inspect("falling edge");

    always @(negedge rst_n) begin
        #0.1;
        inspect("reset asserted");
    end

    // ------------------------------------------------------------ sequence
    initial begin
        // unknown decisions and CAL from time 0
        wait_edges(4);
        #40;
        reveal();
        cal = 1'b0;
        rst_n = 1'b1;
        wait_edges(10);

        // known decisions
        #30 rst_n = 1'b0;
        wait_edges(3);
        #40 rst_n = 1'b1;
        wait_edges(10);

        // a whole calibration, then one cut by reset with CAL unknown
        #30 cal = 1'b1;
        wait_edges(3);
        cal = 1'b0;
        wait_edges(50);
        #30 cal = 1'b1;
        wait_edges(20);
        #30 rst_n = 1'b0;
        cal = 1'bx;
        wait_edges(2);
        #20 cal = 1'b0;
        #20 rst_n = 1'b1;
        wait_edges(10);

        // unknown, then floating decisions, during a reset in mid-stream
        #60 rst_n = 1'b0;
        blind  = 'x;
        hidden = 1'b1;
        dec    = blind;
        wait_edges(3);
        blind = 'z;
        dec   = blind;
        wait_edges(2);
        #20;
        reveal();
        rst_n = 1'b1;
        wait_edges(10);

        $display("instants = %0d", instants);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(100.0 * CYCLE_LIMIT);
        $display("logic_reset: cycle limit of %0d periods reached", CYCLE_LIMIT);
        $fatal(1, "logic_reset: sequence did not end");
    end

endmodule

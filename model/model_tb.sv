// ==========================================================================
// model_tb.sv: runs the model and the correction logic on a stimulus
// ==========================================================================
// +params=FILE   model parameters, one "name value" a line
// +stimulus=FILE one sample a line: "vin slope" (V, V/s)
// +codes=FILE    written: "sample code" for every valid output
//
// The clocks follow the converter benches: PHI1 rises 2.2 ns into each
// 100 ns period and clocks the correction logic, PHI2 falls at its end and
// takes the sample. Sample s is taken at (s + 1) * 100 ns and its code is
// registered at the fifth PHI1 edge after that, as on transistors.

`timescale 1ns / 1ps

module model_tb;

    // ------------------------------------------------------------ clocks
    logic phi1 = 1'b0;
    logic phi2 = 1'b0;
    logic rst_n = 1'b0;

    always begin
        #2.2  phi1 = 1'b1;
        #47.6 phi1 = 1'b0;
        #2.4  phi2 = 1'b1;
        #47.6 phi2 = 1'b0;
        #0.2;
    end

    initial #20 rst_n = 1'b1;

    // ------------------------------------------------------------ converter
    real         vin = 0.0;
    real         vin_slope = 0.0;
    logic [14:0] dec;
    logic [7:0]  code;
    logic        valid;

    lulpipe_model adc (
        .sample    (phi2),
        .vin       (vin),
        .vin_slope (vin_slope),
        .calsel    (1'b0),
        .offset    (6'sd0),
        .dec       (dec)
    );

    correction logic_block (
        .clk   (phi1),
        .rst_n (rst_n),
        .dec   (dec),
        .code  (code),
        .valid (valid)
    );

    // ------------------------------------------------------------ stimulus
    // Each input is applied at the rise of PHI2, half a period ahead of the
    // edge that samples it.
    string stimulus_file, codes_file;
    int    stimulus, codes, count, samples, edges, written;
    real   value, slope;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "model_tb: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", codes_file))       $fatal(1, "model_tb: no +codes=FILE");
        stimulus = $fopen(stimulus_file, "r");
        if (stimulus == 0) $fatal(1, "model_tb: cannot open '%s'", stimulus_file);
        codes = $fopen(codes_file, "w");
        if (codes == 0) $fatal(1, "model_tb: cannot write '%s'", codes_file);

        samples = 0;
        while (!$feof(stimulus)) begin
            @(posedge phi2);
            count = $fscanf(stimulus, "%f %f\n", value, slope);
            if (count != 2) $fatal(1, "model_tb: unreadable line %0d of '%s'", samples + 1, stimulus_file);
            vin = value;
            vin_slope = slope;
            samples++;
        end
        $fclose(stimulus);

        // drain the pipeline
        repeat (7) @(posedge phi1);
        #1;
        if (written != samples)
            $fatal(1, "model_tb: %0d codes for %0d samples", written, samples);
        $fclose(codes);
        $finish;
    end

    // ------------------------------------------------------------ codes
    // The edge that registers sample s is the (s + 5)th after reset.
    initial begin
        edges = 0;
        written = 0;
    end

    always @(posedge phi1) begin
        if (rst_n) begin
            edges++;
            #1;
            if (valid && edges >= 5 && edges - 5 < samples) begin
                $fdisplay(codes, "%0d %0d", edges - 5, code);
                written++;
            end
        end
    end

endmodule

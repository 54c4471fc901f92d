// ==========================================================================
// lulpipe_model.sv: real-number model of the six stages and flash
// ==========================================================================
// Stage k takes v, fires t1 above its low threshold and t2 above its high
// one, and holds
//
//     D       = t1 + t2 - 1
//     residue = gain_k * v - dac_k * D + offset_k
//
// Stage 1 samples the input at the fitted tracking delay, with the odd part
// of its held error and a seeded noise estimate:
//
//     v1 = vin + delay * dvin/dt + cubic * vin^3 + noise    (calsel low)
//     v1 = noise                                             (calsel high)
//
// The offset trim acts on stage 1's residue alone, not on its comparators:
//
//     residue_1 = gain_1 * v1 - dac_1 * D1 + offset_1 + gain_1 * trim_step * OFFSET
//
// The flash reads the stage 6 residue against three thresholds. Decisions
// leave on dec[] as the IP's re-latches hand them on. Counting the rises of
// clk from 0 at the one that ends the sampling gap, a sample's stages 1-2
// are captured at rise 1, stages 3-4 at rise 2, stages 5-6 at rise 3 and
// the flash at rise 4. The parameters are read from the file named by
// +params=FILE.

`timescale 1ns / 1ps

module lulpipe_model (
    input  logic              sample,     // sampling edge, falling (fall of PHI2)
    input  real               vin,        // differential input, V
    input  real               vin_slope,  // its time derivative, V/s
    input  logic              calsel,     // stage 1 samples VCM on both sides
    input  logic signed [5:0] offset,     // stage 1 offset trim code
    output logic [14:0]       dec
);

    localparam int STAGES = 6;

    // ------------------------------------------------------------ parameters
    real gain         [1:STAGES];
    real dac          [1:STAGES];
    real stage_offset [1:STAGES];
    real thresh_lo    [1:STAGES];
    real thresh_hi    [1:STAGES];
    real flash_thresh [0:2];
    real delay_s;
    real cubic;
    real trim_step;
    real noise_rms;
    int  seed;

    // Every name must appear exactly once in the file, so a run never falls
    // back on a default that was not characterised.
    localparam int COUNT = 5 * STAGES + 8;

    function automatic string name_of(input int index);
        string fields [0:4] = '{"gain", "dac", "offset", "thresh_lo", "thresh_hi"};
        string others [0:7] = '{"flash_0", "flash_1", "flash_2", "delay_s", "cubic", "trim_step",
                                "noise_rms", "seed"};
        if (index < 5 * STAGES)
            return $sformatf("%s_%0d", fields[index % 5], index / 5 + 1);
        return others[index - 5 * STAGES];
    endfunction

    function automatic void load(input string path);
        int    fd, count, index, k;
        string name;
        real   value;
        real   table_value [0:COUNT-1];
        int    seen [0:COUNT-1];

        for (k = 0; k < COUNT; k++) seen[k] = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file '%s'", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "model: unreadable line in '%s'", path);
            index = -1;
            for (k = 0; k < COUNT; k++)
                if (name == name_of(k)) index = k;
            if (index < 0) $fatal(1, "model: unknown parameter '%s'", name);
            if (seen[index]) $fatal(1, "model: '%s' given twice", name);
            seen[index] = 1;
            table_value[index] = value;
        end
        $fclose(fd);
        for (k = 0; k < COUNT; k++)
            if (!seen[k]) $fatal(1, "model: '%s' missing from '%s'", name_of(k), path);

        for (k = 1; k <= STAGES; k++) begin
            gain[k]         = table_value[5 * (k - 1)];
            dac[k]          = table_value[5 * (k - 1) + 1];
            stage_offset[k] = table_value[5 * (k - 1) + 2];
            thresh_lo[k]    = table_value[5 * (k - 1) + 3];
            thresh_hi[k]    = table_value[5 * (k - 1) + 4];
        end
        for (k = 0; k < 3; k++) flash_thresh[k] = table_value[5 * STAGES + k];
        delay_s   = table_value[5 * STAGES + 3];
        cubic     = table_value[5 * STAGES + 4];
        trim_step = table_value[5 * STAGES + 5];
        noise_rms = table_value[5 * STAGES + 6];
        seed      = int'(table_value[5 * STAGES + 7]);
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
        load(path);
    end

    // ------------------------------------------------------------ noise
    // Box-Muller on the model's own seeded stream
    function automatic real gauss();
        real u1, u2;
        u1 = (real'($unsigned($random(seed))) + 1.0) / 4294967297.0;
        u2 = (real'($unsigned($random(seed))) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // ------------------------------------------------------------ pipeline
    // decisions of the last five samples, newest first
    logic [14:0] word [0:4];

    initial begin
        for (int k = 0; k < 5; k++) word[k] = '0;
        dec  = '0;
    end

    always @(negedge sample) begin
        real         v;
        int          k, d;
        logic [14:0] t;

        if (calsel)
            v = noise_rms * gauss();
        else
            v = vin + delay_s * vin_slope + cubic * vin * vin * vin + noise_rms * gauss();
        for (k = 1; k <= STAGES; k++) begin
            t[2*k-2] = (v > thresh_lo[k]);
            t[2*k-1] = (v > thresh_hi[k]);
            d = int'(t[2*k-2]) + int'(t[2*k-1]) - 1;
            v = gain[k] * v - dac[k] * d + stage_offset[k];
            if (k == 1) v = v + gain[1] * trim_step * offset;
        end
        t[14:12] = {v > flash_thresh[2], v > flash_thresh[1], v > flash_thresh[0]};

        // hand-on delays of the IP's latches
        for (k = 4; k > 0; k--) word[k] = word[k-1];
        word[0] = t;
        dec = {word[4][14:12], word[3][11:8], word[2][7:4], word[1][3:0]};
    end

endmodule

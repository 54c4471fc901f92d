// ==========================================================================
// logic_bench.sv: self-checking bench of the IP's digital side
// ==========================================================================

`timescale 1ns / 1ps

module logic_bench;

    localparam real LSB         = 1.0 / 256.0;
    localparam real VREF        = 0.5;
    localparam real MARGIN      = 0.05;     // LSB kept from every transition
    localparam int  CAPACITY    = 6000;
    localparam int  CYCLE_LIMIT = CAPACITY + 100;
    localparam int  SHOWN       = 20;
    localparam int  SETTLE      = 6;        // edges from an OFFSET change to its decision
    localparam int  LATENCY     = 5;        // edges from a sample to the one registering its code
    localparam int  CAL_BUDGET  = 100;      // cycles from a CAL rise to VALID

    // sample groups
    localparam int RANDOM_LEVEL = 0;
    localparam int CENTRE       = 1;
    localparam int RANGE_END    = 2;
    localparam int FLASH_LEVEL  = 3;
    localparam int THRESHOLD    = 4;
    localparam int RAW_RANDOM   = 5;
    localparam int RAW_FLASH    = 6;
    localparam int FILLER       = 7;
    localparam int FULL_SCALE   = 8;
    localparam int HELD_INPUT   = 9;

    function automatic string group_name(input int group);
        case (group)
            RANDOM_LEVEL: return "random level";
            CENTRE:       return "code centre";
            RANGE_END:    return "range end";
            FLASH_LEVEL:  return "flash level";
            THRESHOLD:    return "stage threshold";
            RAW_RANDOM:   return "raw random";
            RAW_FLASH:    return "raw flash";
            FULL_SCALE:   return "full scale";
            HELD_INPUT:   return "held input";
            default:      return "filler";
        endcase
    endfunction

    // ------------------------------------------------------------ clocks
    // PHI1 rises 2.2 ns into each 100 ns period and clocks the logic. PHI2
    // falls at 99.8 ns and takes the sample, so sample s is taken at
    // 100 s + 99.8 ns and edge e rises at 100 e + 2.2 ns.
    logic phi1  = 1'b0;
    logic phi2  = 1'b0;
    logic rst_n = 1'b0;

    always begin
        #2.2  phi1 = 1'b1;
        #47.6 phi1 = 1'b0;
        #2.4  phi2 = 1'b1;
        #47.6 phi2 = 1'b0;
        #0.2;
    end

    // ------------------------------------------------------------ converter
    real               vin        = 0.0;
    real               vin_slope  = 0.0;
    logic              cal        = 1'b0;
    logic [14:0]       model_dec;
    logic [14:0]       raw_dec    = '0;
    logic              raw_source = 1'b0;
    logic [14:0]       dec;
    logic [7:0]        code;
    logic              valid;
    logic              calsel;
    logic signed [5:0] offset;

    assign dec = raw_source ? raw_dec : model_dec;

    lulpipe_model adc (
        .sample    (phi2),
        .vin       (vin),
        .vin_slope (vin_slope),
        .calsel    (calsel),
        .offset    (offset),
        .dec       (model_dec)
    );

    lulpipe_logic dut (
        .clk    (phi1),
        .rst_n  (rst_n),
        .cal    (cal),
        .dec    (dec),
        .code   (code),
        .valid  (valid),
        .calsel (calsel),
        .offset (offset)
    );

    // ------------------------------------------------------------ stage 1 offset
    // The bench reads stage 1's offset, gain and trim step from the model's
    // own parameter file. A case is in range when a trim code can bring the
    // input-referred offset within one step of zero.
    real gain_1, offset_1, trim_step, input_offset;
    int  trim_expected;
    bit  in_range;

    task automatic read_case();
        int    fd, count, found;
        string path, name;
        real   value;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_bench: no +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "logic_bench: cannot open '%s'", path);
        found = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "logic_bench: unreadable line in '%s'", path);
            if (name == "gain_1") begin
                gain_1 = value;
                found++;
            end else if (name == "offset_1") begin
                offset_1 = value;
                found++;
            end else if (name == "trim_step") begin
                trim_step = value;
                found++;
            end
        end
        $fclose(fd);
        if (found != 3)
            $fatal(1, "logic_bench: '%s' must give gain_1, offset_1 and trim_step once", path);
        if (trim_step <= 0.0) $fatal(1, "logic_bench: trim_step %g is not positive", trim_step);

        // The search keeps the highest code whose residue is not positive.
        input_offset  = offset_1 / gain_1;
        trim_expected = -32;
        for (int n = -32; n <= 31; n++)
            if (offset_1 + gain_1 * trim_step * n <= 0.0) trim_expected = n;
        in_range = (input_offset >= -32.0 * trim_step && input_offset <= 32.0 * trim_step);
        $display("logic_bench: input offset %0.3f mV, trim step %0.3f mV, trim code %0d expected",
                 input_offset * 1e3, trim_step * 1e3, trim_expected);
        if (!in_range) $display("logic_bench: offset beyond the trim range");
    endtask

    // ------------------------------------------------------------ sample plan
    real         level    [CAPACITY];
    logic [14:0] word     [CAPACITY];
    int          expected [CAPACITY];
    int          group    [CAPACITY];
    bit          required [CAPACITY];
    bit          raw      [CAPACITY];
    bit          masked   [CAPACITY];
    bit          at_vcm   [CAPACITY];
    int          checked  [CAPACITY];
    int          planned  = 0;
    bit          planning_raw = 1'b0;
    int          seed     = 7151;

    // reset events, timed from the rising edge reset_edge
    localparam int RESETS = 8;
    int  reset_edge    [RESETS];
    real reset_assert  [RESETS];
    int  reset_hold    [RESETS];
    real reset_release [RESETS];
    bit  reset_switch  [RESETS];
    int  resets = 0;

    // calibrations, each started by a CAL rise 30 ns after edge cal_edge
    localparam int  CALIBRATIONS = 8;
    localparam int  CAL_AFTER    = 39;  // samples from cal_edge on whose codes VALID withholds
    localparam real HELD_LEVEL   = (40 - 127.5) * LSB;
    int  cal_edge     [CALIBRATIONS];
    int  cal_again    [CALIBRATIONS];   // edges to a second rise, 0 for none
    bit  cal_complete [CALIBRATIONS];
    bit  cal_held     [CALIBRATIONS];   // input held at HELD_LEVEL throughout
    int calibrations = 0;
    int completions  = 0;

    function automatic int clip(input int value);
        return value < 0 ? 0 : (value > 255 ? 255 : value);
    endfunction

    function automatic int level_code(input real v);
        return clip(int'($floor(v / LSB + 128.0)));
    endfunction

    function automatic int reference_code(input logic [14:0] w);
        int sum;
        sum = 126 + w[12] + w[13] + w[14];
        for (int k = 1; k <= 6; k++)
            sum += (int'(w[2*k-2]) + int'(w[2*k-1]) - 1) * (1 << (7 - k));
        return clip(sum);
    endfunction

    // ideal stages and flash, used only to pick directed levels
    function automatic logic [14:0] ideal_word(input real v);
        logic [14:0] w;
        real r;
        r = v;
        for (int k = 1; k <= 6; k++) begin
            w[2*k-2] = (r > -VREF / 4.0);
            w[2*k-1] = (r > VREF / 4.0);
            r = 2.0 * r - VREF * (int'(w[2*k-2]) + int'(w[2*k-1]) - 1);
        end
        w[12] = (r > -VREF / 2.0);
        w[13] = (r > 0.0);
        w[14] = (r > VREF / 2.0);
        return w;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * (real'($unsigned($random(seed))) / 4294967296.0);
    endfunction

    // random level at least MARGIN from a transition
    function automatic real random_level(input real low, input real high);
        real v, fraction;
        do begin
            v = uniform(low, high);
            fraction = v / LSB - $floor(v / LSB);
        end while (fraction < MARGIN || fraction > 1.0 - MARGIN);
        return v;
    endfunction

    // (t1, t2) of a decision; 2 is the illegal pair t1 = 0, t2 = 1
    function automatic logic [1:0] pair_bits(input int decision);
        case (decision)
            -1:      return 2'b00;
            0:       return 2'b01;
            1:       return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    function automatic logic [14:0] make_word(input int d1, input int d2, input int d3,
                                             input int d4, input int d5, input int d6,
                                             input logic [2:0] flash);
        return {flash, pair_bits(d6), pair_bits(d5), pair_bits(d4),
                pair_bits(d3), pair_bits(d2), pair_bits(d1)};
    endfunction

    task automatic add_level(input real v, input int kind);
        if (planned >= CAPACITY) $fatal(1, "logic_bench: plan exceeds %0d samples", CAPACITY);
        level[planned]    = v;
        word[planned]     = '0;
        raw[planned]      = 1'b0;
        expected[planned] = level_code(v);
        group[planned]    = kind;
        required[planned] = (kind != FILLER);
        masked[planned]   = 1'b0;
        checked[planned]  = 0;
        planned++;
    endtask

    task automatic add_word(input logic [14:0] w, input int kind);
        if (planned >= CAPACITY) $fatal(1, "logic_bench: plan exceeds %0d samples", CAPACITY);
        level[planned]    = 0.0;
        word[planned]     = w;
        raw[planned]      = 1'b1;
        expected[planned] = reference_code(w);
        group[planned]    = kind;
        required[planned] = (kind != FILLER);
        masked[planned]   = 1'b0;
        checked[planned]  = 0;
        planned++;
    endtask

    task automatic add_filler();
        if (planning_raw)
            add_word(15'($unsigned($random(seed))), FILLER);
        else
            add_level(random_level(-0.6, 0.6), FILLER);
    endtask

    // A reset after edge e loses samples e-4 to e+hold-2, whose decisions
    // straddle it. Fillers take those places and their codes are never
    // compared, only valid is.
    task automatic add_reset(input int hold, input real assert_ns, input real release_ns,
                             input bit switch_source);
        repeat (LATENCY - 1) add_filler();
        reset_edge[resets]    = planned;
        reset_assert[resets]  = assert_ns;
        reset_hold[resets]    = hold;
        reset_release[resets] = release_ns;
        reset_switch[resets]  = switch_source;
        resets++;
        if (switch_source) planning_raw = 1'b1;
        repeat (hold) add_filler();
    endtask

    // A CAL rise after edge c starts the search on edge c + 3, and VALID
    // stays low from there for 41 edges, over the codes of samples c - 2 to
    // c + 38. An aborted search masks only the samples given and leaves the
    // rest to the reset that follows. A held calibration keeps the input at
    // HELD_LEVEL from sample c - 2 to the first valid code.
    task automatic add_masked(input bit held);
        if (held)
            add_level(HELD_LEVEL, FILLER);
        else
            add_filler();
        masked[planned - 1] = 1'b1;
    endtask

    task automatic add_calibration(input int masked_after, input int again, input bit complete,
                                   input bit held = 1'b0);
        repeat (LATENCY - 3) add_masked(held);
        cal_edge[calibrations]     = planned;
        cal_again[calibrations]    = again;
        cal_complete[calibrations] = complete;
        cal_held[calibrations]     = held;
        calibrations++;
        if (complete) completions++;
        repeat (masked_after) add_masked(held);
        if (held) add_level(HELD_LEVEL, HELD_INPUT);
    endtask

    task automatic add_full_scale();
        add_level(-0.6, FULL_SCALE);
        add_level(-0.5, FULL_SCALE);
        add_level(0.5, FULL_SCALE);
        add_level(0.6, FULL_SCALE);
    endtask

    // range ends in LSB, each at least MARGIN from a transition
    real x_ends [12] = '{-140.0, -128.5, -128.05, -127.95, -127.05, -126.95,
                          126.95, 127.05, 127.95, 128.05, 128.5, 140.0};

    // thermometer codes, then bubbles (the logic counts ones)
    logic [2:0] flash_codes [8] = '{3'b000, 3'b001, 3'b011, 3'b111,
                                    3'b010, 3'b100, 3'b101, 3'b110};

    // stage decisions D1 to D6 of the raw flash words, 2 for t1 = 0, t2 = 1
    int patterns [48] = '{-1, -1, -1, -1, -1, -1,
                           0,  0,  0,  0,  0,  0,
                           1,  1,  1,  1,  1,  1,
                           1, -1,  1, -1,  1, -1,
                          -1,  1, -1,  1, -1,  1,
                           0,  1,  0, -1,  0,  1,
                           2,  2,  2,  2,  2,  2,
                           1,  2, -1,  2,  0,  2};

    task automatic plan();
        int          count [0:3];
        logic [11:0] seen  [0:3][0:5];
        int          n, stage_flips;
        real         v;
        logic [14:0] w, below, above;

        // start-up calibration, then full scale
        add_level(random_level(-0.6, 0.6), RANDOM_LEVEL);
        add_level(random_level(-0.6, 0.6), RANDOM_LEVEL);
        add_calibration(CAL_AFTER, 0, 1'b1);
        add_full_scale();

        // random levels across and beyond the range
        // Calibrations in the stream: one with a second CAL rise while it
        // runs, one cut by a reset, two back to back with a single valid
        // code between them, and one with the input held far from mid-scale,
        // whose first valid code must be the input's and not that of VCM.
        for (int i = 0; i < 1500; i++) begin
            add_level(random_level(-0.6, 0.6), RANDOM_LEVEL);
            if (i == 300)  add_calibration(CAL_AFTER, 12, 1'b1);
            if (i == 600)  add_reset(2, 30.0, 40.0, 1'b0);
            if (i == 900) begin
                add_calibration(20, 0, 1'b0);
                add_reset(1, 55.0, 30.0, 1'b0);
            end
            if (i == 1100) add_reset(0, 10.0, 60.0, 1'b0);
            if (i == 1300) begin
                add_calibration(CAL_AFTER, 0, 1'b1);
                add_level(random_level(-0.6, 0.6), RANDOM_LEVEL);
                add_calibration(CAL_AFTER, 0, 1'b1);
                add_full_scale();
            end
            if (i == 1450) add_calibration(CAL_AFTER, 0, 1'b1, 1'b1);
        end

        // every code centre
        for (n = 0; n < 256; n++)
            add_level((n - 127.5) * LSB, CENTRE);

        // both ends and over-range
        for (int i = 0; i < 12; i++)
            add_level(x_ends[i] * LSB, RANGE_END);
        add_level(-0.6, RANGE_END);
        add_level(0.6, RANGE_END);

        // each flash output at up to six stage patterns
        // The ideal stages reach F = 0 and F = 3 only at the range ends, so
        // the raw flash words below cover those at other stage patterns.
        for (int f = 0; f < 4; f++) count[f] = 0;
        for (int i = 0; i < 512; i++) begin
            int f;
            bit fresh;
            n = (97 * (i / 2)) % 256;
            v = (n - 127.5 + ((i % 2) ? 0.3 : -0.3)) * LSB;
            w = ideal_word(v);
            f = w[12] + w[13] + w[14];
            fresh = (count[f] < 6);
            for (int j = 0; j < count[f]; j++)
                if (seen[f][j] == w[11:0]) fresh = 1'b0;
            if (fresh) begin
                seen[f][count[f]] = w[11:0];
                count[f]++;
                add_level(v, FLASH_LEVEL);
            end
        end

        // either side of every transition where a stage comparator flips
        stage_flips = 0;
        for (int t = -127; t <= 127; t++) begin
            below = ideal_word((t - MARGIN) * LSB);
            above = ideal_word((t + MARGIN) * LSB);
            if (below[11:0] != above[11:0]) begin
                add_level((t - MARGIN) * LSB, THRESHOLD);
                add_level((t + MARGIN) * LSB, THRESHOLD);
                stage_flips++;
            end
        end
        if (stage_flips < 100) $fatal(1, "logic_bench: only %0d stage thresholds found", stage_flips);

        // raw decisions from here on
        add_reset(3, 60.0, 20.0, 1'b1);

        // random pairs, illegal (t1 = 0, t2 = 1) and flash bubbles included
        for (int i = 0; i < 1000; i++) begin
            add_word(15'($unsigned($random(seed))), RAW_RANDOM);
            if (i == 400) add_reset(1, 45.0, 70.0, 1'b0);
            if (i == 700) add_reset(2, 97.7, 50.0, 1'b0);
        end

        // every flash output at fixed stage patterns
        for (int p = 0; p < 48; p += 6)
            for (int f = 0; f < 8; f++)
                add_word(make_word(patterns[p], patterns[p+1], patterns[p+2],
                                   patterns[p+3], patterns[p+4], patterns[p+5],
                                   flash_codes[f]), RAW_FLASH);
    endtask

    // ------------------------------------------------------------ stimulus
    // Each level is applied at the rise of PHI2, half a period ahead of the
    // edge that samples it. Raw words leave on dec at the sampling edge with
    // the IP's hand-on delays.
    int applied = 0;
    int taken   = 0;

    function automatic logic [14:0] word_at(input int s);
        return (s >= 0 && s < planned) ? word[s] : 15'd0;
    endfunction

    always @(posedge phi2) begin
        vin = (applied < planned) ? level[applied] : 0.0;
        applied++;
    end

    // A level's code follows the trim that the model sees as it samples.
    always @(negedge phi2) begin
        logic [14:0] flash_word, pair3_word, pair2_word, pair1_word;
        flash_word = word_at(taken - 4);
        pair3_word = word_at(taken - 3);
        pair2_word = word_at(taken - 2);
        pair1_word = word_at(taken - 1);
        raw_dec = {flash_word[14:12], pair3_word[11:8], pair2_word[7:4], pair1_word[3:0]};
        if (taken < planned) begin
            at_vcm[taken] = (calsel === 1'b1);
            if (!raw[taken])
                expected[taken] = level_code((at_vcm[taken] ? 0.0 : level[taken])
                                             + input_offset + trim_step * offset);
        end
        taken++;
    end

    // ------------------------------------------------------------ resets
    initial begin
        read_case();
        plan();
        $display("logic_bench: %0d samples planned, %0d resets, %0d calibrations",
                 planned, resets, calibrations);

        #20 rst_n = 1'b1;
        for (int r = 0; r < resets; r++) begin
            #(100.0 * reset_edge[r] + 2.2 + reset_assert[r] - $realtime);
            rst_n = 1'b0;
            if (reset_switch[r]) raw_source = 1'b1;
            #(100.0 * (reset_edge[r] + reset_hold[r]) + 2.2 + reset_release[r] - $realtime);
            rst_n = 1'b1;
        end
    end

    // ------------------------------------------------------------ calibrations
    // CAL is high for three periods on each rise.
    real cal_rise_ns [CALIBRATIONS];

    initial begin
        wait (planned > 0);
        for (int c = 0; c < calibrations; c++) begin
            #(100.0 * cal_edge[c] + 32.2 - $realtime);
            cal = 1'b1;
            cal_rise_ns[c] = $realtime;
            #300 cal = 1'b0;
            if (cal_again[c] > 0) begin
                #(100.0 * (cal_edge[c] + cal_again[c]) + 32.2 - $realtime);
                cal = 1'b1;
                #300 cal = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------ checks
    int                failures      = 0;
    int                checks        = 0;
    int                edges         = 0;
    int                after_release = 0;
    bit                reset_seen    = 1'b0;
    logic [7:0]        held_code;
    logic              held_valid;
    logic              held_calsel;
    logic signed [5:0] held_offset;

    function automatic string describe(input int s);
        if (raw[s])
            return $sformatf("word %b", word[s]);
        return $sformatf("vin %0.6f V", level[s]);
    endfunction

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN) $display("FAIL %0.1f ns: %s", $realtime, text);
    endtask

    // valid, calsel and offset must clear as reset is asserted
    always @(negedge rst_n) begin
        after_release = 0;
        reset_seen = 1'b1;
        #0.1;
        checks++;
        if (valid !== 1'b0) fail($sformatf("valid %b 0.1 ns after reset", valid));
        checks++;
        if (calsel !== 1'b0 || offset !== 6'sd0)
            fail($sformatf("calsel %b offset %0d 0.1 ns after reset", calsel, offset));
    end

    // Code of sample s is registered on edge s + 5. It counts only from the
    // fourth edge after a release, because the first three carry decisions
    // captured before or during reset.
    always @(posedge phi1) begin
        int e, s;
        e = edges;
        edges++;
        if (rst_n) after_release++;
        reset_seen = 1'b0;
        #1;
        s = e - LATENCY;
        if (!rst_n || after_release < 4) begin
            checks++;
            if (valid !== 1'b0)
                fail($sformatf("edge %0d: valid %b at %0d edges after reset release",
                               e, valid, after_release));
        end else if (s >= 0 && s < planned && masked[s]) begin
            checks++;
            if (valid !== 1'b0)
                fail($sformatf("edge %0d: valid %b during a calibration", e, valid));
        end else if (s >= 0 && s < planned) begin
            checks++;
            checked[s]++;
            if (valid !== 1'b1 || code !== expected[s])
                fail($sformatf("sample %0d (%s, %s): code %0d valid %b, expected %0d",
                               s, group_name(group[s]), describe(s), code, valid, expected[s]));
            if (group[s] == FULL_SCALE && (in_range || level[s] * level[s] > 0.3)) begin
                checks++;
                if (code !== (level[s] > 0.0 ? 8'd255 : 8'd0))
                    fail($sformatf("sample %0d (%s, %s): code %0d, not the end of the range",
                                   s, group_name(group[s]), describe(s), code));
            end
        end
        held_code   = code;
        held_valid  = valid;
        held_calsel = calsel;
        held_offset = offset;
    end

    // outputs hold between edges unless reset intervenes
    always @(negedge phi1) begin
        if (edges > 0 && rst_n && !reset_seen) begin
            checks++;
            if (code !== held_code || valid !== held_valid)
                fail($sformatf("outputs moved between edges: code %0d valid %b", code, valid));
            checks++;
            if (calsel !== held_calsel || offset !== held_offset)
                fail($sformatf("calibration outputs moved between edges: calsel %b offset %0d",
                               calsel, offset));
        end
    end

    // ------------------------------------------------------------ calibration checks
    // Every edge is compared with the one before. A reset in between starts
    // the comparison afresh.
    int                searches      = 0;
    int                started       = 0;
    int                since_change  = 0;
    bit                valid_pending = 1'b0;
    bit                cal_reset     = 1'b0;
    logic              last_calsel   = 1'b0;
    logic              last_valid    = 1'b0;
    logic signed [5:0] last_offset   = 6'sd0;

    always @(negedge rst_n) begin
        cal_reset     = 1'b1;
        valid_pending = 1'b0;
    end

    task automatic check_result(input int e);
        real residue;
        residue = input_offset + trim_step * offset;
        checks++;
        if (offset !== trim_expected)
            fail($sformatf("edge %0d: search ended at offset %0d, expected %0d",
                           e, offset, trim_expected));
        checks++;
        if (in_range && (residue > trim_step || residue < -trim_step))
            fail($sformatf("edge %0d: residual offset %0.3f mV exceeds one step of %0.3f mV",
                           e, residue * 1e3, trim_step * 1e3));
        else if (!in_range && offset !== (input_offset > 0.0 ? -6'sd32 : 6'sd31))
            fail($sformatf("edge %0d: offset %0d did not saturate", e, offset));
    endtask

    always @(posedge phi1) begin
        int e;
        e = $rtoi(($realtime + 1.0) / 100.0);
        #1;
        if (!rst_n || cal_reset || $isunknown(calsel) || $isunknown(offset)) begin
            cal_reset    = !rst_n;
            since_change = 0;
        end else begin
            // search start, three edges after the CAL rise
            if (calsel && !last_calsel) begin
                checks++;
                if (started >= calibrations || e != cal_edge[started] + 3)
                    fail($sformatf("edge %0d: calsel rose unexpectedly", e));
                started++;
                since_change = 0;
            end else if (offset !== last_offset) begin
                checks++;
                if (!last_calsel && !calsel)
                    fail($sformatf("edge %0d: offset moved to %0d outside a calibration",
                                   e, offset));
                else if (since_change < SETTLE - 1)
                    fail($sformatf("edge %0d: offset moved %0d edges after the last change",
                                   e, since_change + 1));
                since_change = 0;
            end else begin
                since_change++;
            end

            // search end
            if (!calsel && last_calsel) begin
                searches++;
                check_result(e);
                valid_pending = 1'b1;
            end

            // first valid code: the first sample taken after calsel fell
            if (valid && !last_valid && valid_pending) begin
                valid_pending = 1'b0;
                checks++;
                if ($realtime - cal_rise_ns[started - 1] > 100.0 * CAL_BUDGET)
                    fail($sformatf("edge %0d: calibration took %0.1f cycles", e,
                                   ($realtime - cal_rise_ns[started - 1]) / 100.0));
                checks++;
                if (e <= LATENCY || at_vcm[e - LATENCY] || !at_vcm[e - LATENCY - 1])
                    fail($sformatf("edge %0d: first valid code is not the first after calsel fell",
                                   e));
                if (cal_held[started - 1]) begin
                    checks++;
                    if (code !== level_code(HELD_LEVEL + input_offset + trim_step * offset))
                        fail($sformatf("edge %0d: first valid code %0d, not %0d of the held input",
                                       e, code,
                                       level_code(HELD_LEVEL + input_offset + trim_step * offset)));
                end
            end
        end
        last_calsel = calsel;
        last_valid  = valid;
        last_offset = offset;
    end

    // ------------------------------------------------------------ end of run
    task automatic report();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    initial begin
        wait (planned > 0);
        wait (edges >= planned + LATENCY + 2);
        #10;
        for (int s = 0; s < planned; s++)
            if (required[s]) begin
                checks++;
                if (checked[s] != 1)
                    fail($sformatf("sample %0d (%s) checked %0d times", s, group_name(group[s]),
                                   checked[s]));
            end
        checks++;
        if (searches != completions || started != calibrations)
            fail($sformatf("%0d of %0d calibrations started, %0d of %0d searches ended",
                           started, calibrations, searches, completions));
        checks++;
        if (valid_pending)
            fail("valid did not return after the last calibration");
        report();
        $finish;
    end

    initial begin
        #(100.0 * CYCLE_LIMIT);
        fail($sformatf("cycle limit of %0d periods reached", CYCLE_LIMIT));
        report();
        $finish;
    end

endmodule

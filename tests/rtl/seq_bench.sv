// ------------------------------------------------------------------------------
// seq_bench.sv             self-checking sequencer bench around the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_bench;

    localparam real PERIOD      = 50.0;
    localparam real LSB         = 0.5 / 512.0;
    localparam real THRESHOLD   = 0.125;
    localparam real RATIO_STEP  = 4.94e-4;
    localparam int  WAIT_CLOCKS = 24;
    localparam int  LAST_PHASE  = 18;
    localparam int  TIMEOUT     = 60;
    localparam int  RUN_CLOCKS  = 100000;

    // ==========================================================================
    // Converter model
    // ==========================================================================

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic       start       = 1'b1;
    logic       en          = 1'b1;
    logic [6:0] trim        = 7'd64;
    logic       force_en    = 1'b0;
    logic [3:0] force_cycle = 4'd0;
    logic [1:0] force_d     = 2'b00;
    real        vin         = 0.0;
    logic [9:0] data;
    logic       valid;

    poicyc_model converter (.*);

    always #(PERIOD / 2) clk = !clk;

    // sequencer outputs in port order
    wire [13:0] controls = {converter.bias_en, converter.pre, converter.trk, converter.smp,
                            converter.t12cmi, converter.t12sum, converter.t3cmi, converter.t3sum,
                            converter.b1out, converter.b2out, converter.selp, converter.seln,
                            converter.selcm, converter.cmp};
    wire [25:0] outputs  = {controls, data, valid};
    wire        trk      = converter.trk;

    // control words: bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm cmp
    localparam logic [13:0] PARKED   = 14'b0101_1010_0000_00;
    localparam logic [13:0] PRETRACK = 14'b1101_1010_0000_00;
    localparam logic [13:0] TRACK    = 14'b1011_1010_0000_00;
    localparam logic [13:0] HOLD     = 14'b1000_0110_1100_01;
    localparam logic [13:0] AMPLIFY  = 14'b1000_0110_1000_00;
    localparam logic [13:0] TRANSFER = 14'b1000_1001_1100_01;
    localparam logic [13:0] SELECT   = 14'b0000_0000_0011_10;

    // ==========================================================================
    // Bookkeeping
    // ==========================================================================

    int checks   = 0;
    int failures = 0;

    task automatic fail(input string reason);
        failures++;
        $display("FAIL at %t: %s", $time, reason);
    endtask

    task automatic check(input bit good, input string reason);
        checks++;
        if (!good) fail(reason);
    endtask

    // Icarus gives $isunknown of a concatenation as 1 even when every bit is
    // known, so the reduction XOR stands in for it.
    function automatic bit unknown(input logic [25:0] value);
        return ^value === 1'bx;
    endfunction

    // ==========================================================================
    // Reference transfer
    // ==========================================================================

    function automatic int ideal_code(input real level);
        real exact;
        exact = 512.0 + level / LSB;
        if (exact >= 1023.0) return 1023;
        if (exact <= 1.0) return 1;
        return $rtoi($floor(exact + 0.5));
    endfunction

    function automatic bit half_lsb_tie(input real level);
        real exact, fraction;
        exact    = 512.0 + level / LSB;
        fraction = exact - $floor(exact) - 0.5;
        return fraction < 1e-9 && fraction > -1e-9;
    endfunction

    function automatic int compare(input real residue);
        return residue > THRESHOLD ? 1 : (residue > -THRESHOLD ? 0 : -1);
    endfunction

    function automatic int pinned_decision(input logic [1:0] code);
        case (code)
            2'b01:   return 1;
            2'b11:   return -1;
            default: return 0;
        endcase
    endfunction

    // residue that decision k of an ideal stage compares
    function automatic real residue_at(input real level, input int k);
        real residue;
        residue = level;
        for (int i = 1; i < k; i++)
            residue = 2.0 * residue - 0.5 * compare(residue);
        return residue;
    endfunction

    function automatic int rsd_code(input real level, input int pinned_cycle, input int pinned);
        real residue;
        int  decision, sum;
        residue = level;
        sum     = 0;
        for (int i = 1; i <= 9; i++) begin
            decision = i == pinned_cycle ? pinned : compare(residue);
            sum      = 2 * sum + decision;
            residue  = 2.0 * residue - 0.5 * decision;
        end
        return 512 + sum;
    endfunction

    // input moved onto the nearer threshold of decision k, then by offset
    function automatic real on_threshold(input real level, input int k, input real offset);
        real residue;
        residue = residue_at(level, k);
        return level + ((residue >= 0.0 ? THRESHOLD : -THRESHOLD) - residue) / real'(1 << (k - 1)) + offset;
    endfunction

    function automatic bit near_threshold(input real level);
        real residue, distance;
        for (int k = 1; k <= 9; k++) begin
            residue  = residue_at(level, k);
            distance = (residue < 0.0 ? -residue : residue) - THRESHOLD;
            if (distance < 1e-4 && distance > -1e-4) return 1'b1;
        end
        return 1'b0;
    endfunction

    // ==========================================================================
    // Monitor
    // ==========================================================================
    // Samples at the rising edge, before the sequencer's registers move, so
    // each edge shows the phase that it ends. A conversion is followed from its
    // first track edge; en low at an edge or rst_n low drops it.

    bit         reset_seen        = 1'b0;
    bit         ideal_stage       = 1'b1;
    bit         open              = 1'b0;
    bit         expect_valid      = 1'b0;
    bit         reset_values_held = 1'b1;
    int         phase;
    int         cycle;
    int         sum;
    int         decisions [1:9];
    int         pinned_cycle;
    int         pinned;
    real        sampled;
    int         expected_code;
    real        expected_level;
    int         expected_pinned_cycle;
    int         expected_pinned;
    string      sequence_error    = "";
    string      dac_error         = "";
    string      hold_error        = "";
    string      unknown_error     = "";
    logic [9:0] held              = 10'd0;
    int         valid_clocks      = 0;
    int         conversions       = 0;
    int         near_conversions  = 0;
    bit         ideal_conversion;
    bit         expected_ideal;

    task automatic expect_word(input logic [13:0] word);
        if (controls !== word && sequence_error == "")
            sequence_error = $sformatf("phase %0d ending at %t had controls %b, %b expected",
                                       phase, $time, controls, word);
    endtask

    task automatic take_decision();
        int observed;
        cycle++;
        if (converter.cmp_hi === 1'b1)
            observed = 1;
        else if (converter.cmp_lo === 1'b1)
            observed = 0;
        else if (converter.cmp_hi === 1'b0 && converter.cmp_lo === 1'b0)
            observed = -1;
        else begin
            observed = 0;
            if (sequence_error == "")
                sequence_error = $sformatf("comparators unknown at decision %0d, %t", cycle, $time);
        end
        decisions[cycle] = observed;
        if (force_en === 1'b1 && force_cycle == 4'(cycle)) begin
            decisions[cycle] = pinned_decision(force_d);
            pinned_cycle     = cycle;
            pinned           = decisions[cycle];
        end
        sum = 2 * sum + decisions[cycle];
    endtask

    task automatic step();
        logic [13:0] select;
        if (!open) begin
            if (trk === 1'b1) begin
                open             = 1'b1;
                phase            = 0;
                cycle            = 0;
                sum              = 0;
                pinned_cycle     = 0;
                pinned           = 0;
                sampled          = vin;
                ideal_conversion = ideal_stage;
                sequence_error   = "";
                dac_error        = "";
                expect_word(TRACK);
            end
            return;
        end

        phase++;
        if (phase == 1) begin
            sampled = vin;
            expect_word(TRACK);
        end else if (phase % 2 == 0) begin
            expect_word(phase == 2 ? HOLD : TRANSFER);
            take_decision();
        end else begin
            expect_word(AMPLIFY | (controls & SELECT));
            select = decisions[cycle] > 0 ? 14'b1000 : (decisions[cycle] < 0 ? 14'b0100 : 14'b0010);
            if ((controls & SELECT) !== select && dac_error == "")
                dac_error = $sformatf("amplify %0d at %t selected %b, decision %0d",
                                      cycle, $time, controls[3:1], decisions[cycle]);
        end

        if (phase == LAST_PHASE) begin
            open                  = 1'b0;
            expect_valid          = 1'b1;
            expected_code         = 512 + sum;
            expected_level        = sampled;
            expected_pinned_cycle = pinned_cycle;
            expected_pinned       = pinned;
            expected_ideal        = ideal_conversion;
        end
    endtask

    task automatic take_code();
        string forcing;
        check(expect_valid, $sformatf("valid with code %0d but no whole conversion before it", data));
        if (expect_valid) begin
            forcing = expected_pinned_cycle == 0 ? "" :
                      $sformatf(", decision %0d forced to %0d", expected_pinned_cycle, expected_pinned);
            if (controls !== PRETRACK && sequence_error == "")
                sequence_error = $sformatf("controls %b with valid, pre-track expected", controls);
            check(data === 10'(expected_code),
                  $sformatf("code %0d, RSD sum of the decisions %0d (vin %.9f V%s)",
                            data, expected_code, expected_level, forcing));
            // A forced decision beyond the RSD overlap moves the code off the
            // ideal transfer, so the ideal check waits for the ideal stage's
            // own RSD code to agree with it.
            if (expected_ideal && !half_lsb_tie(expected_level) &&
                (expected_pinned_cycle == 0 ||
                 rsd_code(expected_level, expected_pinned_cycle, expected_pinned) == ideal_code(expected_level)))
                check(data === 10'(ideal_code(expected_level)),
                      $sformatf("code %0d, ideal %0d (vin %.9f V%s)",
                                data, ideal_code(expected_level), expected_level, forcing));
            check(sequence_error == "", sequence_error);
            check(dac_error == "", dac_error);
            if (near_threshold(expected_level)) near_conversions++;
        end
        check(hold_error == "", hold_error);
        check(unknown_error == "", unknown_error);
        hold_error    = "";
        unknown_error = "";
        held          = data;
        conversions++;
    endtask

    always @(posedge clk) begin : monitor
        if (rst_n !== 1'b1) begin
            if (reset_seen && !(controls === PARKED && data === 10'd0 && valid === 1'b0))
                reset_values_held = 1'b0;
        end else begin
            if (valid === 1'b1) begin
                valid_clocks++;
                if (valid_clocks == 1) take_code();
            end else begin
                if (expect_valid)
                    check(1'b0, $sformatf("no valid after the ninth decision (code %0d expected)", expected_code));
                if (valid_clocks > 0) begin
                    check(valid_clocks == 1, $sformatf("valid high for %0d clocks", valid_clocks));
                    valid_clocks = 0;
                end
                if (data !== held && hold_error == "")
                    hold_error = $sformatf("data moved from %0d to %0d without valid by %t", held, data, $time);
            end
            expect_valid = 1'b0;

            if (en !== 1'b1) open = 1'b0;
            else step();
        end
    end

    always @(negedge rst_n) begin
        reset_seen   = 1'b1;
        open         = 1'b0;
        expect_valid = 1'b0;
        held         = 10'd0;
        valid_clocks = 0;
    end

    // unknown outputs, on any change and at both clock edges
    task automatic note_unknown();
        if (reset_seen && unknown(outputs) && unknown_error == "")
            unknown_error = $sformatf("unknown output at %t: controls %b data %b valid %b",
                                      $time, controls, data, valid);
    endtask

    // Bits of a word settle one by one within a time step, so the check
    // waits 10 ps after a change.
    always @(outputs) begin
        #0.01;
        note_unknown();
    end

    always @(clk) begin
        #1;
        note_unknown();
    end

    initial begin : watchdog
        repeat (RUN_CLOCKS) @(posedge clk);
        $fatal(1, "seq_bench: still running after %0d clocks", RUN_CLOCKS);
    end

    // ==========================================================================
    // Driver
    // ==========================================================================
    // Pins change on a falling edge in pre-track or idle, so they are settled
    // long before the next track ends.

    integer seed = 20511;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic int random_trim();
        return $unsigned($random(seed)) % 128;
    endfunction

    task automatic set_pins(input real level, input int trim_code, input bit force_on,
                            input int force_at, input logic [1:0] force_code);
        vin         = level;
        trim        = 7'(trim_code);
        force_en    = force_on;
        force_cycle = 4'(force_at);
        force_d     = force_code;
    endtask

    task automatic wait_valid(input string what);
        int clocks;
        clocks = 0;
        do begin
            @(posedge clk);
            #1;
            clocks++;
            if (clocks > TIMEOUT) $fatal(1, "seq_bench: no valid within %0d clocks (%0s)", TIMEOUT, what);
        end while (valid !== 1'b1);
    endtask

    task automatic wait_track(input string what);
        int clocks;
        clocks = 0;
        do begin
            @(posedge clk);
            #1;
            clocks++;
            if (clocks > TIMEOUT) $fatal(1, "seq_bench: no track phase within %0d clocks (%0s)", TIMEOUT, what);
        end while (trk !== 1'b1);
    endtask

    // one conversion, entered just after a valid edge
    task automatic convert(input real level, input int trim_code, input bit force_on,
                           input int force_at, input logic [1:0] force_code);
        @(negedge clk);
        set_pins(level, trim_code, force_on, force_at, force_code);
        wait_valid("conversion");
    endtask

    task automatic convert_plain(input real level);
        convert(level, random_trim(), 1'b0, 0, 2'b00);
    endtask

    // Edge 1 is the first rising edge that sees the release; the first track
    // phase starts after 24 clocks of wait and one of pre-track.
    task automatic count_wait(input string what);
        int edges;
        bit early_valid, parked;
        edges       = 0;
        early_valid = 1'b0;
        parked      = 1'b1;
        do begin
            @(posedge clk);
            #1;
            edges++;
            early_valid |= valid !== 1'b0;
            if (trk !== 1'b1) parked &= controls === PRETRACK;
        end while (trk !== 1'b1 && edges < TIMEOUT);
        if (trk !== 1'b1) $fatal(1, "seq_bench: no track phase within %0d clocks %0s", TIMEOUT, what);
        check(edges == WAIT_CLOCKS + 2,
              $sformatf("first track at edge %0d %0s, edge %0d expected", edges, what, WAIT_CLOCKS + 2));
        check(!early_valid, {"valid during the wait ", what});
        check(parked, {"controls left pre-track with the bias on during the wait ", what});
    endtask

    task automatic drop_enable(input int phase_at, input int low_clocks, input real broken, input real next);
        bit seen_valid, parked;
        seen_valid = 1'b0;
        parked     = 1'b1;
        @(negedge clk);
        set_pins(broken, random_trim(), 1'b0, 0, 2'b00);
        wait_track("before en falls");
        repeat (phase_at) @(posedge clk);
        @(negedge clk);
        en = 1'b0;
        repeat (low_clocks) begin
            @(posedge clk);
            #1;
            seen_valid |= valid !== 1'b0;
            parked     &= controls === PARKED;
        end
        check(!seen_valid, $sformatf("valid after en fell in phase %0d", phase_at));
        check(parked, $sformatf("controls not parked with the bias off after en fell in phase %0d", phase_at));
        @(negedge clk);
        vin = next;
        en  = 1'b1;
        count_wait($sformatf("after en rose (en low in phase %0d for %0d clocks)", phase_at, low_clocks));
        wait_valid("first conversion after en rose");
    endtask

    task automatic assert_reset(input string what);
        rst_n = 1'b0;
        #1;
        check(!unknown(outputs), {"outputs unknown 1 ns after rst_n fell ", what});
        check(controls === PARKED && data === 10'd0 && valid === 1'b0,
              $sformatf("outputs %b %b %b 1 ns after rst_n fell %0s, reset values expected",
                        controls, data, valid, what));
        reset_values_held = 1'b1;
    endtask

    task automatic release_reset(input string what);
        check(reset_values_held, {"outputs left their reset values while rst_n was low ", what});
        rst_n = 1'b1;
    endtask

    // rst_n falls offset ns into phase phase_at, stays low over the given
    // number of rising edges and rises 10 ns after the last of them, or 11 ns
    // after its fall if there are none.
    task automatic pulse_reset(input int phase_at, input real offset, input int edges,
                               input real broken, input real next);
        string what;
        what = $sformatf("in phase %0d for %0d edges", phase_at, edges);
        @(negedge clk);
        set_pins(broken, random_trim(), 1'b0, 0, 2'b00);
        wait_track("before rst_n falls");
        repeat (phase_at) @(posedge clk);
        #(offset);
        assert_reset(what);
        repeat (edges) @(posedge clk);
        #10;
        vin = next;
        release_reset(what);
        count_wait({"after rst_n rose ", what});
        wait_valid("first conversion after reset");
    endtask

    task automatic pause_start(input int phase_at, input int idle_clocks, input real level, input real next);
        bit idle;
        int edges;
        idle = 1'b1;
        @(negedge clk);
        set_pins(level, random_trim(), 1'b0, 0, 2'b00);
        wait_track("before start falls");
        repeat (phase_at) @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        wait_valid("conversion in flight as start falls");
        repeat (idle_clocks) begin
            @(posedge clk);
            #1;
            idle &= controls === PRETRACK && valid === 1'b0;
        end
        if (idle_clocks > 0)
            check(idle, $sformatf("not idle in pre-track for %0d clocks with start low", idle_clocks));
        @(negedge clk);
        vin   = next;
        start = 1'b1;
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
        end while (trk !== 1'b1 && edges < TIMEOUT);
        check(edges == 2, $sformatf("first track at edge %0d after start rose, edge 2 expected", edges));
        wait_valid("first conversion after start rose");
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    // force_d in the order +1, -1, 0 and the reserved 10
    function automatic logic [1:0] force_code(input int index);
        case (index)
            0:       return 2'b01;
            1:       return 2'b11;
            2:       return 2'b00;
            default: return 2'b10;
        endcase
    endfunction

    function automatic int trim_code(input int index);
        return index == 0 ? 0 : (index == 1 ? 64 : 127);
    endfunction

    initial begin : run
        real base;
        int  code_zero, code_plus;
        int  moved [3];
        int  mirrored [3];

        $timeformat(-9, 1, " ns", 0);

        // power-up reset, asserted between clock edges
        set_pins(0.0, 64, 1'b0, 0, 2'b00);
        #3;
        assert_reset("at power-up");
        repeat (3) @(posedge clk);
        #10;
        release_reset("at power-up");
        count_wait("after the power-up reset");
        wait_valid("first conversion");

        // range ends and overrange
        convert_plain(LSB);
        convert_plain(-LSB);
        convert_plain(0.5);
        convert_plain(-0.5);
        convert_plain(0.4995);
        convert_plain(-0.4995);
        convert_plain(511.0 * LSB);
        convert_plain(-511.0 * LSB);
        convert_plain(510.5 * LSB + 1e-9);
        convert_plain(510.5 * LSB - 1e-9);
        convert_plain(-510.5 * LSB + 1e-9);
        convert_plain(-510.5 * LSB - 1e-9);
        convert_plain(0.5 * LSB + 1e-9);
        convert_plain(-0.5 * LSB - 1e-9);
        convert_plain(0.51);
        convert_plain(-0.51);
        convert_plain(0.6);
        convert_plain(-0.6);
        convert_plain(1.0);
        convert_plain(-1.0);
        convert_plain(2.0);
        convert_plain(-2.0);

        // inputs on and beside each decision's thresholds
        for (int k = 1; k <= 9; k++)
            for (int n = 0; n < 4; n++) begin
                base = uniform(-0.45, 0.45);
                convert_plain(on_threshold(base, k, 0.0));
                convert_plain(on_threshold(base, k, 1e-9));
                convert_plain(on_threshold(base, k, -1e-9));
                convert_plain(on_threshold(base, k, 2e-5));
                convert_plain(on_threshold(base, k, -2e-5));
            end

        // random inputs and trim codes
        for (int n = 0; n < 700; n++)
            convert_plain(uniform(-0.52, 0.52));

        // forced decisions, every cycle and force_d
        for (int k = 1; k <= 9; k++)
            for (int c = 0; c < 4; c++) begin
                convert(-0.45, random_trim(), 1'b1, k, force_code(c));
                convert(-0.2, random_trim(), 1'b1, k, force_code(c));
                convert(-0.04, random_trim(), 1'b1, k, force_code(c));
                convert(0.07, random_trim(), 1'b1, k, force_code(c));
                convert(0.26, random_trim(), 1'b1, k, force_code(c));
                convert(0.41, random_trim(), 1'b1, k, force_code(c));
                convert(uniform(-0.5, 0.5), random_trim(), 1'b1, k, force_code(c));
                convert(uniform(-0.5, 0.5), random_trim(), 1'b1, k, force_code(c));
            end

        // forced step of cycle 1 near +Vref/4, no jump with an ideal stage
        convert(0.1263, 64, 1'b1, 1, 2'b00);
        code_zero = data;
        convert(0.1263, 64, 1'b1, 1, 2'b01);
        code_plus = data;
        check(code_zero == code_plus,
              $sformatf("cycle 1 forced to 0 and +1 at 0.1263 V gave %0d and %0d", code_zero, code_plus));
        convert(-0.1263, 64, 1'b1, 1, 2'b00);
        code_zero = data;
        convert(-0.1263, 64, 1'b1, 1, 2'b11);
        code_plus = data;
        check(code_zero == code_plus,
              $sformatf("cycle 1 forced to 0 and -1 at -0.1263 V gave %0d and %0d", code_zero, code_plus));

        // force cycles that match no decision, and force_en low
        convert(0.3, random_trim(), 1'b1, 0, 2'b11);
        convert(-0.3, random_trim(), 1'b1, 10, 2'b01);
        convert(0.3, random_trim(), 1'b1, 15, 2'b11);
        convert(0.3, random_trim(), 1'b0, 1, 2'b11);
        convert(-0.3, random_trim(), 1'b0, 9, 2'b01);

        // en low in the middle of a conversion
        drop_enable(0, 1, 0.2, -0.3117);
        drop_enable(1, 3, -0.2, 0.1234);
        drop_enable(2, 1, 0.4, -0.0071);
        drop_enable(3, 30, -0.4, 0.4444);
        drop_enable(4, 2, 0.1, -0.2718);
        drop_enable(9, 5, -0.1, 0.3141);
        drop_enable(12, 1, 0.33, -0.4321);
        drop_enable(17, 4, -0.33, 0.0505);
        drop_enable(18, 1, 0.45, -0.1618);
        drop_enable(18, 26, -0.45, 0.2222);

        // en low again within the wait restarts it
        @(negedge clk);
        vin = -0.3535;
        en  = 1'b0;
        repeat (2) @(negedge clk);
        en = 1'b1;
        repeat (10) @(negedge clk);
        en = 1'b0;
        @(negedge clk);
        en = 1'b1;
        count_wait("after en rose again within the wait");
        wait_valid("first conversion after the second en rise");

        // rst_n low in the middle of a conversion
        pulse_reset(0, 7.0, 0, 0.25, -0.1111);
        pulse_reset(2, 30.0, 1, -0.25, 0.3690);
        pulse_reset(5, 12.0, 3, 0.05, -0.4747);
        pulse_reset(11, 3.0, 0, -0.05, 0.1919);
        pulse_reset(18, 20.0, 2, 0.44, -0.2929);

        // rst_n low within the wait restarts it
        @(negedge clk);
        vin = 0.2868;
        assert_reset("after a conversion");
        @(posedge clk);
        #10;
        release_reset("after a conversion");
        repeat (12) @(negedge clk);
        assert_reset("within the wait");
        #20;
        release_reset("within the wait");
        count_wait("after rst_n rose within the wait");
        wait_valid("first conversion after the second reset");

        // start low between conversions
        pause_start(5, 30, 0.1357, -0.2468);
        pause_start(18, 1, -0.3579, 0.4680);
        pause_start(10, 0, 0.0001, -0.0001);
        pause_start(1, 7, -0.4999, 0.4999);

        // trim pins reach the stage, ideal codes unmoved
        for (int b = 0; b < 7; b++) begin
            convert(uniform(-0.5, 0.5), 1 << b, 1'b0, 0, 2'b00);
            check(converter.stage.trim === trim,
                  $sformatf("stage trim %b with pins %b", converter.stage.trim, trim));
        end

        // With a trim step in the stage, trim 0 and 127 move the code to
        // opposite sides of the ideal one, and mirror it for the negative
        // input. Each change of the stage's ratio step takes effect from the
        // next conversion, whose track latches ideal_stage.
        ideal_stage                = 1'b0;
        converter.stage.ratio_step = RATIO_STEP;
        for (int i = 0; i < 3; i++) begin
            convert(0.3, trim_code(i), 1'b0, 0, 2'b00);
            moved[i] = int'(data) - ideal_code(0.3);
        end
        for (int i = 0; i < 3; i++) begin
            convert(-0.3, trim_code(i), 1'b0, 0, 2'b00);
            mirrored[i] = int'(data) - ideal_code(-0.3);
        end
        converter.stage.ratio_step = 0.0;
        ideal_stage                = 1'b1;
        check(moved[1] == 0 && moved[0] * moved[2] < 0 && moved[0] * moved[0] >= 4 && moved[2] * moved[2] >= 4,
              $sformatf("codes at 0.3 V moved by %0d, %0d and %0d from ideal for trim 0, 64 and 127 with a ratio step",
                        moved[0], moved[1], moved[2]));
        check(mirrored[0] == -moved[0] && mirrored[1] == 0 && mirrored[2] == -moved[2],
              $sformatf("codes at -0.3 V moved by %0d, %0d and %0d against %0d, %0d and %0d at 0.3 V",
                        mirrored[0], mirrored[1], mirrored[2], moved[0], moved[1], moved[2]));
        convert(0.3, 0, 1'b0, 0, 2'b00);
        convert(-0.3, 127, 1'b0, 0, 2'b00);

        // last window
        repeat (3) @(posedge clk);
        #1;
        check(hold_error == "", hold_error);
        check(unknown_error == "", unknown_error);

        $display("%0d conversions, %0d of them within 1e-4 of a threshold", conversions, near_conversions);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule

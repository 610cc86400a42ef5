// ------------------------------------------------------------------------------
// tb_sequencer.sv          self-checking sequencer testbench
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sequencer;

    localparam real PERIOD      = 50.0;
    localparam int  WAIT_CLOCKS = 24;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       en = 1'b0;
    logic       force_en = 1'b0;
    logic [3:0] force_cycle = 4'd0;
    logic [1:0] force_d = 2'b00;
    logic       cmp_hi = 1'b0;
    logic       cmp_lo = 1'b0;

    logic       bias_en, pre, trk, smp, t12cmi, t12sum, t3cmi, t3sum;
    logic       b1out, b2out, selp, seln, selcm, cmp;
    logic [9:0] data;
    logic       valid;

    poicyc_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Bookkeeping
    // ==========================================================================

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Icarus gives $isunknown of a concatenation as 1 even when every bit is
    // known, so the reduction XOR stands in for it.
    function automatic bit unknown_outputs();
        return (^{bias_en, pre, trk, smp, t12cmi, t12sum, t3cmi, t3sum,
                  b1out, b2out, selp, seln, selcm, cmp, data, valid}) === 1'bx;
    endfunction

    function automatic bit parked(input bit bias);
        return {bias_en, pre, trk, smp, t12cmi, t12sum, t3cmi, t3sum,
                b1out, b2out, selp, seln, selcm, cmp} == {bias, 13'b10_1101_0000_000};
    endfunction

    // ==========================================================================
    // Stage and comparator model
    // ==========================================================================
    // Residues are in units of Vref. The model follows the sequencer's own
    // switch controls, so a wrong DAC selection shows up in the code.

    real vin       = 0.0;
    real residue   = 0.0;
    real offset_hi = 0.0;
    real offset_lo = 0.0;

    int  cycle;
    int  expected_sum;
    int  expected_code;
    int  last_decision;
    bit  sel_error;

    function automatic int pinned_decision(input logic [1:0] code);
        case (code)
            2'b01:   return 1;
            2'b11:   return -1;
            default: return 0;
        endcase
    endfunction

    always @(posedge clk) begin
        #1;
        if (trk || pre) begin
            residue      = vin;
            cycle        = 0;
            expected_sum = 0;
        end
        if (t12sum && b1out && !b2out) begin
            if (selp + seln + selcm != 1 || (selp ? 1 : seln ? -1 : 0) != last_decision)
                sel_error = 1'b1;
            residue = 2.0 * residue - (selp ? 1.0 : seln ? -1.0 : 0.0);
        end else if (selp || seln || (selcm && (t12sum || t3sum))) begin
            sel_error = 1'b1;
        end
    end

    always @(negedge clk) begin
        if (cmp) begin
            cycle++;
            cmp_hi = residue > 0.25 + offset_hi;
            cmp_lo = residue > -0.25 + offset_lo;
            last_decision = cmp_hi ? 1 : cmp_lo ? 0 : -1;
            if (force_en && force_cycle == cycle)
                last_decision = pinned_decision(force_d);
            expected_sum = 2 * expected_sum + last_decision;
            if (cycle == 9)
                expected_code = 512 + expected_sum;
        end
    end

    // ==========================================================================
    // Conversions
    // ==========================================================================

    task automatic next_valid(output int clocks);
        clocks = 0;
        do begin
            @(posedge clk);
            #2;
            clocks++;
        end while (!valid && clocks < 40);
    endtask

    task automatic convert(input real input_level, input int tolerance_lsb, input string what);
        int  clocks;
        real ideal;
        vin       = input_level;
        sel_error = 1'b0;
        next_valid(clocks);
        check(clocks <= 21, {what, ": conversion finished"});
        check(data == 10'(expected_code), $sformatf("%s: code %0d, RSD sum %0d", what, data, expected_code));
        check(!sel_error, {what, ": DAC selection follows the decisions"});
        ideal = 512.0 + 512.0 * input_level;
        if (ideal > 1023.0) ideal = 1023.0;
        if (ideal < 1.0) ideal = 1.0;
        check(data >= ideal - 0.5 - tolerance_lsb && data <= ideal + 0.5 + tolerance_lsb,
              $sformatf("%s: code %0d against %.1f", what, data, ideal));
        @(posedge clk);
        #2;
        check(!valid, {what, ": valid lasts one clock"});
    endtask

    // Counts the clocks from the first edge that sees en high to the first
    // track phase, checking that valid stays low on the way. Idle and pretrack
    // drive the same switches, so the first track phase marks the start.
    task automatic wait_from_enable(input string what);
        int  clocks = 0;
        bit  early_valid = 1'b0;
        bit  bias_low = 1'b0;
        do begin
            @(posedge clk);
            #2;
            clocks++;
            early_valid |= valid;
            bias_low |= !bias_en;
        end while (!trk && clocks < 40);
        check(clocks == WAIT_CLOCKS + 2, $sformatf("%s: first track after %0d clocks", what, clocks - 1));
        check(!early_valid, {what, ": valid low through the wait"});
        check(!bias_low, {what, ": bias on through the wait"});
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin
        int  clocks;
        int  code_zero;
        bit  seen_valid;

        // reset
        $timeformat(-9, 0, " ns", 0);
        #1;
        rst_n = 1'b0;
        #1;
        check(!unknown_outputs(), "outputs known in reset");
        check(parked(1'b0), "reset parks with the bias off");
        en    = 1'b1;
        start = 1'b1;
        repeat (3) @(posedge clk);
        #2;
        check(!unknown_outputs(), "outputs known after clocks in reset");
        @(negedge clk);
        rst_n = 1'b1;
        wait_from_enable("after reset");

        // first whole conversion and the RSD sum
        convert(0.0, 0, "mid-scale");
        check(data == 10'd512, "mid-scale gives 512");
        convert(1.0, 0, "top of range");
        check(data == 10'd1023, "top of range gives 1023");
        convert(-1.0, 0, "bottom of range");
        check(data == 10'd1, "bottom of range gives 1");
        convert(0.3, 0, "input +0.3");
        convert(-0.4127, 0, "input -0.4127");
        convert(0.0012, 0, "input +0.0012");
        convert(-0.999, 0, "input -0.999");
        offset_hi = 0.11;
        offset_lo = -0.09;
        convert(0.2391, 1, "offset comparators, +0.2391");
        convert(-0.6052, 1, "offset comparators, -0.6052");
        offset_hi = -0.12;
        offset_lo = 0.10;
        convert(0.2391, 1, "opposite offsets, +0.2391");
        convert(0.7777, 1, "opposite offsets, +0.7777");
        offset_hi = 0.0;
        offset_lo = 0.0;

        // forced decisions
        force_en    = 1'b1;
        force_cycle = 4'd1;
        force_d     = 2'b00;
        convert(0.26, 0, "cycle 1 forced to 0");
        code_zero = data;
        force_d = 2'b01;
        convert(0.26, 0, "cycle 1 forced to +1");
        check(data == code_zero, "forced codes agree for an ideal stage");
        convert(0.1, 0, "cycle 1 forced to +1 against a 0");
        force_d = 2'b11;
        convert(-0.1, 0, "cycle 1 forced to -1");
        force_d = 2'b10;
        convert(0.4, 0, "reserved force_d decodes as 0");
        force_cycle = 4'd9;
        force_d     = 2'b01;
        convert(0.0, 1, "cycle 9 forced to +1");
        check(data == 10'd513, "cycle 9 forced to +1 gives 513");
        force_cycle = 4'd0;
        convert(0.0, 0, "force_cycle 0 forces nothing");
        check(data == 10'd512, "force_cycle 0 leaves 512");
        force_cycle = 4'd10;
        convert(0.0, 0, "force_cycle 10 forces nothing");
        check(data == 10'd512, "force_cycle 10 leaves 512");
        force_en = 1'b0;

        // en dropped in the middle of a conversion
        repeat (7) @(posedge clk);
        @(negedge clk);
        en = 1'b0;
        seen_valid = 1'b0;
        repeat (30) begin
            @(posedge clk);
            #2;
            seen_valid |= valid;
        end
        check(parked(1'b0), "en low parks with the bias off");
        check(!seen_valid, "no valid after en falls");
        check(!unknown_outputs(), "outputs known while en is low");
        @(negedge clk);
        en = 1'b1;
        wait_from_enable("after en rises");
        convert(-0.1234, 0, "first conversion after en rises");

        // start low lets the conversion in flight finish, then idles
        @(negedge clk);
        start = 1'b0;
        next_valid(clocks);
        check(valid, "conversion in flight finishes after start falls");
        repeat (25) @(posedge clk);
        #2;
        check(parked(1'b1), "idle parks with the bias on");
        check(!valid, "idle gives no valid");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule

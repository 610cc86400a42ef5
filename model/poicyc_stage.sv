// ------------------------------------------------------------------------------
// poicyc_stage.sv          real-number model of the 1.5-bit stage
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module poicyc_stage (
    input  logic       clk,
    input  logic       bias_en,
    input  logic       pre,
    input  logic       trk,
    input  logic       t12cmi,
    input  logic       t12sum,
    input  logic       t3cmi,
    input  logic       t3sum,
    input  logic       b1out,
    input  logic       b2out,
    input  logic       selp,
    input  logic       seln,
    input  logic       selcm,
    input  logic       cmp,
    input  logic [6:0] trim,
    input  real        vin,
    output logic       cmp_hi,
    output logic       cmp_lo
);

    localparam real PERIOD_NS = 50.0;

    // ==========================================================================
    // Parameters, ideal unless a file names them
    // ==========================================================================
    // Gains that move with the trim code follow C1/C2 = 1/(G - 1), which is a
    // straight line in the code weighted by each trim bit's own step.

    real vref             = 0.5;
    real sampling_gain    = 1.0;
    real sampling_cubic   = 0.0;    // 1/V^2
    real hold_offset      = 0.0;
    real first_gain       = 2.0;    // first amplify, at trim_reference
    real first_offset     = 0.0;
    real first_dac [2]    = '{0.5, 0.5};  // d = -1, +1
    real transfer_gain    = 1.0;
    real transfer_offset  = 0.0;
    real transfer_error [3] = '{0.0, 0.0, 0.0};  // after a decision of -1, 0, +1 in the phase
    real recurring_gain   = 2.0;    // amplify output to the next, at trim_reference
    real recurring_offset = 0.0;
    real recurring_dac [2] = '{0.5, 0.5};
    real trim_reference   = 64.0;
    real ratio_step       = 0.0;    // C1/C2 a trim unit
    real trim_weight [7]  = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0};
    real threshold_hi     = 0.125;
    real threshold_lo     = -0.125;
    real slew             = 0.0;    // V/ns, 0 settles at once
    real tau              = 0.0;    // ns
    real gap              = 1.0;    // ns of each phase lost to non-overlap
    real noise_sampling   = 0.0;    // V rms, differential
    real noise_hold       = 0.0;
    real noise_amplify    = 0.0;
    real noise_transfer   = 0.0;
    integer seed          = 1;

    task automatic set_parameter(input reg [8*40-1:0] name, input real value);
        if      (name == "vref")             vref             = value;
        else if (name == "sampling_gain")    sampling_gain    = value;
        else if (name == "sampling_cubic")   sampling_cubic   = value;
        else if (name == "hold_offset")      hold_offset      = value;
        else if (name == "first_gain")       first_gain       = value;
        else if (name == "first_offset")     first_offset     = value;
        else if (name == "first_dac_minus")  first_dac[0]     = value;
        else if (name == "first_dac_plus")   first_dac[1]     = value;
        else if (name == "transfer_gain")    transfer_gain    = value;
        else if (name == "transfer_offset")  transfer_offset  = value;
        else if (name == "transfer_minus")   transfer_error[0] = value;
        else if (name == "transfer_zero")    transfer_error[1] = value;
        else if (name == "transfer_plus")    transfer_error[2] = value;
        else if (name == "recurring_gain")   recurring_gain   = value;
        else if (name == "recurring_offset") recurring_offset = value;
        else if (name == "recurring_dac_minus") recurring_dac[0] = value;
        else if (name == "recurring_dac_plus")  recurring_dac[1] = value;
        else if (name == "trim_reference")   trim_reference   = value;
        else if (name == "ratio_step")       ratio_step       = value;
        else if (name == "trim_weight0")     trim_weight[0]   = value;
        else if (name == "trim_weight1")     trim_weight[1]   = value;
        else if (name == "trim_weight2")     trim_weight[2]   = value;
        else if (name == "trim_weight3")     trim_weight[3]   = value;
        else if (name == "trim_weight4")     trim_weight[4]   = value;
        else if (name == "trim_weight5")     trim_weight[5]   = value;
        else if (name == "trim_weight6")     trim_weight[6]   = value;
        else if (name == "threshold_hi")     threshold_hi     = value;
        else if (name == "threshold_lo")     threshold_lo     = value;
        else if (name == "slew")             slew             = value;
        else if (name == "tau")              tau              = value;
        else if (name == "gap")              gap              = value;
        else if (name == "noise_sampling")   noise_sampling   = value;
        else if (name == "noise_hold")       noise_hold       = value;
        else if (name == "noise_amplify")    noise_amplify    = value;
        else if (name == "noise_transfer")   noise_transfer   = value;
        else $fatal(1, "poicyc_stage: unknown parameter %0s", name);
    endtask

    // A parameter file holds 'name value' lines; '#' starts a comment line.
    initial begin : load
        string          path;
        string          text;
        reg [8*40-1:0]  name;
        real            value;
        integer         file, count, line;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if ($value$plusargs("stage=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "poicyc_stage: cannot open %0s", path);
            line = 0;
            while ($fgets(text, file)) begin
                line = line + 1;
                if (text.len() == 0 || text[0] == "#" || text[0] == "\n") continue;
                count = $sscanf(text, "%s %f", name, value);
                if (count != 2) $fatal(1, "poicyc_stage: %0s line %0d is not 'name value'", path, line);
                set_parameter(name, value);
            end
            $fclose(file);
        end
        if (threshold_hi <= threshold_lo) $fatal(1, "poicyc_stage: threshold_hi is not above threshold_lo");
    end

    // ==========================================================================
    // Trim
    // ==========================================================================

    function automatic real trim_units(input logic [6:0] code);
        trim_units = 0.0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (code[bit_index]) trim_units += trim_weight[bit_index];
    endfunction

    // gain at the code from its value at trim_reference, through C1/C2
    function automatic real trimmed(input real gain_at_reference, input logic [6:0] code);
        real ratio;
        ratio   = 1.0 / (gain_at_reference - 1.0) + ratio_step * (trim_units(code) - trim_reference);
        trimmed = 1.0 + 1.0 / ratio;
    endfunction

    // ==========================================================================
    // Noise and settling
    // ==========================================================================

    function automatic real gaussian(input real sigma);
        real first, second;
        if (sigma == 0.0) return 0.0;
        first  = ($unsigned($random(seed)) % 32'd2147483647 + 1.0) / 2147483648.0;
        second = ($unsigned($random(seed)) % 32'd2147483647) / 2147483648.0;
        return sigma * $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // slew at the rate until the error is slew * tau, then one time constant
    function automatic real settled(input real from, input real target, input real time_ns);
        real step, size, linear, slewing, error;
        step = target - from;
        size = step < 0.0 ? -step : step;
        if (tau <= 0.0 || time_ns <= 0.0) return time_ns <= 0.0 ? from : target;
        linear = slew > 0.0 ? slew * tau : size;
        if (size > linear) begin
            slewing = (size - linear) / slew;
            if (time_ns < slewing) return from + (step < 0.0 ? -slew : slew) * time_ns;
            error = linear * $exp(-(time_ns - slewing) / tau);
        end else
            error = size * $exp(-time_ns / tau);
        return target - (step < 0.0 ? -error : error);
    endfunction

    // ==========================================================================
    // Phases
    // ==========================================================================
    // The controls change on the rising edge; each phase starts from the
    // output that the last one reached and heads for its own target. The
    // first amplify takes the charge held on C1 and C2, so the OTA's noise in
    // hold reaches only the comparators; a recurring amplify takes the
    // transfer output that C1 and C2 sampled.

    typedef enum logic [2:0] {PARKED, TRACK, HOLD, AMPLIFY, TRANSFER} phase_t;

    phase_t phase      = PARKED;
    phase_t last_phase = PARKED;
    real    start      = 0.0;      // output at the phase's start
    real    target     = 0.0;
    real    residue    = 0.0;      // last amplify output, held on C3 in transfer
    real    held       = 0.0;      // C1 and C2 charge after sampling, as a voltage
    integer decision;

    always @(posedge clk) begin
        #0.001;
        start      = settled(start, target, PERIOD_NS - gap);
        last_phase = phase;
        decision   = selp ? 1 : (seln ? -1 : 0);

        if (!bias_en)
            phase = PARKED;
        else if (pre || trk)
            phase = TRACK;
        else if (t12sum && b1out && b2out)
            phase = HOLD;
        else if (t12sum && b1out && (selp || seln || selcm))
            phase = AMPLIFY;
        else if (t3sum && b1out && b2out)
            phase = TRANSFER;
        else
            $fatal(1, "poicyc_stage: no phase matches the controls at %0t", $time);

        case (phase)
            PARKED, TRACK: target = 0.0;
            HOLD: begin
                if (last_phase != TRACK) $fatal(1, "poicyc_stage: hold without track at %0t", $time);
                held   = sampling_gain * (vin + sampling_cubic * vin * vin * vin) + gaussian(noise_sampling)
                       + hold_offset;
                target = held + gaussian(noise_hold);
            end
            AMPLIFY:
                if (last_phase == HOLD)
                    target = trimmed(first_gain, trim) * held
                           - decision * first_dac[decision > 0] * (trimmed(first_gain, trim) - 1.0) / (first_gain - 1.0)
                           + first_offset + gaussian(noise_amplify);
                else if (last_phase == TRANSFER)
                    target = trimmed(recurring_gain, trim) / transfer_gain * start
                           - decision * recurring_dac[decision > 0] * (trimmed(recurring_gain, trim) - 1.0)
                             / (recurring_gain - 1.0)
                           + recurring_offset + gaussian(noise_amplify);
                else
                    $fatal(1, "poicyc_stage: amplify after neither hold nor transfer at %0t", $time);
            TRANSFER: begin
                if (last_phase != AMPLIFY) $fatal(1, "poicyc_stage: transfer without amplify at %0t", $time);
                residue = start;
                target  = transfer_gain * residue + transfer_offset + gaussian(noise_transfer);
            end
        endcase
    end

    // ==========================================================================
    // Comparators
    // ==========================================================================
    // Both decide on the falling edge of hold and transfer phases and keep
    // their outputs until the next strobe. The transfer output that C1 and C2
    // sample carries an error that follows the decision of its own strobe.

    real strobed;

    initial begin
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
    end

    always @(negedge clk) begin
        if (cmp) begin
            strobed = settled(start, target, PERIOD_NS / 2 - gap);
            cmp_hi  = strobed > threshold_hi;
            cmp_lo  = strobed > threshold_lo;
            if (phase == TRANSFER) target += transfer_error[cmp_hi ? 2 : (cmp_lo ? 1 : 0)];
        end
    end

endmodule

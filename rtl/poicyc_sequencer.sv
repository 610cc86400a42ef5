// ------------------------------------------------------------------------------
// poicyc_sequencer.sv      conversion sequencer with RSD correction
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module poicyc_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en,
    input  logic       force_en,
    input  logic [3:0] force_cycle,
    input  logic [1:0] force_d,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       bias_en,
    output logic       pre,
    output logic       trk,
    output logic       smp,
    output logic       t12cmi,
    output logic       t12sum,
    output logic       t3cmi,
    output logic       t3sum,
    output logic       b1out,
    output logic       b2out,
    output logic       selp,
    output logic       seln,
    output logic       selcm,
    output logic       cmp,
    output logic [9:0] data,
    output logic       valid
);

    localparam int WAIT_CLOCKS   = 24;
    localparam int PRETRACK      = 19;
    localparam int LAST_TRANSFER = 18;

    // ==========================================================================
    // State
    // ==========================================================================

    logic              running;
    logic [4:0]        phase;
    logic [4:0]        wait_count;
    logic signed [9:0] sum;

    // ==========================================================================
    // Decision of the phase that ends at this edge
    // ==========================================================================

    logic [3:0]        cycle;
    logic              deciding;
    logic              forced;
    logic signed [1:0] compared;
    logic signed [1:0] pinned;
    logic signed [1:0] decision;
    logic signed [9:0] sum_next;

    assign cycle    = phase[4:1];
    assign deciding = running && !phase[0] && phase >= 5'd2 && phase <= 5'(LAST_TRANSFER);
    assign forced   = force_en && force_cycle == cycle;

    // hi wins over a missing lo
    always_comb begin
        if (cmp_hi)      compared = 2'sd1;
        else if (cmp_lo) compared = 2'sd0;
        else             compared = -2'sd1;
    end

    // force_d 2'b10 is reserved and decodes as 0
    always_comb begin
        case (force_d)
            2'b01:   pinned = 2'sd1;
            2'b11:   pinned = -2'sd1;
            default: pinned = 2'sd0;
        endcase
    end

    assign decision = forced ? pinned : compared;
    assign sum_next = (sum <<< 1) + 10'(decision);

    // ==========================================================================
    // Next phase
    // ==========================================================================

    logic       ready;
    logic       running_next;
    logic [4:0] phase_next;

    assign ready = wait_count == 5'(WAIT_CLOCKS);

    always_comb begin
        running_next = running;
        phase_next   = phase;
        if (!en || !ready) begin
            running_next = 1'b0;
            phase_next   = 5'(PRETRACK);
        end else if (!running || phase == 5'(LAST_TRANSFER)) begin
            running_next = start;
            phase_next   = 5'(PRETRACK);
        end else if (phase == 5'(PRETRACK)) begin
            phase_next   = 5'd0;
        end else begin
            phase_next   = phase + 5'd1;
        end
    end

    // ==========================================================================
    // Controls of the next phase
    // ==========================================================================

    logic pretrack_next;
    logic track_next;
    logic hold_next;
    logic amplify_next;
    logic transfer_next;
    logic sampling_next;
    logic [13:0] controls_next;

    assign pretrack_next = running_next && phase_next == 5'(PRETRACK);
    assign track_next    = running_next && phase_next <= 5'd1;
    assign hold_next     = running_next && phase_next == 5'd2;
    assign amplify_next  = running_next && phase_next[0] && phase_next >= 5'd3 && phase_next <= 5'd17;
    assign transfer_next = running_next && !phase_next[0] && phase_next >= 5'd4 && phase_next <= 5'(LAST_TRANSFER);
    assign sampling_next = !running_next || pretrack_next || track_next;

    // DAC selection from the decision captured at this edge
    assign controls_next = {
        en,                                                  // bias_en
        pretrack_next || !running_next,                      // pre
        track_next,                                          // trk
        sampling_next,                                       // smp
        sampling_next || transfer_next,                      // t12cmi
        hold_next || amplify_next,                           // t12sum
        sampling_next || hold_next || amplify_next,          // t3cmi
        transfer_next,                                       // t3sum
        hold_next || amplify_next || transfer_next,          // b1out
        hold_next || transfer_next,                          // b2out
        amplify_next && decision == 2'sd1,                   // selp
        amplify_next && decision == -2'sd1,                  // seln
        amplify_next && decision == 2'sd0,                   // selcm
        hold_next || transfer_next                           // cmp
    };

    // ==========================================================================
    // Registers
    // ==========================================================================

    // park with the bias off, plates following the input through the plain gate
    localparam logic [13:0] CONTROLS_RESET = 14'b0101_1010_0000_00;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            phase      <= 5'(PRETRACK);
            wait_count <= 5'd0;
            sum        <= 10'sd0;
            data       <= 10'd0;
            valid      <= 1'b0;
            {bias_en, pre, trk, smp, t12cmi, t12sum, t3cmi, t3sum,
             b1out, b2out, selp, seln, selcm, cmp} <= CONTROLS_RESET;
        end else begin
            running <= running_next;
            phase   <= phase_next;
            {bias_en, pre, trk, smp, t12cmi, t12sum, t3cmi, t3sum,
             b1out, b2out, selp, seln, selcm, cmp} <= controls_next;

            if (!en)
                wait_count <= 5'd0;
            else if (!ready)
                wait_count <= wait_count + 5'd1;

            if (pretrack_next)
                sum <= 10'sd0;
            else if (deciding && en)
                sum <= sum_next;

            valid <= 1'b0;
            if (deciding && en && phase == 5'(LAST_TRANSFER)) begin
                data  <= 10'd512 + sum_next;
                valid <= 1'b1;
            end
        end
    end

endmodule

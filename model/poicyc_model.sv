// ------------------------------------------------------------------------------
// poicyc_model.sv          converter model: sequencer around the stage model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module poicyc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en,
    input  logic [6:0] trim,
    input  logic       force_en,
    input  logic [3:0] force_cycle,
    input  logic [1:0] force_d,
    input  real        vin,
    output logic [9:0] data,
    output logic       valid
);

    logic cmp_hi, cmp_lo;
    logic bias_en, pre, trk, smp, t12cmi, t12sum, t3cmi, t3sum;
    logic b1out, b2out, selp, seln, selcm, cmp;

    poicyc_sequencer sequencer (
        .clk, .rst_n, .start, .en, .force_en, .force_cycle, .force_d, .cmp_hi, .cmp_lo,
        .bias_en, .pre, .trk, .smp, .t12cmi, .t12sum, .t3cmi, .t3sum,
        .b1out, .b2out, .selp, .seln, .selcm, .cmp, .data, .valid
    );

    poicyc_stage stage (
        .clk, .bias_en, .pre, .trk, .t12cmi, .t12sum, .t3cmi, .t3sum,
        .b1out, .b2out, .selp, .seln, .selcm, .cmp, .trim, .vin, .cmp_hi, .cmp_lo
    );

endmodule

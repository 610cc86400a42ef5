// ------------------------------------------------------------------------------
// poicyc_convert.sv        model conversions of an input list
// ------------------------------------------------------------------------------
// Each line of +inputs holds one conversion: differential input (V), trim
// code, force_en, force_cycle and force_d. Inputs and pins change on the
// valid edge, which is also the start of the next conversion's pretrack, so
// they are settled long before the next sampling instant. Codes go to
// +codes, one a line.

`timescale 1ns / 1ps

module poicyc_convert;

    localparam real HALF_PERIOD = 25.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b1;
    logic       en = 1'b1;
    logic [6:0] trim = 7'd64;
    logic       force_en = 1'b0;
    logic [3:0] force_cycle = 4'd1;
    logic [1:0] force_d = 2'b00;
    real        vin = 0.0;
    logic [9:0] data;
    logic       valid;

    poicyc_model converter (.*);

    always #HALF_PERIOD clk = !clk;

    string  input_path, code_path;
    integer inputs, codes, count, done, line;
    integer trim_code, force_on, cycle, forced;
    real    level;

    task automatic next_input(output logic more);
        more = 1'b0;
        if ($feof(inputs)) return;
        line  = line + 1;
        count = $fscanf(inputs, "%f %d %d %d %d\n", level, trim_code, force_on, cycle, forced);
        if (count != 5) $fatal(1, "poicyc_convert: %0s line %0d is not 'vin trim force_en force_cycle force_d'",
                               input_path, line);
        if (trim_code < 0 || trim_code > 127 || cycle < 1 || cycle > 9 || forced < -1 || forced > 1)
            $fatal(1, "poicyc_convert: %0s line %0d is out of range", input_path, line);
        vin         = level;
        trim        = 7'(trim_code);
        force_en    = force_on != 0;
        force_cycle = 4'(cycle);
        force_d     = forced == 1 ? 2'b01 : (forced == -1 ? 2'b11 : 2'b00);
        more        = 1'b1;
    endtask

    logic more;

    initial begin
        if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "poicyc_convert: +inputs=FILE is missing");
        if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "poicyc_convert: +codes=FILE is missing");
        inputs = $fopen(input_path, "r");
        if (inputs == 0) $fatal(1, "poicyc_convert: cannot open %0s", input_path);
        codes = $fopen(code_path, "w");
        if (codes == 0) $fatal(1, "poicyc_convert: cannot write %0s", code_path);
        line = 0;
        done = 0;
        next_input(more);
        if (!more) $fatal(1, "poicyc_convert: %0s holds no inputs", input_path);

        #(4 * HALF_PERIOD) rst_n = 1'b1;
        while (more) begin
            @(posedge valid);
            $fdisplay(codes, "%0d", data);
            done = done + 1;
            next_input(more);
        end
        $fclose(codes);
        $display("conversions = %0d", done);
        $finish;
    end

endmodule

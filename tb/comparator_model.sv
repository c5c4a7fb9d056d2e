// Behavioural trim DACs and comparator
`timescale 1ns/1ps

module comparator_model #(
    parameter bit  IDLE_UNKNOWN = 1'b0,
    parameter real EVAL_NS      = 2.0,
    parameter int  SEED         = 11
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_en,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic [7:0] sel,
    input  logic [2:0] bsel,
    input  logic       eq_cal,
    input  logic [5:0] eqo_trim,
    input  logic       eqo_half,
    input  logic [5:0] eql_trim,
    input  logic       eql_half,
    output logic       cmp
);

    // Offsets at the amplifier's outputs and the equaliser's two nodes, each against its own DAC
    real     offset_mv = 0.0;
    real     eqo_offset_mv = 0.0;
    real     eql_offset_mv = 0.0;
    real     step_mv   = 0.7;

    // The equaliser's output reaches the comparator through gain code 7, its LP node through boost code 3.
    // An input left off vcm adds eq_input_mv, so a search that runs without eq_cal lands far off.
    real     eqo_weight = 8.0;
    real     eql_weight = 3.0;
    real     eq_input_mv = 23.1;

    int      hold_errors = 0;
    int      evaluations = 0;
    int      seed = SEED;
    realtime last_rise = -1.0;
    logic    decision;

    // Return one DAC's node offset, balanced at code 32 with half on
    function automatic real node_mv(input real offset, input logic [5:0] code, input logic half_on);
        return offset + step_mv * ($itor(code) - 32.0) + (half_on ? 0.0 : step_mv / 2.0);
    endfunction

    // Return the differential output with eq_cal high
    function automatic real total_mv(input logic [5:0] code, input logic half_on, input logic eq_output,
                                     input logic [5:0] eqo_code, input logic eqo_half_on, input logic eq_lowpass,
                                     input logic [5:0] eql_code, input logic eql_half_on);
        real value;
        value = node_mv(offset_mv, code, half_on);
        if (eq_output)
            value = value + eqo_weight * node_mv(eqo_offset_mv, eqo_code, eqo_half_on);
        if (eq_output && eq_lowpass)
            value = value + eql_weight * node_mv(eql_offset_mv, eql_code, eql_half_on);
        return value;
    endfunction

    // Return the differential output for the present select, boost and words
    function automatic real residual_mv();
        real value;
        value = total_mv(trim, half, sel === 8'hFF, eqo_trim, eqo_half, bsel === 3'b111, eql_trim, eql_half);
        if (sel === 8'hFF && eq_cal !== 1'b1)
            value = value + eq_input_mv;
        return value;
    endfunction

    always @(posedge clk)
        last_rise = $realtime;

    // Flag any trial or enable change away from a rising edge, outside reset
    always @(trim or half or cmp_en or eq_cal or eqo_trim or eqo_half or eql_trim or eql_half) begin
        if (rst_n === 1'b1 && $realtime != last_rise) begin
            hold_errors++;
            $display("FAIL %0t comparator model: a trial, cmp_en or eq_cal changed away from a rising clk edge",
                     $realtime);
        end
    end

    // Flag a select or boost change away from a rising edge while the comparator runs
    always @(sel or bsel) begin
        if (rst_n === 1'b1 && cmp_en === 1'b1 && $realtime != last_rise) begin
            hold_errors++;
            $display("FAIL %0t comparator model: sel or bsel changed away from a rising clk edge", $realtime);
        end
    end

    // Evaluate on the falling edge and show the latched decision only afterwards
    initial cmp = IDLE_UNKNOWN ? 1'bx : 1'b0;

    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            decision = (residual_mv() > 0.0);
            evaluations++;
            #(EVAL_NS) cmp = decision;
        end else begin
            #(EVAL_NS) cmp = IDLE_UNKNOWN ? 1'bx : 1'($random(seed));
        end
    end

endmodule

// Behavioural trim DAC and comparator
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
    output logic       cmp
);

    real     offset_mv = 0.0;
    real     step_mv   = 0.7;
    int      hold_errors = 0;
    int      evaluations = 0;
    int      seed = SEED;
    realtime last_rise = -1.0;
    logic    decision;

    // Return the differential output, balanced at code 32 with half on
    function automatic real residual_mv(input logic [5:0] code, input logic half_on);
        return offset_mv + step_mv * ($itor(code) - 32.0) + (half_on ? 0.0 : step_mv / 2.0);
    endfunction

    always @(posedge clk)
        last_rise = $realtime;

    // Flag any trial or enable change away from a rising edge, outside reset
    always @(trim or half or cmp_en) begin
        if (rst_n === 1'b1 && $realtime != last_rise) begin
            hold_errors++;
            $display("FAIL %0t comparator model: trim/half/cmp_en changed away from a rising clk edge", $realtime);
        end
    end

    // Evaluate on the falling edge and show the latched decision only afterwards
    initial cmp = IDLE_UNKNOWN ? 1'bx : 1'b0;

    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            decision = (residual_mv(trim, half) > 0.0);
            evaluations++;
            #(EVAL_NS) cmp = decision;
        end else begin
            #(EVAL_NS) cmp = IDLE_UNKNOWN ? 1'bx : 1'($random(seed));
        end
    end

endmodule

// rufvga offset calibration
`timescale 1ns/1ps

module rufvga_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] gain,
    input  logic       cmp,
    output logic [7:0] sel,
    output logic [5:0] trim,
    output logic       half,
    output logic       cmp_en,
    output logic       cal_done
);

    localparam int WAIT_CYCLES = 64;

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        DONE
    } state_t;

    logic       rst_stage_n;
    logic       rst_sync_n;
    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [5:0] bit_mask;

    // Synchronise the release of rst_n
    // Assertion clears both stages at once, and release reaches rst_sync_n on the second rising edge.
    // The first stage may go metastable when rst_n rises near an edge, so only the second one is used.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_stage_n <= 1'b0;
            rst_sync_n  <= 1'b0;
        end else begin
            rst_stage_n <= 1'b1;
            rst_sync_n  <= rst_stage_n;
        end
    end

    assign bit_mask = 6'b000001 << bit_index;

    // Sequence the wait and the search
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state     <= SETTLE;
            count     <= '0;
            bit_index <= 3'd5;
            trim      <= 6'b100000;
            half      <= 1'b1;
            cmp_en    <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    cmp_en <= 1'b1;
                    count  <= count + 6'd1;
                    if (count == 6'(WAIT_CYCLES - 1))
                        state <= SEARCH;
                end

                // The decision on the current edge belongs to the trial set on the previous edge
                SEARCH: begin
                    if (cmp)
                        trim <= (trim & ~bit_mask) | (bit_mask >> 1);
                    else
                        trim <= trim | (bit_mask >> 1);

                    if (bit_index == 3'd0) begin
                        state    <= DONE;
                        half     <= 1'b0;
                        cmp_en   <= 1'b0;
                        cal_done <= 1'b1;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                    end
                end

                DONE: ;

                default: begin
                    state <= SETTLE;
                    count <= '0;
                end
            endcase
        end
    end

    // Decode the gain without the clock, because the clock can stop after calibration
    always_comb begin
        for (int k = 0; k < 8; k++)
            sel[k] = cal_done && (gain >= 3'(k));
    end

endmodule

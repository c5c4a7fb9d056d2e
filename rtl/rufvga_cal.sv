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
    output logic       cal_done,
    input  logic       through,
    input  logic [1:0] boost,
    output logic       eq_cal,
    output logic [2:0] bsel,
    output logic [5:0] eqo_trim,
    output logic       eqo_half,
    output logic [5:0] eql_trim,
    output logic       eql_half
);

    // Waits in clocks
    // The three waits share the 6-bit count, so none can be longer than 64 clocks.
    localparam int WAIT_CYCLES = 64;
    localparam int WAIT_SWITCH = 4;
    localparam int WAIT_BOOST  = 4;

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        DONE,
        SWITCH
    } state_t;

    typedef enum logic [1:0] {
        AMPLIFIER,
        EQ_OUTPUT,
        EQ_LOWPASS
    } word_t;

    logic       rst_stage_n;
    logic       rst_sync_n;
    state_t     state;
    word_t      word;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [5:0] bit_mask;
    logic       amp_full;
    logic       boost_full;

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

    // Keep the decided bit and try the next one
    // A high decision clears the bit in every word. The analog side connects each DAC so that this
    // sign nulls its own offset at the amplifier's outputs.
    function automatic logic [5:0] decide(input logic [5:0] code, input logic [5:0] mask, input logic high);
        return high ? (code & ~mask) | (mask >> 1) : code | (mask >> 1);
    endfunction

    // Sequence the waits and the searches
    // through is set before rst_n is released and then held, so it is read without synchronisation.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= SETTLE;
            word       <= AMPLIFIER;
            count      <= '0;
            bit_index  <= 3'd5;
            trim       <= 6'b100000;
            half       <= 1'b1;
            eqo_trim   <= 6'b100000;
            eqo_half   <= 1'b1;
            eql_trim   <= 6'b100000;
            eql_half   <= 1'b1;
            amp_full   <= 1'b0;
            boost_full <= 1'b0;
            eq_cal     <= 1'b0;
            cmp_en     <= 1'b0;
            cal_done   <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    cmp_en <= 1'b1;
                    eq_cal <= through;
                    count  <= count + 6'd1;
                    if (count == 6'(WAIT_CYCLES - 1))
                        state <= SEARCH;
                end

                // The decision on the current edge belongs to the trial set on the previous edge
                SEARCH: begin
                    case (word)
                        EQ_OUTPUT:  eqo_trim <= decide(eqo_trim, bit_mask, cmp);
                        EQ_LOWPASS: eql_trim <= decide(eql_trim, bit_mask, cmp);
                        default:    trim     <= decide(trim, bit_mask, cmp);
                    endcase

                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                    end else begin
                        bit_index <= 3'd5;
                        count     <= '0;
                        case (word)
                            EQ_OUTPUT:  eqo_half <= 1'b0;
                            EQ_LOWPASS: eql_half <= 1'b0;
                            default:    half     <= 1'b0;
                        endcase

                        // Move to the next word, or end
                        if (through && word == AMPLIFIER) begin
                            state    <= SWITCH;
                            word     <= EQ_OUTPUT;
                            amp_full <= 1'b1;
                        end else if (through && word == EQ_OUTPUT) begin
                            state      <= SWITCH;
                            word       <= EQ_LOWPASS;
                            boost_full <= 1'b1;
                        end else begin
                            state    <= DONE;
                            eq_cal   <= 1'b0;
                            cmp_en   <= 1'b0;
                            cal_done <= 1'b1;
                        end
                    end
                end

                // Let the new select or boost settle with the next word at its balanced trial
                SWITCH: begin
                    count <= count + 6'd1;
                    if (word == EQ_LOWPASS ? count == 6'(WAIT_BOOST - 1) : count == 6'(WAIT_SWITCH - 1))
                        state <= SEARCH;
                end

                DONE: ;
            endcase
        end
    end

    // Decode the gain and boost without the clock, because the clock can stop after calibration
    always_comb begin
        for (int k = 0; k < 8; k++)
            sel[k] = cal_done ? (gain >= 3'(k)) : amp_full;
        for (int k = 0; k < 3; k++)
            bsel[k] = cal_done ? (boost > 2'(k)) : boost_full;
    end

endmodule

// huncasc calibration and mode control.
// At the release of reset we hold the master-mode detector level, switch the PA to slave mode and
// run a six-step successive-approximation search over the DAC code, one decision per CLK cycle,
// so that the slave output at the boundary meets the held master output. After the search SLAVE
// follows MODE through gates only, so mode changes stay aligned with the pulse streams.
`timescale 1ps/1ps

module huncasc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       cmp,
    output logic       slave,
    output logic       hold,
    output logic       done,
    output logic       cal_sat,
    output logic [5:0] code
);

    typedef enum logic [1:0] {WAIT, SETTLE, SEARCH, RUN} state_t;

    state_t     state;
    logic [1:0] sync;
    logic [2:0] bit_index;

    // reset synchroniser
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    // The hold switch opens on the rising edge, half a strobe before SLAVE rises, so the held
    // level is the master-mode output and not a mix of both modes.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       hold <= 1'b1;
        else if (sync[1]) hold <= 1'b0;

    // search
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= WAIT;
            bit_index <= 3'd5;
            code      <= 6'd32;
            done      <= 1'b0;
            cal_sat   <= 1'b0;
        end else begin
            case (state)
                WAIT:
                    if (sync[1]) state <= SETTLE;

                // One CLK cycle with no decision: VG slews from VREFH to the first trial tap, and
                // the first strobe would see it still moving.
                SETTLE:
                    state <= SEARCH;

                SEARCH: begin
                    if (cmp) code[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end else begin
                        state   <= RUN;
                        done    <= 1'b1;
                        cal_sat <= (code[5:1] == 5'b00000 && cmp) || (code[5:1] == 5'b11111 && !cmp);
                    end
                end

                default: ;
            endcase
        end

    // mode gating
    always_comb
        case (state)
            SETTLE, SEARCH: slave = 1'b1;
            RUN:            slave = mode;
            default:        slave = 1'b0;
        endcase

endmodule

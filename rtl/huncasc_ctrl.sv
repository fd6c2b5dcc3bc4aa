// huncasc calibration and mode control.
// At the release of reset we hold the master-mode detector level, switch the PA to slave mode and
// run a six-step successive-approximation search over the DAC code, one decision per CLK cycle,
// so that the slave output at the boundary meets the held master output. Every output the analog
// blocks see during calibration is a flop of its own, and after the search SLAVE follows MODE
// through one gate, so mode changes stay aligned with the pulse streams.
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

    logic [1:0] sync;
    logic       slave_q;
    logic       start;
    // step[6] is the settling cycle, step[5:0] the bit under trial
    logic [6:0] step;

    // reset synchroniser
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    // The hold switch opens on the rising edge, half a strobe before SLAVE rises, so the held
    // level is the master-mode output and not a mix of both modes.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       hold <= 1'b1;
        else if (sync[1]) hold <= 1'b0;

    assign start = sync[1] && !slave_q && !done;

    // sequencer
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)     step <= 7'b0;
        else if (start) step <= 7'b1000000;
        else            step <= step >> 1;

    // slave_q falls one cycle after DONE rises, so DONE AND MODE has taken over by then and only
    // one input of the SLAVE gate changes on any edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)     slave_q <= 1'b0;
        else if (start) slave_q <= 1'b1;
        else if (done)  slave_q <= 1'b0;

    // search
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            code    <= 6'd32;
            done    <= 1'b0;
            cal_sat <= 1'b0;
        end else begin
            for (int i = 5; i >= 0; i--)
                if (step[i]) begin
                    code[i] <= !cmp;
                    if (i > 0) code[i - 1] <= 1'b1;
                end
            if (step[0]) begin
                done    <= 1'b1;
                cal_sat <= (code[5:1] == 5'b00000 && cmp) || (code[5:1] == 5'b11111 && !cmp);
            end
        end

    // mode gating
    assign slave = slave_q || (done && mode);

endmodule

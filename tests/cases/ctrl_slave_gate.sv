// ctrl: SLAVE gate inputs and calibration timing over one search and into run mode
`timescale 1ps/1ps

module ctrl_slave_gate;

    localparam int PERIOD = 13333;
    localparam int HIGH = 3333;
    localparam int FIRST_FALL = 1000;
    localparam int RELEASE = 1200;
    localparam int BEFORE = 1;
    localparam int AFTER = 100;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       mode = 1'b1;
    logic       cmp = 1'b0;
    logic       slave, hold, done, cal_sat;
    logic [5:0] code;

    int target;
    int errors = 0;
    int falls = 0;
    int rises = 0;
    int hold_rise = -1, hold_fall = -1, slave_fall = -1, done_fall = -1;
    int slave_q_changes = 0, mode_gate_changes = 0, slave_changes = 0;
    bit released = 0;
    bit run_checks = 0;
    realtime t_done;

    huncasc_ctrl dut (.clk, .rst_n, .mode, .cmp, .slave, .hold, .done, .cal_sat, .code);

    wire mode_gate = done && mode;

    always @(dut.slave_q) slave_q_changes++;
    always @(mode_gate)   mode_gate_changes++;
    always @(slave)       slave_changes++;

    // comparator: slave too strong above the target code, decision held from the strobe
    always @(posedge clk) cmp <= (code > target);

    task automatic fail(string message);
        errors++;
        $display("error at %0t ps: %s", $time, message);
    endtask

    // one clock edge, counting the changes of each gate input just around it
    task automatic edge_at(logic level);
        int a, b;
        #(BEFORE);
        a = slave_q_changes;
        b = mode_gate_changes;
        if (released) begin
            if (level) rises++;
            else       falls++;
        end
        #(BEFORE);
        clk = level;
        #(AFTER);
        if (slave_q_changes != a && mode_gate_changes != b)
            fail($sformatf("both SLAVE gate inputs change at the %s edge", level ? "rising" : "falling"));
    endtask

    // clock, high for HIGH of every PERIOD
    initial begin
        #(FIRST_FALL - 2 * BEFORE);
        forever begin
            edge_at(1'b0);
            #(PERIOD - HIGH - AFTER - 2 * BEFORE);
            edge_at(1'b1);
            #(HIGH - AFTER - 2 * BEFORE);
        end
    end

    // milestones, numbered by edges after the release
    always @(posedge hold) if (released && hold_rise < 0) hold_rise = falls;
    always @(negedge hold)
        if (released && hold_fall < 0) begin
            hold_fall = falls;
            if (!clk) fail("HOLD opened on a falling edge");
        end
    always @(posedge slave) if (released && slave_fall < 0) slave_fall = falls;
    always @(posedge done) begin
        done_fall = falls;
        t_done = $realtime;
    end

    // CODE stays 32 until the first decision
    always @(code) if (falls < 5 && code != 6'd32) fail($sformatf("CODE %0d before the first decision", code));

    initial begin
        if (!$value$plusargs("target=%d", target)) target = 41;

        // reset asserted with an edge, released just after a falling edge
        #100 rst_n = 1'b0;
        #(RELEASE - 100);
        if (slave || done || !hold || code != 6'd32) fail("outputs not at their reset values");
        rst_n = 1'b1;
        released = 1;
        slave_changes = 0;

        // MODE = 1 through the search and at the DONE edge
        wait (done);
        #(2 * PERIOD);
        if (slave_changes != 1) fail($sformatf("SLAVE changed %0d times from the release into run mode", slave_changes));

        // MODE toggling in run mode: mid-cycle, then on a falling and on a rising edge
        mode = 1'b0;
        #(PERIOD / 2);
        if (slave) fail("SLAVE high with MODE = 0 in run mode");
        @(negedge clk) mode = 1'b1;
        #(PERIOD / 3);
        if (!slave) fail("SLAVE low with MODE = 1 in run mode");
        @(posedge clk) mode = 1'b0;
        #(PERIOD / 3);
        if (slave) fail("SLAVE high with MODE = 0 in run mode");
        @(negedge clk) mode = 1'b1;
        #(3 * PERIOD);

        if (hold_fall != 2) fail($sformatf("HOLD opened after falling edge %0d, not the second", hold_fall));
        if (hold_rise >= 0) fail("HOLD closed again");
        if (slave_fall != 3) fail($sformatf("SLAVE rose at falling edge %0d, not the third", slave_fall));
        if (done_fall != 10) fail($sformatf("DONE rose at falling edge %0d, not the tenth", done_fall));
        if (t_done - RELEASE > 133.3e3 + 1) fail($sformatf("DONE %0t ps after the release", t_done - RELEASE));
        if (code != target) fail($sformatf("CODE %0d, the target is %0d", code, target));
        if (cal_sat != (target == 0 || target == 63)) fail($sformatf("CAL_SAT %0b at target %0d", cal_sat, target));

        $display("target = %0d code = %0d cal_sat = %0b done_fall = %0d t_cal_ps = %0t",
                 target, code, cal_sat, done_fall, t_done - RELEASE);
        $display("errors = %0d", errors);
        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule

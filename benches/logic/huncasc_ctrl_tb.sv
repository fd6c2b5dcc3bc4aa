// ctrl: self-checking testbench around a behavioural model of the calibration loop
`timescale 1ps/1ps

module huncasc_ctrl_tb;

    // CLK at 75 MHz, high for 25 % of the period
    localparam int PERIOD = 13333;
    localparam int HIGH = 3333;
    localparam int WINDOW = 1000;
    localparam int RELEASE_AFTER_FALL = 200;
    localparam int T_CAL_MAX = 133300;

    // loop model
    localparam real MASTER = 1.0;
    localparam real VOLTS_PER_CODE = 5.0e-3;
    localparam real CURVATURE = 2.0e-5;
    localparam int VG_SETTLE = 7000;
    localparam int DET_SETTLE = 2000;
    localparam int CMP_DECIDE = 1000;

    localparam int MAX_MESSAGES = 40;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       mode = 1'b1;
    logic       cmp = 1'bx;
    logic       slave, hold, done, cal_sat;
    logic [5:0] code;

    huncasc_ctrl dut (.clk, .rst_n, .mode, .cmp, .slave, .hold, .done, .cal_sat, .code);

    int failures = 0;
    int searches = 0;

    // state of the search under test
    real crossing = 32.5;
    real offset = 0.0;
    bit  released = 0;
    bit  in_reset = 0;
    bit  hold_opened = 0;
    int  falls = 0;
    int  expected = 32;
    int  t_release = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at %0t ps, crossing %0.2f, offset %0.1f mV: %s", $time, crossing, offset * 1e3, message);
    endtask

    // PA slave output against CODE, monotonic, equal to MASTER at the crossing
    function automatic real slave_level(int trial, real at);
        return MASTER + VOLTS_PER_CODE * (trial - at) + CURVATURE * (trial * trial - at * at);
    endfunction

    // the highest code that the comparator keeps, 0 when it clears every code
    function automatic int reference_code(real at, real shift);
        int found = 0;
        for (int trial = 0; trial < 64; trial++)
            if (!(slave_level(trial, at) - MASTER + shift > 0.0)) found = trial;
        return found;
    endfunction

    // PA, detector and hold switch
    real vg_output = MASTER;
    real vdet = MASTER;
    real vhold = MASTER;

    always @(slave, code, crossing)
        vg_output <= #(VG_SETTLE) (slave === 1'b1) ? slave_level(code, crossing) : MASTER;
    always @(vg_output) vdet <= #(DET_SETTLE) vg_output;
    always @(vdet, hold) if (hold !== 1'b0) vhold = vdet;

    // StrongARM: decides while CLK is high, its latch holds the decision through the low phase
    always @(posedge clk) cmp <= #(CMP_DECIDE) (vdet - vhold + offset > 0.0);

    // SLAVE gate inputs
    wire mode_gate = done && mode;
    int  slave_q_changes = 0;
    int  mode_gate_changes = 0;
    int  slave_changes = 0;

    always @(dut.slave_q) slave_q_changes++;
    always @(mode_gate)   mode_gate_changes++;
    always @(slave)       slave_changes++;

    // DONE timing
    int done_rises = 0;
    int done_fall = -1;
    int t_done = 0;

    always @(posedge done)
        if (released) begin
            done_rises++;
            done_fall = falls;
            t_done = $time - t_release;
        end

    // the trial code after a number of decisions
    function automatic int expected_trial(int decided);
        int low_bits, trial;

        low_bits = 6 - decided;
        trial = (expected >> low_bits) << low_bits;
        if (decided < 6) trial |= 1 << (5 - decided);
        return trial;
    endfunction

    task automatic check_reset_values(string where);
        if (slave !== 1'b0)   fail($sformatf("SLAVE %b %s, not the reset value 0", slave, where));
        if (hold !== 1'b1)    fail($sformatf("HOLD %b %s, not the reset value 1", hold, where));
        if (done !== 1'b0)    fail($sformatf("DONE %b %s, not the reset value 0", done, where));
        if (cal_sat !== 1'b0) fail($sformatf("CAL_SAT %b %s, not the reset value 0", cal_sat, where));
        if (code !== 6'd32)   fail($sformatf("CODE %0d %s, not the reset value 32", code, where));
    endtask

    // expected outputs after each edge, from the number of falling edges since the release
    task automatic check_state(logic level);
        string where;
        logic expected_slave;
        int decided;

        if (level) where = $sformatf("after the rising edge that follows falling edge %0d", falls);
        else       where = $sformatf("after falling edge %0d", falls);
        if (in_reset) begin
            check_reset_values($sformatf("with reset held, %s", where));
            return;
        end
        if (!released) return;

        if (level && falls >= 2) hold_opened = 1;
        if (hold !== !hold_opened) fail($sformatf("HOLD %b %s", hold, where));

        expected_slave = falls < 3 ? 1'b0 : falls < 11 ? 1'b1 : mode;
        if (slave !== expected_slave) fail($sformatf("SLAVE %b %s with MODE %b", slave, where, mode));

        if (done !== (falls >= 10)) fail($sformatf("DONE %b %s", done, where));
        if (cal_sat !== (falls >= 10 && (expected == 0 || expected == 63)))
            fail($sformatf("CAL_SAT %b %s, the expected code is %0d", cal_sat, where, expected));

        decided = falls < 4 ? 0 : falls > 10 ? 6 : falls - 4;
        if (code !== expected_trial(decided))
            fail($sformatf("CODE %0d %s, expected %0d", code, where, expected_trial(decided)));
    endtask

    // one clock edge, checking that at most one SLAVE gate input changes at it
    task automatic clock_edge(logic level);
        int slave_q_before, mode_gate_before;

        slave_q_before = slave_q_changes;
        mode_gate_before = mode_gate_changes;
        clk = level;
        if (!level && released) falls++;
        #(WINDOW);
        if (slave_q_changes != slave_q_before && mode_gate_changes != mode_gate_before)
            fail($sformatf("both SLAVE gate inputs change at an edge, %0d falling edges after the release", falls));
        check_state(level);
    endtask

    initial begin
        #(PERIOD - HIGH);
        forever begin
            clock_edge(1'b0);
            #(PERIOD - HIGH - WINDOW);
            clock_edge(1'b1);
            #(HIGH - WINDOW);
        end
    end

    // reset asserted with an edge, as Icarus runs the asynchronous branch only on one
    task automatic assert_reset(string where);
        rst_n = 1'b0;
        released = 0;
        in_reset = 1;
        #1;
        check_reset_values($sformatf("at once after reset %s", where));
    endtask

    // release just after a falling edge, with the loop model set for the new search
    task automatic release_reset();
        #(3 * PERIOD);
        @(negedge clk);
        #(RELEASE_AFTER_FALL);
        rst_n = 1'b1;
        in_reset = 0;
        falls = 0;
        hold_opened = 0;
        expected = reference_code(crossing, offset);
        slave_changes = 0;
        done_rises = 0;
        done_fall = -1;
        t_release = $time;
        released = 1;
        searches++;
    endtask

    function automatic logic mode_value(int index);
        case (index % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic mode_step(logic value, string where);
        mode = value;
        #1;
        if (slave !== mode) fail($sformatf("SLAVE %b with MODE %b in run mode, %s", slave, mode, where));
    endtask

    // MODE plans: 0 high, 1 low, 2 rising and 3 falling exactly at the DONE edge, 4 changing
    // (0, 1, X and Z) through the search and known by DONE
    task automatic search(real at, real shift, int plan, output int found);
        int slave_edges;

        @(negedge clk);
        #(PERIOD / 2);
        assert_reset("before a search");
        crossing = at;
        offset = shift;
        mode = plan == 0 || plan == 3;
        release_reset();

        if (plan == 4)
            for (int fall = 0; fall < 10; fall++) begin
                wait (falls == fall);
                #(PERIOD / 2);
                mode = fall == 9 ? searches % 2 : mode_value(searches + fall);
                #(PERIOD / 2 - HIGH / 2);
                if (fall < 9) mode = mode_value(searches + fall + 1);
            end
        wait (falls == 10);
        if (plan == 2) mode = 1'b1;
        if (plan == 3) mode = 1'b0;

        // into run mode: SLAVE rose once at the third falling edge and changes again only for MODE = 0
        wait (falls == 12);
        slave_edges = mode === 1'b1 ? 1 : 2;
        if (slave_changes != slave_edges)
            fail($sformatf("SLAVE changed %0d times from the release into run mode with MODE %b, not %0d",
                           slave_changes, mode, slave_edges));
        if (done_rises != 1) fail($sformatf("DONE rose %0d times in a search", done_rises));
        if (done_fall != 10) fail($sformatf("DONE rose at falling edge %0d, not the tenth", done_fall));
        if (t_done > T_CAL_MAX) fail($sformatf("DONE rose %0d ps after the release", t_done));
        found = code;
        if (code !== expected) fail($sformatf("CODE %0d after the search, expected %0d", code, expected));
        if (cal_sat !== (expected == 0 || expected == 63)) fail($sformatf("CAL_SAT %b at code %0d", cal_sat, code));

        // MODE in run mode: mid-cycle, exactly at a falling and at a rising edge, and while CLK is high
        #(PERIOD / 2);
        mode_step(!mode, "mid-cycle");
        wait (falls == 13);
        mode_step(!mode, "at a falling edge");
        @(posedge clk);
        mode_step(!mode, "at a rising edge");
        wait (falls == 14);
        #(PERIOD - HIGH / 2);
        mode_step(!mode, "while CLK is high");
        wait (falls == 15);
    endtask

    // a reset in the middle of a search, after falling edge `fall`, in the low or the high phase
    task automatic interrupted_search(real first, real second, int fall, bit high_phase);
        int found;

        @(negedge clk);
        #(PERIOD / 2);
        assert_reset("before a search");
        crossing = first;
        offset = 0.0;
        mode = 1'b1;
        release_reset();
        wait (falls == fall);
        #(high_phase ? PERIOD - HIGH / 2 : PERIOD / 2);
        if (high_phase) assert_reset($sformatf("in the high phase after falling edge %0d", fall));
        else            assert_reset($sformatf("mid-cycle after falling edge %0d", fall));

        // the new search starts from the reset values and follows the new crossing
        crossing = second;
        release_reset();
        wait (falls == 12);
        found = code;
        if (found != reference_code(second, 0.0))
            fail($sformatf("CODE %0d after a search restarted by reset, expected %0d",
                           found, reference_code(second, 0.0)));
        if (done_fall != 10) fail($sformatf("DONE rose at falling edge %0d of a restarted search", done_fall));
    endtask

    task automatic offset_search(real at, real shift);
        int zero, moved, amount;

        search(at, 0.0, 0, zero);
        search(at, shift, 1, moved);
        amount = reference_code(at, shift) - reference_code(at, 0.0);
        if (amount == 0 || (amount > 0) == (shift > 0))
            fail($sformatf("the model moves the code by %0d for an offset of %0.1f mV", amount, shift * 1e3));
        if (moved - zero != amount)
            fail($sformatf("an offset of %0.1f mV moved the code by %0d, expected %0d",
                           shift * 1e3, moved - zero, amount));
    endtask

    initial begin
        int found;

        // every crossing inside the range, the found code truncated to the code below it
        for (int target = 0; target < 64; target++) begin
            search(target + 0.5, 0.0, target % 5, found);
            if (found != target)
                fail($sformatf("found code %0d for a crossing between %0d and %0d", found, target, target + 1));
        end

        // crossings beyond both ends
        for (int plan = 0; plan < 5; plan++) begin
            search(-2.5, 0.0, plan, found);
            if (found != 0 || cal_sat !== 1'b1)
                fail($sformatf("code %0d, CAL_SAT %b with the crossing below code 0", found, cal_sat));
            search(66.0, 0.0, plan, found);
            if (found != 63 || cal_sat !== 1'b1)
                fail($sformatf("code %0d, CAL_SAT %b with the crossing above code 63", found, cal_sat));
        end

        // comparator offsets of both signs
        offset_search(40.5, 15.0e-3);
        offset_search(40.5, -15.0e-3);
        offset_search(20.5, 4.0e-3);
        offset_search(20.5, -4.0e-3);
        offset_search(1.5, 20.0e-3);
        offset_search(61.5, -20.0e-3);

        // resets in the middle of a search
        for (int fall = 0; fall < 15; fall++)
            interrupted_search(10.5 + 3 * fall, 50.5 - 2 * fall, fall, 1'b0);
        for (int fall = 2; fall < 12; fall += 3)
            interrupted_search(45.5, 17.5 + fall, fall, 1'b1);

        if (searches < 100) fail($sformatf("only %0d searches ran", searches));
        $display("failures = %0d", failures);
        $finish(0);
    end

    // watchdog
    initial begin
        #(400 * 30 * PERIOD);
        $fatal(1, "the bench did not finish");
    end

endmodule

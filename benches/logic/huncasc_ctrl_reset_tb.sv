// ctrl: no output unknown once reset is asserted, whatever the inputs
`timescale 1ps/1ps

module huncasc_ctrl_reset_tb;

    localparam int PERIOD = 13333;
    localparam int HIGH = 3333;
    localparam int SETTLE = 100;
    localparam int HELD_CYCLES = 4;

    logic       clk = 1'bx;
    logic       rst_n = 1'b1;
    logic       mode = 1'bx;
    logic       cmp = 1'bx;
    logic       slave, hold, done, cal_sat;
    logic [5:0] code;

    huncasc_ctrl dut (.clk, .rst_n, .mode, .cmp, .slave, .hold, .done, .cal_sat, .code);

    int unknowns = 0;
    int checks = 0;

    task automatic check(string where);
        logic [9:0] outputs;

        outputs = {slave, hold, done, cal_sat, code};
        checks++;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if ($isunknown(outputs[bit_index])) unknowns++;
        if ($isunknown(outputs))
            $display("UNKNOWN at %0t ps %s: SLAVE %b HOLD %b DONE %b CAL_SAT %b CODE %b",
                     $time, where, slave, hold, done, cal_sat, code);
    endtask

    task automatic cycle();
        #(PERIOD - HIGH);
        clk = 1'b0;
        #(PERIOD - HIGH);
        clk = 1'b1;
        #(HIGH);
    endtask

    // the edge that Icarus needs to run the asynchronous branch
    task automatic assert_and_hold(string where);
        rst_n = 1'b0;
        #1;
        check($sformatf("at once after reset %s", where));
        for (int held = 0; held < HELD_CYCLES; held++) begin
            #(PERIOD - HIGH - 1);
            clk = 1'b0;
            #(SETTLE);
            check($sformatf("after a falling edge with reset held, %s", where));
            #(PERIOD - HIGH - SETTLE);
            clk = 1'b1;
            #(SETTLE);
            check($sformatf("after a rising edge with reset held, %s", where));
            #(HIGH - SETTLE + 1);
        end
    endtask

    function automatic logic level(int index);
        case (index % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        string where;
        int cycles;
        int index;

        // power-up: every flop and input unknown, CLK too
        index = 0;
        #100;
        assert_and_hold("from power-up with CLK, MODE and CMP unknown");

        // CLK unknown while reset is held
        clk = 1'bx;
        #(PERIOD);
        check("with CLK unknown and reset held");
        clk = 1'b1;

        // reset from every stage of a search and of run mode, with MODE and CMP in each state
        for (int mode_index = 0; mode_index < 4; mode_index++)
            for (int cmp_index = 0; cmp_index < 4; cmp_index++)
                for (int clk_level = 0; clk_level < 2; clk_level++) begin
                    mode = level(mode_index);
                    cmp = level(cmp_index);
                    #(PERIOD);
                    rst_n = 1'b1;
                    cycles = 1 + index % 14;
                    repeat (cycles) cycle();
                    index++;
                    #(HIGH);
                    clk = clk_level;
                    #(HIGH);
                    where = $sformatf("after %0d cycles with MODE %b, CMP %b, CLK %0d", cycles, mode, cmp, clk_level);
                    assert_and_hold(where);
                end

        if (checks != 33 * (2 * HELD_CYCLES + 1) + 1) $fatal(1, "only %0d checks ran", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule

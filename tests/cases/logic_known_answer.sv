// logic script: a bench that prints fixed figures
`timescale 1ps/1ps

module logic_known_answer;

    initial begin
        $display("FAIL at 0 ps: a message line that is not a figure");
        $display("failures = 3");
        $display("reset_unknowns = 2");
        $finish(0);
    end

endmodule

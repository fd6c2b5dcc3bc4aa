// logic script: a bench whose figure lines can't be read
`timescale 1ps/1ps

module logic_garbled;

    initial begin
        $display("failures = three");
        $display("reset_unknowns = 0x");
        $finish(0);
    end

endmodule

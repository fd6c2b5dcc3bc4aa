// logic script: a bench that ends without its figure line
`timescale 1ps/1ps

module logic_silent;

    initial $finish(0);

endmodule

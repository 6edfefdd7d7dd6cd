// demotap: made-up tap for the specify generator tests
`timescale 1ns/1ps
module demotap;
    // specify: generated from lib/ below this line
    specify
    endspecify
    // specify: end
endmodule

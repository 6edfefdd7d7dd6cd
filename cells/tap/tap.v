// tap: well and substrate ties, no logic
`timescale 1ns/1ps
module tap;
    // specify: generated from lib/ below this line
    // specify: end
endmodule

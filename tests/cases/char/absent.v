// a cell that the test Liberty does not hold
`timescale 1ns/1ps

module absent (A, Y);
    input  A;
    output Y;

    buf (Y, A);

    // specify: generated from lib/ below this line
    // specify: end
endmodule

// demo: made-up cell for the specify generator tests
`timescale 1ns/1ps

module demo (A, B, Y);
    input  A, B;
    output Y;

    xor (Y, A, B);

    // specify: generated from lib/ below this line
    // specify: end
endmodule

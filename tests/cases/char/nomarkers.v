// demo without the specify markers
`timescale 1ns/1ps

module demo (A, B, Y);
    input  A, B;
    output Y;

    xor (Y, A, B);
endmodule

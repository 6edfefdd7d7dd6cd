// ppdec_tg, radix-4 Booth decoder bit with transmission gates
`timescale 1ns/1ps

module ppdec_tg (A, AM, X, XB, Z, ZB, NEG, NEGB, PP);
    input  A, AM, X, XB, Z, ZB, NEG, NEGB;
    output PP;

    wire pass_a, pass_am, m;

    and  (pass_a, X, A);
    and  (pass_am, XB, Z, AM);
    or   (m, pass_a, pass_am);
    xor  (PP, NEG, m);

    // specify: generated from lib/ below this line
    specify
        if (X == 1'b1 && Z == 1'b1 && NEG == 1'b0) (A => PP) = (0.150, 0.149);
        if (AM == 1'b1 && X == 1'b1 && Z == 1'b1 && NEG == 1'b0) (A => PP) = (0.150, 0.149);
        if (X == 1'b1 && Z == 1'b1 && NEG == 1'b1) (A => PP) = (0.108, 0.113);
        if (AM == 1'b1 && X == 1'b1 && Z == 1'b1 && NEG == 1'b1) (A => PP) = (0.108, 0.112);
        if (X == 1'b0 && Z == 1'b1 && NEG == 1'b0) (AM => PP) = (0.175, 0.159);
        if (A == 1'b0 && X == 1'b0 && Z == 1'b1 && NEG == 1'b0) (AM => PP) = (0.175, 0.159);
        if (X == 1'b0 && Z == 1'b1 && NEG == 1'b1) (AM => PP) = (0.123, 0.148);
        if (A == 1'b1 && X == 1'b0 && Z == 1'b1 && NEG == 1'b1) (AM => PP) = (0.123, 0.148);
        if ((A == 1'b0 && AM == 1'b1 && Z == 1'b1 && NEG == 1'b0) || (A == 1'b1 && AM == 1'b0 && Z == 1'b1 && NEG == 1'b1)) (X => PP) = (0.183, 0.157);
        if (A == 1'b1 && AM == 1'b0 && Z == 1'b1 && NEG == 1'b1) (X => PP) = (0.128, 0.123);
        if ((A == 1'b0 && AM == 1'b1 && Z == 1'b1 && NEG == 1'b0) || (A == 1'b1 && AM == 1'b0 && Z == 1'b1 && NEG == 1'b1)) (XB => PP) = (0.183, 0.157);
        if (A == 1'b1 && AM == 1'b0 && Z == 1'b1 && NEG == 1'b1) (XB => PP) = (0.128, 0.123);
        if ((A == 1'b0 && AM == 1'b1 && Z == 1'b1 && NEG == 1'b1) || (A == 1'b1 && AM == 1'b0 && Z == 1'b1 && NEG == 1'b0)) (X => PP) = (0.159, 0.164);
        if (A == 1'b0 && AM == 1'b1 && Z == 1'b1 && NEG == 1'b1) (X => PP) = (0.115, 0.159);
        if ((A == 1'b0 && AM == 1'b1 && Z == 1'b1 && NEG == 1'b1) || (A == 1'b1 && AM == 1'b0 && Z == 1'b1 && NEG == 1'b0)) (XB => PP) = (0.159, 0.164);
        if (A == 1'b0 && AM == 1'b1 && Z == 1'b1 && NEG == 1'b1) (XB => PP) = (0.115, 0.159);
        if (AM == 1'b1 && X == 1'b0 && NEG == 1'b0) (Z => PP) = (0.181, 0.160);
        if (A == 1'b1 && AM == 1'b1 && X == 1'b0 && NEG == 1'b0) (Z => PP) = (0.181, 0.160);
        if (AM == 1'b1 && X == 1'b0 && NEG == 1'b0) (ZB => PP) = (0.181, 0.160);
        if (A == 1'b1 && AM == 1'b1 && X == 1'b0 && NEG == 1'b0) (ZB => PP) = (0.181, 0.160);
        if (AM == 1'b1 && X == 1'b0 && NEG == 1'b1) (Z => PP) = (0.122, 0.156);
        if (A == 1'b0 && AM == 1'b1 && X == 1'b0 && NEG == 1'b1) (Z => PP) = (0.122, 0.156);
        if (AM == 1'b1 && X == 1'b0 && NEG == 1'b1) (ZB => PP) = (0.122, 0.156);
        if (A == 1'b0 && AM == 1'b1 && X == 1'b0 && NEG == 1'b1) (ZB => PP) = (0.122, 0.156);
        if ((A == 1'b0 && AM == 1'b0 && X == 1'b0 && Z == 1'b0) || (A == 1'b0 && AM == 1'b0 && X == 1'b0 && Z == 1'b1) || (A == 1'b0 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) || (A == 1'b0 && AM == 1'b1 && X == 1'b0 && Z == 1'b0) || (A == 1'b0 && AM == 1'b1 && X == 1'b1 && Z == 1'b1) || (A == 1'b1 && AM == 1'b0 && X == 1'b0 && Z == 1'b0) || (A == 1'b1 && AM == 1'b0 && X == 1'b0 && Z == 1'b1) || (A == 1'b1 && AM == 1'b1 && X == 1'b0 && Z == 1'b0)) (NEG => PP) = (0.091, 0.097);
        if (A == 1'b0 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) (NEG => PP) = (0.086, 0.097);
        if ((A == 1'b0 && AM == 1'b0 && X == 1'b0 && Z == 1'b0) || (A == 1'b0 && AM == 1'b0 && X == 1'b0 && Z == 1'b1) || (A == 1'b0 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) || (A == 1'b0 && AM == 1'b1 && X == 1'b0 && Z == 1'b0) || (A == 1'b0 && AM == 1'b1 && X == 1'b1 && Z == 1'b1) || (A == 1'b1 && AM == 1'b0 && X == 1'b0 && Z == 1'b0) || (A == 1'b1 && AM == 1'b0 && X == 1'b0 && Z == 1'b1) || (A == 1'b1 && AM == 1'b1 && X == 1'b0 && Z == 1'b0)) (NEGB => PP) = (0.091, 0.097);
        if (A == 1'b0 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) (NEGB => PP) = (0.086, 0.097);
        if ((A == 1'b0 && AM == 1'b1 && X == 1'b0 && Z == 1'b1) || (A == 1'b1 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) || (A == 1'b1 && AM == 1'b1 && X == 1'b0 && Z == 1'b1) || (A == 1'b1 && AM == 1'b1 && X == 1'b1 && Z == 1'b1)) (NEG => PP) = (0.091, 0.094);
        if (A == 1'b1 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) (NEG => PP) = (0.091, 0.083);
        if ((A == 1'b0 && AM == 1'b1 && X == 1'b0 && Z == 1'b1) || (A == 1'b1 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) || (A == 1'b1 && AM == 1'b1 && X == 1'b0 && Z == 1'b1) || (A == 1'b1 && AM == 1'b1 && X == 1'b1 && Z == 1'b1)) (NEGB => PP) = (0.091, 0.094);
        if (A == 1'b1 && AM == 1'b0 && X == 1'b1 && Z == 1'b1) (NEGB => PP) = (0.091, 0.083);
    endspecify
    // specify: end
endmodule

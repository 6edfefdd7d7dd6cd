// boothenc, radix-4 Booth encoder
`timescale 1ns/1ps

module boothenc (B2I1, B2I, B2IM1, NEG, NEGB, X, XB, Z, ZB);
    input  B2I1, B2I, B2IM1;
    output NEG, NEGB, X, XB, Z, ZB;

    wire all_high, all_low;

    buf  (NEG, B2I1);
    not  (NEGB, B2I1);

    xor  (X, B2I, B2IM1);
    xnor (XB, B2I, B2IM1);

    and  (all_high, B2I1, B2I, B2IM1);
    nor  (all_low, B2I1, B2I, B2IM1);
    or   (ZB, all_high, all_low);
    nor  (Z, all_high, all_low);

    // specify: generated from lib/ below this line
    // specify: end
endmodule

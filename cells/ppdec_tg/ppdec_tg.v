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
    // specify: end
endmodule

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
    specify
        (B2I1 => NEG) = (0.188, 0.185);
        if (B2I == 1'b0 && B2IM1 == 1'b0) (B2I1 => NEG) = (0.187, 0.184);
        (B2I1 => NEGB) = (0.268, 0.239);
        if (B2I == 1'b0 && B2IM1 == 1'b0) (B2I1 => NEGB) = (0.250, 0.228);
        if (B2IM1 == 1'b0) (B2I => X) = (0.210, 0.257);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => X) = (0.207, 0.243);
        if (B2IM1 == 1'b1) (B2I => X) = (0.202, 0.195);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => X) = (0.201, 0.191);
        if (B2I == 1'b0) (B2IM1 => X) = (0.207, 0.258);
        if (B2I1 == 1'b1 && B2I == 1'b0) (B2IM1 => X) = (0.206, 0.254);
        if (B2I == 1'b1) (B2IM1 => X) = (0.210, 0.197);
        if (B2I1 == 1'b0 && B2I == 1'b1) (B2IM1 => X) = (0.208, 0.195);
        if (B2IM1 == 1'b0) (B2I => XB) = (0.224, 0.219);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => XB) = (0.213, 0.219);
        if (B2IM1 == 1'b1) (B2I => XB) = (0.222, 0.215);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => XB) = (0.218, 0.215);
        if (B2I == 1'b0) (B2IM1 => XB) = (0.227, 0.225);
        if (B2I1 == 1'b1 && B2I == 1'b0) (B2IM1 => XB) = (0.223, 0.219);
        if (B2I == 1'b1) (B2IM1 => XB) = (0.226, 0.217);
        if (B2I1 == 1'b0 && B2I == 1'b1) (B2IM1 => XB) = (0.221, 0.211);
        if (B2I == 1'b0 && B2IM1 == 1'b0) (B2I1 => Z) = (0.183, 0.250);
        if (B2I == 1'b1 && B2IM1 == 1'b1) (B2I1 => Z) = (0.193, 0.240);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => Z) = (0.175, 0.307);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => Z) = (0.175, 0.267);
        if (B2I1 == 1'b0 && B2I == 1'b0) (B2IM1 => Z) = (0.235, 0.319);
        if (B2I1 == 1'b1 && B2I == 1'b1) (B2IM1 => Z) = (0.238, 0.268);
        if (B2I == 1'b0 && B2IM1 == 1'b0) (B2I1 => ZB) = (0.200, 0.208);
        if (B2I == 1'b1 && B2IM1 == 1'b1) (B2I1 => ZB) = (0.193, 0.204);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => ZB) = (0.229, 0.161);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => ZB) = (0.239, 0.156);
        if (B2I1 == 1'b0 && B2I == 1'b0) (B2IM1 => ZB) = (0.241, 0.246);
        if (B2I1 == 1'b1 && B2I == 1'b1) (B2IM1 => ZB) = (0.242, 0.237);
    endspecify
    // specify: end
endmodule

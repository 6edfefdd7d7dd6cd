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
        (B2I1 => NEGB) = (0.269, 0.240);
        if (B2I == 1'b0 && B2IM1 == 1'b0) (B2I1 => NEGB) = (0.251, 0.229);
        if (B2IM1 == 1'b0) (B2I => X) = (0.210, 0.257);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => X) = (0.208, 0.243);
        if (B2IM1 == 1'b1) (B2I => X) = (0.202, 0.196);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => X) = (0.202, 0.192);
        if (B2I == 1'b0) (B2IM1 => X) = (0.208, 0.258);
        if (B2I1 == 1'b1 && B2I == 1'b0) (B2IM1 => X) = (0.206, 0.255);
        if (B2I == 1'b1) (B2IM1 => X) = (0.211, 0.198);
        if (B2I1 == 1'b0 && B2I == 1'b1) (B2IM1 => X) = (0.208, 0.196);
        if (B2IM1 == 1'b0) (B2I => XB) = (0.225, 0.220);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => XB) = (0.213, 0.220);
        if (B2IM1 == 1'b1) (B2I => XB) = (0.222, 0.216);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => XB) = (0.219, 0.216);
        if (B2I == 1'b0) (B2IM1 => XB) = (0.227, 0.226);
        if (B2I1 == 1'b1 && B2I == 1'b0) (B2IM1 => XB) = (0.223, 0.219);
        if (B2I == 1'b1) (B2IM1 => XB) = (0.226, 0.218);
        if (B2I1 == 1'b0 && B2I == 1'b1) (B2IM1 => XB) = (0.221, 0.212);
        if (B2I == 1'b0 && B2IM1 == 1'b0) (B2I1 => Z) = (0.183, 0.251);
        if (B2I == 1'b1 && B2IM1 == 1'b1) (B2I1 => Z) = (0.194, 0.240);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => Z) = (0.176, 0.308);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => Z) = (0.176, 0.268);
        if (B2I1 == 1'b0 && B2I == 1'b0) (B2IM1 => Z) = (0.236, 0.320);
        if (B2I1 == 1'b1 && B2I == 1'b1) (B2IM1 => Z) = (0.239, 0.269);
        if (B2I == 1'b0 && B2IM1 == 1'b0) (B2I1 => ZB) = (0.200, 0.209);
        if (B2I == 1'b1 && B2IM1 == 1'b1) (B2I1 => ZB) = (0.194, 0.204);
        if (B2I1 == 1'b0 && B2IM1 == 1'b0) (B2I => ZB) = (0.229, 0.162);
        if (B2I1 == 1'b1 && B2IM1 == 1'b1) (B2I => ZB) = (0.240, 0.157);
        if (B2I1 == 1'b0 && B2I == 1'b0) (B2IM1 => ZB) = (0.241, 0.247);
        if (B2I1 == 1'b1 && B2I == 1'b1) (B2IM1 => ZB) = (0.243, 0.237);
    endspecify
    // specify: end
endmodule

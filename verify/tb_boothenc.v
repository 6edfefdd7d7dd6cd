// Testbench of the boothenc model against the Tcl reference vectors
`timescale 1ns/1ps

module tb_boothenc;
    localparam FIELDS = 9;
    localparam STATES = 8;
    localparam WORDS = FIELDS * STATES;

    reg  fields [0:WORDS-1];
    reg  b2i1, b2i, b2im1;
    wire neg, negb, x, xb, z, zb;

    string  path;
    integer file, words, index, vector, passed, failed;
    reg [5:0] expected, actual;
    reg [7:0] seen;

    boothenc dut (
        .B2I1(b2i1), .B2I(b2i), .B2IM1(b2im1),
        .NEG(neg), .NEGB(negb), .X(x), .XB(xb), .Z(z), .ZB(zb)
    );

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            path = "build/verify/boothenc_vectors.txt";

        // Load vectors
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "boothenc: cannot open vector file %s", path);
        $fclose(file);

        for (index = 0; index < WORDS; index++)
            fields[index] = 1'bx;
        $readmemb(path, fields);

        // Check the file's shape
        // $readmemb drops the line structure, so we count the loaded bits and
        // refuse anything that is not a whole number of 9-bit vectors.
        words = 0;
        for (index = 0; index < WORDS; index++)
            if (fields[index] !== 1'bx)
                words = index + 1;
        if (words == 0)
            $fatal(1, "boothenc: no vectors in %s", path);
        if (words % FIELDS != 0)
            $fatal(1, "boothenc: %0d values in %s is not a whole number of vectors",
                   words, path);
        for (index = 0; index < words; index++)
            if (fields[index] !== 1'b0 && fields[index] !== 1'b1)
                $fatal(1, "boothenc: bad value in vector %0d of %s",
                       index / FIELDS, path);

        // Apply and compare
        passed = 0;
        failed = 0;
        seen = 8'b0;
        for (vector = 0; vector < words / FIELDS; vector++) begin
            index = vector * FIELDS;
            {b2i1, b2i, b2im1} = {fields[index], fields[index + 1], fields[index + 2]};
            expected = {fields[index + 3], fields[index + 4], fields[index + 5],
                        fields[index + 6], fields[index + 7], fields[index + 8]};
            #1;
            actual = {neg, negb, x, xb, z, zb};
            seen[{b2i1, b2i, b2im1}] = 1'b1;
            if (actual === expected) begin
                passed++;
            end else begin
                failed++;
                $display("boothenc: mismatch for B2I1 B2I B2IM1 = %b%b%b, NEG NEGB X XB Z ZB = %b, expected %b",
                         b2i1, b2i, b2im1, actual, expected);
            end
        end

        // Report
        if (seen != 8'hff)
            $display("boothenc: the vectors miss encoder states, seen mask %b", seen);
        $display("boothenc: %0d passed, %0d failed", passed, failed);
        if (failed != 0 || seen != 8'hff)
            $fatal(1);
        $finish;
    end
endmodule

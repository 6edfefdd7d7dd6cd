// Testbench of the ppdec_tg model against the Tcl reference vectors
`timescale 1ns/1ps

module tb_ppdec_tg;
    localparam FIELDS = 9;
    localparam STATES = 24;
    localparam WORDS = FIELDS * STATES;

    // One spare vector, so that a longer file shows up as one
    localparam SPACE = WORDS + FIELDS;

    reg  fields [0:SPACE-1];
    reg  a, am, x, xb, z, zb, neg, negb;
    wire pp;

    string  path;
    integer file, words, index, vector, passed, failed, states;
    reg expected;
    reg [31:0] seen;

    ppdec_tg dut (
        .A(a), .AM(am), .X(x), .XB(xb), .Z(z), .ZB(zb),
        .NEG(neg), .NEGB(negb), .PP(pp)
    );

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            path = "build/verify/ppdec_tg_vectors.txt";

        // Load vectors
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ppdec_tg: cannot open vector file %s", path);
        $fclose(file);

        for (index = 0; index < SPACE; index++)
            fields[index] = 1'bx;
        $readmemb(path, fields);

        // Check the file's shape
        // $readmemb drops the line structure, so we count the loaded bits and
        // refuse anything that is not a whole number of 9-bit vectors.
        words = 0;
        for (index = 0; index < SPACE; index++)
            if (fields[index] !== 1'bx)
                words = index + 1;
        if (words == 0)
            $fatal(1, "ppdec_tg: no vectors in %s", path);
        if (words > WORDS)
            $fatal(1, "ppdec_tg: more than %0d vectors in %s", STATES, path);
        if (words % FIELDS != 0)
            $fatal(1, "ppdec_tg: %0d values in %s is not a whole number of vectors",
                   words, path);
        for (index = 0; index < words; index++)
            if (fields[index] !== 1'b0 && fields[index] !== 1'b1)
                $fatal(1, "ppdec_tg: bad value in vector %0d of %s",
                       index / FIELDS, path);

        // Apply and compare
        passed = 0;
        failed = 0;
        seen = 32'b0;
        for (vector = 0; vector < words / FIELDS; vector++) begin
            index = vector * FIELDS;
            {a, am, x, xb, z, zb, neg, negb} = {
                fields[index], fields[index + 1], fields[index + 2], fields[index + 3],
                fields[index + 4], fields[index + 5], fields[index + 6], fields[index + 7]};
            expected = fields[index + 8];
            if (xb === x || zb === z || negb === neg || (x && !z))
                $fatal(1, "ppdec_tg: vector %0d of %s is not a legal input state",
                       vector, path);
            #1;
            seen[{x, z, neg, a, am}] = 1'b1;
            if (pp === expected) begin
                passed++;
            end else begin
                failed++;
                $display("ppdec_tg: mismatch for A AM X Z NEG = %b%b%b%b%b, PP = %b, expected %b",
                         a, am, x, z, neg, pp, expected);
            end
        end

        // Report
        states = 0;
        for (index = 0; index < 32; index++)
            states += seen[index];
        if (states != STATES)
            $display("ppdec_tg: the vectors cover %0d of the %0d legal input states",
                     states, STATES);
        $display("ppdec_tg: %0d passed, %0d failed", passed, failed);
        if (failed != 0 || states != STATES)
            $fatal(1);
        $finish;
    end
endmodule

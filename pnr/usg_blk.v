// Routed test block
module usg_blk (
    input        CK,
    input        SI,
    output [7:0] Q
);

    wire CKA;
    wire CKB;
    wire [7:0] QA;
    wire [7:0] QB;
    wire [7:0] QC;

    // Clock pair for all eight bits
    usg_ckpair_1 clock_pair (.CK(CK), .CKA(CKA), .CKB(CKB));

    // Bit 0
    usg_dicedff_1 bit0_flop (.D(SI), .CKA(CKA), .CKB(CKB), .QA(QA[0]), .QB(QB[0]), .QC(QC[0]));
    usg_vote3_1 bit0_voter (.A(QA[0]), .B(QB[0]), .C(QC[0]), .Y(Q[0]));

    // Bit 1
    usg_dicedff_1 bit1_flop (.D(Q[0]), .CKA(CKA), .CKB(CKB), .QA(QA[1]), .QB(QB[1]), .QC(QC[1]));
    usg_vote3_1 bit1_voter (.A(QA[1]), .B(QB[1]), .C(QC[1]), .Y(Q[1]));

    // Bit 2
    usg_dicedff_1 bit2_flop (.D(Q[1]), .CKA(CKA), .CKB(CKB), .QA(QA[2]), .QB(QB[2]), .QC(QC[2]));
    usg_vote3_1 bit2_voter (.A(QA[2]), .B(QB[2]), .C(QC[2]), .Y(Q[2]));

    // Bit 3
    usg_dicedff_1 bit3_flop (.D(Q[2]), .CKA(CKA), .CKB(CKB), .QA(QA[3]), .QB(QB[3]), .QC(QC[3]));
    usg_vote3_1 bit3_voter (.A(QA[3]), .B(QB[3]), .C(QC[3]), .Y(Q[3]));

    // Bit 4
    usg_dicedff_1 bit4_flop (.D(Q[3]), .CKA(CKA), .CKB(CKB), .QA(QA[4]), .QB(QB[4]), .QC(QC[4]));
    usg_vote3_1 bit4_voter (.A(QA[4]), .B(QB[4]), .C(QC[4]), .Y(Q[4]));

    // Bit 5
    usg_dicedff_1 bit5_flop (.D(Q[4]), .CKA(CKA), .CKB(CKB), .QA(QA[5]), .QB(QB[5]), .QC(QC[5]));
    usg_vote3_1 bit5_voter (.A(QA[5]), .B(QB[5]), .C(QC[5]), .Y(Q[5]));

    // Bit 6
    usg_dicedff_1 bit6_flop (.D(Q[5]), .CKA(CKA), .CKB(CKB), .QA(QA[6]), .QB(QB[6]), .QC(QC[6]));
    usg_vote3_1 bit6_voter (.A(QA[6]), .B(QB[6]), .C(QC[6]), .Y(Q[6]));

    // Bit 7
    usg_dicedff_1 bit7_flop (.D(Q[6]), .CKA(CKA), .CKB(CKB), .QA(QA[7]), .QB(QB[7]), .QC(QC[7]));
    usg_vote3_1 bit7_voter (.A(QA[7]), .B(QB[7]), .C(QC[7]), .Y(Q[7]));

endmodule

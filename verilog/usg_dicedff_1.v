// Hardened DICE flip-flop
module usg_dicedff_1 (
    input  D,
    input  CKA,
    input  CKB,
    output QA,
    output QB,
    output QC,
    inout  VDD,
    inout  VSS
);

    reg master;
    reg slave;

    // Master follows D while both clock lines are high
    always @(*)
        if (CKA && CKB)
            master = D;

    // Slave takes the master while both lines are low, so D is captured
    // when the pair falls together
    always @(*)
        if (!CKA && !CKB)
            slave = master;

    assign QA = slave;
    assign QB = slave;
    assign QC = slave;

endmodule

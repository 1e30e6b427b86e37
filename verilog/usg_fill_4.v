// Filler, 4 sites
module usg_fill_4 (
    inout VDD,
    inout VSS
);
endmodule

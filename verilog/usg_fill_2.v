// Filler, 2 sites
module usg_fill_2 (
    inout VDD,
    inout VSS
);
endmodule

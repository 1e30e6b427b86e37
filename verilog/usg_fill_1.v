// Filler, 1 site
module usg_fill_1 (
    inout VDD,
    inout VSS
);
endmodule

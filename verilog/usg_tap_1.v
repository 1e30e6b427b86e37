// Well tap
module usg_tap_1 (inout VDD, inout VSS);
endmodule

// End cell
module usg_endcap_1 (inout VDD, inout VSS);
endmodule

// Clock pair
module usg_ckpair_1 (input CK, output CKA, output CKB, inout VDD, inout VSS);
  assign CKA = ~CK;
  assign CKB = ~CK;
endmodule

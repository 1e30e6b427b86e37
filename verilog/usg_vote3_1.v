// Majority voter
module usg_vote3_1 (input A, input B, input C, output Y, inout VDD, inout VSS);
  assign Y = (A & B) | (B & C) | (C & A);
endmodule

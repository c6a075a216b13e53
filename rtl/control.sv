module control (
    input  logic rst,
    input  logic test,
    input  logic preset,
    output logic s1,
    output logic s1b,
    output logic s2,
    output logic s2b,
    output logic s3,
    output logic s3b,
    output logic s4,
    output logic s4b,
    output logic s5,
    output logic s5b
);

  // mode decode
  logic select;

  assign select = rst | (test & preset);

  // interlocks
  // every switch waits for the driven outputs of those it must not overlap, so
  // s3 never meets s1, s2 or s4, and s4 never meets s2 or s5. s4 also waits
  // for s1, so the tester's level reaches g only once the hold is joined to it
  assign s1 = select & ~s3;
  assign s2 = rst & ~s3 & ~s4;
  assign s3 = ~select & ~s1 & ~s2 & ~s4;
  assign s4 = ~rst & s1 & ~s2 & ~s5;
  assign s5 = ~rst & test & ~preset & ~s4;

  // complements
  assign s1b = ~s1;
  assign s2b = ~s2;
  assign s3b = ~s3;
  assign s4b = ~s4;
  assign s5b = ~s5;

endmodule

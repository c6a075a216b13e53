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

  // switch states
  // a transmission gate is open only once both its gates are off, and closed
  // once both are on, so the interlocks read both outputs of each driver
  logic open1, open2, open3, open4, open5;
  logic closed1;

  switch_open state1 (.s(s1), .sb(s1b), .open(open1));
  switch_open state2 (.s(s2), .sb(s2b), .open(open2));
  switch_open state3 (.s(s3), .sb(s3b), .open(open3));
  switch_open state4 (.s(s4), .sb(s4b), .open(open4));
  switch_open state5 (.s(s5), .sb(s5b), .open(open5));
  switch_closed closure1 (.s(s1), .sb(s1b), .closed(closed1));

  // interlocks
  // every switch waits for those it must not overlap, so s3 never meets s1, s2
  // or s4, and s4 never meets s2 or s5. s4 also waits for s1, so the tester's
  // level reaches g only once the hold is joined to it, and it decodes preset
  // itself, or it pulses as reset releases while s1 is still on
  logic on1, on2, on3, on4, on5;

  assign on1 = select & open3;
  assign on2 = rst & open3 & open4;
  assign on3 = ~select & open1 & open2 & open4;
  assign on4 = ~rst & test & preset & closed1 & open2 & open5;
  assign on5 = ~rst & test & ~preset & open4;

  // drivers
  switch_driver driver1 (.on(on1), .s(s1), .sb(s1b));
  switch_driver driver2 (.on(on2), .s(s2), .sb(s2b));
  switch_driver driver3 (.on(on3), .s(s3), .sb(s3b));
  switch_driver driver4 (.on(on4), .s(s4), .sb(s4b));
  switch_driver driver5 (.on(on5), .s(s5), .sb(s5b));

endmodule

// kept whole through synthesis, so that the interlocks above see the driven
// outputs and not a copy of their logic that ABC would fold into the loop
(* keep_hierarchy *)
module switch_driver (
    input  logic on,
    output logic s,
    output logic sb
);

  assign s = on;
  assign sb = ~on;

endmodule

// The switch states are kept whole as well. Flattened, synthesis merges them
// with the mode decode into gates that the loop runs through, and the timing
// analyser may then break a loop on a decode path.
(* keep_hierarchy *)
module switch_open (
    input  logic s,
    input  logic sb,
    output logic open
);

  assign open = ~s & sb;

endmodule

(* keep_hierarchy *)
module switch_closed (
    input  logic s,
    input  logic sb,
    output logic closed
);

  assign closed = s & ~sb;

endmodule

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
  // test read is decoded from test and preset in one gate and from rst one gate
  // later, so S5 never sees it on the way between normal and preset or out of
  // reset
  logic normal, preset_n, read_n;
  logic want1, want3, want4, want5;

  decode_normal normal_mode (.rst(rst), .test(test), .preset(preset), .normal(normal));
  decode_preset preset_mode (.rst(rst), .test(test), .preset(preset), .preset_n(preset_n));
  decode_read read_mode (.test(test), .preset(preset), .normal(normal), .read_n(read_n));

  // switch wants
  // S4 waits for S1 closed, so the tester's level reaches g only once the hold
  // is joined to it
  switch_select want_s1 (.normal(normal), .want(want1));
  switch_want want_s3 (.go(normal), .stop(rst), .want(want3));
  switch_want want_s4 (.go(s1), .stop(preset_n), .want(want4));
  switch_read want_s5 (.rst(rst), .read_n(read_n), .want(want5));

  // claims
  // a claim rises with the want and falls only once start and ready are off
  // and sb is high again, which covers the switch while it closes, conducts and
  // opens
  logic want2_n, want3_n, want4_n, want5_n;
  logic start1_n, start2_n, start3_n, start4_n, start5_n;
  logic ready1_n, ready2_n, ready3_n, ready4_n, ready5_n;
  logic claim1, claim2, claim3, claim4, claim5;

  want_invert late_s2 (.want(rst), .want_n(want2_n));
  want_invert late_s3 (.want(want3), .want_n(want3_n));
  want_invert late_s4 (.want(want4), .want_n(want4_n));
  want_invert late_s5 (.want(want5), .want_n(want5_n));

  switch_claim claim_s1 (.want_n(normal), .ready_n(ready1_n), .start_n(start1_n), .sb(s1b), .claim(claim1));
  switch_claim claim_s2 (.want_n(want2_n), .ready_n(ready2_n), .start_n(start2_n), .sb(s2b), .claim(claim2));
  switch_claim claim_s3 (.want_n(want3_n), .ready_n(ready3_n), .start_n(start3_n), .sb(s3b), .claim(claim3));
  switch_claim claim_s4 (.want_n(want4_n), .ready_n(ready4_n), .start_n(start4_n), .sb(s4b), .claim(claim4));
  switch_claim claim_s5 (.want_n(want5_n), .ready_n(ready5_n), .start_n(start5_n), .sb(s5b), .claim(claim5));

  // pair arbiters
  // two claims that arrive together can leave both grants low for a moment, so
  // a grant is used only through its clear, which one gate takes from the
  // claim and both grants, and a switch holds all its grants until its last
  // clear is gone
  logic grant1_3_n, grant3_1_n, grant2_3_n, grant3_2_n, grant3_4_n, grant4_3_n;
  logic grant2_4_n, grant4_2_n, grant4_5_n, grant5_4_n;
  logic clear1_3_n, clear3_1_n, clear2_3_n, clear3_2_n, clear3_4_n, clear4_3_n;
  logic clear2_4_n, clear4_2_n, clear4_5_n, clear5_4_n;
  logic held1, held2, held3, held4, held5;

  pair_grant grant_s1_s3 (.claim(claim1), .held(held1), .other_n(grant3_1_n), .grant_n(grant1_3_n));
  pair_grant grant_s3_s1 (.claim(claim3), .held(held3), .other_n(grant1_3_n), .grant_n(grant3_1_n));
  pair_grant grant_s2_s3 (.claim(claim2), .held(held2), .other_n(grant3_2_n), .grant_n(grant2_3_n));
  pair_grant grant_s3_s2 (.claim(claim3), .held(held3), .other_n(grant2_3_n), .grant_n(grant3_2_n));
  pair_grant grant_s3_s4 (.claim(claim3), .held(held3), .other_n(grant4_3_n), .grant_n(grant3_4_n));
  pair_grant grant_s4_s3 (.claim(claim4), .held(held4), .other_n(grant3_4_n), .grant_n(grant4_3_n));
  pair_grant grant_s2_s4 (.claim(claim2), .held(held2), .other_n(grant4_2_n), .grant_n(grant2_4_n));
  pair_grant grant_s4_s2 (.claim(claim4), .held(held4), .other_n(grant2_4_n), .grant_n(grant4_2_n));
  pair_grant grant_s4_s5 (.claim(claim4), .held(held4), .other_n(grant5_4_n), .grant_n(grant4_5_n));
  pair_grant grant_s5_s4 (.claim(claim5), .held(held5), .other_n(grant4_5_n), .grant_n(grant5_4_n));

  pair_clear clear_s1_s3 (.claim(claim1), .grant_n(grant1_3_n), .other_n(grant3_1_n), .clear_n(clear1_3_n));
  pair_clear clear_s3_s1 (.claim(claim3), .grant_n(grant3_1_n), .other_n(grant1_3_n), .clear_n(clear3_1_n));
  pair_clear clear_s2_s3 (.claim(claim2), .grant_n(grant2_3_n), .other_n(grant3_2_n), .clear_n(clear2_3_n));
  pair_clear clear_s3_s2 (.claim(claim3), .grant_n(grant3_2_n), .other_n(grant2_3_n), .clear_n(clear3_2_n));
  pair_clear clear_s3_s4 (.claim(claim3), .grant_n(grant3_4_n), .other_n(grant4_3_n), .clear_n(clear3_4_n));
  pair_clear clear_s4_s3 (.claim(claim4), .grant_n(grant4_3_n), .other_n(grant3_4_n), .clear_n(clear4_3_n));
  pair_clear clear_s2_s4 (.claim(claim2), .grant_n(grant2_4_n), .other_n(grant4_2_n), .clear_n(clear2_4_n));
  pair_clear clear_s4_s2 (.claim(claim4), .grant_n(grant4_2_n), .other_n(grant2_4_n), .clear_n(clear4_2_n));
  pair_clear clear_s4_s5 (.claim(claim4), .grant_n(grant4_5_n), .other_n(grant5_4_n), .clear_n(clear4_5_n));
  pair_clear clear_s5_s4 (.claim(claim5), .grant_n(grant5_4_n), .other_n(grant4_5_n), .clear_n(clear5_4_n));

  switch_held #(1) held_s1 (.clear_n(clear1_3_n), .held(held1));
  switch_held #(2) held_s2 (.clear_n({clear2_3_n, clear2_4_n}), .held(held2));
  switch_held #(3) held_s3 (.clear_n({clear3_1_n, clear3_2_n, clear3_4_n}), .held(held3));
  switch_held #(3) held_s4 (.clear_n({clear4_3_n, clear4_2_n, clear4_5_n}), .held(held4));
  switch_held #(1) held_s5 (.clear_n(clear5_4_n), .held(held5));

  // starts
  // each start reads every clear itself, and the want only through the ready
  // that the claim also reads
  switch_ready ready_s1 (.want(want1), .claim(claim1), .ready_n(ready1_n));
  switch_ready ready_s2 (.want(rst), .claim(claim2), .ready_n(ready2_n));
  switch_ready ready_s3 (.want(want3), .claim(claim3), .ready_n(ready3_n));
  switch_ready ready_s4 (.want(want4), .claim(claim4), .ready_n(ready4_n));
  switch_ready ready_s5 (.want(want5), .claim(claim5), .ready_n(ready5_n));

  switch_start #(1) start_s1 (.ready_n(ready1_n), .clear_n(clear1_3_n), .start_n(start1_n));
  switch_start #(2) start_s2 (.ready_n(ready2_n), .clear_n({clear2_3_n, clear2_4_n}), .start_n(start2_n));
  switch_start #(3) start_s3 (.ready_n(ready3_n), .clear_n({clear3_1_n, clear3_2_n, clear3_4_n}), .start_n(start3_n));
  switch_start #(3) start_s4 (.ready_n(ready4_n), .clear_n({clear4_3_n, clear4_2_n, clear4_5_n}), .start_n(start4_n));
  switch_start #(1) start_s5 (.ready_n(ready5_n), .clear_n(clear5_4_n), .start_n(start5_n));

  // drivers
  // sb falls before s rises and rises after s falls, so a high sb means open
  driver_pmos driver_s1b (.start_n(start1_n), .s(s1), .sb(s1b));
  driver_pmos driver_s2b (.start_n(start2_n), .s(s2), .sb(s2b));
  driver_pmos driver_s3b (.start_n(start3_n), .s(s3), .sb(s3b));
  driver_pmos driver_s4b (.start_n(start4_n), .s(s4), .sb(s4b));
  driver_pmos driver_s5b (.start_n(start5_n), .s(s5), .sb(s5b));

  driver_nmos driver_s1 (.start_n(start1_n), .sb(s1b), .s(s1));
  driver_nmos driver_s2 (.start_n(start2_n), .sb(s2b), .s(s2));
  driver_nmos driver_s3 (.start_n(start3_n), .sb(s3b), .s(s3));
  driver_nmos driver_s4 (.start_n(start4_n), .sb(s4b), .s(s4));
  driver_nmos driver_s5 (.start_n(start5_n), .sb(s5b), .s(s5));

endmodule

// one cell per module, kept whole so that synthesis neither copies the decode
// into each switch nor merges the arbiter gates

(* keep_hierarchy *)
module decode_normal (
    input  logic rst,
    input  logic test,
    input  logic preset,
    output logic normal
);

  assign normal = ~(rst | (test & preset));

endmodule

(* keep_hierarchy *)
module decode_preset (
    input  logic rst,
    input  logic test,
    input  logic preset,
    output logic preset_n
);

  assign preset_n = ~(~rst & test & preset);

endmodule

(* keep_hierarchy *)
module decode_read (
    input  logic test,
    input  logic preset,
    input  logic normal,
    output logic read_n
);

  assign read_n = ~(test & ~preset & normal);

endmodule

(* keep_hierarchy *)
module switch_select (
    input  logic normal,
    output logic want
);

  assign want = ~normal;

endmodule

(* keep_hierarchy *)
module switch_want (
    input  logic go,
    input  logic stop,
    output logic want
);

  assign want = go & ~stop;

endmodule

(* keep_hierarchy *)
module switch_read (
    input  logic rst,
    input  logic read_n,
    output logic want
);

  assign want = ~(rst | read_n);

endmodule

(* keep_hierarchy *)
module want_invert (
    input  logic want,
    output logic want_n
);

  assign want_n = ~want;

endmodule

(* keep_hierarchy *)
module switch_claim (
    input  logic want_n,
    input  logic ready_n,
    input  logic start_n,
    input  logic sb,
    output logic claim
);

  assign claim = ~(want_n & ready_n & start_n & sb);

endmodule

(* keep_hierarchy *)
module pair_grant (
    input  logic claim,
    input  logic held,
    input  logic other_n,
    output logic grant_n
);

  assign grant_n = ~((claim | held) & other_n);

endmodule

(* keep_hierarchy *)
module pair_clear (
    input  logic claim,
    input  logic grant_n,
    input  logic other_n,
    output logic clear_n
);

  assign clear_n = ~(claim & ~grant_n & other_n);

endmodule

(* keep_hierarchy *)
module switch_held #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] clear_n,
    output logic             held
);

  assign held = ~&clear_n;

endmodule

(* keep_hierarchy *)
module switch_ready (
    input  logic want,
    input  logic claim,
    output logic ready_n
);

  assign ready_n = ~(want & claim);

endmodule

(* keep_hierarchy *)
module switch_start #(
    parameter int WIDTH = 1
) (
    input  logic             ready_n,
    input  logic [WIDTH-1:0] clear_n,
    output logic             start_n
);

  assign start_n = ready_n | |clear_n;

endmodule

(* keep_hierarchy *)
module driver_pmos (
    input  logic start_n,
    input  logic s,
    output logic sb
);

  assign sb = start_n & ~s;

endmodule

(* keep_hierarchy *)
module driver_nmos (
    input  logic start_n,
    input  logic sb,
    output logic s
);

  assign s = ~(start_n | sb);

endmodule

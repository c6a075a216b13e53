`timescale 1ps / 1ps

`ifndef COPIES
`define COPIES 1
`endif

module control_tb;

  localparam int COPIES = `COPIES;
  localparam int SETTLE_PS = 5000;

  logic rst;
  logic test_drive;
  logic preset_drive;

  // the hv NMOS pull-downs on test and preset stand here as tri0 nets, so an
  // undriven pin reads 0 and a driven x stays x
  tri0 test;
  tri0 preset;
  assign test = test_drive;
  assign preset = preset_drive;

  // s1, s1b, s2, s2b ... s5b of each copy, ten bits a copy
  wire [10*COPIES-1:0] outputs;

  control rtl (
    .rst(rst), .test(test), .preset(preset),
    .s1(outputs[0]), .s1b(outputs[1]), .s2(outputs[2]), .s2b(outputs[3]),
    .s3(outputs[4]), .s3b(outputs[5]), .s4(outputs[6]), .s4b(outputs[7]),
    .s5(outputs[8]), .s5b(outputs[9])
  );

  // gate-level copies with their own cell delays, written by scripts/logic.py
`ifdef GATE_COPIES
  `include "gate_copies.svh"
`endif

  integer failures = 0;
  integer unknown_outputs = 0;
  integer glitches = 0;
  integer overlaps = 0;
  integer checks = 0;
  int copy_failures [0:COPIES-1];
  int copy_unknowns [0:COPIES-1];
  int copy_glitches [0:COPIES-1];

  // reference model
  // S1..S5 as bits 0..4, x where the inputs give no defined mode
  function automatic logic [4:0] mode_switches(logic reset, logic test_level, logic preset_level);
    if (reset === 1'b1) return 5'b00011;
    if (reset !== 1'b0) return 5'bxxxxx;
    if (test_level === 1'b0) return 5'b00100;
    if (test_level !== 1'b1) return 5'bxxxxx;
    if (preset_level === 1'b0) return 5'b10100;
    if (preset_level === 1'b1) return 5'b01001;
    return 5'bxxxxx;
  endfunction

  function automatic string output_name(int bit_index);
    if (bit_index % 2) return $sformatf("s%0db", bit_index / 2 + 1);
    return $sformatf("s%0d", bit_index / 2 + 1);
  endfunction

  function automatic string mode_name(logic [4:0] switches);
    case (switches)
      5'b00011: return "reset";
      5'b00100: return "normal";
      5'b10100: return "test read";
      5'b01001: return "preset";
      default: return "undefined";
    endcase
  endfunction

  // overlap monitor
  // a transmission gate conducts while s is high or sb is low, so either half counts
  function automatic logic [4:0] conducting(logic [9:0] bits);
    logic [4:0] on;
    for (int k = 0; k < 5; k++) on[k] = (bits[2*k] === 1'b1) || (bits[2*k+1] === 1'b0);
    return on;
  endfunction

  function automatic bit overlapping(logic [4:0] on);
    return (on[2] && (on[0] || on[1] || on[3])) || (on[3] && (on[1] || on[4]));
  endfunction

  string step_label = "power-up";
  bit [COPIES-1:0] in_overlap = '0;
  int changes [0:COPIES-1][0:9];
  logic [9:0] previous [0:COPIES-1];

  for (genvar copy = 0; copy < COPIES; copy++) begin : monitor
    wire [9:0] bits = outputs[10*copy +: 10];

    always @(bits) begin
      if (overlapping(conducting(bits))) begin
        if (!in_overlap[copy]) begin
          overlaps++;
          failures++;
          copy_failures[copy]++;
          $display("overlap: copy %0d at %0t ps, %s, s5b..s1 = %b", copy, $time, step_label, bits);
        end
        in_overlap[copy] = 1'b1;
      end else begin
        in_overlap[copy] = 1'b0;
      end
      for (int k = 0; k < 10; k++)
        if (bits[k] !== previous[copy][k]) changes[copy][k]++;
      previous[copy] = bits;
    end
  end

  // settled checks
  logic [4:0] expected_before = 'x;

  // tasks are static: Icarus mis-evaluates some system functions of
  // concatenated automatic variables
  task check(input string label, input bit reset_test, input bit single_step);
    logic [4:0] expected;
    logic [9:0] bits;
    logic want;
    logic got;
    int count;
    expected = mode_switches(rst, test, preset);
    checks++;
    if ($isunknown(expected)) begin
      $display("bench error: no defined mode for %s", label);
      $fatal(1);
    end
    for (int copy = 0; copy < COPIES; copy++) begin
      bits = outputs[10*copy +: 10];
      for (int k = 0; k < 10; k++) begin
        want = expected[k/2] ^ k[0];
        got = bits[k];
        if (reset_test && $isunknown(got)) begin
          unknown_outputs++;
          copy_unknowns[copy]++;
          $display("unknown: copy %0d, %s, %s = %b", copy, label, output_name(k), got);
        end else if (got !== want) begin
          failures++;
          copy_failures[copy]++;
          $display("mismatch: copy %0d, %s (%s), %s = %b, expected %b",
                   copy, label, mode_name(expected), output_name(k), got, want);
        end
        if (!reset_test && single_step) begin
          count = changes[copy][k];
          if (count > (expected[k/2] !== expected_before[k/2] ? 1 : 0)) begin
            glitches++;
            copy_glitches[copy]++;
            $display("glitch: copy %0d, %s, %s changed %0d times", copy, label, output_name(k), count);
          end
        end
        changes[copy][k] = 0;
      end
    end
    expected_before = expected;
  endtask

  logic [2:0] step;

  task apply(input logic [2:0] next, input string label, input bit reset_test);
    step = {rst, test_drive, preset_drive} ^ next;
    step_label = label;
    {rst, test_drive, preset_drive} = next;
    #(SETTLE_PS);
    check(label, reset_test, !$isunknown(step) && step[0] + step[1] + step[2] == 1);
  endtask

  function automatic string state_name(logic [2:0] state);
    return $sformatf("rst %b test %b preset %b", state[2], state[1], state[0]);
  endfunction

  logic [3:0] levels = 4'bzx10;

  initial begin
    for (int copy = 0; copy < COPIES; copy++) begin
      previous[copy] = 'x;
      copy_failures[copy] = 0;
      copy_unknowns[copy] = 0;
      copy_glitches[copy] = 0;
      for (int k = 0; k < 10; k++) changes[copy][k] = 0;
    end

    // reset test
    // from power-up with every net unknown, then every level on test and preset
    rst = 1'b1;
    test_drive = 1'bx;
    preset_drive = 1'bx;
    #(SETTLE_PS);
    check("power-up, rst 1 test x preset x", 1, 0);
    for (int t = 0; t < 4; t++)
      for (int p = 0; p < 4; p++)
        apply({1'b1, levels[t], levels[p]}, $sformatf("rst 1 test %b preset %b", levels[t], levels[p]), 1);

    // undriven test and preset give normal mode once rst falls
    apply(3'b1zz, "rst 1, test and preset undriven", 1);
    apply(3'b0zz, "rst 0, test and preset undriven", 1);
    apply(3'b1zz, "rst 1 again, test and preset undriven", 1);
    apply(3'b0zz, "rst 0 again, test and preset undriven", 1);

    // every transition between every pair of input states, and back
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (to != from) begin
          apply(from[2:0], state_name(from[2:0]), 0);
          apply(to[2:0], {state_name(to[2:0]), " from ", state_name(from[2:0])}, 0);
          apply(from[2:0], {state_name(from[2:0]), " back from ", state_name(to[2:0])}, 0);
        end

    for (int copy = 0; copy < COPIES; copy++)
      $display("copy %0d: %0d failures, %0d unknown, %0d glitches",
               copy, copy_failures[copy], copy_unknowns[copy], copy_glitches[copy]);
    $display("copies = %0d", COPIES);
    $display("checks = %0d", checks);
    $display("overlaps = %0d", overlaps);
    $display("glitches = %0d", glitches);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic bench complete");
    $finish;
  end

endmodule

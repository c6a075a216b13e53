`timescale 1ps / 1ps

`ifndef COPIES
`define COPIES 1
`endif

module control_tb;

  localparam int COPIES = `COPIES;
  localparam int SETTLE_PS = 5000;
  localparam int REPORTS_PER_COPY = 10;

  // pin skews
  // skews step by 10 ps through the copies' 10 to 100 ps cell delays and their
  // loops, then by nanoseconds up to 12 ns. The routed netlist's longest path
  // at the slow corner is 4.6 ns (preset, S3 giving way, S1 closing, S4
  // closing), and the opening driver and a 5 ns pin edge come on top, so every
  // intermediate mode has settled by 12 ns. Changes of three pins take both
  // their skews from the shorter list.
  localparam int PAIR_SKEWS = 66;
  localparam int TRIPLE_SKEWS = 17;
  int pair_skew [0:PAIR_SKEWS-1];
  int triple_skew [0:TRIPLE_SKEWS-1];
  int coarse_skew [0:14];

  initial begin
    coarse_skew = '{600, 700, 800, 1000, 1250, 1500, 2000, 2500, 3000, 4000, 5000, 6500, 8000,
                    10000, 12000};
    for (int k = 0; k <= 50; k++) pair_skew[k] = 10 * k;
    for (int k = 0; k < 15; k++) pair_skew[51 + k] = coarse_skew[k];
    triple_skew = '{0, 10, 20, 30, 40, 60, 80, 100, 150, 200, 300, 500, 700, 1000, 2000,
                    5000, 12000};
  end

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

  // gate-level copies with their own cell delays, written by logic.py
`ifdef GATE_COPIES
  `include "gate_copies.svh"
`endif

  integer failures = 0;
  integer unknown_outputs = 0;
  integer glitches = 0;
  integer overlaps = 0;
  integer checks = 0;
  integer changes_run = 0;
  int copy_failures [0:COPIES-1];
  int copy_unknowns [0:COPIES-1];
  int copy_glitches [0:COPIES-1];
  int copy_overlaps [0:COPIES-1];
  int copy_reports [0:COPIES-1];

  // reference model
  // S1..S5 as bits 0..4, x where the inputs give no defined mode
  function automatic logic [4:0] mode_switches(logic [2:0] pins);
    if (pins[2] === 1'b1) return 5'b00011;
    if (pins[2] !== 1'b0) return 5'bxxxxx;
    if (pins[1] === 1'b0) return 5'b00100;
    if (pins[1] !== 1'b1) return 5'bxxxxx;
    if (pins[0] === 1'b0) return 5'b10100;
    if (pins[0] === 1'b1) return 5'b01001;
    return 5'bxxxxx;
  endfunction

  // an undriven test or preset reads low
  function automatic logic [2:0] pulled(logic [2:0] pins);
    for (int pin = 0; pin < 2; pin++)
      if (pins[pin] === 1'bz) pins[pin] = 1'b0;
    return pins;
  endfunction

  function automatic string output_name(int bit_index);
    if (bit_index % 2) return $sformatf("s%0db", bit_index / 2 + 1);
    return $sformatf("s%0d", bit_index / 2 + 1);
  endfunction

  function automatic string state_name(logic [2:0] pins);
    return $sformatf("rst %b test %b preset %b", pins[2], pins[1], pins[0]);
  endfunction

  function automatic bit may_report(int copy);
    copy_reports[copy]++;
    return copy_reports[copy] <= REPORTS_PER_COPY;
  endfunction

  // the change under way
  // a glitch is judged against the modes that the pins pass through: each
  // group of pins that changes at one instant moves the pins to a new state,
  // and every output may change once for each change of its expected level
  // along that sequence of states, and must end at its expected level
  string step_label = "power-up";
  logic [2:0] change_from;
  logic [2:0] change_to;
  int change_order [0:2];
  int change_gap [0:1];
  int change_pins = 0;
  int allowed [0:4];
  bit judged = 1'b0;

  function automatic string change_name();
    string text;
    if (change_pins == 0) return step_label;
    text = $sformatf("%s from %s", state_name(change_to), state_name(change_from));
    if (change_pins > 1) begin
      text = {text, ", pins in the order"};
      for (int k = 0; k < change_pins; k++) begin
        if (k > 0) text = {text, $sformatf(" +%0d ps", change_gap[k-1])};
        text = {text, " "};
        case (change_order[k])
          2: text = {text, "rst"};
          1: text = {text, "test"};
          default: text = {text, "preset"};
        endcase
      end
    end
    return text;
  endfunction

  // overlap monitor
  // an output that is unknown counts as closed, except while rst is unknown and
  // until every output has become known after rst was driven again
  function automatic logic [4:0] conducting(logic [9:0] bits, bit unknown_closed);
    logic [4:0] on;
    for (int k = 0; k < 5; k++)
      if (unknown_closed) on[k] = (bits[2*k] !== 1'b0) || (bits[2*k+1] !== 1'b1);
      else on[k] = (bits[2*k] === 1'b1) || (bits[2*k+1] === 1'b0);
    return on;
  endfunction

  function automatic bit overlapping(logic [4:0] on);
    return (on[0] && on[2]) || (on[1] && on[2]) || (on[2] && on[3]) || (on[1] && on[3])
           || (on[3] && on[4]);
  endfunction

  int changes [0:COPIES-1][0:9];
  logic [9:0] previous [0:COPIES-1];

  for (genvar copy = 0; copy < COPIES; copy++) begin : monitor
    wire [9:0] bits = outputs[10*copy +: 10];
    bit known = 1'b0;
    bit in_overlap = 1'b0;

    always @(bits or rst) begin
      if ($isunknown(rst)) begin
        known = 1'b0;
        in_overlap = 1'b0;
      end else begin
        if (!known && !$isunknown(bits)) known = 1'b1;
        if (overlapping(conducting(bits, known))) begin
          if (!in_overlap) begin
            overlaps++;
            failures++;
            copy_overlaps[copy]++;
            copy_failures[copy]++;
            if (may_report(copy))
              $display("overlap: copy %0d at %0t ps, %s, s5b..s1 = %b", copy, $time, change_name(), bits);
          end
          in_overlap = 1'b1;
        end else begin
          in_overlap = 1'b0;
        end
      end
      for (int k = 0; k < 10; k++)
        if (bits[k] !== previous[copy][k]) changes[copy][k]++;
      previous[copy] = bits;
    end
  end

  // settled checks
  // an unknown output is counted apart in the reset tests and once rst is
  // driven again after being unknown; anywhere else it is a mismatch
  task check(input bit unknown_test);
    logic [4:0] expected;
    logic [9:0] bits;
    logic want;
    logic got;
    int count;
    expected = mode_switches({rst, test, preset});
    checks++;
    if ($isunknown(expected)) begin
      $display("bench error: no defined mode for %s", change_name());
      $fatal(1);
    end
    for (int copy = 0; copy < COPIES; copy++) begin
      bits = outputs[10*copy +: 10];
      for (int k = 0; k < 10; k++) begin
        want = expected[k/2] ^ k[0];
        got = bits[k];
        if (unknown_test && $isunknown(got)) begin
          unknown_outputs++;
          copy_unknowns[copy]++;
          if (may_report(copy))
            $display("unknown: copy %0d, %s, %s = %b", copy, change_name(), output_name(k), got);
        end else if (got !== want) begin
          failures++;
          copy_failures[copy]++;
          if (may_report(copy))
            $display("mismatch: copy %0d, %s, %s = %b, expected %b", copy, change_name(),
                     output_name(k), got, want);
        end
        count = changes[copy][k];
        if (judged && count > allowed[k/2]) begin
          glitches++;
          copy_glitches[copy]++;
          if (may_report(copy))
            $display("glitch: copy %0d, %s, %s changed %0d times, %0d allowed", copy,
                     change_name(), output_name(k), count, allowed[k/2]);
        end
        changes[copy][k] = 0;
      end
    end
  endtask

  task clear_changes();
    for (int copy = 0; copy < COPIES; copy++)
      for (int k = 0; k < 10; k++) changes[copy][k] = 0;
  endtask

  // one change of the pins, in the order and with the gaps of change_order and
  // change_gap, judged against the modes it passes through
  task move(input logic [2:0] target);
    logic [2:0] state;
    logic [4:0] level;
    logic [4:0] next;
    int count;
    state = {rst, test_drive, preset_drive};
    change_from = state;
    change_to = target;
    count = 0;
    for (int k = 0; k < change_pins; k++)
      if (state[change_order[k]] !== target[change_order[k]]) count++;
    if (count != change_pins || state === target) begin
      $display("bench error: %s changes %0d pins, not %0d", change_name(), count, change_pins);
      $fatal(1);
    end
    level = mode_switches(state);
    judged = !$isunknown(level);
    for (int k = 0; k < 5; k++) allowed[k] = 0;
    clear_changes();
    for (int k = 0; k < change_pins; k++) begin
      state[change_order[k]] = target[change_order[k]];
      if (k == change_pins - 1 || change_gap[k] > 0) begin
        {rst, test_drive, preset_drive} = state;
        next = mode_switches(state);
        if ($isunknown(next)) judged = 1'b0;
        for (int s = 0; s < 5; s++)
          if (next[s] !== level[s]) allowed[s]++;
        level = next;
        if (k < change_pins - 1) #(change_gap[k]);
      end
    end
    changes_run++;
    #(SETTLE_PS);
    check(1'b0);
  endtask

  // a change of every pin that differs, all at once
  task jump(input logic [2:0] target);
    logic [2:0] state;
    int count;
    state = {rst, test_drive, preset_drive};
    count = 0;
    for (int pin = 2; pin >= 0; pin--)
      if (target[pin] !== state[pin]) begin
        change_order[count] = pin;
        if (count < 2) change_gap[count] = 0;
        count++;
      end
    if (count == 0) return;
    change_pins = count;
    move(target);
  endtask

  // a reset test or a case with rst unknown: the pins are set at once, and the
  // outputs may be unknown before and must be known after
  task settle(input logic [2:0] target, input string label, input bit unknown_test);
    logic [4:0] start_level;
    logic [4:0] end_level;
    change_pins = 0;
    step_label = label;
    start_level = mode_switches({rst, test, preset});
    {rst, test_drive, preset_drive} = target;
    end_level = mode_switches(pulled(target));
    judged = !$isunknown(start_level) && !$isunknown(end_level);
    for (int k = 0; k < 5; k++) allowed[k] = start_level[k] !== end_level[k];
    clear_changes();
    #(SETTLE_PS);
    if (!$isunknown(end_level)) check(unknown_test);
  endtask

  // every order and skew of the pins that differ between two states, there
  // and back
  task sweep(input logic [2:0] a, input logic [2:0] b);
    int pins [0:2];
    int count;
    count = 0;
    for (int pin = 2; pin >= 0; pin--)
      if (a[pin] !== b[pin]) begin
        pins[count] = pin;
        count++;
      end
    jump(a);
    change_pins = count;
    if (count == 1) begin
      change_order[0] = pins[0];
      move(b);
      move(a);
    end else if (count == 2) begin
      for (int first = 0; first < 2; first++)
        for (int g = first; g < PAIR_SKEWS; g++) begin
          change_order[0] = pins[first];
          change_order[1] = pins[1 - first];
          change_gap[0] = pair_skew[g];
          move(b);
          move(a);
        end
    end else begin
      for (int first = 0; first < 3; first++)
        for (int second = 0; second < 3; second++)
          if (second != first)
            for (int g = 0; g < TRIPLE_SKEWS; g++)
              for (int h = 0; h < TRIPLE_SKEWS; h++) begin
                change_order[0] = pins[first];
                change_order[1] = pins[second];
                change_order[2] = pins[3 - first - second];
                change_gap[0] = triple_skew[g];
                change_gap[1] = triple_skew[h];
                move(b);
                move(a);
              end
    end
  endtask

  logic [3:0] levels = 4'bzx10;

  initial begin
    for (int copy = 0; copy < COPIES; copy++) begin
      previous[copy] = 'x;
      copy_failures[copy] = 0;
      copy_unknowns[copy] = 0;
      copy_glitches[copy] = 0;
      copy_overlaps[copy] = 0;
      copy_reports[copy] = 0;
    end
    clear_changes();

    // reset test
    // from power-up with every net unknown, then every level on test and preset
    rst = 1'b1;
    test_drive = 1'bx;
    preset_drive = 1'bx;
    #(SETTLE_PS);
    check(1'b1);
    for (int t = 0; t < 4; t++)
      for (int p = 0; p < 4; p++)
        settle({1'b1, levels[t], levels[p]}, $sformatf("rst 1 test %b preset %b", levels[t], levels[p]), 1'b1);

    // undriven test and preset give normal mode once rst falls
    settle(3'b1zz, "rst 1, test and preset undriven", 1'b1);
    settle(3'b0zz, "rst 0, test and preset undriven", 1'b1);
    settle(3'b1zz, "rst 1 again, test and preset undriven", 1'b1);
    settle(3'b0zz, "rst 0 again, test and preset undriven", 1'b1);

    // rst unknown, then driven to each level from every state
    for (int state = 0; state < 8; state++)
      for (int level = 0; level < 2; level++) begin
        jump(state[2:0]);
        settle({1'bx, state[1:0]}, {state_name(state[2:0]), ", then rst unknown"}, 1'b1);
        settle({level[0], state[1:0]}, {state_name({level[0], state[1:0]}), " after rst unknown"}, 1'b1);
      end
    settle(3'bxxx, "every pin unknown", 1'b1);
    settle(3'b1xx, "rst 1 after every pin unknown", 1'b1);

    // every change of one, two or three pins, in every order and with every skew
    for (int a = 0; a < 8; a++)
      for (int b = a + 1; b < 8; b++)
        sweep(a[2:0], b[2:0]);

    for (int copy = 0; copy < COPIES; copy++)
      $display("copy %0d: %0d failures, %0d overlaps, %0d glitches, %0d unknown", copy,
               copy_failures[copy], copy_overlaps[copy], copy_glitches[copy], copy_unknowns[copy]);
    $display("copies = %0d", COPIES);
    $display("checks = %0d", checks);
    $display("changes = %0d", changes_run);
    $display("overlaps = %0d", overlaps);
    $display("glitches = %0d", glitches);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic bench complete");
    $finish;
  end

endmodule

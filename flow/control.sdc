current_design control

# tester timing
# the decode has no clock, so a virtual clock times rst, test and preset to
# the switch drivers
create_clock -name tester -period 20 -waveform {0 10}
set_input_delay -clock tester 0 [all_inputs]
set_output_delay -clock tester 0 [all_outputs]
set_load 0.03 [all_outputs]

# the tester's 5 ns edges are 3 ns from 20 to 80 percent, past the 2.51 ns
# where the cells' tables end. The inputs get 2.5 ns to stay inside them,
# which leaves out about 0.1 ns of delay at the slow corner.
set_input_transition 2.5 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# loop cuts
# the interlock loops are cut at the inputs that carry a partner's grant or
# feed a switch's own state back. Those arcs are waits (a grant taken after the
# partner's is given up, a grant kept by its clears, a claim kept by ready,
# start or sb, s rising after sb), and what stays timed runs from the pins
# through decode, claim, grant, clear and start to both driver outputs.
proc loop_input { cell_pattern net_pattern } {
  foreach cell [get_cells *] {
    if { ![string match $cell_pattern [get_full_name $cell]] } {
      continue
    }
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
      set net [get_nets -of_objects $pin]
      if { $net != "" && [string match $net_pattern [get_full_name $net]] } {
        set_disable_timing $pin
      }
    }
  }
}

loop_input grant_s* grant*_n
loop_input grant_s* held?
loop_input claim_s* ready?_n
loop_input claim_s* start?_n
loop_input claim_s* s?b
loop_input driver_s?/* s?b

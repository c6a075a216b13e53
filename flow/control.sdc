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

# loop breaking
# Each switch request waits on the state detectors of the switches it must not
# overlap, which read the driven outputs and so close loops through the
# drivers. The detectors' inputs are disabled, so the timed paths are the
# decode paths from the pins. The waits stay untimed, and a mode change passes
# two of them at most.
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  if { [string match state* $name] || [string match closure* $name] } {
    set_disable_timing [get_pins -of_objects $cell -filter "direction == input"]
  }
}

* time-step pacing through a pin edge and the control logic's answer to it
*
* A pace instance at each edge of rst, test or preset gives the transient a breakpoint every
* 0.25 ns for 30 ns, which covers the 5 ns edge and the logic's slowest path after it. Without
* it, a step across the logic's switching could fail to converge, every shorter retry from that
* point failed too, and the run stopped with a time step too small (design notes, "Time step at
* the pin edges")
.subckt pace t=0
vpace a 0 pulse(0 1 {t} 0.25n 0.25n 0.25n 1n 30)
rpace a 0 1k
.ends pace

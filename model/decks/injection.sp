* injection: hold step as the comparator turns the charge device off from a small charge current

.include model/decks/hold_node.inc

.param level=0.8 charge=1n

* the sink holds the charge device on at the charge current, as near a crest, and lets go as vin
* falls 100 mV in 100 ns, so the step is what the turn-off itself leaves on the hold
vvin vin 0 pwl(0 {level} 1u {level} 1.1u {level-0.1})
isink hold 0 pwl(0 {charge} 1u {charge} 1.1u 0)

* normal mode: s3 closed, so the guard follows the buffer output
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs2 s2 0 0
vs2b s2b 0 {vdd}
vs3 s3 0 {vdd}
vs3b s3b 0 0
vs4 s4 0 0
vs4b s4b 0 {vdd}
vs5 s5 0 0
vs5b s5b 0 {vdd}

.control
save v(hold)
foreach value {levels}
  foreach current 1e-9 3e-9 10e-9 30e-9
    alterparam level = $value
    alterparam charge = $current
    reset
    tran 10n 11u 0 50n
    meas tran before find v(hold) at=0.9u
    meas tran after find v(hold) at=10.9u
    let step_mv = 1000*(after - before)
    echo "model injection $value $current $&step_mv"
  end
end
.endc

.end

* hold node: net current into a forced hold while holding, over temperature, and the node's capacitance

.include model/decks/hold_node.inc

.param level=0.8
vhold hold 0 dc {level} ac 1
vvin vin 0 0.6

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

* positive current flows from the circuit into the hold
.control
foreach temperature {temperatures}
  foreach value 0.65 0.8 0.9
    alterparam level = $value
    reset
    option temp = $temperature
    op
    let into = i(vhold)
    echo "model hold_current $temperature $value $&into"
  end
end

* capacitance of the whole node at the corner, from the current that the forced hold supplies at 10 kHz
option temp = {temperature}
foreach value 0.65 0.8 0.9
  alterparam level = $value
  reset
  ac lin 1 10k 10k
  let hold_pf = -1e12*imag(i(vhold))/(2*pi*10e3)
  echo "model hold_pf $value $&hold_pf"
end
.endc

.end

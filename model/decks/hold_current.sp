* hold node: net current into a forced hold while holding, at the corner and over temperature

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin hold hold g nbias pbias s1 s1b core
xbuffer vdd 0 hold out out nbias buffer
cadc out 0 2p

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vhold hold 0 0.8
vvin vin 0 0.6
vs1 s1 0 0
vs1b s1b 0 {vdd}

* s3 closed: the guard follows the buffer output
vguard g out 0

* positive current flows from the circuit into the hold
.control
foreach temperature {temperatures}
  option temp = $temperature
  foreach level 0.65 0.8 0.9
    alter vhold dc = $level
    op
    let into = i(vhold)
    echo "model hold_current $temperature $level $&into"
  end
end
.endc

.end

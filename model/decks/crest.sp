* crest: hold against one crest of a sine, after a reset or from a hold just off the crest

.include model/decks/hold_node.inc

* the case, written in by model/blocks.py
* With reset = 1 the hold is reset to vcm until 20 us and the sine starts from vcm at 25 us, as
* after a reset of the whole circuit. With reset = 0 the hold starts at the crest plus offset and
* the sine at its trough. Either record ends at the trough after the crest.
.param {case}
.param period={1/freq} release={reset*20u} begin={reset*25u} phase={(reset-1)*1.5707963268}
.param level={0.6+amplitude+offset}
.ic v(hold)={level}

rsig sig vin 10k
bsig sig 0 v = 0.6 + amplitude*sin(2*pi*freq*(time-begin)+phase)*(time>=begin)

* reset, then normal mode with s3 closed
vs1 s1 0 pwl(0 {reset*vdd} {release+1n} {reset*vdd} {release+6n} 0)
vs1b s1b 0 pwl(0 {(1-reset)*vdd} {release+1n} {(1-reset)*vdd} {release+6n} {vdd})
vs2 s2 0 pwl(0 {reset*vdd} {release+1n} {reset*vdd} {release+6n} 0)
vs2b s2b 0 pwl(0 {(1-reset)*vdd} {release+1n} {(1-reset)*vdd} {release+6n} {vdd})
vs3 s3 0 pwl(0 {(1-reset)*vdd} {release+20n} {(1-reset)*vdd} {release+25n} {vdd})
vs3b s3b 0 pwl(0 {reset*vdd} {release+20n} {reset*vdd} {release+25n} 0)
vs4 s4 0 0
vs4b s4b 0 {vdd}
vs5 s5 0 0
vs5b s5b 0 {vdd}

.csparam period={period} stop={begin+period*(1-reset/4)}

.control
save v(vin) v(hold) v(xcore.gate)
let step = period/2000
tran $&step $&stop 0 $&step
wrdata wave v(vin) v(hold) v(xcore.gate)
.endc

.end

* supply: idle current in normal mode, test and preset left open

.include benches/harness.inc

* vin at the common mode, reference fed from vdd so it is counted
bsig sig 0 v = 0.6
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
rtp tp 0 100meg
ctp tp 0 50p

.control
tran 100n 200u 0 500n
meas tran idd avg i(vdd) from=150u to=200u
meas tran test_level find v(test) at=200u
meas tran preset_level find v(preset) at=200u
let idd_ua = -1e6*idd
print test_level preset_level
echo "idd_ua = $&idd_ua"
.endc

.end

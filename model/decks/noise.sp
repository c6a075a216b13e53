* core: input-referred noise of the charge path over the charge current

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin sense hold g nbias pbias s1 s1b core
xchold1 hold 0 cap_cmim w=57.7u l=57.7u
xchold2 hold 0 cap_cmim w=57.7u l=57.7u

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vvin vin 0 dc 0.8 ac 1
vg g 0 0.8
vs1 s1 0 0
vs1b s1b 0 {vdd}

* the loop is closed for the operating point and open above a few hertz
lbreak hold sense 1g
csense sense 0 1
isink hold 0 0.1u

* gmin stepping fails at the default 1e-12 S with the loop closed through lbreak, and the source
* stepping that follows would leave false leakage behind
.options gmin=1e-15
.nodeset v(hold)=0.8 v(sense)=0.8

* the default solver, since klu breaks .noise
* each noise analysis leaves its spectrum in the odd-numbered plot noise1, noise3 and so on
.control
let index = 0
foreach charge 0.001e-6 0.003e-6 0.01e-6 0.03e-6 0.1e-6 0.3e-6 1e-6 2e-6
  alter isink dc = $charge
  noise v(hold) vvin dec 20 100 100meg
  let plot = 2*index + 1
  setplot noise$&plot
  wrdata input_noise{$&index} inoise_spectrum
  echo "model noise $&index $charge"
  let index = index + 1
end
.endc

.end

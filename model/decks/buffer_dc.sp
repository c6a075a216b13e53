* buffer: follower error over the hold range

xbias vdd 0 iref nbias pbias bias
xbuffer vdd 0 inp out out nbias buffer
cadc out 0 2p

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vinp inp 0 0.75

.control
dc vinp 0.6 0.9 0.005
let error = v(out) - v(inp)
wrdata buffer_error error
.endc

.end

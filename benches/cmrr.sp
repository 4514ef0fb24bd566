eladda cmrr testbench
* ----------------------------------------------------------------------------
* cmrr.sp                DC CMRR, bridge lifted at both ends
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb 0
vsign sign gb 0
xc vdd 0 inp inn ref ib out channel

.control
* lift the bridge by -50 mV and +50 mV through its bottom node
dc vgb -0.05 0.05 0.05
let vout = v(out) - v(ref)
let acm = abs((vout[2] - vout[0]) / 0.1)
let cmrr = 20 * log10(10 / acm)
echo "acm = $&acm"
echo "cmrr_db = $&cmrr"
.endc
.end

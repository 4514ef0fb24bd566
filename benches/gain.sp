eladda gain testbench
* ----------------------------------------------------------------------------
* gain.sp                Gain error at 1 kHz from the bridge
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb dc 0 ac 1
vsign sign gb dc 0 ac -1
xc vdd 0 inp inn ref ib out channel

.control
op
ac lin 1 1k 1k
let gain = abs((v(out) - v(ref)) / (v(inp) - v(inn)))
let error = 100 * abs(gain / 10 - 1)
echo "gain_1k = $&gain"
echo "gain_error_pct = $&error"
.endc
.end

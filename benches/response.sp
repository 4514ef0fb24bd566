eladda response testbench
* ----------------------------------------------------------------------------
* response.sp            Channel response, corner and Butterworth shape
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb dc 0 ac 1
vsign sign gb dc 0 ac -1
xc vdd 0 inp inn ref ib out channel

.control
op
ac dec 50 10 1meg
let gain = abs((v(out) - v(ref)) / (v(inp) - v(inn)))
let gain_db = db(gain)
meas ac g_dc find gain_db at=10
let rel_db = gain_db - g_dc
meas ac f3 when rel_db=-3.0103
meas ac g_peak max rel_db from=10 to=100k
let f2 = 2 * f3
meas ac a2 find rel_db at=$&f2
echo "gain_dc = $&g_dc"
let f3k = f3 / 1000
let atten = -a2
echo "f3db_khz = $&f3k"
echo "peaking_db = $&g_peak"
echo "atten_2f3_db = $&atten"
.endc
.end

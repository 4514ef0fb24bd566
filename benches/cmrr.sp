eladda cmrr testbench
* ----------------------------------------------------------------------------
* cmrr.sp                DC CMRR against the measured differential gain
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

* the lower arms move in antiphase, so a sweep of vsigp is differential only
vsigp sigp gb 0
esign sign gb sigp gb -1
xc vdd 0 inp inn ref ib out channel

.control
* The transient fallback is off, so an operating point that does not
* converge stops the run instead of leaving the channel where it fell.
optran 1 1 1 0 0 0
op

* working channel
let offset_mv = 1000 * (v(out) - v(ref))
if abs(offset_mv) > 150
  echo "void: OUT is $&offset_mv mV from REF at the operating point"
  quit 0
end

* differential gain, 10 mV either way
* The window of 8 to 12 is far wider than the gain row's 2 %, so it voids
* only a channel that is dead, latched, inverted or tapped wrongly.
dc vsigp -0.01 0.01 0.01
let vout = v(out) - v(ref)
let vin = v(inp) - v(inn)
let adm = (vout[2] - vout[0]) / (vin[2] - vin[0])
if adm < 8 | adm > 12
  echo "void: differential gain of $&adm at DC, outside 8 to 12"
  quit 0
end
set adm = "$&adm"

* common mode, bridge lifted by -50 mV and +50 mV through its bottom node
dc vgb -0.05 0.05 0.05
let vout = v(out) - v(ref)
let vcm = (v(inp) + v(inn)) / 2
let acm = abs((vout[2] - vout[0]) / (vcm[2] - vcm[0]))
let adm = $adm
let cmrr = 20 * log10(adm / acm)
echo "adm = $&adm"
echo "acm = $&acm"
echo "cmrr_db = $&cmrr"
.endc
.end

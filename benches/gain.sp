eladda gain testbench
* ----------------------------------------------------------------------------
* gain.sp                Signed gain error at 1 kHz from the bridge
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb dc 0 ac 1
vsign sign gb dc 0 ac -1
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

* signed gain, so an inverted channel fails
ac lin 1 1k 1k
let response = (v(out) - v(ref)) / (v(inp) - v(inn))
let gain = abs(response)
if real(response) < 0
  let gain = -gain
end
let error = 100 * abs(gain / 10 - 1)
echo "gain_1k = $&gain"
echo "gain_error_pct = $&error"
.endc
.end

eladda noise testbench
* ----------------------------------------------------------------------------
* noise.sp               Output noise and dynamic range from .noise
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb dc 0 ac 1
vsign sign gb dc 0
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

* signed gain at 1 kHz, for the input-referred density
* The window of 8 to 12 is far wider than the gain row's 2 %, so it voids
* only a channel that is dead, latched, inverted or tapped wrongly.
ac lin 1 1k 1k
let response = (v(out) - v(ref)) / (v(inp) - v(inn))
let gain = abs(response)
if real(response) < 0
  let gain = -gain
end
if gain < 8 | gain > 12
  echo "void: gain of $&gain at 1 kHz, outside 8 to 12"
  quit 0
end
set gain_1k = "$&gain"

* flicker included, integrated from 1 Hz to 10 kHz
noise v(out, ref) vsigp dec 20 1 10k
setplot noise1
* 1 kHz is point 60 of this sweep
let vn_1k = onoise_spectrum[60]
let f_check = frequency[60]
if abs(f_check - 1000) > 0.01
  echo "noise: error: point 60 is not 1 kHz"
  quit 1
end
let vn_in = 1e9 * vn_1k / $gain_1k
set vn_in = "$&vn_in"
setplot noise2
let total = onoise_total
let dr = 20 * log10(0.6 / (2 * sqrt(2)) / total)
let total_uv = 1e6 * total
echo "vout_noise_uv = $&total_uv"
echo "dr_db = $&dr"
echo "vn_in_1k_nv = $vn_in"

* output density for the datasheet
setplot noise1
write noise.raw onoise_spectrum
.endc
.end

eladda leakage testbench
* ----------------------------------------------------------------------------
* leakage.sp             Input pin current through the bulk junctions
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb 0
vsign sign gb 0
vpinp inp inpc 0
vpinn inn innc 0
xc vdd 0 inpc innc ref ib out channel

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

let ip = 1e9 * abs(i(vpinp))
let in = 1e9 * abs(i(vpinn))
let iin = ip
if in > ip
  let iin = in
end
echo "iinp_na = $&ip"
echo "iinn_na = $&in"
echo "iin_na = $&iin"
.endc
.end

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
op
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

eladda offset testbench
* ----------------------------------------------------------------------------
* offset.sp              Input offset with a balanced bridge
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb 0
vsign sign gb 0
xc vdd 0 inp inn ref ib out channel

.control
op
let vos = 1000 * (v(out) - v(ref)) / 10
echo "vos_mv = $&vos"
.endc
.end

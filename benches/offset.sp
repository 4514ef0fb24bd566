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

let vos = offset_mv / 10
echo "vos_mv = $&vos"
.endc
.end

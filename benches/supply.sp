eladda supply testbench
* ----------------------------------------------------------------------------
* supply.sp              Channel supply current from a transient
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb 0
vsign sign gb 0
vpin vdd vddc 0
xc vddc 0 inp inn ref ib out channel

.control
tran 1u 300u
meas tran iavg avg i(vpin) from=200u to=300u
let idd = 1e6 * iavg
echo "idd_ua = $&idd"
.endc
.end

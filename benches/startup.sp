eladda startup testbench
* ----------------------------------------------------------------------------
* startup.sp             Settling after a supply ramp
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

vsigp sigp gb 0
vsign sign gb 0

* the ramp sits in series with the channel supply; its dc value of 0 lets the
* operating point find the working channel first
vramp vddc vdd dc 0 pwl(0 {-vdd} 10u 0)
xc vddc 0 inp inn ref ib out channel

.options method=gear reltol=1e-4
.control
op
let expected = v(out) - v(ref)
set expected = "$&expected"
let expected_mv = 1000 * abs(expected)
set expected_mv = "$&expected_mv"

tran 1u 3m 0 2u
let error = abs(v(out) - v(ref) - $expected)
let outside = error > 0.006
let last_out = vecmax(time * outside)
let final = error[length(error) - 1]
let final_mv = 1000 * final
let settle = 1e6 * last_out
if final > 0.006
  let settle = 1e6 * 1000 * time[length(time) - 1]
end
echo "expected_out_mv = $expected_mv"
echo "final_error_mv = $&final_mv"
echo "settle_us = $&settle"
.endc
.end

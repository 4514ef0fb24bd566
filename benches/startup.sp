eladda startup testbench
* ----------------------------------------------------------------------------
* startup.sp             Settling after the whole bench powers up
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

* bias current delay
.param bias_delay=0

vsigp sigp gb 0
vsign sign gb 0
xc vdd 0 inp inn ref ib out channel

* ihold takes back the current of ibs until bias_delay, then lets it in over
* 10 us. Its dc value of 0 leaves the operating point fully biased.
ihold ib vdd dc 0 pwl(0 {ibias} {bias_delay+1n} {ibias} {bias_delay+10u} 0)

.options method=gear reltol=1e-4
.control
* The transient fallback is off, so an operating point that does not
* converge stops the run instead of leaving the channel where it fell.
optran 1 1 1 0 0 0
op

* working channel, the settling target
let expected = v(out) - v(ref)
let expected_mv = 1000 * abs(expected)
if expected_mv > 150
  let offset_mv = 1000 * expected
  echo "void: OUT is $&offset_mv mV from REF at the operating point"
  quit 0
end
set expected = "$&expected"
set expected_mv = "$&expected_mv"

* supply and bridge excitation ramped together in 10 us
let supply = v(vdd)
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vex[pwl] = [ 0 0 10u $&supply ]

* The run starts with uic from every node at 0 V, because the operating
* point of the unpowered channel does not converge at slow_cold without
* the transient fallback.
tran 1u 3m 0 2u uic
let error = abs(v(out) - v(ref) - $expected)
let outside = error gt 0.006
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

eladda junction testbench
* ----------------------------------------------------------------------------
* junction.sp            Largest source-to-well forward bias over the input
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

* a differential sweep of 72 mV, 1.2 times full scale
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

dc vsigp -0.072 0.072 0.004
let f1 = vecmax(v(xc.xdda1.sa) - v(inn))
let f2 = vecmax(v(xc.xdda1.sa) - v(inp))
let f3 = vecmax(v(xc.xdda1.sb) - v(xc.tap))
let f4 = vecmax(v(xc.xdda1.sb) - v(ref))
let f5 = vecmax(v(xc.xdda2.sa) - v(ref))
let f6 = vecmax(v(xc.xdda2.sa) - v(xc.sum))
let f7 = vecmax(v(xc.xdda2.sb) - v(xc.sum))
let f8 = vecmax(v(xc.xdda2.sb) - v(ref))
let largest = f1
foreach value f2 f3 f4 f5 f6 f7 f8
  let next = $value
  if next > largest
    let largest = next
  end
end
let fwd = 1000 * largest
let fwd1 = 1000 * f1
let fwd3 = 1000 * f3
let fwd5 = 1000 * f5
echo "fwd_dda1_pair_a_mv = $&fwd1"
echo "fwd_dda1_pair_b_mv = $&fwd3"
echo "fwd_dda2_mv = $&fwd5"
echo "fwd_mv = $&fwd"
.endc
.end

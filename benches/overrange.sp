eladda overrange testbench
* ----------------------------------------------------------------------------
* overrange.sp           Forward bias beyond full scale and an open arm
* ----------------------------------------------------------------------------
.include ip/channel.spice
.include benches/sensor.spice

* Imbalance from vdm. The arm weight a falls from 1 to 0 to open the lower
* arm of INP, because sigp then follows inp and rarm2 carries no current.
vdm   dm    0     0
varm  arm   0     pwl(0 1 1m 1 1.001m 0 3m 0 3.001m 1)
bsigp sigp  gb    v = v(arm) * v(dm) + (1 - v(arm)) * v(inp, gb)
bsign sign  gb    v = -v(dm)

* input currents, measured at the channel's pins
vminp inp inpc 0
vminn inn innc 0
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

* imbalance of -300 to +300 mV, with the arm closed
dc vdm -0.3 0.3 0.005
let imbalance = v(inp) - v(inn)
let fwd_inn = v(xc.xdda1.sa) - v(inn)
let fwd_inp = v(xc.xdda1.sa) - v(inp)
let fwd = fwd_inn
let index = 0
while index < length(fwd)
  if fwd_inp[index] > fwd[index]
    let fwd[index] = fwd_inp[index]
  end
  let index = index + 1
end

* widest imbalance either side of zero with the pair A forward bias at most 0.3 V
let top = length(fwd) - 1
let middle = floor(top / 2)
let index = middle
let upper = imbalance[top]
while index <= top
  if fwd[index] > 0.3
    let upper = imbalance[index - 1]
    let index = top
  end
  let index = index + 1
end
let index = middle
let lower = imbalance[0]
while index >= 0
  if fwd[index] > 0.3
    let lower = imbalance[index + 1]
    let index = 0
  end
  let index = index - 1
end
let range_upper_mv = 1000 * upper
let range_lower_mv = 1000 * lower
let fwd_at_300_mv = 1000 * vecmax(fwd)
let iin = abs(i(vminp))
let iin_n = abs(i(vminn))
let iin_at_300_na = 1e9 * vecmax(iin)
let iin_n_at_300_na = 1e9 * vecmax(iin_n)
echo "range_upper_mv = $&range_upper_mv"
echo "range_lower_mv = $&range_lower_mv"
echo "fwd_at_300_mv = $&fwd_at_300_mv"
echo "iin_at_300_na = $&iin_at_300_na"
echo "iin_n_at_300_na = $&iin_n_at_300_na"

* arm open from 1 ms to 3 ms, balanced bridge
tran 2u 6m
let out_mv = 1000 * (v(out) - v(ref))
meas tran before avg out_mv from=0.8m to=1m
let fwd_open_inn = v(xc.xdda1.sa) - v(inn)
let fwd_open_inp = v(xc.xdda1.sa) - v(inp)
let iin_open_p = abs(i(vminp))
let iin_open_n = abs(i(vminn))
meas tran open_fwd_inn max fwd_open_inn from=1m to=3m
meas tran open_fwd_inp max fwd_open_inp from=1m to=3m
meas tran open_iinp max iin_open_p from=1m to=3m
meas tran open_iinn max iin_open_n from=1m to=3m
let error = abs(out_mv - before)
meas tran last_out when error = 6 fall=last from=3m to=6m
meas tran final avg out_mv from=5.8m to=6m
let open_fwd_mv = 1000 * open_fwd_inn
if open_fwd_inp > open_fwd_inn
  let open_fwd_mv = 1000 * open_fwd_inp
end
let open_iin_ua = 1e6 * open_iinp
if open_iinn > open_iinp
  let open_iin_ua = 1e6 * open_iinn
end
let recovery_us = 1e6 * (last_out - 3m)
echo "open_fwd_mv = $&open_fwd_mv"
echo "open_iin_ua = $&open_iin_ua"
echo "open_recovery_us = $&recovery_us"
echo "open_final_mv = $&final"
.endc
.end

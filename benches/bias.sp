bias block testbench, outputs held at both ends of their compliance
* ----------------------------------------------------------------------------
* bias.sp                Bias block currents at compliance ends
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias input
* ----------------------------------------------------------------------------
vsupply       vdd      0        {vdd}
vpin          vdd      vdd_pin  0
vground       vss_pin  0        0
ibias_source  vdd      source   {ibias}
rbias         vdd      source   100meg
vin           source   in       0

xbias  vdd_pin  vss_pin  in  ip1  ipc1  ir1a  ir1b  ip2  ipc2  ir2a  ir2b  bias

* ----------------------------------------------------------------------------
* Loads at the low end of each range
* ----------------------------------------------------------------------------
vip1   ip1   0  0.45
vipc1  ipc1  0  0.25
vir1a  ir1a  0  0.12
vir1b  ir1b  0  0.12
vip2   ip2   0  0.45
vipc2  ipc2  0  0.25
vir2a  ir2a  0  0.12
vir2b  ir2b  0  0.12

.control

* low end
op
let sink = vector(8)
let sink[0] = -i(vip1)
let sink[1] = -i(vipc1)
let sink[2] = -i(vir1a)
let sink[3] = -i(vir1b)
let sink[4] = -i(vip2)
let sink[5] = -i(vipc2)
let sink[6] = -i(vir2a)
let sink[7] = -i(vir2b)
let nominal = vector(8)
let nominal[0] = 4e-6
let nominal[1] = 1e-6
let nominal[2] = 0.5e-6
let nominal[3] = 0.5e-6
let nominal[4] = 3e-6
let nominal[5] = 1e-6
let nominal[6] = 0.4e-6
let nominal[7] = 0.4e-6
let ua = sink*1e6
let ip1_lo_ua = ua[0]
echo "ip1_lo_ua = $&ip1_lo_ua"
let ipc1_lo_ua = ua[1]
echo "ipc1_lo_ua = $&ipc1_lo_ua"
let ir1a_lo_ua = ua[2]
echo "ir1a_lo_ua = $&ir1a_lo_ua"
let ir1b_lo_ua = ua[3]
echo "ir1b_lo_ua = $&ir1b_lo_ua"
let ip2_lo_ua = ua[4]
echo "ip2_lo_ua = $&ip2_lo_ua"
let ipc2_lo_ua = ua[5]
echo "ipc2_lo_ua = $&ipc2_lo_ua"
let ir2a_lo_ua = ua[6]
echo "ir2a_lo_ua = $&ir2a_lo_ua"
let ir2b_lo_ua = ua[7]
echo "ir2b_lo_ua = $&ir2b_lo_ua"
let own = i(vground) - 8*mean(sink)
let idd_bias_ua = own*1e6
echo "idd_bias_ua = $&idd_bias_ua"
* A transient operating point left unsettled breaks the DC current balance.
let residual = abs(i(vpin) + i(vin) + 8*mean(sink) - i(vground))
let error_lo = vecmax(abs(sink/nominal - 1))
set error_lo = "$&error_lo"
set residual_lo = "$&residual"

* high end
alter vip1  dc=1.0
alter vipc1 dc=0.8
alter vir1a dc=0.6
alter vir1b dc=0.6
alter vip2  dc=1.0
alter vipc2 dc=0.8
alter vir2a dc=0.6
alter vir2b dc=0.6
op
let sink = vector(8)
let sink[0] = -i(vip1)
let sink[1] = -i(vipc1)
let sink[2] = -i(vir1a)
let sink[3] = -i(vir1b)
let sink[4] = -i(vip2)
let sink[5] = -i(vipc2)
let sink[6] = -i(vir2a)
let sink[7] = -i(vir2b)
let nominal = vector(8)
let nominal[0] = 4e-6
let nominal[1] = 1e-6
let nominal[2] = 0.5e-6
let nominal[3] = 0.5e-6
let nominal[4] = 3e-6
let nominal[5] = 1e-6
let nominal[6] = 0.4e-6
let nominal[7] = 0.4e-6
let ua = sink*1e6
let ip1_hi_ua = ua[0]
echo "ip1_hi_ua = $&ip1_hi_ua"
let ipc1_hi_ua = ua[1]
echo "ipc1_hi_ua = $&ipc1_hi_ua"
let ir1a_hi_ua = ua[2]
echo "ir1a_hi_ua = $&ir1a_hi_ua"
let ir1b_hi_ua = ua[3]
echo "ir1b_hi_ua = $&ir1b_hi_ua"
let ip2_hi_ua = ua[4]
echo "ip2_hi_ua = $&ip2_hi_ua"
let ipc2_hi_ua = ua[5]
echo "ipc2_hi_ua = $&ipc2_hi_ua"
let ir2a_hi_ua = ua[6]
echo "ir2a_hi_ua = $&ir2a_hi_ua"
let ir2b_hi_ua = ua[7]
echo "ir2b_hi_ua = $&ir2b_hi_ua"
let residual = abs(i(vpin) + i(vin) + 8*mean(sink) - i(vground))

* summary
let error_hi = vecmax(abs(sink/nominal - 1))
let worst = $error_lo
if error_hi > worst
  let worst = error_hi
end
let bias_error_pct = worst*100
echo "bias_error_pct = $&bias_error_pct"
let residual_lo = $residual_lo
let op_ok = 0
if residual_lo < 1e-12
  if residual < 1e-12
    let op_ok = 1
  end
end
echo "op_ok = $&op_ok"
.endc
.end

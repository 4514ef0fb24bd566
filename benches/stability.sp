eladda stability testbench
* ----------------------------------------------------------------------------
* stability.sp           Loop gain of both DDAs as connected
* ----------------------------------------------------------------------------
.include benches/sensor.spice

vsigp sigp gb 0
vsign sign gb 0

* ============================================================================
* The channel as in ip/channel.spice, with a probe at each DDA output
* ============================================================================
* Each probe is a series voltage source (va1, va2) and a shunt current source
* (ia1, ia2) on the load side, so the loop keeps its real load throughout.
xbias vdd 0 ib ip1 ipc1 ir1a ir1b ip2 ipc2 ir2a ir2b bias
xdda1 vdd 0 inn inp tap ref drv1 ip1 ipc1 ir1a ir1b dda
va1   vo1 drv1 dc 0 ac 0
ia1   0   vo1  dc 0 ac 0
xgain vo1 tap ref 0 gain_network
xmfb  vo1 sum out ref 0 mfb_network
xdda2 vdd 0 ref sum sum ref drv2 ip2 ipc2 ir2a ir2b dda_filter
va2   out drv2 dc 0 ac 0
ia2   0   out  dc 0 ac 0
cwvo1 vo1 0 0.3p
cwtap tap 0 0.2p
cwsum sum 0 0.2p
cwout out 0 0.3p

.control
op

* ============================================================================
* gain DDA, probe at vo1
* ============================================================================
alter @va1[acmag] = 1
ac dec 40 1 100meg
let tv1 = -v(drv1) / v(vo1)
set vplot1 = $curplot
alter @va1[acmag] = 0
alter @ia1[acmag] = 1
ac dec 40 1 100meg
let ti1 = i(va1) / (1 - i(va1))
let tv1 = {$vplot1}.tv1
let loop1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let loop1_db = db(loop1)
let loop1_deg = 180 * cph(loop1) / pi
meas ac fc1 when loop1_db=0 fall=1
meas ac phase1 find loop1_deg at=fc1
let pm1 = 180 + phase1
let dc1 = loop1_db[0]
let fc1_khz = fc1 / 1000
echo "pm1_deg = $&pm1"
echo "fc1_khz = $&fc1_khz"
echo "loop1_dc_db = $&dc1"
alter @ia1[acmag] = 0

* ============================================================================
* filter DDA, probe at out
* ============================================================================
alter @va2[acmag] = 1
ac dec 40 1 100meg
let tv2 = -v(drv2) / v(out)
set vplot2 = $curplot
alter @va2[acmag] = 0
alter @ia2[acmag] = 1
ac dec 40 1 100meg
let ti2 = i(va2) / (1 - i(va2))
let tv2 = {$vplot2}.tv2
let loop2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let loop2_db = db(loop2)
let loop2_deg = 180 * cph(loop2) / pi
meas ac fc2 when loop2_db=0 fall=1
meas ac phase2 find loop2_deg at=fc2
let pm2 = 180 + phase2
let dc2 = loop2_db[0]
let fc2_khz = fc2 / 1000
echo "pm2_deg = $&pm2"
echo "fc2_khz = $&fc2_khz"
echo "loop2_dc_db = $&dc2"
.endc
.end

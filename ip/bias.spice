* ----------------------------------------------------------------------------
* bias.spice             NMOS cascoded mirrors from one 1 uA input
* ----------------------------------------------------------------------------
* Every sink is a count of one 50 nA unit, a bottom finger of 0.5/10 under a
* top finger of 8/2 on the same gate. The wide top holds the bottom finger at
* 0.11 to 0.14 V, which keeps an uncascoded sink within 5 % down to 0.12 V
* at tt, slow_cold and fast_hot.
* A single 0.5/10 device loses 8 % from 0.25 V to 0.12 V at fast_hot.
* The ratios are finger counts (ng), never m.
* vdd is not used inside. The block runs on the current that enters ibias.

.subckt bias vdd vss ibias ip1 ipc1 ir1a ir1b ip2 ipc2 ir2a ir2b

* ----------------------------------------------------------------------------
* Cascode gate shift
* ----------------------------------------------------------------------------
* The full input current drops about 0.12 V across the chain, so the cascode
* gate (ibias) sits above the mirror gate and the cascoded bottoms see 0.2 V.
xshift1  ibias   shift1  vss  rppd  w=0.5u  l=60u   ; 31 kOhm a segment, 0.12 V in all
xshift2  shift1  shift2  vss  rppd  w=0.5u  l=60u   ; equal segment
xshift3  shift2  shift3  vss  rppd  w=0.5u  l=60u   ; equal segment
xshift4  shift3  gate    vss  rppd  w=0.5u  l=60u   ; equal segment

* ----------------------------------------------------------------------------
* Reference, 20 units
* ----------------------------------------------------------------------------
xref_top     gate     gate  ref_mid  vss  sg13_lv_nmos  w=160u  l=2u   ng=20  ; 20 top fingers of 8/2
xref_bottom  ref_mid  gate  vss      vss  sg13_lv_nmos  w=10u   l=10u  ng=20  ; 20 unit fingers of 0.5/10, 1 uA

* ----------------------------------------------------------------------------
* DDA1 outputs
* ----------------------------------------------------------------------------
xip1_cascode  ip1      ibias  ip1_src  vss  sg13_lv_nmos  w=160u  l=2u   ng=80  ; 2/2 a unit, saturates by 0.45 V
xip1_top      ip1_src  gate   ip1_mid  vss  sg13_lv_nmos  w=640u  l=2u   ng=80  ; 80 top fingers of 8/2
xip1_bottom   ip1_mid  gate   vss      vss  sg13_lv_nmos  w=40u   l=10u  ng=80  ; 80 units, 4 uA

xipc1_top     ipc1      gate  ipc1_mid  vss  sg13_lv_nmos  w=160u  l=2u   ng=20  ; no room for a cascode at 0.25 V
xipc1_bottom  ipc1_mid  gate  vss       vss  sg13_lv_nmos  w=10u   l=10u  ng=20  ; 20 units, 1 uA

xir1a_top     ir1a      gate  ir1a_mid  vss  sg13_lv_nmos  w=80u   l=2u   ng=10  ; 10 top fingers of 8/2
xir1a_bottom  ir1a_mid  gate  vss       vss  sg13_lv_nmos  w=5u    l=10u  ng=10  ; 10 units, 0.5 uA
xir1b_top     ir1b      gate  ir1b_mid  vss  sg13_lv_nmos  w=80u   l=2u   ng=10  ; 10 top fingers of 8/2
xir1b_bottom  ir1b_mid  gate  vss       vss  sg13_lv_nmos  w=5u    l=10u  ng=10  ; 10 units, 0.5 uA

* ----------------------------------------------------------------------------
* DDA2 outputs
* ----------------------------------------------------------------------------
xip2_cascode  ip2      ibias  ip2_src  vss  sg13_lv_nmos  w=120u  l=2u   ng=60  ; 2/2 a unit, saturates by 0.45 V
xip2_top      ip2_src  gate   ip2_mid  vss  sg13_lv_nmos  w=480u  l=2u   ng=60  ; 60 top fingers of 8/2
xip2_bottom   ip2_mid  gate   vss      vss  sg13_lv_nmos  w=30u   l=10u  ng=60  ; 60 units, 3 uA

xipc2_top     ipc2      gate  ipc2_mid  vss  sg13_lv_nmos  w=160u  l=2u   ng=20  ; no room for a cascode at 0.25 V
xipc2_bottom  ipc2_mid  gate  vss       vss  sg13_lv_nmos  w=10u   l=10u  ng=20  ; 20 units, 1 uA

xir2a_top     ir2a      gate  ir2a_mid  vss  sg13_lv_nmos  w=64u   l=2u   ng=8   ; 8 top fingers of 8/2
xir2a_bottom  ir2a_mid  gate  vss       vss  sg13_lv_nmos  w=4u    l=10u  ng=8   ; 8 units, 0.4 uA
xir2b_top     ir2b      gate  ir2b_mid  vss  sg13_lv_nmos  w=64u   l=2u   ng=8   ; 8 top fingers of 8/2
xir2b_bottom  ir2b_mid  gate  vss       vss  sg13_lv_nmos  w=4u    l=10u  ng=8   ; 8 units, 0.4 uA

.ends bias

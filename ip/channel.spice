* ----------------------------------------------------------------------------
* channel.spice          Bridge input channel, gain 10, 10 kHz low-pass
* ----------------------------------------------------------------------------
* The leaf cells come from the configuration's cell list, so this level holds
* instances and estimated wire loads only.

.subckt channel vdd vss inp inn ref ibias out

* bias
xbias vdd vss ibias ip1 ipc1 ir1a ir1b ip2 ipc2 ir2a ir2b bias

* gain stage, vo1 - ref = -10 (inp - inn)
xdda1 vdd vss inn inp tap ref vo1 ip1 ipc1 ir1a ir1b dda
xgain vo1 tap ref vss gain_network

* inverting multiple-feedback low-pass, gain -1
xmfb  vo1 sum out ref vss mfb_network
xdda2 vdd vss ref sum sum ref out ip2 ipc2 ir2a ir2b dda_filter

* estimated wire loads
cwvo1 vo1 vss 0.3p
cwtap tap vss 0.2p
cwsum sum vss 0.2p
cwout out vss 0.3p

* Gain DDA input wells to substrate, 30,900 um2 and 5,140 um of edge a net,
* 3.46 pF at 0.6 V of reverse bias by the kit's n-well diode (ddnwpsub).
* They are carried here because Magic's extraction of the kit leaves n-well
* junctions out, and the drawn dda must hold no plain capacitor. The replica
* wells on sa and sb (0.16 pF each) are inside dda and are not carried.
* layout/dda.py prints these figures for new sizes.
cwinn inn vss 3.46p
cwinp inp vss 3.46p
cwtap3 tap vss 3.46p
cwref ref vss 3.46p
.ends channel

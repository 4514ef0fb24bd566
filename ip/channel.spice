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

* Gain DDA input wells to substrate, 4.64 pF a net at 0.6 V of reverse bias
* by the kit's n-well diode (ddnwpsub), from the 42,040 um2 and 6,800 um of
* edge that layout/dda.py draws for the 20 unit wells of each input device.
* They stay here because Magic's extraction of the kit leaves n-well
* junctions out, and the drawn dda must hold no plain capacitor. The wells
* of the replicas (0.17 pF each) and of the drain cascodes (0.02 pF each)
* are inside dda and are not carried.
cwinn inn vss 4.64p
cwinp inp vss 4.64p
cwtap3 tap vss 4.64p
cwref ref vss 4.64p
.ends channel

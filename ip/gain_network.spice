* ----------------------------------------------------------------------------
* gain_network.spice     Ten-unit rppd gain-setting divider
* ----------------------------------------------------------------------------
* Every unit is the same 2/154.23 rppd, so the ratio of ten does not depend
* on sheet resistance or temperature.

.subckt gain_network out tap ref vss

* ----------------------------------------------------------------------------
* End dummy
* ----------------------------------------------------------------------------
xdummy_out  vss  vss  vss  rppd  w=2u  l=154.23u   ; same unit, keeps the edge off unit 1

* ----------------------------------------------------------------------------
* Nine units, out to tap
* ----------------------------------------------------------------------------
xunit1  out     chain1  vss  rppd  w=2u  l=154.23u   ; 20.0 kOhm at tt, w=2u for matching
xunit2  chain1  chain2  vss  rppd  w=2u  l=154.23u   ; same unit
xunit3  chain2  chain3  vss  rppd  w=2u  l=154.23u   ; same unit
xunit4  chain3  chain4  vss  rppd  w=2u  l=154.23u   ; same unit
xunit5  chain4  chain5  vss  rppd  w=2u  l=154.23u   ; same unit
xunit6  chain5  chain6  vss  rppd  w=2u  l=154.23u   ; same unit
xunit7  chain6  chain7  vss  rppd  w=2u  l=154.23u   ; same unit
xunit8  chain7  chain8  vss  rppd  w=2u  l=154.23u   ; same unit
xunit9  chain8  tap     vss  rppd  w=2u  l=154.23u   ; same unit

* ----------------------------------------------------------------------------
* One unit, tap to ref
* ----------------------------------------------------------------------------
xunit10  tap  ref  vss  rppd  w=2u  l=154.23u   ; same unit

* ----------------------------------------------------------------------------
* End dummy
* ----------------------------------------------------------------------------
xdummy_ref  vss  vss  vss  rppd  w=2u  l=154.23u   ; same unit, keeps the edge off unit 10

.ends gain_network

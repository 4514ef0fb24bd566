* ----------------------------------------------------------------------------
* second_stage.spice     Miller-compensated common-source output stage
* ----------------------------------------------------------------------------

.subckt second_stage vdd vss in out vbp
+ wcs=81u lcs=45u ngcs=9
+ wsrc=180u lsrc=2u   ngsrc=45
+ rzw=1u  rzl=20u
+ ccw=70u ccl=70u
+ cwire=0.2p

xcs  out in  vss vss sg13_lv_nmos w={wcs} l={lcs} ng={ngcs}  $ same density as the mirror load, no systematic offset
xld  out vbp vdd vdd sg13_lv_pmos w={wsrc}  l={lsrc}  ng={ngsrc}   $ 45 units of the reference

* Miller compensation
xrz  in  mz  vss rppd w={rzw} l={rzl}                        $ nulling resistor near 1/gm of xcs
xcc  mz  out cap_cmim w={ccw} l={ccl}                        $ sets the unity-gain frequency with gmb

cwo  out vss {cwire}                                         $ estimated wire load
.ends second_stage

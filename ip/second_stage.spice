* ----------------------------------------------------------------------------
* second_stage.spice     Miller-compensated common-source output stage
* ----------------------------------------------------------------------------

.subckt second_stage vdd vss in out vbp
+ wcs=576u   lcs=40u   ngcs=72
+ wsrc=360u  lsrc=2u   ngsrc=90
+ rzw=1u      rzl=20u
+ ccw=100u    ccl=100u

xcs  out in  vss vss sg13_lv_nmos w={wcs} l={lcs} ng={ngcs}  $ its VGS sets o1 and so the mirror's level
xld  out vbp vdd vdd sg13_lv_pmos w={wsrc}  l={lsrc}  ng={ngsrc}   $ a count of reference units

* Miller compensation
xrz  in  mz  vss rppd w={rzw} l={rzl}                        $ nulling resistor
xcc  mz  out cap_cmim w={ccw} l={ccl}                        $ sets the unity-gain frequency with gmb
.ends second_stage

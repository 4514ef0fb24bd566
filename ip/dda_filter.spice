* ----------------------------------------------------------------------------
* dda_filter.spice       Filter DDA, bulk-driven, smaller input devices
* ----------------------------------------------------------------------------
.include ip/dda_input.spice
.include ip/second_stage.spice

.subckt dda_filter vdd vss v1 v2 v3 v4 out vbp vbpc ira irb

* ============================================================================
* PMOS reference, 3 units at 1 uA each
* ============================================================================
xref  rc   vbp  vdd  vdd sg13_lv_pmos w=48u l=4u ng=3         $ 16u/4u unit, four times the gain DDA's area for flicker
xrefc vbp  vbpc rc   vdd sg13_lv_pmos w=48u l=2u ng=3
xcasd vbpc vbpc vdd  vdd sg13_lv_pmos w=2u  l=6u  ng=1        $ cascode gate about 0.15 V under the tail gate

* ============================================================================
* Input stage
* ============================================================================
xin  vdd vss v1 v2 v3 v4 o1 vbp vbpc ira irb sa sb nd vbnc dda_input
+ win=200u    lin=10u   ngin=20      $ 2,000 um2, small bulk capacitance on the summing node
+ wrep=96u    lrep=80u  ngrep=8      $ 0.3 uA, large, its noise reaches the summing node through the wells
+ wtail=240u  ltail=4u  ngtail=15    $ 15 uA a pair, 8u/4u units for less flicker
+ wcas=240u   lcas=2u   ngcas=15
+ wload=24u   lload=10u ngload=3     $ short, keeps the Miller node light
+ wncas=24u   lncas=2.5u ngncas=3
+ wunit=16u    wbn=1.6u  lbn=14u

* ============================================================================
* Output stage
* ============================================================================
xout vdd vss o1 out vbp second_stage
+ wcs=48u     lcs=10u   ngcs=6       $ the load's density
+ wsrc=480u   lsrc=4u   ngsrc=30     $ 30 uA into C2, the load and the MFB resistors
+ rzw=1u      rzl=20u
+ ccw=70u     ccl=70u                $ 7.4 pF, 69 deg of margin at fast_hot

* ============================================================================
* Estimated loads
* ============================================================================
* The shared blocks carry no estimates, so that the drawn gain DDA's
* schematic holds only devices.
cw1  v1   vss 0.4p                                           $ estimated n-well to substrate
cw2  v2   vss 0.4p
cw3  v3   vss 0.4p
cw4  v4   vss 0.4p
cwa  sa   vss 0.2p                                           $ estimated wire load
cwb  sb   vss 0.2p
cwd  nd   vss 0.2p
cwn  vbnc vss 0.2p
cwo  o1   vss 0.2p
cwout out vss 0.2p
.ends dda_filter

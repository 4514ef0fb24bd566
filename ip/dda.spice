* ----------------------------------------------------------------------------
* dda.spice              Gain DDA, bulk-driven, sized for flicker noise
* ----------------------------------------------------------------------------
.include ip/dda_input.spice
.include ip/second_stage.spice

.subckt dda vdd vss v1 v2 v3 v4 out vbp vbpc ira irb

* ============================================================================
* PMOS reference, 4 units at 1 uA each
* ============================================================================
xref  rc   vbp  vdd  vdd sg13_lv_pmos w=32u l=2u ng=4         $ unit finger 8u/2u shared with tails and load
xrefc vbp  vbpc rc   vdd sg13_lv_pmos w=32u l=1u ng=4
xcasd vbpc vbpc vdd  vdd sg13_lv_pmos w=2u  l=6u  ng=1        $ cascode gate about 0.15 V under the tail gate

* ============================================================================
* Input stage
* ============================================================================
xin  vdd vss v1 v2 v3 v4 o1 vbp vbpc ira irb sa sb nd vbnc dda_input
+ win=2200u   lin=10u   ngin=220     $ 22,000 um2 each, flicker sets the dynamic range
+ wrep=100u   lrep=10u  ngrep=10     $ 0.35 uA, 4.5 times below the inputs' density
+ wtail=280u  ltail=2u  ngtail=35    $ 35 uA a pair
+ wcas=280u   lcas=1u   ngcas=35
+ wload=224u  lload=40u ngload=14    $ 35 uA at the old density, so the cascode keeps its room
+ wncas=224u  lncas=10u ngncas=14
+ wunit=8u    wbn=3.2u  lbn=14u      $ diode sized so that the cascodes saturate at both corners

* ============================================================================
* Output stage
* ============================================================================
xout vdd vss o1 out vbp second_stage
+ wcs=168u    lcs=14u   ngcs=15      $ near the load's density, short to keep its gate load off o1
+ wsrc=720u   lsrc=2u   ngsrc=90     $ 90 uA, gm for loop gain into the 200 kOhm divider
+ rzw=1u      rzl=20u                $ about 1/gm of xcs
+ ccw=118u    ccl=118u               $ 21 pF, scaled with the tails' gmb
.ends dda

* ----------------------------------------------------------------------------
* dda_input.spice        Bulk-driven PMOS dual-pair DDA input stage
* ----------------------------------------------------------------------------
* Pair A takes v1 (drain to o1) and v2 (drain to nd), pair B takes v3 (drain
* to nd) and v4 (drain to o1), so o1 rises with (v1 - v2) - (v3 - v4). Every
* input device sits in its own n-well, which is the input.

.subckt dda_input vdd vss v1 v2 v3 v4 o1 vbp vbpc ira irb sa sb nd vbnc
+ win=2200u   lin=10u   ngin=220
+ wrep=100u   lrep=10u  ngrep=10
+ wtail=100u  ltail=2u  ngtail=25
+ wcas=100u   lcas=1u   ngcas=25
+ wload=160u  lload=40u ngload=10
+ wncas=160u  lncas=10u ngncas=10
+ wunit=4u    wbn=3.2u  lbn=14u

* ============================================================================
* Tails, low-voltage cascode
* ============================================================================
xta  ta  vbp  vdd vdd sg13_lv_pmos w={wtail} l={ltail} ng={ngtail}   $ a count of reference units, same for both pairs
xtac sa  vbpc ta  vdd sg13_lv_pmos w={wcas} l={lcas} ng={ngcas}   $ cascode keeps the tail's Early voltage above 15 V
xtb  tb  vbp  vdd vdd sg13_lv_pmos w={wtail} l={ltail} ng={ngtail}
xtbc sb  vbpc tb  vdd sg13_lv_pmos w={wcas} l={lcas} ng={ngcas}

* ============================================================================
* Gate-bias replicas, own wells tied to the pair sources
* ============================================================================
xra  ira ira sa sa sg13_lv_pmos w={wrep} l={lrep} ng={ngrep}         $ lower density than the inputs sets the forward bias
xrb  irb irb sb sb sg13_lv_pmos w={wrep} l={lrep} ng={ngrep}

* ============================================================================
* Input pairs, bulk driven
* ============================================================================
xa1  o1 ira sa v1 sg13_lv_pmos w={win} l={lin} ng={ngin}         $ large area for flicker referred through gmb
xa2  nd ira sa v2 sg13_lv_pmos w={win} l={lin} ng={ngin}
xb3  nd irb sb v3 sg13_lv_pmos w={win} l={lin} ng={ngin}
xb4  o1 irb sb v4 sg13_lv_pmos w={win} l={lin} ng={ngin}

* ============================================================================
* Shared mirror load, low-voltage cascode
* ============================================================================
xnd  ndb nd   vss vss sg13_lv_nmos w={wload} l={lload} ng={ngload}   $ large area for flicker, moderate inversion for headroom
xno  o1b nd   vss vss sg13_lv_nmos w={wload} l={lload} ng={ngload}
xndc nd  vbnc ndb vss sg13_lv_nmos w={wncas} l={lncas} ng={ngncas}   $ the kit's NMOS Early voltage is near 10 V at any L
xnoc o1  vbnc o1b vss sg13_lv_nmos w={wncas} l={lncas} ng={ngncas}

* cascode gate, one reference unit into a long diode
xbp  bpc  vbp  vdd vdd sg13_lv_pmos w={wunit} l={ltail} ng=1
xbpc vbnc vbpc bpc vdd sg13_lv_pmos w={wunit} l={lcas} ng=1
xbn  vbnc vbnc vss vss sg13_lv_nmos w={wbn} l={lbn} ng=1           $ puts the cascode gate near the load's gate voltage

.ends dda_input

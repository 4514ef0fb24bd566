# Failure: CMRR of 64.7 dB at slow_cold

## 1 What was seen

The cmrr bench over 20 fixed-seed samples gave 64.7 to 67.7 dB at slow_cold on the second cut, so 3 samples missed the cmrr_mismatch row of 66 dB (`signoff sim signoff/eladda.toml gain cmrr offset --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic -j 2`). The spread was only 0.7 dB, so the figure is systematic. The worst figures at the other locked corners were 72.0 dB (fast_hot_low) and above.

## 2 Cause

The first-stage output o1 sits 18 mV above the mirror's diode side nd at slow_cold (0.402 V against 0.384 V) and 17 mV below it at fast_hot_low, because the 14 um common source does not track the 40 um load's VGS over temperature. Pair A's input devices then see 0.276 V and 0.294 V of VSD, where their gds differs by 7 % (0.681 and 0.635 uS). A common-mode step moves the pair's source and turns that difference into a differential current. The common-mode gain 10 (gds_a1 - gds_a2) / gmb is 0.0046 at slow_cold, against 0.0041 to 0.0057 measured.

## 3 Fix

o1 must stay at nd over temperature. The common source can take the load's length at a W/L that keeps its gate load acceptable for THD, or the mirror's diode side can include a device of the common source's length and density. Longer input devices lower the gds sensitivity at a cost in well capacitance.

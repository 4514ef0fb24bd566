# Failure: THD of -50.8 dBc at fast_hot

## 1 What was seen

The thd bench gave -72.3 dBc at tt and -50.8 dBc at fast_hot. Running the post script on vo1 and on the tap gave the same -50.8 dBc, so the distortion came from the gain DDA's loop. A DC sweep of the input at fast_hot showed the gain falling from 9.86 to 9.12 at +30 mV, where vo1 reaches 0.29 V.

## 2 Attempts and fix

1. A denser replica cut the forward bias by 50 mV and the input current at 105 C five times, but left THD at -50.9 dBc. The junction current was not the cause.
2. A second-stage device 1.5 times less dense than the load lowered o1, pushed the mirror's output cascode into its linear region and gave -48.7 dBc.
3. A second stage at 90 uA with a W/L = 4 load and a second-stage device at the load's density gave -61.1 dBc at fast_hot in the sign-off run. The likely reason is that the lower current density keeps the common-source device saturated down to 0.3 V, which no run has isolated.

With 9 mV of input offset, or at ff on 1.08 V, the low end of vo1 still runs out (thd_offset and thd_hot_low in signoff/pending).

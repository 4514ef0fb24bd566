# Failure: CMRR of 57 dB

## 1 What was seen

The cmrr bench gave 56.9 dB at tt over 20 samples, against 60 dB.

## 2 Cause and fix

The second-stage device had twice the mirror load's current density, so o1 sat about 0.13 V above the mirror's diode side. The two input devices of each pair then had different drain voltages (VSD of 0.21 and 0.34 V) and different output conductances, and a common-mode step, which moves the pair's source, turned into a differential current. The second-stage device was set to exactly the load's current density, and the cmrr bench then gave 88 to 105 dB at tt. The final design gives 71.9 dB at tt over 20 samples in the sign-off run.

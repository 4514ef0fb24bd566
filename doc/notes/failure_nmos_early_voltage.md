# Failure: first-stage gain near 14 with a plain NMOS mirror

## 1 What was seen

With a plain NMOS mirror load (160u/40u at 25 uA), the operating point of the gain DDA in a one-DDA deck at tt (gain of 10 around it, ideal feedback resistors and bias currents) gave a gmb of 57 uS against 4.2 uS of output conductance at o1, so a first-stage gain near 14. With a 45u/45u load the figures were 63 uS against 2.3 uS, a gain near 27.

## 2 Cause and fix

The kit's sg13_lv_nmos has an output conductance of 1.7 to 2.5 uS at 25 uA whatever its length between 10 and 45 um, an Early voltage near 10 V, and it grows further at a low VDS. The load's gds therefore set the first stage's output resistance. The fix is a low-voltage cascode on both sides of the shared mirror, with its gate from one PMOS reference unit into a long NMOS diode (xbn).

# Failure: phase margin of 14 degrees in the filter DDA

## 1 What was seen

The stability bench gave 14.4 degrees for the filter DDA at tt, with its loop crossing at 400 kHz.

## 2 Cause and fix

The filter DDA's second-stage device was 96u/40u, and its gate capacitance of about 40 pF on the Miller node pulled the output pole down to about 300 kHz. Its load and second stage were shortened to L = 10 um (24u/10u load, 48u/10u common source, at equal current density), and its Miller capacitor went from 5 to 7.4 pF. The margin is now 72.3 degrees at tt and 68.9 degrees at fast_hot.

# Failure: THD of -57.5 dBc at 105 C on 1.08 V

## 1 What was seen

The thd bench gave -57.5 dBc at fast_hot_low and -58.7 dBc at slow_hot, with hd3 the largest harmonic (`signoff sim signoff/eladda.toml thd --corner fast_hot_low`). The harmonics at vo1 and at the tap were within 1 dB of those at OUT, so the gain DDA's loop made them.

## 2 Cause

A DC sweep of the bridge input at fast_hot_low showed the second stage's incremental gain falling from 37 at mid swing to 21 at both ends of the 0.6 Vpp swing (vo1 at 0.27 V and 0.87 V), while the first stage held a gain near 16. Against amplitude, hd3 rose by 13.7 dB from 0.4 to 0.6 Vpp, far faster than a cubic term, so the distortion came from the swing ends and not from the input pairs. The common-source device (576u/40u) put 172 pF of gate capacitance on o1, and at the third harmonic that capacitance turned the small nonlinear part of the o1 swing into an input-referred error about as large as the one through the first stage's output resistance. The PMOS load (4u/2u units) left saturation with about 0.2 V across it.

## 3 Attempts and fix

1. PMOS units of 8u/2u in place of 4u/2u in the gain DDA (reference, tails, second-stage load, cascode bias) gave -58.5 dBc at fast_hot_low.
2. A mirror load of W/L = 8 with the common source at its density put nd at 0.22 V and the mirror cascodes out of saturation. It gave -48.6 dBc and was dropped.
3. Attempt 1 with the common source shortened to 72u/5u at the load's density, which cuts its gate capacitance about 16 times, and the filter DDA's PMOS units widened from 8u/4u to 16u/4u for the same reason at OUT, gave -64.6 dBc at fast_hot_low and -66.2 dBc at slow_hot. With the later 35 uA tails it gave -64.0 dBc at fast_hot_low, but CMRR fell to 59.1 dB at slow_cold over 20 samples, because a 5 um device no longer matches the 40 um load's threshold and o1 moved away from nd.

The accepted design keeps attempt 3 with the common source at 168u/14u, which keeps most of the gain in distortion and restores CMRR and the systematic offset. The figures are in the channel note.

With 9 mV of input offset the output of both DDAs still runs within 0.1 V of a rail at 1.08 V, and thd_offset stays missed (signoff/pending).

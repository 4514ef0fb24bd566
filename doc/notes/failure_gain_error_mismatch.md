# Failure: gain error of 1.95 % over mismatch

## 1 What was seen

The gain bench over the fixed-seed mismatch run gave a worst gain error of 1.954 % at tt and 1.951 % at slow_cold on the second cut, and the gain_error_mismatch row (1.5 %) was missed at four of the five locked corners, by 12 of 100 samples (`signoff sim signoff/eladda.toml gain cmrr offset --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic -j 2`). The nominal error rose from 1.12 % to 1.36 % at tt and from 1.08 % to 1.38 % at slow_cold. With a gain sigma of 0.042 about a mean of 9.88, a normal distribution puts about 3 % of parts beyond the specification's 2 % at those corners. That share is an estimate from 20 samples.

## 2 Cause

The gain DDA's DC loop gain is 38.2 dB at tt (stability bench), so 1/T alone is 1.2 %. The 168u/14u common source has gm/gds of 63 to 75, and the NMOS mirror bottoms run at 0.08 to 0.12 V in triode, so the first stage rests on its cascodes. The spread comes from the ratio of the pairs' currents. A hand estimate from the kit's mismatch parameters gives about 0.26 % from the tails and about 0.3 % from the replica sinks.

## 3 Fix

The loop gain must rise at tt and slow_cold without losing fast_hot. A cascode diode of 1.6u/21u raised the loop gain at tt from 38.2 to 50.0 dB, and one of 0.8u/28u raised it at slow_cold from 38.7 to 47.0 dB, but both lowered it at fast_hot (32.7 and 34.5 dB against 36.2 dB), where nd is 0.35 V. The cascode gate therefore has to follow the load's VGS over temperature. The tails and the ir1a and ir1b bottom fingers can grow in area at the same W/L to cut the spread.

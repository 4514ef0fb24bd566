# Failure: gain error of 9 % at fast_hot

## 1 What was seen

With an NMOS load of W/L = 4 and the second stage at 47 uA, the gain error was 0.9 % at tt and 8.95 % at fast_hot, where the stability bench gave a DC loop gain of only 20.6 dB (`signoff sim signoff/eladda.toml gain --corner fast_hot`, then stability).

## 2 Cause

At 105 C on the ff models the load's VGS falls to 0.29 V, while the cascode gate from the long diode falls by less. The mirror cascodes were left with 0.08 V across them against a saturation voltage of 0.18 V, so they gave no output resistance.

## 3 Attempts and fix

1. A load of W/L = 2 (more VGS) with the diode resized gave 1.66 %, 1.81 % and 2.76 % at slow_cold, tt and fast_hot. It lowered the gain at tt.
2. A self-cascode replica for the cascode gate (a cascode-density device on a bottom device at a quarter of the load's density) put the cascode gate at 0.58 V at fast_hot. It was dropped.
3. The accepted fix raised the loop gain instead: the second stage was doubled to 90 uA at the load's density (so o1 still sits at nd), the load went back to W/L = 4, the gain-network unit went to 20 kOhm, and the cascode diode was widened to 3.2u/14u so that both corners keep the cascodes saturated. The sign-off run then gave 1.12 %, 1.08 % and 1.02 % at tt, slow_cold and fast_hot.

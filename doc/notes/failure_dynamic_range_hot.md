# Failure: dynamic range of 63.4 dB at slow_hot

## 1 What was seen

The noise bench gave 63.43 dB at slow_hot on the first cut, and 63.59 dB once the output stages were changed for THD (`signoff sim signoff/eladda.toml noise --corner slow_hot`).

## 2 Cause

The per-device split at slow_hot put 41 % of the output noise power in the gain DDA's four input devices, most of it channel thermal noise referred through gmb, 12 % in the gain DDA's NMOS load, and 14 % in the filter DDA's replicas and their bias sinks. The replicas' noise reaches the summing node through the filter DDA input devices' gate-to-bulk capacitance.

## 3 Attempts

1. Gain DDA tails from 25 to 35 uA (Miller capacitor from 15 to 20.9 pF to hold the crossover, load widened to keep its density, replica sinks from 0.25 to 0.35 uA to hold the forward bias), and the filter DDA's replica sinks from 0.15 to 0.3 uA with replicas twice as wide. This gave 64.13 dB at slow_hot and is kept.

Each remaining group holds less than 12 % of the noise power, so a further 1 dB needs two of them at once, for example larger gain DDA input devices with their bulk pole on the tap, or a saturated mirror bottom that removes the cascodes' share.

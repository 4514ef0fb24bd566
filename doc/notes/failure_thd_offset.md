# Failure: THD with 9 mV of input offset at 105 C on 1.08 V

## 1 What was seen

The row thd_offset runs the thd bench with a 9 mV input offset of either sign. With -9 mV the gain DDA's output vo1 carries a DC shift of about +90 mV, so the 0.6 Vpp swing peaks near 0.99 V. At 1.08 V and 105 C this leaves the PMOS load of the second stage (xld) with less than 0.1 V across it, and the distortion rises steeply. With +9 mV the swing moves down, where the common-source device holds saturation, and the row is met.

## 2 Cause

The load runs in weak inversion, so it needs about four thermal voltages (0.13 V at 105 C) across it to stay saturated. REF is fixed at 0.6 V, so at 1.08 V the upper end of a 0.6 Vpp swing with a +90 mV shift lies 0.09 V below the supply. No size of a class-A PMOS load keeps that device saturated there. A design that meets the row needs an output stage whose pull-up works with less than 0.1 V across it over the whole swing, for example a class-AB stage, which is a change of topology.

## 3 Attempts

The table below lists the three attempts, each measured with `signoff sim signoff/eladda.toml thd --corner CORNER --schematic --at vos=-0.009,0.009 -j 2`.

| Attempt | Change | Worst figure at -9 mV | Figure at +9 mV |
|---|---|---|---|
| 1 | Second cut: 35 uA tails, common source 168u/14u, W/L = 4 load | -35.9 dBc at slow_hot (+9 mV side, vo1 low end) | missed |
| 2 | Input stages folded onto a weak-inversion second stage, 50 uA tails, 3000u input devices | -46.5 dBc at fast_hot_low, -52.2 dBc at slow_hot | met |
| 3 | Attempt 2 with a denser common source and a 1 % narrower mirror output | -49.65 dBc at fast_hot_low, -52.24 dBc at slow_hot | -67.9 dBc at fast_hot_low, -66.8 dBc at slow_hot |

Attempt 3 is the design. Each attempt has a record of its own in doc/notes/thd_offset/, and the row's out_of_reach key names the three. The row stays missed with its best figure of -49.65 dBc at fast_hot_low and is listed in signoff/pending.

## 4 Offset over which THD holds

The thd bench with smaller added offsets shows where the row is crossed at the two corners on 1.08 V and 105 C (`signoff sim signoff/eladda.toml thd --corner slow_hot,fast_hot_low --schematic --at vos=-0.003,0.003 -j 2`, and the same with `--at vos=-0.005,-0.006,-0.007`). The table below gives THD at 0.6 Vpp.

| Added vos, mV | slow_hot, dBc | fast_hot_low, dBc |
|---|---|---|
| -7 | -57.25 | -55.19 |
| -6 | -59.55 | -57.92 |
| -5 | -61.61 | -60.50 |
| -3 | -64.92 | -64.89 |
| +3 | -70.90 | -72.56 |
| +9 | -66.84 | -67.95 |

THD meets -60 dBc from -5 mV to +9 mV of added offset at both corners, so it holds over the 3 mV offset budget. The datasheet must state that range.

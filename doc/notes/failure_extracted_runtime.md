# Failure: channel benches on Magic's netlist of the gain DDA time out

## 1 What was seen

The first whole `signoff run signoff/eladda.toml` with the drawn gain DDA ran its THD transients for 30 minutes at tt, slow_cold and fast_hot, where the sign-off command ends a run that has not finished. Each run's log stops after the operating point. On the schematic the same bench takes about a minute at a corner. The run was stopped there, so no other figure of it was read.

## 2 Cause

Magic extracts every finger of a PCell as a device of its own. The netlist that it writes for the drawn gain DDA holds 1931 single-finger MOS devices against 40 in ip/dda.spice (each 3000u input device alone is 300 fingers), and every one of them is a PSP instance that ngspice evaluates at each time step.

## 3 Fix

The channel's configuration signs off on a netlist of the project's own (the extracted key of the dda cell). `make extracted` runs `signoff extract signoff/dda.toml dda` and then eladda/reduce.py, which merges each group of fingers with the same gate, bulk, diffusion nets, finger width and length into one device with ng equal to the count and the summed width. Drain and source areas and perimeters are summed on the net that they belong to. Every capacitor and every other line of Magic's netlist passes through unchanged, so the wiring capacitance is Magic's. The drawn DDA's own configuration still simulates Magic's netlist as it is written, so the phase_margin_drawn row is judged on single fingers.

The reduction is not exact in the model. The kit's PSP wrapper passes ng to the model as the finger count, and the merged devices give a slightly higher phase margin on the dda_loop bench than Magic's fingers do, as listed below. The figures come from `signoff sim` of the dda_loop bench at two corners on a copy of the drawn DDA's configuration with the merged netlist as its extracted key, and from `signoff run signoff/dda.toml` for Magic's netlist.

| Corner | Magic's single fingers | Merged fingers | Difference |
|---|---|---|---|
| tt | 63.47 deg | 64.08 deg | +0.61 deg |
| fast_hot | 61.08 deg | 62.06 deg | +0.98 deg |

The summed junction areas are not the cause. The same bench at fast_hot on the merged netlist with every ad, as, pd and ps removed, so that the kit's formulas for ng fingers apply, gave 62.12 deg. Magic's single fingers with their areas removed gave 60.39 deg, because the kit's formula for a lone finger draws larger diffusions than Magic's shared ones. The difference therefore lies in how the model treats one device of ng fingers against ng devices of one finger, which was not traced further. For this reason the channel's phase_margin_dda1 row can read up to about 1 deg high.

# Failure: crowded Metal3 trunks pass the kit's DRC

## 1 What was seen

The planted fault that packs the Metal3 trunks at a 0.63 um pitch (0.23 um between trunks 0.4 um wide) was meant to fail both the kit's DRC and the wide_line_space row. In `signoff run signoff/dda.toml` the row failed as expected, but the kit's DRC reported no violation, so the fault was not caught by drc.

## 2 Cause

The kit's Mn.e check takes the separation between a metal and its own wide part with shielding on. Where both lines are wide, each line's own edge shields the gap, so only a wide line beside a narrow one is reported. A Metal3 test case confirms it: two 0.4 um lines 0.23 um apart and 100 um long pass the kit's deck, while a 0.4 um line beside a 0.2 um line at the same space is reported as M3.e. Every trunk in the gain DDA is 0.4 um wide, so no crowding of the trunks alone can reach the kit's Mn.e. The own rule check measures without shielding, which is why it exists.

## 3 Fix

The 0.63 um fault (dda_layout_trunks_crowded) now names only the wide_line_space row. The kit's DRC gets its own fault (dda_layout_trunks_touching), which packs the trunks at 0.6 um, so their 0.2 um gap is under the plain Metal3 space of 0.21 um (M3.b). The layout itself keeps its 0.8 um pitch.

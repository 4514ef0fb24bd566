# Failure: LU.a in the 64 um PMOS rows

## 1 What was seen

The first drawing of the folded gain DDA passed LVS, but the kit's DRC reported 52 violations of LU.a (P+ Activ in an n-well more than 20 um from an N+ well tie) in `signoff run signoff/dda.toml --only drc,lvs`. Every one lay in the rows of the tails, the reference and the PMOS load, whose fingers are 64 um wide.

## 2 Cause and fix

Each row of the layout script has its well tie in one strip above the fingers. With fingers of 10 um or less every P+ point is within 11 um of that strip, but the middle and the lower half of a 64 um finger are 33 to 65 um away. The fingers are set by the schematic (w/ng), so they cannot be split in the layout. Rows with fingers taller than 18 um now place their units 2.6 um apart, with a contacted N+ stripe between each pair of units that runs down from the tap strip, and the implant is drawn per unit. The PMOS load is drawn in 5-finger units for the same reason. No P+ point is then more than about 12 um from a tie, and the kit's DRC passes.

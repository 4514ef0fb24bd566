# Failure: a subcircuit parameter named ln

## 1 What was seen

The first deck of the gain DDA stopped with "Expression err: ln" and "Undefined parameter [l]" inside the kit's MOS subcircuit, with no error on the project's own lines.

## 2 Cause and fix

The NMOS load's length parameter was called `ln`, which ngspice reads as its natural logarithm. Every size parameter of dda_input and second_stage now has a whole-word name (lload, lncas, ltail and so on).

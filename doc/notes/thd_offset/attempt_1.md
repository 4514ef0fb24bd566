# THD with 9 mV of input offset, attempt 1

## 1 Design

The second cut: unfolded input pairs on a shared NMOS mirror load, 35 uA gain DDA tails, a common source of 168u/14u and a second-stage PMOS load of W/L = 4 (note Failure: THD of -57.5 dBc at 105 C on 1.08 V, attempt 3 with the 168u/14u common source).

## 2 Run and figure

The row was run with `signoff sim signoff/eladda.toml thd --corner CORNER --schematic --at vos=-0.009,0.009 -j 2` at the locked corners. The worst figure was -35.9 dBc at slow_hot, and the row was missed for both signs of the offset.

## 3 Limit

With 9 mV of offset the gain DDA's output vo1 shifts by about 90 mV, and the 0.6 Vpp swing then runs within 0.1 V of a rail at 1.08 V. The worst case was +9 mV, where the low end of vo1 fell below the level at which the common source leaves saturation.

# THD with 9 mV of input offset, attempt 3

## 1 Design

Attempt 2 with a denser common source in the gain DDA and a 1 % narrower mirror output, which lowers o1 at the balanced point and gives the top of the vo1 swing more room.

## 2 Run and figure

The row was run in run L1 of the design review (`signoff sim signoff/eladda.toml gain thd noise cmrr offset stability supply junction overrange response startup leakage --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic -j 2`). For -9 mV it gave -77.0 dBc at tt, -65.17 at slow_cold, -73.07 at fast_hot, -52.24 at slow_hot and -49.65 at fast_hot_low. For +9 mV it gave -72.63, -72.03, -73.59, -66.84 and -67.95 dBc at the same corners.

## 3 Limit

The PMOS load runs in weak inversion and needs about 0.13 V across it at 105 C to stay saturated. With REF at 0.6 V and the swing peaking near 0.99 V, it has less than 0.1 V at 1.08 V. No size of a class-A load keeps it saturated there. A pull-up that works with less than 0.1 V across it, such as a class-AB output stage, is a change of topology.

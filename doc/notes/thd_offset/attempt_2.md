# THD with 9 mV of input offset, attempt 2

## 1 Design

Both DDA input stages folded onto a weak-inversion second stage, with 50 uA gain DDA tails, PMOS drain cascodes and 3000u/10u input devices. The folded stage moves the low end of vo1 down to where the common source holds saturation.

## 2 Run and figure

The row was run with `signoff sim signoff/eladda.toml thd --corner CORNER --schematic --at vos=-0.009,0.009 -j 2` at the locked corners. It was met for +9 mV at every corner. For -9 mV it gave -46.5 dBc at fast_hot_low and -52.2 dBc at slow_hot, and was met elsewhere.

## 3 Limit

With -9 mV the swing of vo1 peaks near 1.0 V, within 0.1 V of the 1.08 V rail at 105 C, where the class-A PMOS load of the second stage leaves saturation.

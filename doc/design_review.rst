=============================
eladda design review findings
=============================

1 Findings against the plan
===========================

The plan was read against the specification by reviewers who had no part in
it. Each finding below was shown with a failing case, and the plan was fixed
before design work began. The last column names the run that closes the
finding and its state in the first transistor cut, with the figures taken
from ``signoff sim signoff/eladda.toml BENCH --corner CORNER`` on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - DDA1 input devices of 100 um² put 0.3 to 0.5 mV rms of flicker on the
       output at tt, a dynamic range near 53 dB.
     - fatal
     - Flicker line in the budget, DDA1 input devices of 14,000 um² each,
       NMOS load large, DDA2 as its own cell.
     - noise bench at every corner, shares in the noise note. Met at tt
       (64.2 dB) and slow_cold (65.1 dB), 63.99 dB at fast_hot (pending).
   * - R2
     - The bulk transconductance ratio was taken from another process.
     - serious
     - One-device characterisation of the kit's own device.
     - input_device bench and its note. gmb/gm is 0.21 at tt, 0.19 at ss and
       0.24 at ff.
   * - R3
     - An uncascoded tail gives 1.2 % of gain error and HD2 near -56.5 dBc
       as pair B's common mode moves.
     - serious
     - Low-voltage cascode tails, replica sink at most 2 % of the tail.
     - gain and thd rows at every corner, cmrr over 20 samples. Gain and
       CMRR met at every corner. THD is -72.3 dBc at tt and -50.8 dBc at
       fast_hot (pending).
   * - R4
     - A second stage of 35 uA gives a DC gain near 500 into 83 kOhm, so 2 %
       of gain error.
     - serious
     - Long channels, a cascoded NMOS load, 47 uA in the second stage and a
       gain network of 200 kOhm.
     - gain row at fast_hot and the DC loop gain of the stability bench.
       Met (1.62 % at fast_hot). The DC loop gain is 34 to 39 dB, short of
       the plan's 2000 V/V, so the margin is smaller than budgeted.
   * - R5
     - A 100 um² NMOS load alone gives about 3.7 mV of offset.
     - serious
     - Large NMOS load in moderate to strong inversion.
     - offset_sigma row. Met, 0.44 mV at tt over 20 samples.
   * - R6
     - A supply bench that averages the bridge's source reads 1.4 mA, and a
       CMRR bench that moves the bridge through vdd moves the supply.
     - serious
     - Bridge on its own excitation source, supply bench senses the channel
       pin, CMRR bench lifts the bridge's bottom node.
     - supply and cmrr benches as written. Supply 170 uA at tt.
   * - R7
     - Three 1.5 MOhm rhigh resistors exceed the white-noise share.
     - minor
     - Re-budgeted at 39 nV/rtHz.
     - noise shares. The summing resistor is the largest resistor share
       (about 7 % of the output noise power at tt).

2 Second review of the plan
===========================

A second reading of the plan and the specification gave five more cases.
Each was run in the shortest bench that shows it, and each that held is kept
as a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - S1
     - Pair B's tail loses headroom at 105 C on 1.08 V, which no locked
       corner covers.
     - serious
     - Rows at ff, 1.08 V, 105 C.
     - gain_error_hot_low (1.80 %, met), cmrr_hot_low (61.1 dB, met) and
       thd_hot_low (-50.2 dBc, pending).
   * - S2
     - The gain is a ratio of two pairs with separate tails, yet the gain
       row runs without mismatch.
     - serious
     - Gain row over the fixed-seed mismatch run.
     - gain_error_mismatch. Worst of 20 samples is 2.02 % at tt and 2.42 %
       at fast_hot (pending), 1.99 % at slow_cold.
   * - S3
     - Untrimmed offset moves the outputs towards the rails, but THD is run
       without offset.
     - serious
     - THD with 9 mV of input offset of either sign (three times the offset
       budget of 3 mV).
     - thd_offset. Missed at every corner (-48.8 dBc at tt), pending.
   * - S4
     - A channel that never starts settles within 6 mV of a rail at once and
       passes the start-up row.
     - serious
     - The start-up bench settles against the working channel's operating
       point and reports a failing time when it ends outside 6 mV.
     - startup and startup_target. Met, 16.8 us at tt.
   * - S5
     - No row checks that the response is Butterworth. A Q of 1 passes both
       frequency rows with 1.25 dB of peaking.
     - minor
     - Peaking and the attenuation at twice the measured -3 dB frequency.
     - butterworth_peaking (0.004 dB at tt) and butterworth_rolloff
       (12.5 dB at tt against 12.3 dB ideal). Met at every corner.

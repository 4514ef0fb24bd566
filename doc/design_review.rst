=============================
eladda design review findings
=============================

1 Findings against the plan
===========================

The plan was read against the specification by reviewers who had no part in
it. Each finding below was shown with a failing case, and the plan was fixed
before design work began. The last column names the run that closes the
finding and its state in the first transistor cut, with the figures taken
from ``signoff run signoff/eladda.toml`` on the schematic at the three
locked corners.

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
     - Flicker line in the budget, DDA1 input devices of 22,000 um² each,
       NMOS load large, DDA2 as its own cell.
     - noise bench at every corner, shares in the channel note. Met, 64.59 dB
       at tt, 65.52 dB at slow_cold and 64.16 dB at fast_hot.
   * - R2
     - The bulk transconductance ratio was taken from another process.
     - serious
     - One-device characterisation of the kit's own device.
     - input_device bench and its note. gmb/gm is 0.21 at tt, 0.19 at ss and
       0.24 at ff for 2000u/5u.
   * - R3
     - An uncascoded tail gives 1.2 % of gain error and HD2 near -56.5 dBc
       as pair B's common mode moves.
     - serious
     - Low-voltage cascode tails, replica sink at most 2 % of the tail.
     - gain and thd rows at every corner, cmrr over 20 samples. Met: gain
       error at most 1.12 %, THD at most -61.1 dBc (fast_hot), CMRR at
       least 71.9 dB.
   * - R4
     - A second stage of 35 uA gives a DC gain near 500 into 83 kOhm, so 2 %
       of gain error.
     - serious
     - Long channels, a cascoded NMOS load, 90 uA in the second stage and a
       gain network of 200 kOhm.
     - gain row at fast_hot and the DC loop gain of the stability bench.
       Met (1.02 % at fast_hot, 1.12 % at tt). The gain error is near
       1 %, twice the plan's share, so the DC gain stays short of the
       plan's 2000.
   * - R5
     - A 100 um² NMOS load alone gives about 3.7 mV of offset.
     - serious
     - Large NMOS load in moderate to strong inversion.
     - offset_sigma row. Met, 0.38 mV at tt over 20 samples.
   * - R6
     - A supply bench that averages the bridge's source reads 1.4 mA, and a
       CMRR bench that moves the bridge through vdd moves the supply.
     - serious
     - Bridge on its own excitation source, supply bench senses the channel
       pin, CMRR bench lifts the bridge's bottom node.
     - supply and cmrr benches as written. Supply 217 uA at tt.
   * - R7
     - Three 1.5 MOhm rhigh resistors exceed the white-noise share.
     - minor
     - Re-budgeted at 39 nV/rtHz.
     - noise shares in the channel note. The three MFB resistors give about
       10 % of the output noise power at tt.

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
     - gain_error_hot_low (1.11 %, met), cmrr_hot_low (68.5 dB, met) and
       thd_hot_low (-57.5 dBc, pending).
   * - S2
     - The gain is a ratio of two pairs with separate tails, yet the gain
       row runs without mismatch.
     - serious
     - Gain row over the fixed-seed mismatch run.
     - gain_error_mismatch. Met, worst of 20 samples at tt is 1.81 %.
   * - S3
     - Untrimmed offset moves the outputs towards the rails, but THD is run
       without offset.
     - serious
     - THD with 9 mV of input offset of either sign (three times the offset
       budget of 3 mV).
     - thd_offset. Missed for +9 mV at tt (-57.5 dBc) and fast_hot
       (-37.1 dBc) and for -9 mV at slow_cold (-51.5 dBc), pending.
   * - S4
     - A channel that never starts settles within 6 mV of a rail at once and
       passes the start-up row.
     - serious
     - The start-up bench settles against the working channel's operating
       point and reports a failing time when it ends outside 6 mV.
     - startup and startup_target. Met, 132.8 us at tt and 252.9 us at
       slow_cold with the corrected bench (D7).
   * - S5
     - No row checks that the response is Butterworth. A Q of 1 passes both
       frequency rows with 1.25 dB of peaking.
     - minor
     - Peaking and the attenuation at twice the measured -3 dB frequency.
     - butterworth_peaking (at most 0.012 dB) and butterworth_rolloff
       (12.45 to 12.56 dB against 12.3 dB ideal). Met at every corner.

3 Review of the first transistor cut
====================================

The landed first cut was read again as netlists, operating points and
waveforms, with the planted faults applied. The rows below are the findings
that the benches close. Their figures come from ``signoff sim
signoff/eladda.toml BENCH --corner CORNER`` on the schematic, one bench at
one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - D5
     - With the filter DDA's inputs swapped the output latches 566 mV below
       REF at tt, and the stability, cmrr, noise and offset benches still
       pass, because the stability deck was a copy of the channel and no
       bench checked its operating point.
     - serious
     - Every bench that starts from an operating point voids its run when
       OUT is more than 150 mV from REF or its measured gain lies outside
       8 to 12. Stability probes ip/channel.spice itself, and CMRR is taken
       against the differential gain of the same deck.
     - filter_inputs_swapped against startup_target, phase_margin_dda2,
       cmrr and dynamic_range. At tt each of those benches voids with OUT
       566 mV below REF, so each row is not measured and fails. The
       dynamic_range entry is pending until that row is met without the
       fault.
   * - D6
     - Pair A swapped gives OUT - REF = -10 (INP - INN), and every row
       passes at tt because the gain bench takes the magnitude.
     - serious
     - Gain error from the signed gain against +10.
     - gain_pair_a_swapped against gain_error, 198.9 % at tt. The gain
       windows of the noise, cmrr, response and stability benches void the
       same channel.
   * - D7
     - The start-up bench ramps only the channel's supply.
     - minor
     - Supply, bridge excitation and bias current ramped together in
       10 us, and a second case with the bias current 1 ms late.
     - startup and startup_late_bias, met at every locked corner. Settling
       takes 132.8 to 252.9 us, and 1126 to 1244 us with the late bias,
       both worst at slow_cold.
   * - D9
     - The systematic offset is not stated.
     - minor
     - offset_mean, the mean of the 20-sample run at every locked corner,
       held within the 3 mV offset budget.
     - Met. 0.84 mV at tt, 0.19 mV at slow_cold, 2.16 mV at fast_hot,
       1.42 mV at slow_hot and 2.23 mV at fast_hot_low.

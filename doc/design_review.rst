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
waveforms, with the planted faults applied, and run over the
specification's whole range. The rows below give each finding with the
state of the folded design, which replaced the first cut's gain DDA input
stage. Unless a row says otherwise, the figures are on the schematic and
come from the runs in the table below, made from the project's root with
``--out`` set to a scratch folder.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Run
     - Command or deck
     - Corners
   * - L1
     - ``signoff sim signoff/eladda.toml gain thd noise cmrr offset
       stability supply junction overrange response startup leakage
       --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic
       -j 2``
     - five locked, 20 samples for the mismatch rows
   * - L2
     - ``signoff sim signoff/dda.toml dda_gain --corner
       tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic -j 2``
     - five locked
   * - L3
     - ``make crossings``, whose results and commands are in the note
       Crossings of the specification's ranges
     - twelve crossings
   * - L4
     - the gain bench's deck of run L1 with ``op`` at a balanced bridge and
       at 30 mV of bridge drive of either sign (OUT near REF and 0.3 V
       from it), printing vds, vdss, gm and gds of the gain DDA's devices
     - slow_hot, fast_hot_low
   * - L5
     - the stability deck of run L1 with the 5 pF load on OUT replaced by
       20 pF and by 50 pF
     - fast_hot, fast_hot_low, slow_cold
   * - L6
     - ``signoff sim signoff/eladda.toml thd --corner slow_hot,fast_hot_low
       --schematic --at vos=-0.003,0.003 -j 2``, and the same with
       ``--at vos=-0.005,-0.006,-0.007``
     - slow_hot, fast_hot_low
   * - S1
     - ``signoff run signoff/eladda.toml``, the sign-off run, with the gain
       DDA extracted from its layout and its parallel fingers merged, and
       the planted faults
     - five locked, 20 samples for the mismatch rows
   * - S2
     - ``signoff run signoff/dda.toml``, the drawn gain DDA alone on
       Magic's extracted netlist, with its rule check and layout faults
     - five locked
   * - S6
     - ``signoff run signoff/eladda.toml`` on the tree with the DDA model,
       its model bench and the filter_tail_halved fault, otherwise as S1
     - five locked, 20 samples for the mismatch rows
   * - R1
     - ``make records RUN=R1``, the model's long records of
       doc/records/records.md
     - five locked
   * - S6-D
     - ``make datasheet RUN=S6 LAYOUT_RUN=S2``, the single-bench runs
       behind doc/datasheet.md
     - five locked

The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - D1
     - THD misses at 105 C on 1.08 V on every process (-57.5 dBc on ff,
       -58.7 dBc on ss and tt), and -34.6 dBc with +9 mV of input offset.
       DDA1's loop gain at 1 kHz was about 32 dB and its second stage left
       saturation near 0.27 V.
     - serious
     - Both DDA input stages folded onto a weak-inversion second stage,
       gain DDA tails of 50 uA, PMOS drain cascodes, and a dense common
       source (the failure notes on THD).
     - thd at the five locked corners. Met, -77.13 dBc at tt, -70.80 at
       slow_cold, -73.68 at fast_hot, -68.39 at slow_hot and -69.46 at
       fast_hot_low (L1), and at most -68.66 dBc over the crossings (L3).
       thd_offset is out of reach after three attempts, -49.65 dBc at
       fast_hot_low for -9 mV (pending, see E4).
   * - D2
     - Dynamic range misses at 105 C on slow silicon or slow passives
       (63.43 dB at ss, 1.08 V, 105 C, 63.64 dB at ff, 1.32 V, 105 C with
       wcs passives).
     - serious
     - Larger input devices (3000u/10u) and 50 uA tails, which raise the
       bulk transconductance against the bias-line and load noise.
     - dynamic_range at the five locked corners. Met, 66.16 dB at tt,
       67.00 at slow_cold, 65.95 at fast_hot, 65.08 at slow_hot and 65.95
       at fast_hot_low (L1). The two crossings that missed give 65.80 dB
       (ss_hot_bcs) and 65.17 dB (ff_hot_wcs), and the least over the
       crossings is 65.08 dB at ss_hot_high (L3).
   * - D3
     - Gain error over mismatch was run at tt only, worst 1.81 % at tt and
       1.90 % at ff, 1.08 V, 105 C.
     - serious
     - Higher DC loop gain from the folded stage and larger tails.
     - gain_error_mismatch (at most 1.5 %) with 20 samples at every locked
       corner. Met, worst sample 0.88 % at tt, 1.26 % at slow_cold, 0.79 %
       at fast_hot, 0.81 % at slow_hot and 0.99 % at fast_hot_low (L1),
       and at most 1.30 % over the crossings (ss_cold_bcs, L3).
   * - D4
     - CMRR over mismatch was run at tt only, worst 63.2 dB at ss, 1.08 V,
       105 C.
     - serious
     - Row of the project's own, cmrr_mismatch (at least 66 dB), at every
       locked corner, and a 1 % narrower mirror output so that o1 sits at
       nd at ff.
     - cmrr_mismatch with 20 samples. Met, worst sample 78.68 dB at tt,
       76.83 at slow_cold, 67.69 at fast_hot, 74.59 at slow_hot and 67.83
       at fast_hot_low (L1), and at least 67.72 dB over the crossings
       (ff_hot_wcs, L3). The spread at fast_hot is 1.6 dB, so the margin
       there is systematic.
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
       cmrr and dynamic_range. On the first cut each of those benches
       voided at tt with OUT 566 mV below REF. Each of the four is caught
       in run S1.
   * - D6
     - Pair A swapped gives OUT - REF = -10 (INP - INN), and every row
       passes at tt because the gain bench takes the magnitude.
     - serious
     - Gain error from the signed gain against +10.
     - gain_pair_a_swapped against gain_error (198.9 % at tt on the first
       cut), caught in run S1. The gain windows of the noise, cmrr,
       response and stability benches void the same channel.
   * - D7
     - The start-up bench ramps only the channel's supply.
     - minor
     - Supply, bridge excitation and bias current ramped together in
       10 us, and a second case with the bias current 1 ms late.
     - startup and startup_late_bias. Met, settling in 88.0 to 236.8 us
       and in 1080 to 1233 us with the late bias, both worst at slow_cold
       (L1).
   * - D8
     - With 300 mV of bridge imbalance (an arm open or shorted) pair A
       reached 337 mV of forward bias at slow_cold.
     - minor
     - The overrange bench finds the imbalance up to which the 0.3 V limit
       holds and opens one arm, and the datasheet states both (section 5,
       run S6-D).
     - overrange (figures only). The limit holds up to 300 mV of imbalance
       at tt and slow_cold, 299.7 mV at fast_hot and 279.4 mV at
       fast_hot_low, and down to -299.9 mV at every corner. With an open
       arm the forward bias reaches 318.9 mV (slow_cold) to 377.3 mV
       (fast_hot) and the input current 35.5 to 48.2 uA, and after the arm
       closes OUT returns to its former level within 68.4 us (fast_hot) to
       181.8 us (slow_cold) (L1).
   * - D9
     - The systematic offset is not stated.
     - minor
     - offset_mean, the mean of the 20-sample run at every locked corner,
       held within the 3 mV offset budget.
     - Met. -0.40 mV at tt, -0.19 mV at slow_cold, -1.84 mV at fast_hot,
       -1.73 mV at slow_hot and -1.78 mV at fast_hot_low (L1).
   * - D10
     - DDA1 as a follower with 5 pF had 17 deg of phase margin. It is
       compensated for its feedback factor of 0.1 only.
     - minor
     - The dda_gain bench finds the least closed-loop gain with 55 deg,
       and the datasheet states it (section 6, run S6-D).
     - dda_gain. The least gain is 10 at every locked corner, with 63.3 to
       70.6 deg there, 9.9 to 16.2 deg at a gain of 2 and 24.3 to 42.1 deg
       at a gain of 1 (L2).

4 Review of the second transistor cut
=====================================

A reading of the second cut that had no part in its design gave findings
E1 to E14, kept with their runs in the note Review of the second transistor
cut. The table below gives each with its state on the folded design, from
the runs of section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - E1
     - Gain error over mismatch reached 1.95 % at tt and slow_cold, with
       a DC loop gain of 38 dB and the mirror bottoms in triode.
     - serious
     - Folded input stage with a higher DC loop gain, larger tails.
     - gain_error_mismatch. Met, worst 1.26 % at slow_cold (L1).
   * - E2
     - CMRR at slow_cold was a systematic 64.7 to 67.7 dB, because o1 did
       not track nd over temperature.
     - minor
     - A denser common source and a 1 % narrower mirror output.
     - cmrr_mismatch. Met, 76.83 dB at slow_cold. The worst corner is now
       fast_hot at 67.69 dB, 1.7 dB above the row and systematic (L1).
   * - E3
     - Tail cascodes left saturation at 1.08 V and 105 C, pair B's by
       66 mV with a gm/gds of 3.8.
     - minor
     - Narrower tail-cascode gate diode, 4 um tails and 2 um cascodes.
     - Improved, not closed. Pair B's cascode (xtbc) keeps 6 mV above vdss
       at a balanced bridge and falls 8 mV below it with vo1 at 0.905 V
       at slow_hot, with a gm/gds of 31 to 52 (10 and -3 mV at
       fast_hot_low). Pair A's keeps 65 to 71 mV (L4). THD there is
       -68.39 and -69.46 dBc (L1).
   * - E4
     - THD at fast_hot_low held for 1 mV of added offset and failed at
       3 mV.
     - minor
     - More swing at both ends of vo1 (folded stage).
     - thd at ±3 mV of added offset is -64.9 dBc at worst, and THD holds
       from -5 to +9 mV at slow_hot and fast_hot_low (L6). thd_offset at
       -9 mV is out of reach (-49.65 dBc, note Failure: THD with 9 mV of
       input offset at 105 C on 1.08 V).
   * - E5
     - Bias lines carried a quarter of the output noise where the dynamic
       range had 0.12 dB of margin.
     - minor
     - Larger input devices and tails, which raise the signal's share.
     - dynamic_range has 1.08 dB of margin at slow_hot (65.08 dB, L1).
       The noise split by device was not rerun on the folded design.
   * - E6
     - The bias bench compared with the old sink currents.
     - minor
     - Nominals of 0.5 and 0.4 uA in the deck, and the bias note's tables
       at the five corners.
     - Closed. The bias note gives the bench's figures at the five
       corners (``signoff sim signoff/eladda.toml bias --corner CORNER``).
   * - E7
     - The gain DDA's output swing ran out at both ends at 1.08 V and
       105 C.
     - note
     - Folded stage with a dense common source.
     - At the low end (vo1 at 0.31 V) the common source keeps 107 to
       116 mV above vdss, and at the top (vo1 at 0.91 V) the PMOS load
       keeps 33 to 39 mV (L4). The top end sets thd_offset (E4).
   * - E8
     - Phase margin against the load on OUT.
     - note
     - The datasheet states 20 pF as the largest load (section 6).
     - The filter DDA has 67.3 deg at fast_hot_low with 5 pF, 59.5 deg
       with 20 pF and 49.0 deg with 50 pF, and 59.2 deg at slow_cold with
       50 pF (L5). The gain DDA stays at 64.7 deg. The least margins over
       the locked corners and crossings are 64.4 deg (gain DDA, ff_cold_low)
       and 67.3 deg (filter DDA, fast_hot_low) (L1, L3).
   * - E9
     - The gain DDA is compensated for its own divider only.
     - note
     - The datasheet states the least gain (D10).
     - least_gain is 10 at every corner (L2).
   * - E10
     - Start-up at slow_cold with the bias late.
     - note
     - None needed.
     - Settling in at most 1233 us with the late bias (L1). The forward
       bias during power-up was not rerun on the folded design.
   * - E11
     - Input common-mode range and forward bias.
     - note
     - None needed.
     - forward_bias is 129.5 to 168.1 mV over the five corners (L1). The
       common-mode sweep was not rerun on the folded design.
   * - E12
     - Supply rejection has no row.
     - note
     - The datasheet states it.
     - Not rerun on the folded design, and the datasheet says that supply
       rejection was not simulated (section 2.2).
   * - E13
     - Offset mean and spread.
     - note
     - None needed.
     - offset_sigma is 0.242 to 0.263 mV and offset_mean -1.84 to
       -0.19 mV over the five corners (L1).
   * - E14
     - Records no longer matched the design.
     - note
     - Pending list, README, bias note and device comments brought in
       line with the folded design.
     - Closed in this tree.

5 Review of the drawn gain DDA and the drawn leaves
===================================================

The landed channel with the drawn gain DDA was run again in a clean clone,
which gave findings F1 to F8. The repairs below were made, the four other
leaves were drawn, and the runs named here were made on this tree. F7, the
model's missing second-order term, is left for the model's next fit and is
not covered here.

- S7: ``signoff run signoff/eladda.toml``, the channel with all five cells
  drawn, dda, dda_filter and bias from their merged extractions and the two
  networks as Magic writes them.
- S8 to S12: ``signoff run signoff/CELL.toml`` for dda, dda_filter, bias,
  gain_network and mfb_network.
- L7: ``make crossings``, every row bench once at the sixteen crossings of
  benches/crossings.toml on the schematic (doc/notes/crossings.md).
- V1: the power-up sequences of the review below, run as ngspice decks
  built from the junction bench's deck of S7's tree before the last layout
  change (the weak hold pull-ups still in the tail row, the mirror at ratio
  0.99), on the five extracted cells.
- V2: the junction bench's power-up on this tree with REF ramped from 10 to
  60 us (slow_cold and slow_hot) and with the supply held at 0 V for 200 us
  (five corners), and the overrange bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - F1
     - The 10 us ramp of supply, bridge and bias took the pair sources
       591 mV above their wells at tt, because the folding sinks' gate was
       charged by 2 uA and came up after the tails.
     - serious
     - Start-up circuit in dda_input, serving both DDAs: kick drives the
       sinks' gate until the sinks carry their share, and a sensed hold
       draws each pair gate down until the pair has its VSG. Each hold has
       a weak pull-up with its gate on vss, so it is up before the tails
       whatever the drawn wiring (note Input junctions during power-up, and
       the failure note on the drawn filter DDA).
     - forward_bias over the input sweep, the 10 us and 1 ms ramps and the
       bias 1 ms late, all eight junctions traced. Met, 180.3 to 256.3 mV over the five
       corners, worst with the bias late at slow_hot (S7).
   * - F2
     - The cascode-gate followers' sinks ran in triode at every corner,
       and at slow_cold the cascode gates sat within 15 mV of ground.
     - moderate
     - Each cascode gate hangs on a PMOS diode from its own pair source,
       with a weak-inversion NMOS sink, and the drain cascodes are eight
       (gain DDA) and four (filter DDA) times wider. The gain DDA's mirror
       went to ratio 1 to hold CMRR at the fast corners.
     - saturation bench, cascode_bias_margin_mv. Met, the cascode-gate sinks keep 31.1
       (slow_hot) to 78.2 mV (tt) above saturation (S7). The followers
       of the earlier cut were 181 to 263 mV below saturation.
   * - F3
     - Tail cascodes 6 to 8.5 mV below saturation at slow_hot.
     - minor
     - Tail-cascode gate diode xcasd at 1u/5u.
     - saturation_margin, least VDS above vdss of every signal-path
       device of both DDAs at OUT = REF and REF +-0.3 V. Met, 12.88 mV at worst (fast_hot_low,
       the filter DDA's mirror output) (S7).
   * - F4
     - THD was lowest at a skew crossing (-66.2 dBc, fast NMOS with slow
       PMOS at 1.08 V and 105 C).
     - minor
     - The four skew crossings joined benches/crossings.toml.
     - L7. THD is -67.29 to -70.00 dBc at the four skew crossings, and
       every row but thd_offset is met there. Over all sixteen crossings
       only thd_offset (four crossings) and forward_bias at tt_bcs are
       missed. forward_bias there is 313.5 mV on the schematic with the
       bias 1 ms late, and 263.8 mV with the five cells extracted
       (``signoff sim benches/crossings.toml junction --corner tt_bcs``).
   * - F5
     - The input wells' leakage was not simulated.
     - minor
     - Every input well of both DDAs is the kit's n-well diode with its
       drawn area and perimeter in ip/channel.spice.
     - input_current_105c, printed. 0.020 to 9.84 nA over the five corners
       at 105 C (S7).
   * - F6
     - thd and supply did not check the working point.
     - minor
     - The guard of the other benches: OUT within 150 mV of REF at the
       operating point, transient fallback off.
     - Both benches as written, run in S7.
   * - F8
     - Checks that held on the drawn gain DDA.
     - note
     - None needed.
     - dda, dda_filter and bias are simulated from their merged extractions
       in S7. The merged extraction against Magic's raw one was not rerun
       on this tree.

A reviewer who had no part in the drawing then read each drawn cell against
its netlist and the repaired start-up, ran twelve ngspice runs of power-up
sequences that the junction bench does not run (V1), and gave findings G1
to G8. The reviewer read ip/, the four layout scripts, the layout, power-up
and saturation notes and the junction and startup benches in full, and read
the GDS and the extracted netlists through scripts only. The other benches,
the planted faults, the density and antenna rules, the tests and the
datasheet scripts were not looked at.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - G1
     - REF ramping from 0 to 0.6 V over 200 us after a 10 us supply ramp
       took the filter DDA's pair source 329.6 to 427.3 mV above REF for 10
       to 47 us, and REF held at 0 V for 1 ms gave 460.5 mV at tt. A 50 us
       ramp passes 300 mV at slow_cold and slow_hot on the repaired tree
       (V2), and REF rising with the supply gave 168 mV.
     - medium
     - REF must rise with the supply (section 1.2 of the README). A
       REF-valid gate on the tails and a junction-bench case are not built.
     - V1, V2. Open.
   * - G2
     - Bridge excitation held at 0 V for 1 ms after the supply took the
       gain DDA's pair A source 286 to 435 mV above INN and INP for about
       1 ms, with under 0.6 uA out of INN. The channel recovers.
     - medium
     - The excitation must be present no later than the supply (section
       1.2 of the README). No bench case.
     - V1. Open.
   * - G3
     - A supply dip to 0.3 V for 50 us with 1 us edges took the filter
       DDA's pair source 304 to 337 mV above its wells on recovery, for up
       to 2.6 us, and 332 to 340 mV in six mismatch samples at slow_hot. The
       hold's unit pull-up waits for vbp, and nothing that kick drives acts
       on the pair gates.
     - medium
     - Proposed: an NMOS from each pair gate to vss, gated by kick. In a
       copy of the extracted netlist at slow_hot a 1u/1u device gave
       138 mV for the dip and 101 mV with the bias late, but its leakage
       moved OUT by 2.3 mV. A longer or stacked device is needed. Not built.
     - V1. Open.
   * - G4
     - The filter DDA's pair-source wells (replicas, sense copies and
       cascode-gate diodes, 10,386.7 um² and 1.14 pF each) are in none of
       the channel's benches, and filter_loop and bias_startup carried
       figures from before the cascode-gate diodes.
     - low
     - filter_loop and bias_startup now carry the drawn figures. The
       channel's decks cannot reach a net inside an extracted cell. The
       macro's command benches add the well diodes on named nets.
     - S9, S10 for the cell benches. Open for the channel's benches.
   * - G5
     - The weak hold pull-ups (0.15u/30u) at the end of the tail row made
       the gain DDA 67 um wider.
     - low
     - Placed in the cascode row, which had the room.
     - The gain DDA is 746.7 by 801.3 um (S8).
   * - G6
     - The gain DDA's folding sinks are not common-centroid device by
       device: xsa1 and xsa2 have centroids 48.6 um apart.
     - low
     - None to the drawing. The o1-side sum (xsa1 and xsb4) and the nd-side
       sum (xsa2 and xsb3) share one centroid, so a linear gradient cancels
       at the output, and the note now says so.
     - Read. Closed.
   * - G7
     - The Kelvin contacts of the gain network carry one port name on both
       pieces, so LVS cannot tell the force piece from the sense piece at
       the level above.
     - low
     - A check of the macro's rc extraction that DDA1's v4 lands on the
       sense piece alone.
     - Open, with the macro.
   * - G8
     - Notes, README and device comments gave sizes, wells and currents from
       before the repairs.
     - low
     - Brought in line with this tree.
     - Read. Closed.

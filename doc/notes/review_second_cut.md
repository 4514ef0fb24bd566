# Review of the second transistor cut

## 1 Design under review

The second cut changed the gain DDA and the bias block. Each tail of the gain DDA carries 35 uA in place of 25 uA, the NMOS mirror load is 224u/40u with cascodes of 224u/10u, the common source is 168u/14u, the Miller capacitor is 20.9 pF, and the replica sinks are 0.35 uA for the gain DDA and 0.3 uA for the filter DDA. The rest of the channel is as described in the channel note (Channel design, second transistor cut).

The cut was read as netlists and operating points and run against the specification on the schematic, at the five locked corners and at crossings of the specification's ranges. Findings D1 to D10 of the first cut are not repeated. Where a finding shows that one of them is still open on the second cut, it says so and gives the new figure.

## 2 Runs

Every figure below comes from one of the runs in the table that follows. The signoff runs were made from the project's root with `--out` pointing at a scratch folder. The scratch decks start with the sign-off header of their corner (the model libraries, temperature and parameters that signoff writes at the top of its decks under build/signoff/), then the cells file that signoff assembles from ip/, the body of ip/channel.spice and benches/sensor.spice, with the analysis and print lines named in the table. Every run used one thread. The mismatch runs used signoff's fixed seeds (seed 1 to 20), and the scratch decks used seed 1 without mismatch.

| Run | Command or deck | Corners | ngspice runs |
|---|---|---|---|
| A | `signoff sim signoff/eladda.toml gain --corner slow_cold --schematic -j 1` | slow_cold, 20 samples | 21 |
| B | `signoff sim benches/crossings.toml stability --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low,ff_cold_high,ff_cold_low,ff_hot_wcs,ff_hot_low_wcs,ss_cold_high,ss_cold_bcs,tt_cold --schematic -j 2` | 12 | 12 |
| C | `signoff sim signoff/eladda.toml gain cmrr offset --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic -j 2` | 5 locked, 20 samples each | 315 |
| D | `signoff sim signoff/eladda.toml junction bias --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic -j 2` | 5 locked | 10 |
| E | `signoff sim signoff/dda.toml dda_gain dda_loop --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --schematic -j 2` | 5 locked | 10 |
| F | `signoff sim benches/crossings.toml noise --corner slow_hot,fast_hot,fast_hot_low,tt,slow_cold,ss_hot_high,ss_hot_bcs,ff_hot_wcs,ff_hot_low_wcs,tt_hot --schematic -j 2` | 10 | 10 |
| G | `signoff sim signoff/eladda.toml thd --corner slow_hot,fast_hot_low --schematic -j 2` | 2, with thd_offset's ±9 mV | 6 |
| H | run G with `--at vos=-0.003,0.003` | 2 | 4 |
| I | run G with `--at vos=-0.00105,0.00105` | 2 | 4 |
| P | operating-point probe: `op` at a balanced bridge and at ±30 mV (OUT at ±0.3 V), printing ids, vds, vdss, vsat (vds less vdss), gm, gmb and gds of every MOS in both DDAs and the bias block, then `dc vsigp -0.06 0.06 0.0005` for the incremental gain, then `ac dec 10 1 1meg` with `@vdd[acmag] = 1` | 5 locked | 5 |
| L | the stability deck of run B with `alter cload` over 0, 5, 10, 20, 50 and 100 pF | fast_hot, slow_cold, fast_hot_low | 3 |
| S | benches/startup.sp with the forward bias of all eight input junctions measured over the transient, bias_delay 0 and 1 ms, and one case with the supply and bridge ramped over 1 ms | slow_cold, fast_hot, slow_hot | 7 |
| N | benches/noise.sp with `noise v(out, ref) vsigp dec 20 1 10k 1` and the noise2 plot printed, grouped by instance name | slow_hot | 1 |
| M | bridge common mode moved by `alter vgb` from -0.3 to +0.25 V, `op` at ±10 mV of differential input at each step | slow_cold, fast_hot_low | 2 |
| W | run B's deck with the gain DDA's cascode diode xbn at 0.8u/28u (slow_cold, fast_hot) and at 1.6u/21u (tt, fast_hot) | 4 | 4 |

The scratch decks took 36 ngspice invocations in all. Six of them stopped at a wrong include path before any simulation, five repeated run P to keep stderr apart from the printed lines, and two repeated run M after a broken gain line.

## 3 Findings

The findings are listed below with their severity.

| Case | Title | Severity |
|---|---|---|
| E1 | Gain error over mismatch reaches 1.95 % | serious |
| E2 | CMRR at slow_cold is a systematic 64.7 to 67.7 dB | minor |
| E3 | Tail cascodes leave saturation at 1.08 V and 105 C | minor |
| E4 | THD at fast_hot_low holds for 1 mV of added offset and fails at 3 mV | minor |
| E5 | Bias lines carry a quarter of the output noise where the dynamic range has 0.12 dB of margin | minor |
| E6 | The bias bench compares with the old sink currents | minor |
| E7 | Output swing of both DDAs at 1.08 V and 105 C | note |
| E8 | Phase margin at the corners, the crossings and other loads | note |
| E9 | Gain DDA phase margin against closed-loop gain | note |
| E10 | Start-up at slow_cold with the bias late | note |
| E11 | Input common-mode range and forward bias | note |
| E12 | Supply rejection | note |
| E13 | Offset mean and spread | note |
| E14 | Records that no longer match the design | note |

### E1 Gain error over mismatch reaches 1.95 % (serious)

Failing case. The gain bench over the fixed-seed mismatch run gives a worst gain error of 1.954 % at tt and 1.951 % at slow_cold (run C, sample 20 at both). The configuration's own gain_error_mismatch row (1.5 %) is missed at four of the five locked corners, by 12 of the 100 samples. The nominal error rose with the second cut, from 1.12 % to 1.36 % at tt and from 1.08 % to 1.38 % at slow_cold. The spread is 0.042 in gain (0.42 %) at every corner, about a mean gain of 9.88 at tt and slow_cold. From these 20 samples a normal distribution puts about 3 % of parts beyond the specification's 2 % at tt and at slow_cold. This share is an estimate, and no sample exceeded 2 %.

| Corner | Nominal, % | Worst of 20, % | Mean gain | Sigma of gain | Samples above 1.5 % |
|---|---|---|---|---|---|
| tt | 1.361 | 1.954 | 9.881 | 0.0418 | 5 |
| slow_cold | 1.383 | 1.951 | 9.880 | 0.0416 | 5 |
| fast_hot | 0.857 | 1.525 | 9.929 | 0.0415 | 1 |
| slow_hot | 0.591 | 1.225 | 9.955 | 0.0399 | 0 |
| fast_hot_low | 0.948 | 1.624 | 9.920 | 0.0414 | 1 |

Cause. The nominal error is mostly the gain DDA's finite loop gain. The stability bench gives a DC loop gain of 38.2 dB at tt and 38.7 dB at slow_cold (run B), so 1/T alone is 1.2 %, against the plan's share of 0.5 %. The 168u/14u common source has gm/gds of 63 to 75 (run P), which sets the second stage's gain into its 176 kOhm load. The NMOS mirror bottoms (xnd, xno) sit at a VDS of 0.08 to 0.12 V with gm/gds near 1, so the first stage rests on its cascodes alone. The spread of 0.42 % is the ratio of the two pairs' transconductances. By the kit's mismatch parameters (2.2 mV um for the PMOS and 3.9 mV um for the NMOS threshold) the 560 um² tails give about 0.26 % for the ratio of pair A's current to pair B's, and, by a rougher estimate, the seven-unit replica sinks (35 um² of bottom finger) about 0.3 % through the pairs' forward bias. These two shares are hand estimates and were not isolated by a run.

Fix. Raise the gain DDA's DC loop gain at tt and slow_cold, and shrink the spread. Run W shows the lever and its limit. With xbn at 0.8u/28u, which raises the cascode gate, the loop gain at slow_cold rises from 38.7 to 47.0 dB (gain 9.934 against 9.862). With xbn at 1.6u/21u it rises from 38.2 to 50.0 dB at tt (gain 9.952). At fast_hot both changes cost loop gain (34.5 and 32.7 dB against 36.2 dB), because nd is only 0.35 V there. The cascode gate must therefore follow the load's VGS over temperature, so that the bottoms keep about 0.15 V at every corner. For the spread, the tail units and the ir1a and ir1b bottom fingers can grow in area at the same W/L. The gain row over mismatch then has to be rerun at every locked corner. The failure note (Failure: gain error of 1.95 % over mismatch) holds the same case.

Run. C for the figures, B for the loop gain, P for the device points, W for the cascode gate.

### E2 CMRR at slow_cold is a systematic 64.7 to 67.7 dB (minor)

Failing case. The cmrr bench over 20 samples gives 64.7 dB at slow_cold (run C, sample 20), and 3 of the 20 samples miss the configuration's cmrr_mismatch row of 66 dB. The specification's 60 dB is met with 4.7 dB of margin. The spread at slow_cold is only 0.7 dB, so the figure is systematic and not set by mismatch. The worst figures at the other corners are 85.0 dB (tt), 81.6 dB (fast_hot), 73.6 dB (slow_hot) and 72.0 dB (fast_hot_low).

Cause. o1 sits 18 mV above nd at slow_cold (0.402 V against 0.384 V), because the 14 um common source does not track the 40 um load's VGS over temperature. o1 lies 17 mV below nd at fast_hot_low. Pair A's drains then see different VSD (0.276 V on xa1 against 0.294 V on xa2), and at slow_cold that is where gds rises steeply as VSD falls (0.681 uS against 0.635 uS). A common-mode step moves pair A's source, so the two drain currents change by different amounts. The common-mode gain predicted by 10 (gds_a1 - gds_a2) / gmb is 0.0046 at slow_cold and 0.0018 at fast_hot_low, against 0.0041 to 0.0057 and 0.0016 to 0.0025 measured over the samples.

Fix. Keep o1 at nd over temperature. The common source can take the load's length at a W/L that keeps its gate load acceptable for THD, or the diode side of the mirror can include a device of the common source's length and density. A longer input device lowers the gds sensitivity as well, at a cost in well capacitance. The failure note (Failure: CMRR of 64.7 dB at slow_cold) holds the same case.

Run. C for the figures, P for o1, nd and the device gds.

### E3 Tail cascodes leave saturation at 1.08 V and 105 C (minor)

Failing case. At slow_hot and fast_hot_low the low-voltage cascodes of the tails and of the filter DDA's mirror run below their saturation voltage (run P). The architecture (eladda architecture, section 4) asks for at least 0.3 V between vdd and the pair's source, and pair B of the gain DDA has 0.308 V at the balanced point and 0.294 V with vo1 at the top of full scale at slow_hot. The table gives vds less vdss and gm/gds of the worst devices, against tt.

| Device | Corner and point | vds - vdss, V | gm/gds | gm/gds at tt |
|---|---|---|---|---|
| gain DDA pair B cascode (xtbc) | slow_hot, balanced | -0.066 | 3.8 | 128 |
| gain DDA pair B cascode (xtbc) | slow_hot, vo1 at 0.886 V | -0.078 | 2.5 | 118 |
| gain DDA pair B cascode (xtbc) | fast_hot_low, balanced | -0.057 | 5.2 | 128 |
| gain DDA pair A cascode (xtac) | slow_hot, balanced | -0.010 | 22.8 | 128 |
| filter DDA tail cascodes (xtac, xtbc) | slow_hot, balanced | -0.013 | 22.0 | 246 |
| filter DDA mirror cascode (xnoc) | fast_hot, OUT at 0.916 V | -0.023 | 9.9 | 28 |
| gain DDA reference cascode (xrefc) | fast_hot, balanced | -0.069 | | |

Cause. The cascode gate vbpc comes from the 2u/6u diode xcasd, which sits 0.245 V under vbp at slow_hot (0.206 V at tt). The tail device then takes 0.228 V, about 0.1 V more than it needs, and the cascode keeps only 0.080 V. Pair B's source sits 0.17 V above the reference, so at 1.08 V the stack has little room left.

The present cost is small. Pair B's tail current moves by +307 and -418 ppm over the tap's full-scale swing at slow_hot, an effective Early voltage near 80 V, which puts HD2 from this cause near -80 dBc. THD at these corners is -64.2 and -62.8 dBc (run G), and CMRR at slow_hot is at least 73.6 dB over 20 samples (run C). The reference cascode moves its mirror ratio by less than 0.2 % by hand estimate, because xref and the tails see VDS within 8 mV of each other.

Fix. Give xcasd a width or length that sets vbp - vbpc near 0.17 V at slow_hot, so that the tail device keeps about 0.15 V and the cascode the rest. A lower forward bias at hot (a denser replica) lowers pair B's source as well. The architecture's headroom table should carry the measured 0.294 V.

Run. P.

### E4 THD at fast_hot_low holds for 1 mV of added offset and fails at 3 mV (minor)

Failing case. On the second cut THD meets -60 dBc at the two corners on 1.08 V and 105 C with the bench's own offset (run G). With input offset added by the thd bench's vos, the margin at fast_hot_low is 0.6 dB at +1.05 mV and the row fails at +3 mV (runs H and I). The channel already has +2.0 mV of mean offset there (E13), so +1.05 mV added is the mean plus three sigma of the mismatch run, and +3 mV added is 5 mV in all. At slow_hot, where the mean is near zero, ±3 mV fails as well. The configuration's thd_offset row at ±9 mV stays missed by 21 dB.

| Added vos, mV | slow_hot, dBc | fast_hot_low, dBc |
|---|---|---|
| 0 | -64.2 | -62.8 |
| -1.05 | -63.2 | -63.4 |
| +1.05 | -63.7 | -60.6 |
| -3 | -59.7 | -61.3 |
| +3 | -59.1 | -54.7 |
| -9 | -45.7 | -48.7 |
| +9 | -42.9 | -38.9 |

Cause. Positive offset moves vo1 down, and at the low end of vo1 the 168u/14u common source has 9 mV above its saturation voltage at full scale (E7). The systematic +2 mV at fast_hot_low uses part of the swing before any mismatch.

Fix. Recover swing at the low end of vo1 (a common source of lower saturation voltage, which must not move o1 from nd, see E2), or remove the systematic offset at hot. The specification's offset limit of 5 mV sigma is far wider than the measured 0.35 mV, so the datasheet must state the offset for which THD is met.

Run. G, H and I.

### E5 Bias lines carry a quarter of the output noise where the dynamic range has 0.12 dB of margin (minor)

Failing case. The dynamic range at slow_hot is 64.12 dB against 64 dB (run F). It is 64.13 dB at ss, 1.32 V, 105 C with slow passives, and 64.31 dB at ff, 105 C with slow passives, so the row holds at every corner and crossing that was run, by 0.12 dB at least. In the per-device split at slow_hot (run N), the bias lines carry 24 % of the output noise power. Without them the dynamic range would be about 1.2 dB higher.

| Source | Output noise, uV rms | Share of power |
|---|---|---|
| gain DDA cascode-gate reference xbp (one 8u/2u unit) | 27.5 | 4.2 % |
| filter DDA replicas xra and xrb | 23.4 each | 6.1 % |
| bias block sinks ir2a and ir2b, bottom fingers | 21.6 each | 5.2 % |
| bias block ip2, bottom fingers | 15.3 | 1.3 % |
| bias block reference, bottom fingers | 10.7 | 0.6 % |
| gain DDA cascode diode xbn | 7.7 | 0.3 % |
| tails and PMOS references of both DDAs | 31.4 | 5.5 % |
| all bias lines together | 65.2 | 24 % |
| total | 131.9 | |

Cause. xbp is 16 um² and its flicker sets vbnc. Because the mirror bottoms run in triode, noise on the cascode gate modulates the load current (the channel note, section 3). The filter DDA's replica sinks are 0.5/10 units at 50 nA, and their noise and that of the replicas reach the summing node through the input devices' gate-to-bulk capacitance.

Fix. A larger xbp (for example four units in series and parallel at the same W/L), mirror bottoms in saturation (E1), and larger bottom fingers for ir2a and ir2b at the same W/L.

Run. F and N.

### E6 The bias bench compares with the old sink currents (minor)

Failing case. benches/bias.sp gives bias_error_pct of 101.9 to 107.7 % at all five locked corners (run D), while op_ok is 1. The bench still holds 0.25 uA as nominal for ir1a and ir1b and 0.15 uA for ir2a and ir2b, while the block now sinks 0.35 and 0.3 uA. Measured against the new values, the worst output is ir1a and ir2a at their 0.12 V end at slow_hot, 6.6 % low (0.3268 and 0.2801 uA). No row reads this figure, so no check failed.

Cause. The nominal vectors in the deck were not updated with the sinks.

Fix. Put the new nominal values in the deck. The low end of the ir range can then move to 0.2 V, because the lowest gate-node level in the channel is 0.223 V (filter DDA at slow_cold) and 0.277 V for the gain DDA (run P). The bias note's tables of sections 2 and 3 need the new sinks too.

Run. D.

### E7 Output swing of both DDAs at 1.08 V and 105 C (note)

The incremental gain of the channel falls by more than 1 % at both ends of the 0.6 Vpp swing at slow_hot and fast_hot_low (run P, DC sweep). The gain DDA makes almost all of it, and the filter DDA at most 0.4 %. This is the cause named in D1, measured again on the second cut. THD is met there with the bench's own offset (E4).

| Corner | OUT range within 1 % of mid gain, V | Gain DDA at OUT = 0.3 V | Gain DDA at OUT = 0.9 V | Filter DDA at OUT = 0.9 V |
|---|---|---|---|---|
| tt | 0.200 to 0.958 | -0.15 % | -0.28 % | 0.00 % |
| slow_cold | 0.265 to 0.974 | -0.51 % | -0.22 % | -0.05 % |
| fast_hot | 0.244 to 0.901 | -0.24 % | -0.93 % | -0.01 % |
| slow_hot | 0.314 to 0.889 | -1.18 % | -1.13 % | -0.19 % |
| fast_hot_low | 0.324 to 0.891 | -1.50 % | -0.91 % | -0.40 % |

At the top of vo1 (0.886 V at slow_hot) the second-stage PMOS load keeps 41 mV above its saturation voltage, and at the bottom (0.276 V at fast_hot_low) the common source keeps 9 mV. The filter DDA's PMOS load keeps 12 mV with OUT at 0.916 V at fast_hot_low.

Run. P.

### E8 Phase margin at the corners, the crossings and other loads (note)

No case was found that fails. Over the five locked corners and seven crossings (run B) the gain DDA has at least 61.3 deg (fast_hot) and the filter DDA at least 67.6 deg (fast_hot_low). The cold fast crossings do not lower the margin (65.9 and 66.2 deg for the gain DDA at ff, -40 C on 1.32 and 1.08 V). The filter DDA's margin falls with the load on OUT, while the gain DDA's stays at 61.26 deg (run L).

| Load on OUT | 0 pF | 5 pF | 10 pF | 20 pF | 50 pF | 100 pF |
|---|---|---|---|---|---|---|
| filter DDA, fast_hot, deg | 72.3 | 67.8 | 63.9 | 57.5 | 46.4 | 39.2 |
| filter DDA, fast_hot_low, deg | 72.0 | 67.6 | 63.7 | 57.4 | 46.4 | 39.2 |
| filter DDA, slow_cold, deg | 77.9 | 74.5 | 71.4 | 65.7 | 53.5 | 42.9 |

The datasheet should state 20 pF as the largest load, since 55 deg is crossed between 20 and 50 pF.

Run. B and L.

### E9 Gain DDA phase margin against closed-loop gain (note)

The dda_gain bench gives least_gain = 10 at every locked corner (run E). At fast_hot the margin is 60.7 deg at a gain of 10, 34.0 deg at 5, 17.0 deg at 3 and 9.0 deg at 2, and it rises again to 62.5 deg at 1. The rise is real and not a stale measure (the log shows a crossover of 310 kHz at a gain of 1). The non-dominant pole is the tap node, whose resistance grows from 18 kOhm at a gain of 10 to 50 kOhm at 2, and at a gain of 1 the tap is driven from vo1 directly. The gain DDA is therefore compensated for its own divider only, and the datasheet should say that. The bench's well loads are 3.1 pF, while ip/channel.spice and benches/dda_loop.sp carry 3.46 pF.

Run. E.

### E10 Start-up at slow_cold with the bias late (note)

The channel starts at every case that was run (run S). The settling times keep at least 750 us of margin to the 2000 us row.

| Case | slow_cold, us | slow_hot, us | fast_hot, us |
|---|---|---|---|
| supply and bridge ramped in 10 us | 233.9 | 147.4 | 99.4 |
| bias current 1 ms late | 1223.3 | 1139.0 | 1089.1 |
| supply and bridge ramped in 1 ms | 773.8 | | |

During power-up the input junctions pass the 0.3 V of the specification for a short time. The gain DDA's reach 438 mV at slow_cold between 8 and 52 us, and the filter DDA's summing-node junctions reach 654 mV from 284 to 1034 us while the bias is 1 ms late. The tails are not biased while the bias current is absent, so only a small current can flow behind this forward bias, but the run did not measure it. The kit models neither the well to substrate junction nor the vertical PNP under each source, so substrate injection during power-up is not simulated. The specification's limit applies over the input range, and the datasheet should state the power-up case. With the 1 ms ramp no junction exceeds 168 mV.

Run. S.

### E11 Input common-mode range and forward bias (note)

The largest forward bias over 1.2 times full scale is 211.1 mV at slow_hot, 208.0 mV at fast_hot_low, 203.7 mV at fast_hot, 190.9 mV at tt and 174.3 mV at slow_cold (run D), so at least 89 mV of margin. With the bridge common mode moved (run M), the gain stays within 0.3 % of its value at half the supply from 0.44 to 0.74 V at slow_cold and from 0.39 to 0.64 V at fast_hot_low. The low end is set by pair A's input devices, whose drains sit near nd (0.38 V), so their VSD runs out below about 0.4 V of common mode, while the replica sink's node falls to 0.13 V. The high end is set by pair A's tail, which keeps 0.27 V between vdd and the source at 0.64 V of common mode at fast_hot_low. The bridge's common mode on 1.08 V (0.54 V) lies inside at both corners. Pair A's forward bias at a balanced bridge stays between 134 and 140 mV from 0.39 to 0.79 V at slow_cold.

Run. D and M.

### E12 Supply rejection (note)

The specification has no row for supply rejection. The transfer from the channel's vdd pin to OUT is given below (run P). At 100 kHz vo1 carries vdd at -4.7 to -12.9 dB. One mV of supply ripple near 100 kHz therefore gives about 0.1 mV at OUT, out of band but within reach of a following ADC's aliasing. The datasheet should state these figures.

| Corner | DC, dB | 1 kHz, dB | 10 kHz, dB | 100 kHz, dB |
|---|---|---|---|---|
| tt | -54.3 | -54.5 | -43.4 | -23.0 |
| slow_cold | -51.6 | -51.9 | -44.4 | -24.7 |
| fast_hot | -56.6 | -56.8 | -47.6 | -20.8 |
| slow_hot | -69.7 | -71.6 | -39.4 | -22.7 |
| fast_hot_low | -74.1 | -67.9 | -41.8 | -19.9 |

Run. P.

### E13 Offset mean and spread (note)

The offset sigma over 20 samples is 0.345 to 0.382 mV at the five locked corners, against 5 mV (run C). The mean lies between -0.96 mV (slow_cold) and +2.00 mV (fast_hot_low), inside the 3 mV offset budget. The mean at fast_hot_low is what E4 builds on.

Run. C.

### E14 Records that no longer match the design (note)

- signoff/pending still quotes the first cut for thd (-57.5 dBc) and dynamic_range (63.43 dB). On the second cut thd is -64.2 and -62.8 dBc at slow_hot and fast_hot_low (run G, the other three corners were not run) and dynamic_range is met at every corner of run F. Once `signoff run` confirms them, those rows and the reason of filter_inputs_swapped_noise must change, because a row under which nothing fails must be removed. gain_error_mismatch and cmrr_mismatch are listed as not yet run, and both are now shown missed (E1, E2).
- The README's results table gives the first cut (for example 1.12 % of gain error at tt and 71.9 dB of worst CMRR), while this tree gives 1.36 % and 64.7 dB.
- ip/dda.spice says that the gain DDA's replica runs 4.5 times below the input devices' density. At 0.35 uA in 100 um against 17.5 uA in 2200 um the ratio is 2.3.
- The bias note lists 0.25 and 0.15 uA sinks and their units (see E6).

## 4 What was not run

The extracted gain DDA, the overrange, leakage, response, supply and networks benches, THD at tt, slow_cold and fast_hot, and THD, noise, stability or forward bias over mismatch were not run. Supply and reference steps after start-up, a late reference, and the planted faults were not run, and neither was `signoff run` whole. The source-to-substrate PNP and the well junctions are not in the kit's models, so injection and well leakage were not simulated.

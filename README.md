# eladda

eladda is a bridge-sensor input channel for an industrial piezoresistive pressure transmitter on IHP SG13G2. A differential difference amplifier (DDA) with bulk-driven PMOS input pairs amplifies the bridge signal by 10, and an inverting multiple-feedback low-pass on a second bulk-driven DDA gives a second-order Butterworth response at 10 kHz. The output is single-ended, centred on the 0.6 V reference, with 0.6 Vpp full scale into 5 pF. The channel runs from 1.08 to 1.32 V and from -40 to 105 C. Offset is not trimmed.

```
 INN ──── v1 ┌────────┐ vo1   ┌─────────────────────────┐
 INP ──── v2 │  dda   ├───┬───┤ mfb_network + dda_filter ├─── OUT (5 pF)
 tap ──── v3 │        │   │   └─────────────────────────┘
 REF ──── v4 └────────┘   └─── gain_network: vo1 ─ 9 Ru ─ tap ─ 1 Ru ─ REF
 IBIAS (1 uA) ─── bias ─── currents to dda and dda_filter
```

OUT - REF = +10 (INP - INN). The first DDA holds v1 - v2 = v3 - v4, so the tap follows the bridge signal, and the filter DDA takes both of its pairs as one inverting input.

## 1 Results

The table below gives the figures of run S6, `signoff run signoff/eladda.toml` on this tree. Every row that run S1 of the previous tree measured has the same figure in S6. The gain DDA is simulated from its drawn layout, as Magic extracts it with the parallel fingers merged (doc/notes/failure_extracted_runtime.md). The bias block, the filter DDA and the two networks have no layout and are simulated from their SPICE netlists, which is why the sign-off command marks each row "on the schematic". Each figure is the worst over the five locked corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), fast_hot (ff, 1.32 V, 105 C), slow_hot (ss, 1.08 V, 105 C, wcs passives) and fast_hot_low (ff, 1.08 V, 105 C, bcs passives). The last figure column is the worst of the same rows with every cell on the schematic, from run L1 of the design review (doc/design_review.rst, section 3).

| Row | Limit | Extracted, S6 | Unit | Where | Schematic, L1 | Status |
|---|---|---|---|---|---|---|
| Gain error at 1 kHz | at most 2 | 0.917 | % | slow_cold | 0.917 | met |
| THD at 0.6 Vpp, 1 kHz | at most -60 | -68.52 | dBc | slow_hot | -68.39 | met |
| Dynamic range, 1 Hz to 10 kHz | at least 64 | 65.08 | dB | slow_hot | 65.08 | met |
| CMRR at DC, worst of 20 samples at tt | at least 60 | 77.56 | dB | tt | 78.68 | met |
| Input offset sigma, 20 samples at tt | at most 5 | 0.292 | mV | tt | 0.242 | met |
| Phase margin, gain DDA | at least 55 | 62.06 | deg | fast_hot | 64.66 | met |
| Phase margin, filter DDA | at least 55 | 67.26 | deg | fast_hot_low | 67.26 | met |
| Supply current at typical | at most 290 | 277.7 | uA | tt | 277.6 | met |
| Source-to-well forward bias | at most 300 | 168.1 | mV | fast_hot | 168.1 | met |
| -3 dB frequency at typical | 9.5 to 10.5 | 10.00 | kHz | tt | 9.986 | met |
| -3 dB frequency over corners | 5.5 to 20 | 6.250 to 17.84 | kHz | slow_cold, fast_hot | 6.247 to 17.77 | met |
| Start-up settling | at most 2000 | 241.0 | us | slow_cold | 236.8 | met |
| Model against transistors, -3 dB frequency | at most 3 | 0.929 | % | fast_hot_low | | met |
| THD, stretch | at most -70 | -68.52 | dBc | slow_hot | -68.39 | missed |
| Input noise at 1 kHz, stretch | at most 60 | 112.8 | nV/rtHz | slow_hot | 113 | missed |
| Input current at 105 C, reported | | 19.2 to 23.9 | nA | all models at 105 C | 19.3 to 24.1 | reported |

The configuration adds rows of its own for the cases of the design review. They are listed below with the figures of run S6.

| Row | Limit | Extracted, S6 | Unit | Where | Status |
|---|---|---|---|---|---|
| Gain error, worst of 20 samples at every corner | at most 1.5 | 1.234 | % | slow_cold | met |
| CMRR at DC, worst of 20 samples at every corner | at least 66 | 67.22 | dB | fast_hot_low | met |
| Mean input offset of the 20 samples | -3 to 3 | -1.896 | mV | fast_hot | met |
| THD with 9 mV of input offset of either sign | at most -60 | -49.70 | dBc | fast_hot_low, -9 mV | missed, out of reach |
| DC gain of the filter DDA, from the model fit | at least 500 | 720.2 | V/V | fast_hot_low | met |
| Passband peaking | at most 0.1 | 0.011 | dB | fast_hot | met |
| Attenuation at twice the -3 dB frequency | 11.8 to 12.8 | 12.44 to 12.52 | dB | slow_cold, fast_hot | met |
| Start-up settling with the bias current 1 ms late | at most 2000 | 1237 | us | slow_cold | met |
| Start-up target, OUT - REF of the working channel | at most 150 | 18.9 | mV | fast_hot | met |

THD with 9 mV of offset is missed at 1.08 V and 105 C only, on the -9 mV side, where the top of the vo1 swing comes within 0.1 V of the supply and the class-A load of the second stage leaves saturation. Three attempts are recorded in doc/notes/thd_offset/, and the row stands in signoff/pending. THD meets -60 dBc from -5 to +9 mV of added input offset at both of those corners (run L6), which covers the 3 mV offset budget.

Run S6 ends in SIGNOFF OPEN: every failed item is listed in signoff/pending. Each of its seven planted faults is caught by the row that it names. The design notes are in doc/notes/, the channel's in doc/notes/channel.md.

Every bench that starts from an operating point first checks that the channel works there. When OUT lies more than 150 mV from REF, or the gain that the bench measures lies outside 8 to 12, the run prints its reason and no figure, and its row is not measured and fails. These benches switch off ngspice's transient fallback for the operating point, so one that does not converge ends the run with an error. The gain error is taken from the signed gain, so an inverted channel reads near 200 %. CMRR is the differential gain measured in the same deck over the common-mode gain. The stability bench is a script (benches/stability.py) that inserts its loop probes into ip/channel.spice itself and simulates the result. The start-up bench ramps the supply, the bridge excitation and the bias current together in 10 us.

### 1.1 Drawn gain DDA

The drawn gain DDA (layout/dda.py, pictured in doc/dda_layout.png) is the folded design of ip/dda.spice. It is 712.8 by 792.3 um, an area_um2 of 564,790. Run S2, `signoff run signoff/dda.toml` on this tree, passes the kit's DRC, LVS and extraction, both rule rows of the project's own check and both planted layout faults, and ends in SIGNOFF PASS. On Magic's extracted netlist the phase margin of the drawn DDA in its gain-of-10 loop is 61.08 deg at worst (fast_hot) against the limit of 55 deg. The floorplan and the figures at each corner are in doc/notes/dda_layout.md.

### 1.2 Conditions of use

The figures below bound the channel's use. They come from the schematic runs of the design review (doc/design_review.rst, section 3).

| Condition | Figure | Run |
|---|---|---|
| Largest load on OUT | 20 pF, with 59.5 deg of phase margin in the filter DDA at fast_hot_low (49.0 deg with 50 pF) | L5 |
| Least closed-loop gain of the gain DDA with 55 deg | 10 at every locked corner | L2 |
| Bridge imbalance with forward bias held to 300 mV | from -299.9 mV up to 279.4 mV at worst (fast_hot_low), 300 mV at tt and slow_cold | L1 |
| One bridge arm open | forward bias 318.9 to 377.3 mV, input current 35.5 to 48.2 uA, OUT recovered 68.4 to 181.8 us after the arm closes | L1 |
| Added input offset with THD at -60 dBc or better | -5 to +9 mV at slow_hot and fast_hot_low | L6 |

Run L3 took each row bench once at twelve crossings of the specification's ranges (doc/notes/crossings.md). Every row was met at every crossing except THD with 9 mV of offset at ss and ff on 1.08 V and 105 C.

## 2 Use

Two commands set everything up on a fresh machine and run it from the project's root.

| Command | What it does |
|---|---|
| `make main` | installs what is missing, compiles the DDA model, draws and extracts the gain DDA, then runs every bench at tt and prints its figures |
| `make test` | installs what is missing, runs the pytest tests, compiles the DDA model, draws and extracts the gain DDA, then runs `signoff run` whole on signoff/eladda.toml and signoff/dda.toml |

The other targets are listed below. None of them runs in CI.

| Command | What it does |
|---|---|
| `make bench BENCH=thd CORNER=slow_cold` | runs one bench at one corner while designing, and leaves its decks and logs in build/signoff/ |
| `make model` | compiles model/dda.va with OpenVAF into build/model/dda.osdi |
| `make records RUN=R1` | fits the model at the five corners and runs its long records into doc/records/ |
| `make datasheet RUN=S6 LAYOUT_RUN=S2` | runs the response, noise and overrange benches of the channel and the dda_gain bench of the gain DDA at the five corners, then writes doc/datasheet.md and its plots from them, from the values of the last `make signoff` and from doc/records/ |
| `make crossings` | runs every row bench at the crossings of the specification's ranges (doc/notes/crossings.md) |

The project needs the machine's own tools: ngspice with the IHP SG13G2 kit under PDK_ROOT, OpenVAF for the Verilog-A model, and `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. Python 3 with numpy, scipy and pytest runs the THD post script and its tests, matplotlib draws the datasheet's plots, and `scripts/setup.sh` installs them.

## 3 Layout of the tree

| Path | Contents |
|---|---|
| ip/ | hand-written SPICE, one block a file: bias, dda_input, second_stage, dda, dda_filter, gain_network, mfb_network, channel |
| benches/ | plain ngspice decks, one a row, the bench bridge (sensor.spice), the THD post script, the stability script and the model bench |
| model/ | the Verilog-A DDA model |
| eladda/ | the raw-file reader and the spectrum code used by the post script, the model fit and the channel netlist it probes, the datasheet's readers and worst-case pick, the rule check of drawn layouts, the netlist flattener and the merge of parallel fingers in extracted netlists |
| layout/ | the gain DDA's layout script, which takes its devices from ip/dda.spice and draws them with the kit's PCells |
| scripts/ | set-up, the crossings runner, the layout picture, the long records and the datasheet generator |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the generated datasheet with its plots, the model's description, the model's generated records in doc/records/, the design review table, the design notes and the layout picture |

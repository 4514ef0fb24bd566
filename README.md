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

The table below is the sign-off command's table from `signoff run signoff/eladda.toml` on this tree. Every figure comes from the transistor schematic (no layout is drawn yet) at the locked corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 105 C), and "Where" names the worst corner. The dynamic range is an estimate from .noise with flicker included. Rows that are not met stand in signoff/pending with their reason.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Gain error at 1 kHz | at most 2 | 1.12 | % | tt | met |
| THD at 0.6 Vpp, 1 kHz | at most -60 | -61.1 | dBc | fast_hot | met (-71.0 at tt) |
| Dynamic range, 1 Hz to 10 kHz | at least 64 | 64.16 | dB | fast_hot | met (64.59 at tt) |
| CMRR at DC, worst of 20 samples | at least 60 | 71.9 | dB | tt | met |
| Input offset sigma, 20 samples | at most 5 | 0.38 | mV | tt | met |
| Phase margin, gain DDA | at least 55 | 61.7 | deg | fast_hot | met |
| Phase margin, filter DDA | at least 55 | 68.9 | deg | fast_hot | met |
| Supply current at typical | at most 290 | 217 | uA | tt | met |
| Source-to-well forward bias | at most 300 | 195 | mV | fast_hot | met |
| -3 dB frequency at typical | 9.5 to 10.5 | 10.02 | kHz | tt | met |
| -3 dB frequency over corners | 5.5 to 20 | 6.26 to 17.9 | kHz | slow_cold, fast_hot | met |
| Start-up settling | at most 2000 | 24.3 | us | slow_cold | met |
| Model against transistors, -3 dB frequency | at most 3 | | % | | not built |
| THD, stretch | at most -70 | -61.1 | dBc | fast_hot | missed |
| Input noise at 1 kHz, stretch | at most 60 | 128 | nV/rtHz | fast_hot | missed |
| Input current at 105 C, reported | | 42.5 | nA | slow_cold models at 105 C | reported |

The configuration adds rows of its own for the cases of the design review (doc/design_review.rst): gain error over the mismatch run (1.81 %, met), THD with 9 mV of input offset (-37.1 dBc at fast_hot, missed), gain, THD and CMRR at ff on 1.08 V and 105 C (1.11 %, -57.5 dBc and 68.5 dB, THD missed), passband peaking (0.012 dB), roll-off at twice the -3 dB frequency (12.45 to 12.56 dB) and the start-up target (21.3 mV at most). The design notes are in doc/notes/, the channel's in doc/notes/channel.md.

Every bench that starts from an operating point first checks that the channel works there. When OUT lies more than 150 mV from REF, or the gain that the bench measures lies outside 8 to 12, the run prints its reason and no figure, and its row is not measured and fails. These benches switch off ngspice's transient fallback for the operating point, so one that does not converge ends the run with an error. The gain error is taken from the signed gain, so an inverted channel reads near 200 %. CMRR is the differential gain measured in the same deck over the common-mode gain. The stability bench is a script (benches/stability.py) that inserts its loop probes into ip/channel.spice itself and simulates the result. The start-up bench ramps the supply, the bridge excitation and the bias current together in 10 us, and the startup_late_bias row brings the bias current 1 ms late. The offset bench also gives the mean of its mismatch run at every locked corner (offset_mean).

The start-up figures in the table came from a deck whose settling test was broken (doc/notes/failure_startup_settling.md). The corrected bench gives 132.8 us at tt and 252.9 us at slow_cold, and 1127 and 1244 us with the bias current 1 ms late (`signoff sim signoff/eladda.toml startup --corner CORNER`).

The drawn gain DDA (layout/dda.py, pictured in doc/dda_layout.png) is the folded design of ip/dda.spice. It is 712.8 by 792.3 um, an area_um2 of 564,790 in `signoff run signoff/dda.toml`, which passes DRC, LVS and extraction. On the extracted netlist its phase margin in the gain-of-10 loop is 61.1 deg at worst (fast_hot and fast_hot_low) against a limit of 55 deg. The floorplan, the matching and the figures at each corner are in doc/notes/dda_layout.md.

## 2 Use

Two commands set everything up on a fresh machine and run it from the project's root.

| Command | What it does |
|---|---|
| `make main` | installs what is missing, then runs every bench at tt and prints its figures |
| `make test` | installs what is missing, runs the pytest tests, then `signoff run signoff/eladda.toml` whole |

`make bench BENCH=thd CORNER=slow_cold` runs one bench at one corner while designing. The decks and logs are left in build/signoff/.

The project needs the machine's own tools: ngspice with the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. Python 3 with numpy, scipy and pytest runs the THD post script and its tests, and `scripts/setup.sh` installs them.

## 3 Layout of the tree

| Path | Contents |
|---|---|
| ip/ | hand-written SPICE, one block a file: bias, dda_input, second_stage, dda, dda_filter, gain_network, mfb_network, channel |
| benches/ | plain ngspice decks, one a row, the bench bridge (sensor.spice), the THD post script and the stability script |
| eladda/ | the raw-file reader and the spectrum code used by the post script, the rule check of drawn layouts and the netlist flattener |
| layout/ | the gain DDA's layout script, which takes its devices from ip/dda.spice and draws them with the kit's PCells |
| scripts/ | set-up, the crossings runner and the layout picture |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |

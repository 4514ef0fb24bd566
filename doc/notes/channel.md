# Channel design, first transistor cut

## 1 Design

The channel is the plan's: the gain DDA (dda) with its feedback divider (gain_network), the filter DDA (dda_filter) inside the inverting MFB network (mfb_network), and the current-fed bias block (bias). Both DDAs are built from the same two subcircuits, dda_input and second_stage, with their own sizes.

Each DDA input pair has a low-voltage cascode PMOS tail into its common source node. A diode-connected replica with its well on that node holds the pair's gates a fixed VSG below it, so the source settles where the forward-biased bulks give the tail current. The two pairs share one NMOS mirror load, which is a low-voltage cascode because the kit's NMOS has an Early voltage near 10 V at any length. The cascode gate comes from one PMOS reference unit into a long NMOS diode. The second stage is an NMOS common source at the load's current density with a PMOS current-source load, compensated by a cap_cmim in series with an rppd.

The sizes that set the figures are listed below. Every PMOS mirror is a count of identical units of its reference.

| Device | Gain DDA | Filter DDA | Reason |
|---|---|---|---|
| input device, W/L (area) | 2200u/10u (22,000 um²) | 200u/10u (2,000 um²) | flicker through gmb sets the dynamic range; the filter DDA's wells load its summing node |
| tail current, each pair | 25 uA | 15 uA | |
| replica, W/L at its sink | 100u/10u at 0.25 uA | 48u/80u at 0.15 uA | forward bias near 0.18 V at tt |
| NMOS load, W/L | 160u/40u | 24u/10u | moderate inversion leaves room for the cascode at fast_hot |
| second stage current | 90 uA | 30 uA | the gain DDA drives the 200 kOhm divider and the 1.5 MOhm MFB input |
| Miller capacitor | 15 pF | 7.4 pF | |
| gain-network unit Ru | 20 kOhm | | halves the divider's load against the plan's 10 kOhm |

The supply current is 217 uA at tt against the 290 uA limit.

## 2 Operating points

The node levels below were printed from the operating point of the gain bench's run deck (left in build/signoff/ by `signoff run signoff/eladda.toml`) at slow_cold and fast_hot, with print lines added and the bridge balanced. They replace the plan's estimates of its section 4.

| Node | slow_cold (1.08 V, -40 C) | fast_hot (1.32 V, 105 C) |
|---|---|---|
| pair A bulks (bridge) | 0.540 V | 0.660 V |
| pair A source | 0.670 V | 0.822 V |
| pair B source (tap and ref) | 0.729 V | 0.761 V |
| pair A, pair B gates | 0.279 V, 0.338 V | 0.644 V, 0.584 V |
| mirror diode side (nd) | 0.384 V | 0.351 V |
| first-stage output (o1) | 0.376 V | 0.310 V |
| mirror bottom drains | 0.083 V | 0.113 V |
| cascode gate (vbnc) | 0.387 V | 0.293 V |
| vo1, out | 0.597 V, 0.601 V | 0.571 V, 0.621 V |

The mirror's bottom devices run below their saturation voltage at both corners (0.08 to 0.11 V against 0.18 to 0.28 V), while the cascodes above them stay saturated. The loop gain therefore rests on the cascodes, and the diode (wbn, lbn) is sized so that both corners keep them saturated. The output offset of 21 mV at fast_hot is systematic, from the 41 mV difference between nd and o1.

## 3 Noise split

The output noise from 1 Hz to 10 kHz was taken from .noise with flicker included, with the bench of benches/noise.sp and ngspice's per-device summary (`noise v(out, ref) vsigp dec 10 1 10k 1`, then the integrated contributions of the noise2 plot). The table gives each group's share of the sum of all device contributions. The figures are an estimate from .noise, as the specification asks, and the groups were formed by instance name.

| Group | tt, uV rms | tt, share | fast_hot, uV rms | fast_hot, share |
|---|---|---|---|---|
| gain DDA input devices (4) | 85.0 | 45 % | 93.2 | 49 % |
| filter DDA tails, replicas, references, second stage | 39.6 | 10 % | 30.5 | 5 % |
| bias block | 34.7 | 7 % | 26.6 | 4 % |
| MFB R2, to the summing node | 34.7 | 7 % | 29.9 | 5 % |
| gain DDA NMOS load | 34.2 | 7 % | 37.4 | 8 % |
| gain DDA NMOS cascodes | 29.9 | 6 % | 31.9 | 6 % |
| filter DDA input devices (4) | 27.5 | 5 % | 30.4 | 5 % |
| filter DDA NMOS load and cascodes | 27.1 | 5 % | 25.4 | 4 % |
| gain DDA tails, replicas and reference | 23.5 | 4 % | 40.7 | 9 % |
| MFB R1 and R3 | 21.3 | 3 % | 20.0 | 2 % |
| gain network | 16.3 | 2 % | 18.4 | 2 % |
| total | 124.9 | | 131.4 | |

The deck was the noise bench's own run deck at each corner from `signoff run signoff/eladda.toml`, whose dynamic range is 64.59 dB at tt and 64.16 dB at fast_hot. The listed contributions add up to 102 % of the total output noise power, so each share is taken of their sum. The input devices hold half of the noise power, as the design review's first finding expected. The filter DDA's replicas, tails and reference reach the output although they act on both sides of each pair alike. The likely path is that a change of VSG moves each pair's source by several times as much and the source couples into the summing node through the input wells, but no run has isolated it yet. The three MFB resistors together give about 10 % at tt (design review finding R7).

## 4 Input-referred noise

The input-referred density at 1 kHz is 112 to 128 nV/rtHz over the corners, against the stretch row's 60 nV/rtHz, which is printed and not met. The white floor is set by the input devices' gmb, about 0.2 of gm, together with the filter DDA and the MFB resistors.

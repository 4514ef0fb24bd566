# Channel design, second transistor cut

## 1 Design

The channel is the plan's: the gain DDA (dda) with its feedback divider (gain_network), the filter DDA (dda_filter) inside the inverting MFB network (mfb_network), and the current-fed bias block (bias). Both DDAs are built from the same two subcircuits, dda_input and second_stage, with their own sizes.

Each DDA input pair has a low-voltage cascode PMOS tail into its common source node. A diode-connected replica with its well on that node holds the pair's gates a fixed VSG below it, so the source settles where the forward-biased bulks give the tail current. The two pairs share one NMOS mirror load, which is a low-voltage cascode because the kit's NMOS has an Early voltage near 10 V at any length. The cascode gate comes from one PMOS reference unit into a long NMOS diode. The second stage is an NMOS common source at the load's current density with a PMOS current-source load, compensated by a cap_cmim in series with an rppd.

The sizes that set the figures are listed below. Every PMOS mirror is a count of identical units of its reference.

| Device | Gain DDA | Filter DDA | Reason |
|---|---|---|---|
| input device, W/L (area) | 2200u/10u (22,000 um²) | 200u/10u (2,000 um²) | flicker through gmb sets the dynamic range; the filter DDA's wells load its summing node |
| PMOS unit, W/L | 8u/2u at 1 uA | 16u/4u at 1 uA | low saturation voltage for the tails and the second-stage load |
| tail current, each pair | 35 uA | 15 uA | |
| replica, W/L at its sink | 100u/10u at 0.35 uA | 96u/80u at 0.3 uA | forward bias near 0.19 V at tt |
| NMOS load, W/L | 224u/40u at 35 uA | 24u/10u | moderate inversion leaves room for the cascode at fast_hot |
| second-stage common source | 168u/14u | 48u/10u | near the load's current density, so o1 sits near nd |
| second stage current | 90 uA | 30 uA | the gain DDA drives the 200 kOhm divider and the 1.5 MOhm MFB input |
| Miller capacitor | 20.9 pF | 7.4 pF | |
| gain-network unit Ru | 20 kOhm | | halves the divider's load against the plan's 10 kOhm |

The common source of the gain DDA is shorter than its load. At 40 um its 172 pF of gate capacitance on o1 set the distortion at 105 C (see the note on THD at 105 C on 1.08 V). At 5 um its threshold no longer tracked the 40 um load, so o1 drifted from nd and CMRR fell to 59.1 dB at slow_cold over 20 samples. At 14 um it runs at 1.2 times the load's current density, which puts the systematic offset near zero at tt and within 2 mV at the hot corners.

The supply current from the supply bench is given below (`signoff sim signoff/eladda.toml noise thd stability supply junction response startup --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_low --samples 0 -j 2`, schematic).

| Corner | tt | slow_cold | fast_hot | slow_hot | fast_hot_low |
|---|---|---|---|---|---|
| supply current, uA | 236.0 | 236.1 | 240.9 | 234.3 | 239.0 |

## 2 Operating points

The node levels below were printed from the operating point of the channel with a balanced bridge, in a scratch deck built from the sign-off header of each corner, ip/channel.spice and the bench bridge, with print lines added. They replace the plan's estimates of its section 4.

| Node | slow_hot (ss, 1.08 V, 105 C) | fast_hot_low (ff, 1.08 V, 105 C) |
|---|---|---|
| pair A bulks (bridge) | 0.540 V | 0.540 V |
| pair A source (sa) | 0.712 V | 0.710 V |
| pair B source (sb) | 0.771 V | 0.768 V |
| pair A, pair B gates (ir1a, ir1b) | 0.425 V, 0.483 V | 0.518 V, 0.576 V |
| mirror diode side (nd) | 0.397 V | 0.351 V |
| first-stage output (o1) | 0.366 V | 0.309 V |
| mirror bottom drains | 0.115 V | 0.112 V |
| cascode gate (vbnc) | 0.353 V | 0.292 V |
| vo1, out | 0.575 V, 0.614 V | 0.560 V, 0.633 V |

The mirror's bottom devices run below their saturation voltage (0.11 V against 0.28 V), while the cascodes above them stay saturated by 0.02 to 0.1 V. The first stage's gain therefore rests on the cascodes, which give about 0.3 MOhm at o1, far below the 2 MOhm of the input devices. At the ends of the 0.6 Vpp swing at fast_hot_low, vo1 reaches 0.27 V and 0.87 V, where the common source (saturation voltage 0.25 V) and the PMOS load (0.15 V) both lose gain.

## 3 Noise split

The output noise from 1 Hz to 10 kHz was taken from .noise with flicker included, with the noise bench's deck and ngspice's per-device summary (`noise v(out, ref) vsigp dec 20 1 10k 1`, then the integrated contributions of the noise2 plot). The table gives each group's share of the sum of all device contributions at slow_hot, where the dynamic range is lowest (64.08 dB). The figures are an estimate from .noise, as the specification asks, and the groups were formed by instance name.

| Group | slow_hot, uV rms | share |
|---|---|---|
| gain DDA input devices (4) | 83.0 | 38 % |
| gain DDA NMOS load | 43.6 | 11 % |
| MFB R2, to the summing node | 39.4 | 9 % |
| filter DDA input devices (4) | 38.4 | 8 % |
| filter DDA replicas and their bias sinks (ir2a, ir2b) | 44.6 | 11 % |
| gain DDA cascode bias (xbp, xbpc, xbn) | 31.1 | 5 % |
| filter DDA NMOS load and cascodes | 30.8 | 5 % |
| filter DDA reference | 26.3 | 4 % |
| MFB R1 and R3 | 23.6 | 3 % |
| gain network | 18.6 | 2 % |
| rest (bias block, tails, gain DDA reference and second stage) | 27.6 | 4 % |
| total | 132.6 | |

The input devices' share splits into channel thermal noise, flicker and induced gate noise in the ratio of about 5 to 3 to 2 in power. The thermal part falls with the tail current, which is why the tails went from 25 to 35 uA. The filter DDA's replicas reach the output through the input devices' gate-to-bulk capacitance, which injects the gate node's noise into the summing node. Doubling their sink current, to the 2 % of the tail that the plan allows, took about a quarter off their share. The gain DDA's cascode bias appears because the mirror bottoms run in triode, so a noisy cascode gate modulates the load current.

## 4 Input-referred noise

The input-referred density at 1 kHz is 112 to 128 nV/rtHz over the corners, against the stretch row's 60 nV/rtHz, which is printed and not met. The white floor is set by the input devices' gmb, about 0.2 of gm, together with the filter DDA and the MFB resistors.

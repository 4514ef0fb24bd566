# Bias block

## 1 Design

The bias block turns the 1 uA that enters ibias into eight NMOS sink currents for DDA1 and DDA2. The input current is sunk by a diode-connected reference of 20 units, and every output is a whole number of the same unit, so each ratio is set by a count and not by a geometry.

A unit carries 50 nA, which divides every output. It is a stack of two fingers on one gate: a bottom finger of W/L = 0.5/10 um and a top finger of 8/2 um. The wide top finger holds the bottom finger at 0.11 to 0.14 V and takes up the drain swing. This is needed because a single long device in this kit has a poor output resistance in weak inversion. A single 0.5/10 finger loses 8 % of its current between 0.25 V and 0.12 V at fast_hot, which alone would break the 5 % window of the gate-node sinks. The stack needs no bias of its own and adds no headroom beyond its bottom finger's 0.11 to 0.14 V.

The outputs with headroom (ip1, ip2) get a cascode above the stack. Its gate is the ibias pin, which sits 0.12 V (123 kOhm at tt, four equal rppd segments carrying the full input current) above the mirror gate. The stacks under the cascodes then sit at 0.18 to 0.20 V, and the cascodes are saturated by 0.45 V at every corner. The ipc outputs cannot take a cascode at 0.25 V and the ir outputs cannot at 0.12 V, so they are plain stacks.

Multiples are written as finger counts (ng) on one instance for each output, never as m. A simulation of one ng = 5 device against five single-finger instances gave equal currents to 1 part in 10^7, so a finger count is an exact count of units. The MOS junction areas are left to the kit, which derives them from w and ng.

The block is fed by a current and has no self-biased loop, so it has no start-up circuit. With the input current absent, every output is off. The vdd pin is not connected inside, and the block draws nothing from it. Its own supply current is the input branch alone.

## 2 Pins and devices

The outputs, their unit counts and their compliance ranges are listed below.

| Pin | Current | Units | Compliance | Structure |
|---|---|---|---|---|
| ibias | 1 uA in | 20 | sits at 0.28 V (ff) to 0.47 V (ss) | reference and shift resistor |
| ip1 | 4 uA | 80 | 0.45 to 1.0 V | cascoded stack |
| ipc1 | 1 uA | 20 | 0.25 to 0.8 V | plain stack |
| ir1a, ir1b | 0.5 uA | 10 | 0.12 to 0.6 V | plain stack |
| ip2 | 3 uA | 60 | 0.45 to 1.0 V | cascoded stack |
| ipc2 | 1 uA | 20 | 0.25 to 0.8 V | plain stack |
| ir2a, ir2b | 0.4 uA | 8 | 0.12 to 0.6 V | plain stack |

The block holds 236 units. The gate and resistor area is about 5640 um² (1180 um² of bottom fingers, 3780 um² of top fingers, 560 um² of cascodes and 120 um² of rppd).

## 3 Results at the five corners

The block testbench (benches/bias.sp) holds every output with a voltage source at the low end of its range, takes an operating point, moves every source to the high end and takes a second one. The 1 uA enters through an ideal source with 100 MOhm in parallel, which adds 7 to 10 nA. The current balance of all pins is checked at both points (op_ok is 1 when it closes within 1 pA). The high end of ip1 and ip2 is 1.0 V, because the gain DDA's reference holds ip1 at 0.95 V at fast_hot.

The figures printed by `signoff sim signoff/eladda.toml bias --corner CORNER --schematic` are given below in uA (low end / high end of the compliance range).

| Output | Nominal | tt | slow_cold | fast_hot | slow_hot | fast_hot_low |
|---|---|---|---|---|---|---|
| ip1 | 4 | 4.020 / 4.024 | 4.013 / 4.014 | 4.102 / 4.115 | 4.019 / 4.026 | 4.092 / 4.105 |
| ipc1 | 1 | 1.008 / 1.015 | 1.005 / 1.011 | 1.031 / 1.041 | 1.007 / 1.016 | 1.029 / 1.038 |
| ir1a, ir1b | 0.5 | 0.4879 / 0.5065 | 0.4964 / 0.5046 | 0.4793 / 0.5193 | 0.4669 / 0.5068 | 0.4782 / 0.5181 |
| ip2 | 3 | 3.015 / 3.018 | 3.010 / 3.011 | 3.076 / 3.086 | 3.015 / 3.019 | 3.069 / 3.079 |
| ipc2 | 1 | 1.008 / 1.015 | 1.005 / 1.011 | 1.031 / 1.041 | 1.007 / 1.016 | 1.029 / 1.038 |
| ir2a, ir2b | 0.4 | 0.3903 / 0.4052 | 0.3972 / 0.4037 | 0.3834 / 0.4154 | 0.3735 / 0.4054 | 0.3826 / 0.4145 |
| idd_bias_ua | at most 10 | 1.008 | 1.006 | 1.011 | 1.007 | 1.008 |
| bias_error_pct | at most 5 | 2.43 | 1.10 | 4.14 | 6.62 | 4.36 |
| op_ok | 1 | 1 | 1 | 1 | 1 | 1 |

idd_bias_ua is the current out of the vss pin less the eight output currents, that is the input branch. bias_error_pct is the largest deviation of any output from its nominal value at either end of its range. The 5 % window is missed at slow_hot only, by the ir sinks at their 0.12 V low end (-6.6 %). The window is the block's own target and no row of the specification reads it.

In the channel the ir outputs sit well above 0.12 V. An operating point of the gain bench's channel (ngspice on the deck of `signoff sim signoff/eladda.toml gain --corner CORNER --schematic --samples 0`, with .op in place of its analysis) put the lowest ir node at 0.219 V (slow_cold), 0.302 V (tt), 0.310 V (slow_hot), 0.405 V (fast_hot) and 0.405 V (fast_hot_low).

## 4 Other combinations

The same testbench was run once at combinations of process, supply and temperature that lie inside the specification's ranges but are not sign-off corners. The resistor corner was typ for tt, sf and fs, wcs for ss and bcs for ff. The worst output at each is listed below.

| Run | Worst output | Deviation |
|---|---|---|
| tt, 1.2 V, -40 C | ipc1 at 0.8 V | +1.35 % |
| tt, 1.2 V, 105 C | ir1a at 0.12 V | -5.86 % |
| ss, 1.08 V, 105 C | ir1a at 0.12 V | -6.62 % |
| ff, 1.32 V, -40 C | ipc1 at 0.8 V | +1.64 % |
| ff, 1.08 V, 105 C | ir1a at 0.12 V | -4.35 % |
| sf, 1.08 V, 105 C | ir1a at 0.12 V | -6.35 % |
| fs, 1.08 V, 105 C | ir2a at 0.12 V | -5.37 % |

The ir sinks miss the 5 % window at 0.12 V when hot on typical or slow NMOS. At 105 C, 0.12 V is less than four thermal voltages, and the top finger of the stack runs out of saturation margin there. Wider bottom fingers move the miss from slow_hot to fast_hot (0.7 um gave -5.5 % at ss, 105 C and +4.8 % at fast_hot), so the 0.5 um finger was kept for the sign-off corners. In the channel the ir nodes sit at 0.31 V or more at 105 C (section 3), where the stack is far from the low end.

## 5 Commands

Each figure above came from one ngspice run in a scratch folder holding the kit's start-up file with `set num_threads=1`, `set ng_nomodcheck`, `set norefvalue` and `set numdgt=10` added, and one header file for each corner (hdr_tt.sp and so on) in the sign-off form. The header for a run at tt reads as follows.

```
* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=1.2
.param vref=0.6
.param ibias=1e-06
```

The ss and ff headers use mos_ss, res_wcs, cap_wcs, 1.08 V, -40 C and mos_ff, res_bcs, cap_bcs, 1.32 V, 105 C. The header goes after the deck's title line, and the run is made by the commands below, with ROOT set to the repository.

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
deck=$ROOT/benches/bias.sp
cat $ROOT/ip/bias.spice > cells_bias.spice
for corner in tt ss ff; do
  { head -1 $deck; cat hdr_$corner.sp; echo ".include cells_bias.spice"; tail -n +2 $deck; } > run_bias_$corner.sp
  ngspice -b run_bias_$corner.sp > run_bias_$corner.log 2>&1
done
grep ' = ' run_bias_*.log
```

The runs of section 4 used the same commands with headers changed as stated there. The figures of section 3 came from `signoff sim signoff/eladda.toml bias --corner CORNER --schematic` on the sign-off command's own headers. No mismatch samples were taken, and the bias bench has no row, so `signoff run` does not run it.

# Bulk-driven input device

## 1 Recommended geometries

The channel's first cut uses other geometries than these: 2200u/10u (ng = 220) for the gain DDA's input devices, 200u/10u for the filter DDA's and a 160u/40u load, as listed in the channel note. The short, wide devices below were not tried in the channel.

The table below gives the geometry chosen for each device of the input stage, with the reason for it. Every finger is 10 um wide.

| Device | Type | W/L | ng | Drain current | Reason |
|---|---|---|---|---|---|
| DDA1 input | sg13_lv_pmos | 2000u/5u | 200 | 12.5 uA | At the same area and bulk capacitance it has the lowest flicker and white noise of the three geometries at every corner. |
| DDA2 input | sg13_lv_pmos | 400u/5u | 40 | 7.5 uA | It is 4 % quieter at 1 Hz and 20 % quieter in white noise than 200u/10u for the same 4.6 pF on the summing node. |
| NMOS mirror load | sg13_lv_nmos | 50u/40u | 5 | 25 uA | It runs in strong inversion (gm/ID of 5.9 at tt) with a VGS near 0.49 V, so its noise current is about 40 % lower than that of 100u/20u. |

The cost of the short, wide input devices is twice the junction current of 1000u/10u at 105 C (section 6).

## 2 Bench

Each device sits in its own circuit fed from {vdd}. The well is held at vref (0.6 V), the source is held 0.15 V above it, and the drain is held 0.2 V below the source, all by voltage sources. The gate is the free variable. A Newton loop in the control block steps VSG (VGS for the NMOS) with gm from the operating point until the steps sum to under 1 nV, with at most twelve operating points. The NMOS drain source follows the gate, so the load is measured on its diode side with VDS = VGS.

The drain source is a zero-impedance load, so the drain is at AC ground. Its current is copied to an output node by a 1 MOhm current-controlled voltage source, and `.noise v(out) vbulk dec 10 1 1e5` then refers the drain-current noise to the bulk through gmb. Gate and source are at AC ground, as they are for a differential signal in the pair. The NMOS noise is referred to its gate in the same way. The white figure is sqrt(Sid)/gmb from the operating point, and the flicker corner is the model's fknee, where drain-current flicker equals thermal noise. The spectrum at 1 kHz and 10 kHz matches white x sqrt(1 + fc/f) to 0.1 %.

The bulk capacitance is the imaginary part of the bulk-source current at 1 kHz divided by 2 pi f, which is Cbs + Cbd + Cbg with the source and drain junctions. For 1000u/10u at tt it agrees with cbb + cjs + cjd of the operating point to 0.1 %. The kit models no n-well to substrate junction, so the well capacitance must be added to these figures.

The figures were made with ngspice 45 at the three corners of the project. The sign-off header of each corner was placed after the title line of benches/input_device.sp, with the kit's .spiceinit plus `set num_threads=1`, `set ng_nomodcheck`, `set norefvalue` and `set numdgt=10` in the run folder.

```
export PDK=ihp-sg13g2
(head -1 benches/input_device.sp; cat header.sp; tail -n +2 benches/input_device.sp) > run.sp
ngspice -b run.sp
```

The header of each corner holds the following settings, with `.option seed=1`, vref = 0.6 and ibias = 1e-06.

| Corner | MOS | Resistors | Capacitors | VDD | Temperature |
|---|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | 1.2 V | 27 C |
| slow_cold | mos_ss | res_wcs | cap_wcs | 1.08 V | -40 C |
| fast_hot | mos_ff | res_bcs | cap_bcs | 1.32 V | 105 C |

The deck was also run by `signoff sim` at the three corners with a scratch configuration that lists it as bench input_device. The first 30 figures it printed at each corner agree with the plain runs to five digits. The deck prints each figure under the device's name (dda1_gmb_over_gm, dda2_vn1_uv, load_vgs_v and so on).

## 3 DDA1 input device

The recommended DDA1 device (2000u/5u, ng = 200, 12.5 uA, 0.15 V forward bias, VSD = 0.2 V) gives the figures below.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| VSG | 0.275 V | 0.371 V | 0.153 V |
| gm | 349 uS | 441 uS | 278 uS |
| gmb | 73.4 uS | 84.6 uS | 67.5 uS |
| gds | 572 nS | 743 nS | 677 nS |
| gmb/gm | 0.210 | 0.192 | 0.243 |
| gm/ID | 27.9 1/V | 35.2 1/V | 22.2 1/V |
| VSD at saturation | 0.105 V | 0.083 V | 0.131 V |
| bulk-referred noise at 1 Hz | 1.11 uV/rtHz | 1.10 uV/rtHz | 1.04 uV/rtHz |
| bulk-referred noise at 10 Hz | 352 nV/rtHz | 348 nV/rtHz | 332 nV/rtHz |
| bulk-referred noise at 1 kHz | 50.4 nV/rtHz | 46.5 nV/rtHz | 51.7 nV/rtHz |
| bulk-referred noise at 10 kHz | 37.9 nV/rtHz | 32.9 nV/rtHz | 41.2 nV/rtHz |
| white noise | 36.3 nV/rtHz | 31.0 nV/rtHz | 39.8 nV/rtHz |
| flicker corner | 930 Hz | 1250 Hz | 685 Hz |
| bulk capacitance | 22.8 pF | 21.5 pF | 25.0 pF |
| bulk current, out of the well | 43.5 pA | 0.004 pA | 38.9 nA |

The three geometries of about 10,000 um² compare as follows at tt. The bulk current is also given at fast_hot.

| W/L, ng | VSG | gmb/gm | gm/ID | gmb | gds | 1 Hz | 1 kHz | white | flicker corner | bulk capacitance | bulk current at fast_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2000u/5u, 200 | 0.275 V | 0.210 | 27.9 | 73.4 uS | 572 nS | 1.11 uV | 50.4 nV | 36.3 nV | 930 Hz | 22.8 pF | 38.9 nA |
| 1000u/10u, 100 | 0.330 V | 0.207 | 22.1 | 57.1 uS | 668 nS | 1.14 uV | 55.9 nV | 42.6 nV | 717 Hz | 22.7 pF | 19.4 nA |
| 500u/20u, 50 | 0.406 V | 0.208 | 14.6 | 37.9 uS | 909 nS | 1.19 uV | 66.0 nV | 54.2 nV | 485 Hz | 22.7 pF | 9.7 nA |

The order holds at the other corners. At 1 Hz the three give 1.10, 1.13 and 1.17 uV/rtHz at slow_cold and 1.04, 1.10 and 1.17 uV/rtHz at fast_hot. The gate area sets the flicker and the bulk capacitance, and gmb/gm hardly depends on the shape. The wide device runs deeper in weak inversion, which raises gmb and lowers the white noise referred to the bulk. Its junction current doubles because the gate-edge junction perimeter doubles.

The forward bias of the recommended device changes gmb/gm, VSG and the bulk current as below.

| Forward bias | gmb/gm, tt | gmb/gm, slow_cold | gmb/gm, fast_hot | VSG, tt | bulk current, tt | bulk current, fast_hot |
|---|---|---|---|---|---|---|
| 0.10 V | 0.203 | 0.187 | 0.232 | 0.286 V | 11.5 pA | 11.0 nA |
| 0.15 V | 0.210 | 0.192 | 0.243 | 0.275 V | 43.5 pA | 38.9 nA |
| 0.20 V | 0.218 | 0.198 | 0.256 | 0.265 V | 126 pA | 97.1 nA |

The forward bias buys little gmb/gm (about 7 % from 0.10 V to 0.20 V) at a cost of nine to eleven times the junction current.

## 4 DDA2 input device

The recommended DDA2 device (400u/5u, ng = 40, 7.5 uA, 0.15 V forward bias, VSD = 0.2 V) gives the figures below.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| VSG | 0.318 V | 0.405 V | 0.205 V |
| gm | 177 uS | 216 uS | 145 uS |
| gmb | 36.7 uS | 41.2 uS | 34.3 uS |
| gds | 534 nS | 676 nS | 561 nS |
| gmb/gm | 0.207 | 0.191 | 0.237 |
| gm/ID | 23.6 1/V | 28.8 1/V | 19.3 1/V |
| VSD at saturation | 0.111 V | 0.089 V | 0.137 V |
| bulk-referred noise at 1 Hz | 2.53 uV/rtHz | 2.49 uV/rtHz | 2.42 uV/rtHz |
| bulk-referred noise at 10 Hz | 802 nV/rtHz | 790 nV/rtHz | 768 nV/rtHz |
| bulk-referred noise at 1 kHz | 95.8 nV/rtHz | 91.1 nV/rtHz | 95.9 nV/rtHz |
| bulk-referred noise at 10 kHz | 58.5 nV/rtHz | 52.1 nV/rtHz | 62.6 nV/rtHz |
| white noise | 52.8 nV/rtHz | 45.7 nV/rtHz | 57.7 nV/rtHz |
| flicker corner | 2300 Hz | 2980 Hz | 1760 Hz |
| bulk capacitance | 4.59 pF | 4.35 pF | 5.00 pF |
| bulk current, out of the well | 8.7 pA | 0.001 pA | 7.8 nA |

The rival 200u/10u (ng = 20) gives, at tt, VSG = 0.388 V, gmb/gm = 0.207, gmb = 25.1 uS, gds = 602 nS, 2.64 uV/rtHz at 1 Hz, 106 nV/rtHz at 1 kHz, 66.2 nV/rtHz white, a flicker corner of 1590 Hz, 4.57 pF and 3.9 nA of bulk current at fast_hot.

## 5 NMOS mirror load

The recommended load device (50u/40u, ng = 5, 25 uA, VDS = VGS) gives the figures below, beside the 100u/20u rival (ng = 10).

| Figure | 50u/40u, tt | slow_cold | fast_hot | 100u/20u, tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| VGS | 0.488 V | 0.491 V | 0.490 V | 0.324 V | 0.364 V | 0.279 V |
| VGS - VT | 0.345 V | 0.284 V | 0.430 V | 0.171 V | 0.142 V | 0.212 V |
| gm | 147 uS | 182 uS | 117 uS | 266 uS | 328 uS | 211 uS |
| gm/ID | 5.9 1/V | 7.3 1/V | 4.7 1/V | 10.6 1/V | 13.1 1/V | 8.5 1/V |
| gate-referred noise at 1 Hz | 387 nV/rtHz | 340 nV/rtHz | 434 nV/rtHz | 365 nV/rtHz | 324 nV/rtHz | 407 nV/rtHz |
| gate-referred noise at 1 kHz | 15.4 nV/rtHz | 13.0 nV/rtHz | 18.1 nV/rtHz | 13.4 nV/rtHz | 11.6 nV/rtHz | 15.5 nV/rtHz |

The 100u/20u device sits in moderate inversion at 25 uA. Its VGS of 0.28 V at fast_hot is also well below the 0.5 V set for the mirror node in eladda architecture, section 4.

## 6 Consequences for the budgets

The figures compare with the shares in eladda architecture, section 5 (Budgets), as follows. The values in this section are arithmetic on the figures above, not further simulations.

- gmb/gm is 0.19 to 0.24 across the corners, above the 0.12 to 0.15 estimated in Design review of the eladda plan, section R2, and close to the 0.2 assumed by the plan.
- Each DDA1 input device gives 1.04 to 1.11 uV/rtHz at 1 Hz against a share of 1.0. Flicker scales as one over the root of the gate area, so about 12,500 um² (for example 2500u/5u, ng = 250) would meet the share at every corner. That size was not simulated.
- The white noise of one DDA1 device is 31 to 40 nV/rtHz, so four of them give 62 to 80 nV/rtHz against a share of 66.
- Referred to a DDA1 input, one load device gives vn x gm(load)/gmb(input), which is 0.78 uV/rtHz at 1 Hz at tt (0.73 at slow_cold, 0.75 at fast_hot). Both load devices give 1.04 to 1.10 uV/rtHz against a share of 0.8 in all. The 100u/20u load would give 1.87 uV/rtHz at tt.
- The input current at 105 C is set by the forward-biased source junction and is 39 nA for each DDA1 device at fast_hot (19 nA for 1000u/10u), against the 0.1 to 0.2 nA in Design review of the eladda plan, section Checked and found sound. Through about 9 kOhm of gain network at the tap this is about 0.35 mV.
- The bulk capacitance of one DDA1 device is 21.5 to 25.0 pF before the n-well to substrate capacitance is added, and it loads the feedback tap.

## 7 Limits

The operating point is the plan's, not one taken from the DDA. The well sits at 0.6 V at every corner and the forward bias is imposed, whereas in the DDA the replica sets it. The mirror load was measured on its diode side only. Mismatch, the tt process at 105 C, and the n-well junction (not in the kit's models) were not simulated.

# Long records on the DDA model

Every figure here comes from the Verilog-A DDA model (model/dda.va) in the channel, with the kit's networks and bias block as transistors, and not from the transistor DDAs. The model was fitted at each corner by the model bench of signoff/eladda.toml in the same run, record run R1 (`make records RUN=R1`), and this file and the CSV files beside it were written by scripts/records.py.

## 1 Fitted model

The table below gives the fit at each corner and the model channel's -3 dB frequency against the transistor channel's, which the model_agreement row holds within 3 %.

| Corner | DDA1 A0 | DDA1 fp (Hz) | DDA1 SR (V/us) | DDA1 k3 (1/V2) | DDA2 A0 | DDA2 fp (Hz) | DDA2 SR (V/us) | DDA2 k3 (1/V2) | f3db transistor (kHz) | f3db model (kHz) | Error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2119 | 391.5 | 0.699 | 0.450 | 1296 | 250.2 | 0.265 | 0.447 | 10.000 | 9.977 | 0.238 |
| slow_cold | 1137 | 748.0 | 0.720 | 0.435 | 1421 | 225.5 | 0.261 | 0.641 | 6.245 | 6.246 | 0.018 |
| fast_hot | 2417 | 357.5 | 0.760 | 0.195 | 750 | 456.5 | 0.278 | 0.328 | 17.836 | 17.679 | 0.884 |
| slow_hot | 924 | 733.2 | 0.613 | 0.764 | 1129 | 238.7 | 0.239 | 1.027 | 8.688 | 8.684 | 0.054 |
| fast_hot_low | 878 | 975.9 | 0.816 | 0.558 | 720 | 473.2 | 0.301 | 1.147 | 17.828 | 17.663 | 0.929 |

## 2 THD against amplitude

A 1 kHz tone was applied between the inputs, from 0.1 Vpp of output up in steps of 0.1 Vpp, until THD reached -20 dBc. THD takes ten harmonics over the last four cycles of a 6 ms run. The amplitude is ten times the input's, the output of a channel that does not clip. The model carries a third-order term and no second-order one, so its HD2 comes from the input capacitance's voltage term, the swing limits and the kit's networks. The table gives THD at each corner, and the clipping level, where THD reaches -40 dBc, is in the last row.

| Output (Vpp) | tt | slow_cold | fast_hot | slow_hot | fast_hot_low |
|---|---|---|---|---|---|
| 0.1 | -102.9 | -100.6 | -107.7 | -99.1 | -98.8 |
| 0.2 | -96.3 | -93.7 | -101.2 | -90.6 | -90.9 |
| 0.3 | -91.9 | -89.0 | -97.1 | -84.7 | -85.4 |
| 0.4 | -88.5 | -85.2 | -93.8 | -80.2 | -81.1 |
| 0.5 | -85.6 | -82.0 | -91.0 | -76.6 | -77.6 |
| 0.6 | -83.1 | -79.3 | -88.6 | -73.5 | -74.6 |
| 0.7 | -80.9 | -76.9 | -86.4 | -70.9 | -71.7 |
| 0.8 | -78.9 | -73.8 | -84.5 | -65.5 | -54.7 |
| 0.9 | -77.0 | -50.6 | -82.6 | -41.3 | -34.5 |
| 1.0 | -74.2 | -33.4 | -69.2 | -29.8 | -26.7 |
| 1.1 | -49.6 | -26.7 | -42.5 | -24.6 | -22.8 |
| 1.2 | -32.8 | -22.9 | -31.9 | -21.5 | -20.2 |
| 1.3 | -26.3 | -20.4 | -26.7 | -19.3 | -18.4 |
| 1.4 | -22.8 | -18.7 | -23.3 |  |  |
| 1.5 | -20.5 |  | -21.0 |  |  |
| 1.6 | -18.9 |  | -19.4 |  |  |
| -40 dBc at (Vpp) | 1.16 | 0.96 | 1.12 | 0.91 | 0.87 |

The table below sets the model's figures at 0.6 Vpp beside those of the transistor channel's THD bench, run at the same corner in the same record run.

| Corner | THD, model (dBc) | THD, transistors (dBc) | HD2, model | HD2, transistors | HD3, model | HD3, transistors |
|---|---|---|---|---|---|---|
| tt | -83.1 | -75.2 | -87.5 | -76.0 | -85.1 | -82.9 |
| slow_cold | -79.3 | -70.7 | -85.5 | -71.3 | -80.5 | -79.2 |
| fast_hot | -88.6 | -73.6 | -92.3 | -73.7 | -91.0 | -90.9 |
| slow_hot | -73.5 | -68.5 | -84.8 | -70.1 | -73.9 | -73.7 |
| fast_hot_low | -74.6 | -69.6 | -84.1 | -71.3 | -75.1 | -74.9 |

At 0.6 Vpp the model's THD reads 5.0 to 15.0 dB lower than the transistors' at these corners. The model's terms come from a DC sweep and its swing limits, so it carries no second harmonic that grows with frequency, which the transistor gain DDA makes at 1 kHz (doc/notes/model_distortion.md). Below clipping the THD in the table above is optimistic by about that gap, and the clipping level comes from the fitted swing.

## 3 Long spectrum

The model channel was run for 1.31 s after 20 ms of settling, with a 0.6 Vpp output tone at 1000.2 Hz (whole cycles in the record) and a noise source between the inputs. The source is a seeded waveform (seed 1, one sample each 10 us, played by ngspice's filesource) whose density follows the transistor channel's input-referred noise from .noise at the same corner. The model itself is noiseless. The output spectrum (no window, 0.76 Hz bins) is in spectrum.csv, averaged into logarithmic bins. The table compares the noise from 1 Hz to 10 kHz in the spectrum, with the tone and its harmonics cut out, with the same integral of .noise.

| Corner | Noise, spectrum (uV rms) | Noise, .noise (uV rms) | Dynamic range, spectrum (dB) | Dynamic range, .noise (dB) |
|---|---|---|---|---|
| tt | 103.7 | 104.2 | 66.21 | 66.17 |
| slow_cold | 94.1 | 94.6 | 67.06 | 67.01 |
| fast_hot | 107.0 | 106.7 | 65.94 | 65.97 |
| slow_hot | 115.5 | 118.0 | 65.28 | 65.10 |
| fast_hot_low | 106.9 | 106.7 | 65.95 | 65.97 |

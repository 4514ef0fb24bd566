# Model distortion at 1 kHz

The fitted DDA model reads about 8 dB less THD than the transistor channel at 0.6 Vpp and 1 kHz at tt. The gap is almost all second harmonic, which the transistor gain DDA makes in proportion to frequency and which the DC sweep behind the model's terms does not see.

## 1 Runs

Every run below is at tt, with the gain DDA from its extracted layout (fingers merged) and the other cells from their schematics. The decks were written for this note in a scratch folder and are not committed. M1 and M2 are the THD deck of benches/thd.sp with the channel's DDAs replaced in turn by model instances of the model bench's tt fit (the second and third rows of M1 before the input capacitance got its voltage term), M3 is a DC sweep of the channel's input from -35 to +35 mV, and M4 is the channel's AC run at five DC inputs from -30 to +30 mV.

| Run | Channel | THD (dBc) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| M1 | both DDAs as transistors, 1 kHz | -75.2 | -76.0 | -82.9 |
| M1 | gain DDA as transistors, filter DDA as model, 1 kHz | -73.9 | -74.5 | -82.8 |
| M1 | gain DDA as model, filter DDA as transistors, 1 kHz | -83.2 | -87.1 | -85.4 |
| M1 | both DDAs as model, with the input capacitance's voltage term, 1 kHz | -83.1 | -87.5 | -85.1 |
| M2 | both DDAs as transistors, 250 Hz | -81.1 | -83.4 | -85.0 |
| M3 | static transfer to vo1, from the cubic fit | | -98.5 | -86.0 |
| M3 | static transfer to OUT, from the cubic fit | | -85.9 | -84.8 |

## 2 Cause

The second harmonic comes from the gain DDA (M1, second row), grows by 7.4 dB from 250 Hz to 1 kHz (M2), and is 22 dB above the gain DDA's static second harmonic (M3). HD3 agrees with the static figure within 3 dB, so the fitted third-order term holds. A nonlinearity that grows with frequency inside the loop is a capacitance or an in-band gain that moves with the signal. The gain DDA's in-band gain at 10 kHz moves by 2.5 % at the lower end of the 0.6 Vpp swing and by 0.5 % at the upper end (M4), and an estimate from that change and the loop gain at 1 kHz gives about -84 dBc of HD2. The feedback pin's capacitance changes by 0.63 /V of its own value, which the model now carries (kcin) and which moved the model's HD2 from -103.6 to -87.5 dBc. Neither explains the -76 dBc, and the rest was not traced further.

## 3 Fix

None in the circuit, because THD meets its row with 8.5 dB of margin at the worst corner (sign-off run S1). The model keeps the terms that the specification gives it, and the long records state the gap at every corner beside the transistors' THD from the same record run. Below clipping, the model's THD against amplitude is optimistic by about that gap.

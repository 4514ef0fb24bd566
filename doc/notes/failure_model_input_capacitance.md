# Model channel low by 1.5 % without input capacitance

## Failure

The first model had gain, pole, slew, offset and a third-order term only. Fitted at tt from the pins' gain at 10 kHz, its channel gave a -3 dB frequency of 9.850 kHz against the transistor channel's 10.00 kHz, 1.5 % low. With the model in place of the gain DDA alone the channel gave 9.933 kHz, and in place of the filter DDA alone 9.903 kHz. These were scratch runs at tt of the model bench's decks, with the gain DDA extracted and its fingers merged.

## Cause

The fit matches the pins' gain of both DDAs at 10 kHz by construction, so the gap lay outside the gain. The 0 V sources at the input pins showed 39.0 pF at the gain DDA's tap pin and 2.8 pF on the filter DDA's summing node (two pins) at 10 kHz. A bulk-driven input sees the depletion capacitance under its whole gate, and the gain DDA's input devices are 3000/10 um. Against the gain network's 18 kOhm at the tap, and the MFB's 1.5 MOhm at the summing node, these move the feedback factors, and the model drew no current at its inputs.

## Fix

The model carries an input capacitance on each pin (cin), fitted from the imaginary part of the feedback pins' admittance at 10 kHz in the same AC run as the gain. With it, the channel gave 9.966 kHz in the scratch run. The model bench's fit gives 0.238 % at tt and 0.929 % at worst (fast_hot_low) in run S6.

# Test cases

## 1. Generated files

The THD reader's test tone is written by the ngspice deck make_raw.sp in this folder. The deck needs no PDK models. It sums three sine sources and halves them with two equal resistors, so the difference v(out) - v(ref) is a known tone. The raw files it writes are waveforms, so they are never committed. The test suite runs the deck once in a scratch folder at its start, and it fails if ngspice is missing or the deck fails.

The files involved are listed below.

| File         | Written by  | Format                  | Vectors              |
|--------------|-------------|-------------------------|----------------------|
| make_raw.sp  | by hand     | ngspice deck            |                      |
| tone_bin.raw | make_raw.sp | ngspice raw, binary     | time, v(out), v(ref) |
| tone_asc.raw | make_raw.sp | ngspice raw, ascii      | time, v(out), v(ref) |

## 2. Tone

The tone at v(out) - v(ref) has the content below, over 5 ms with a step limit of 10 us.

| Component   | Frequency | Amplitude  | Level     | Phase  |
|-------------|-----------|------------|-----------|--------|
| Fundamental | 1 kHz     | 0.3 V peak | 0 dBc     | 0 deg  |
| HD2         | 2 kHz     | 0.3 mV     | -60 dBc   | 45 deg |
| HD3         | 3 kHz     | 94.87 uV   | -70 dBc   | 30 deg |

The THD over harmonics 2 to 10 is therefore -59.586 dBc. The common level of both nodes is 0.6 V.

## 3. Running the deck by hand

    cd /tmp && cp $ROOT/tests/cases/make_raw.sp . && ngspice -b make_raw.sp

## 4. Datasheet inputs

The datasheet tests read the small files below, typed by hand. Their numbers are test inputs, not simulation results. The raw files and run folders of the generator's tests are written by tests/test_datasheet.py into a scratch folder.

| File                         | Stands in for                               | Case                             |
|------------------------------|---------------------------------------------|----------------------------------|
| values_good.csv              | the values file of a sign-off run           | every row the generator needs    |
| values_bad_number.csv        | the values file of a sign-off run           | a value that is not a number     |
| values_no_value.csv          | the values file of a sign-off run           | no value column                  |
| thd_amplitude.csv            | the model's record of THD against amplitude | a record that names its run      |
| thd_amplitude_bad_header.csv | the model's record of THD against amplitude | a column missing from the header |
| spectrum.csv                 | the model's record of a long spectrum       | a record that names no run       |

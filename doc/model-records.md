# Long records of the model

These records come from the real-number model (doc/model.md), not from transistors. Each run characterizes the blocks at its corner or mismatch sample into a parameter file, from the extracted bank and OTA and the schematics of the other blocks, and then runs the model in Icarus. It calibrates once with the logic of rtl/calibration.sv and no input, and sweeps a coherent tone at bin 2053 of 8192 (80.195 MHz) from -60 to 0 dBFS in 2 dB steps at the calibrated code, 8192 codes after 512 cycles a level. Two long records of 65536 codes follow, at -6 dBFS and at the level of the peak SNDR, with the tone at bin 16425 (80.200 MHz). That bin is odd, so it is coherent, and its third harmonic folds to 79.399 MHz inside the band. Every SNDR is read by scripts/sndr.py with a Hann window over 79 to 81 MHz. The notch is the pole of the bank code in the parameter file against 80 MHz, at the reset code 16 (before) and at the calibrated code (after).

`make records` runs sweeps/records.toml at tt, ss_cold, ss_hot, ff_cold and ff_hot one after another, and `make records-samples SAMPLES=N` runs it on N fixed-seed mismatch samples at tt, each with its own calibration. Each appends a section below, with a row for every run, failed runs included. The runs write their data as text into build/records/ (CORNER or tt_sampleN), which doc/plots.py reads for the datasheet's pictures. CI does not run them. CPU is the processor time of the run's child processes (ngspice, Icarus and Python), of which the characterization takes 60 to 170 s and Icarus about 300 s.

The model has no thermal noise, so a small tone does not move the loop out of its idle limit cycle. Up to -44 dBFS at most runs (-50 dBFS at ss_hot, -58 dBFS in one sample) the output is the same code sequence at every level, and it reads the same -19.79 dB. doc/plots.py draws the sweeps, notches, poles and calibration traces from these records, and doc/plots.txt names the run of each picture.

## Mismatch samples at tt, `make records-samples SAMPLES=5` on 2026-12-20, commit 4f43ddb

| Sample | Code | Notch before (%) | Notch after (%) | Peak SNDR (dB) | Peak level (dBFS) | SNDR at -6 dBFS (dB) | Long SNDR at -6 dBFS (dB) | Long 3rd at -6 dBFS (dBc) | Long SNDR at peak (dB) | Long 3rd at peak (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_sample1 | 14 | -4.33 | -1.10 | 54.78 | -2 | 50.68 | 50.00 | -68.27 | 52.43 | -63.46 | 382 |
| tt_sample2 | 13 | -4.40 | 0.54 | 55.64 | -4 | 54.46 | 57.10 | -64.91 | 55.54 | -58.06 | 372 |
| tt_sample3 | 13 | -4.64 | 0.28 | 60.07 | -4 | 54.87 | 56.72 | -68.65 | 60.38 | -67.61 | 443 |
| tt_sample4 | failed, no result: characterize: comparator 0 decided 1 in cycle 2 (direct0), where its level lay on the other side |  |  |  |  |  |  |  |  |  |  |
| tt_sample5 | 13 | -5.44 | -0.58 | 54.40 | -2 | 53.70 | 53.87 | -84.04 | 52.07 | -60.71 | 365 |

## Corners, `make records` on 2026-12-20, commit 4f43ddb

| Corner | Code | Notch before (%) | Notch after (%) | Peak SNDR (dB) | Peak level (dBFS) | SNDR at -6 dBFS (dB) | Long SNDR at -6 dBFS (dB) | Long 3rd at -6 dBFS (dBc) | Long SNDR at peak (dB) | Long 3rd at peak (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | -4.23 | -1.01 | 54.92 | -4 | 50.39 | 49.62 | -70.82 | 52.85 | -76.75 | 405 |
| ss_cold | 10 | -10.74 | -0.19 | 54.50 | -2 | 49.88 | 49.86 | -59.51 | 54.43 | -65.32 | 513 |
| ss_hot | 2 | -23.81 | 0.19 | 56.38 | 0 | 53.22 | 52.21 | -78.93 | 55.23 | -67.68 | 383 |
| ff_cold | 27 | 16.28 | -0.27 | 55.44 | -2 | 48.53 | 49.32 | -65.34 | 54.14 | -75.92 | 392 |
| ff_hot | 16 | -0.29 | -0.29 | 56.59 | 0 | 52.63 | 50.71 | -65.29 | 57.40 | -81.24 | 373 |

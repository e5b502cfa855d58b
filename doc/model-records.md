# Long records of the model

These records come from the real-number model (doc/model.md), not from transistors. Each run characterizes the blocks at its corner or mismatch sample into a parameter file, from the extracted bank and OTA and the schematics of the other blocks, and then runs the model in Icarus. It calibrates once with the logic of rtl/calibration.sv and no input, and sweeps a coherent tone at bin 2053 of 8192 (80.195 MHz) from -60 to 0 dBFS in 2 dB steps at the calibrated code, 8192 codes after 512 cycles a level. Two long records of 65536 codes follow, at -6 dBFS and at the level of the peak SNDR, with the tone at bin 16425 (80.200 MHz). That bin is odd, so it is coherent, and its third harmonic folds to 79.399 MHz inside the band. Every SNDR is read by scripts/sndr.py with a Hann window over 79 to 81 MHz. The notch is the pole of the bank code in the parameter file against 80 MHz, at the reset code 16 (before) and at the calibrated code (after).

`make records` runs sweeps/records.toml at tt, ss_cold, ss_hot, ff_cold and ff_hot one after another, and `make records-samples SAMPLES=N` runs it on N fixed-seed mismatch samples at tt, each with its own calibration. Each appends a section below, with a row for every run, failed runs included. The runs write their data as text into build/records/ (CORNER or tt_sampleN), which doc/plots.py reads for the datasheet's pictures. CI does not run them. CPU is the processor time of the run's child processes (ngspice, Icarus and Python), of which the characterization takes 100 to 310 s and Icarus 310 to 350 s on the later commits.

The model has no thermal noise, so a small tone does not move the loop out of its idle limit cycle. Up to a level between -44 and -38 dBFS, depending on the run, the output is the same code sequence at every level and reads the same -19.79 dB. One sample on commit 4f43ddb and one on the later commit leave the limit cycle from -58 and -60 dBFS. The two sections on commit 4f43ddb ran before the characterization read the muted resonator's codes, so the calibration there saw the plain poles, and the sections on later commits replace them. doc/plots.py draws the sweeps, notches, poles and calibration traces from these records, and doc/plots.txt names the run of each picture.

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

## Mismatch samples at tt, `make records-samples SAMPLES=5` on 2026-12-20, commit ba14c70

| Sample | Code | Notch before (%) | Notch after (%) | Peak SNDR (dB) | Peak level (dBFS) | SNDR at -6 dBFS (dB) | Long SNDR at -6 dBFS (dB) | Long 3rd at -6 dBFS (dBc) | Long SNDR at peak (dB) | Long 3rd at peak (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_sample1 | 15 | -2.75 | -1.14 | 52.80 | 0 | 45.30 | 47.95 | -65.47 | 52.15 | -57.05 | 529 |
| tt_sample2 | 14 | -3.99 | -0.72 | 55.69 | 0 | 51.51 | 51.07 | -66.58 | 55.23 | -78.48 | 534 |
| tt_sample3 | failed, no result: characterize: ngspice reported 'Error: Transient op failed, timestep too small' in build/records_runs/samples/spec/records/tt_sample_3/characterize/codes.log |  |  |  |  |  |  |  |  |  |  |
| tt_sample4 | 13 | -4.75 | 0.25 | 57.82 | -4 | 54.09 | 56.07 | -67.80 | 58.51 | -63.72 | 521 |
| tt_sample5 | 15 | -2.99 | -1.39 | 51.10 | -4 | 44.48 | 48.41 | -60.65 | 51.08 | -64.44 | 535 |

## Corners, `make records` on 2026-12-20, commit ba14c70

| Corner | Code | Notch before (%) | Notch after (%) | Peak SNDR (dB) | Peak level (dBFS) | SNDR at -6 dBFS (dB) | Long SNDR at -6 dBFS (dB) | Long 3rd at -6 dBFS (dBc) | Long SNDR at peak (dB) | Long 3rd at peak (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | -3.07 | -1.45 | 53.51 | -2 | 46.60 | 48.70 | -64.15 | 52.29 | -68.92 | 529 |
| ss_cold | 11 | -9.72 | -0.86 | 55.19 | 0 | 46.91 | 49.06 | -63.63 | 53.91 | -59.67 | 612 |
| ss_hot | 3 | -23.07 | -0.68 | 54.10 | 0 | 49.35 | 50.18 | -67.15 | 53.00 | -63.20 | 428 |
| ff_cold | 28 | 17.72 | -0.52 | 56.81 | -2 | 45.13 | 50.83 | -62.30 | 54.44 | -72.89 | 667 |
| ff_hot | 18 | 0.84 | -2.15 | 51.31 | 0 | 43.33 | 45.04 | -57.86 | 51.77 | -72.88 | 418 |

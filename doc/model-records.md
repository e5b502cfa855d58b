# Long records of the model

These records come from the real-number model (doc/model.md), not from transistors. Each run characterizes the blocks at its corner or mismatch sample into a parameter file, from the extracted bank and OTA and the schematics of the other blocks, and then runs the model in Icarus. It calibrates once with the logic of rtl/calibration.sv and no input, and sweeps a coherent tone at bin 2053 of 8192 (80.195 MHz) from -60 to 0 dBFS in 2 dB steps at the calibrated code, 8192 codes after 512 cycles a level. Two long records of 65536 codes follow, at -6 dBFS and at the level of the peak SNDR, with the tone at bin 16425 (80.200 MHz). That bin is odd, so it is coherent, and its third harmonic folds to 79.399 MHz inside the band. Every SNDR is read by scripts/sndr.py with a Hann window over 79 to 81 MHz. The notch is the pole of the bank code in the parameter file against 80 MHz, at the reset code 16 (before) and at the calibrated code (after).

`make records` runs sweeps/records.toml at tt, ss_cold, ss_hot, ff_cold and ff_hot one after another, and `make records-samples SAMPLES=N` runs it on N fixed-seed mismatch samples at tt, each with its own calibration. Each appends a section below, with a row for every run, failed runs included. The runs write their data as text into build/records/ (CORNER or tt_sampleN), which doc/plots.py reads for the datasheet's pictures. CI does not run them. CPU is the processor time of the run's child processes (ngspice, Icarus and Python), about a quarter of it in the characterization.

The model has no thermal noise. Below about -40 dBFS the loop's own limit cycle swamps the tone, and the output no longer changes with the level, so those levels read the same SNDR.

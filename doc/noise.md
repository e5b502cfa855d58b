# Input-referred noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the modulator's thermal noise is an estimate from .noise and is never part of a transient run. `make noise` (scripts/noise.tcl over sweeps/noise.toml) trims the bank at each corner, holds the DAC at a fixed code as the resonator trim does, and integrates the noise at node 2 over the 79 to 81 MHz band, referred to the differential input from 50 ohm a side. The blocks behind node 2 (the sum_amp, comparators and DAC switching) are left out, because the loop shapes what enters there. The DAC's current sources are held on and their noise counts. The bank and the OTA come from their extracted layouts and the other blocks from their schematics. CI does not run this.

The SNR bound sets the full-scale sine (0.4 V differential peak) against this noise alone, with no quantization noise and no distortion.

## 2026-12-20, commit 823ed70

| Corner | Code | Input noise, 79 to 81 MHz (uV rms) | SNR bound at 0 dBFS (dB) |
|---|---|---|---|
| tt | 14 | 68.082 | 72.37 |
| ss_cold | 11 | 168.362 | 64.51 |
| ss_hot | 3 | 93.647 | 69.60 |
| ff_cold | 28 | 190.493 | 63.43 |
| ff_hot | 17 | 144.259 | 65.85 |

## 2026-12-20, commit ee4b377

| Corner | Code | Input noise, 79 to 81 MHz (uV rms) | SNR bound at 0 dBFS (dB) |
|---|---|---|---|
| tt | 13 | 48.587 | 75.30 |
| ss_cold | 10 | 152.569 | 65.36 |
| ss_hot | 2 | 80.523 | 70.91 |
| ff_cold | 27 | 183.738 | 63.75 |
| ff_hot | 16 | 148.743 | 65.58 |

## 2026-12-20, commit 17e1696

| Corner | Code | Input noise, 79 to 81 MHz (uV rms) | SNR bound at 0 dBFS (dB) |
|---|---|---|---|
| tt | 14 | 68.878 | 72.27 |
| ss_cold | 11 | 172.434 | 64.30 |
| ss_hot | 3 | 123.336 | 67.21 |
| ff_cold | 28 | 193.606 | 63.29 |
| ff_hot | 17 | 157.842 | 65.07 |

# Input-referred noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the modulator's thermal noise is an estimate from .noise and is never part of a transient run. `make noise` (scripts/noise.tcl over sweeps/noise.toml) trims the bank at each corner on the trim deck (the blocks on the loop's nodes and the top level's wire loads), holds the DAC at a fixed code as the resonator trim does, and runs .noise at node 2 from 79 to 81 MHz in 41 points, referred to the differential input from 50 ohm a side. scripts/noise.tcl writes out the input-referred density and integrates its square over the band itself. It fails on a missing, empty or garbled density, on frequencies that do not rise, on a density that is not positive, and on a density that does not span the band. The blocks behind node 2 (the sum_amp, comparators and DAC switching) are left out, because the loop shapes what enters there. The DAC's current sources are held on and their noise counts. The bank and the OTA come from their extracted layouts and the other blocks from their schematics. CI does not run this.

The SNR bound sets the full-scale sine (0.4 V differential peak) against this noise alone, with no quantization noise and no distortion.

The tables of earlier runs read ngspice's integrated total (inoise_total), which came out about 4.5 times below the integral of the same run's own density, and are withdrawn (design notes, the noise total).

## 2026-12-21, commit 28ae003

| Corner | Code | Input density at 80 MHz (nV/rtHz) | Input noise, 79 to 81 MHz (uV rms) | SNR bound at 0 dBFS (dB) |
|---|---|---|---|---|
| tt | 13 | 217.49 | 307.575 | 59.27 |
| ss_cold | 10 | 206.56 | 292.122 | 59.72 |
| ss_hot | 2 | 247.39 | 349.871 | 58.15 |
| ff_cold | 26 | 193.25 | 273.293 | 60.30 |
| ff_hot | 15 | 230.06 | 325.353 | 58.78 |

# Long spectra on transistors

`make spectrum CORNER=tt LEVEL=-6` runs the whole modulator on transistors at the bank code of the AC trim, with a tone at bin 513 of 2048 (80.156 MHz) for 2048 cycles after 64 cycles of settling. The output code is read one period after each rising edge and goes through a Hann window. The third harmonic aliases into the band at 79.53 MHz and the fifth at 80.78 MHz, so both count as distortion. The in-band SNDR takes every bin from 79 to 81 MHz. The SNR without harmonics takes the same band less the harmonics' bins, with those bins filled at the mean of the rest. With 2048 points the band holds only 13 bins, of which four are left for that estimate, so the SNR figure scatters by several dB from run to run while the SNDR and the harmonic levels do not.

A run costs 70 to 120 CPU-minutes and is kept out of CI. Every run appends one row to the table below through scripts/spectrum_record.tcl, failures too. The commit is the one checked out when the run started. The two runs on commit 836f47c were stopped before they finished, to keep the final sign-off run of that day off a loaded machine, so they gave no result. Up to commit 836f47c every block was its schematic with junction areas and estimated wire loads. From commit 4916bd9 on, the bank and the OTA are their extracted layouts (Magic, capacitance only), and a run takes 90 to 100 minutes of one core.

| Date | Commit | Corner | Level (dBFS) | Code | SNDR (dB) | SNR without harmonics (dB) | 3rd (dBc) | 5th (dBc) | Signal (dBFS) | Power (mW) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2026-12-20 | 0a24777 | tt | -6 | 15 | 44.69 | 50.25 | -51.83 | -46.26 | -6.087 | 4.0475 | ran |
| 2026-12-20 | 0a24777 | ss_hot | -6 | 4 | 39.62 | 46.57 | -40.85 | -47.4 | -6.732 | 3.0126 | ran |
| 2026-12-20 | 836f47c | tt | -6 | - | - | - | - | - | - | - | failed: no result |
| 2026-12-20 | 836f47c | ss_hot | -6 | - | - | - | - | - | - | - | failed: no result |
| 2026-12-20 | 4916bd9 | ss_hot | -6 | 3 | 41 | 41.69 | -45.09 | -46.7 | -6.423 | 3.017 | ran |
| 2026-12-20 | 4916bd9 | ss_hot | -2 | 3 | 45.09 | 47.78 | -48.33 | -50.16 | -2.527 | 3.0195 | ran |
| 2026-12-20 | 4916bd9 | tt | -2 | 14 | 47.56 | 61 | -48.8 | -53.95 | -2.08 | 4.0535 | ran |
| 2026-12-20 | 4916bd9 | tt | -6 | 14 | 48.7 | 53.47 | -51.16 | -53.96 | -6.051 | 4.0501 | ran |

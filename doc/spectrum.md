# Long spectra on transistors

`make spectrum CORNER=tt LEVEL=-6` runs the whole modulator on transistors at the bank code that the model's calibration finds (up to commit 4916bd9 it took the code of the AC trim), with a tone at bin 513 of 2048 (80.156 MHz) for 2048 cycles after 64 cycles of settling. The output code is read one period after each rising edge and goes through a Hann window. The third harmonic aliases into the band at 79.53 MHz and the fifth at 80.78 MHz, so both count as distortion. The in-band SNDR takes every bin from 79 to 81 MHz. The SNR without harmonics takes the same band less the harmonics' bins, with those bins filled at the mean of the rest. With 2048 points the band holds only 13 bins, of which four are left for that estimate, so the SNR figure scatters by several dB from run to run while the SNDR and the harmonic levels do not.

A run costs 70 to 120 CPU-minutes and is kept out of CI. Every run appends one row to the table below through scripts/spectrum_record.tcl, failures too. The commit is the one checked out when the run started. The two runs on commit 836f47c were stopped before they finished, to keep the final sign-off run of that day off a loaded machine, so they gave no result. Up to commit 836f47c every block was its schematic with junction areas and estimated wire loads. From commit 4916bd9 on, the bank and the OTA are their extracted layouts (Magic, capacitance only), and a run takes 90 to 100 minutes of one core. The five runs of commit be616d4 were made on the redesign with the DAC on ota2's fold nodes (design notes, DAC on the fold nodes, not yet in the circuit), which is not in circuits/. Two were stopped after about 60 minutes and the other three after about 72, before any finished, to free the machine for the sign-off runs, so they gave no result.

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
| 2026-12-21 | be616d4 | tt | -6 | - | - | - | - | - | - | - | failed: no result |
| 2026-12-21 | be616d4 | ss_hot | -2 | - | - | - | - | - | - | - | failed: no result |
| 2026-12-21 | be616d4 | tt | -2 | - | - | - | - | - | - | - | failed: no result |
| 2026-12-21 | be616d4 | ff_hot | -2 | - | - | - | - | - | - | - | failed: no result |
| 2026-12-21 | be616d4 | ss_hot | -6 | - | - | - | - | - | - | - | failed: no result |
| 2026-12-21 | 28ae003 | ss_hot | -6 | 2 | 46.68 | 50.45 | -48.76 | -53.39 | -6.557 | 3.0168 | ran |
| 2026-12-21 | 28ae003 | ss_hot | -2 | 2 | 50.91 | 53.34 | -57.62 | -53.44 | -2.683 | 3.0196 | ran |
| 2026-12-21 | 28ae003 | tt | -6 | 14 | 48.29 | 50.37 | -52.23 | -52.86 | -6.15 | 4.0513 | ran |
| 2026-12-21 | 28ae003 | tt | -2 | 14 | 47.04 | 58.63 | -49.99 | -50.37 | -2.18 | 4.0551 | ran |

## The model beside the transistors, commit 28ae003

Since commit 083b4bf the spectrum bench runs the real-number model at the same code and stimulus beside the transistors, with the parameters that its own characterization read at that corner, and prints both. The four runs of commit 28ae003 above (2026-12-21, the code table with the top level's wire loads) read:

| Corner | Level (dBFS) | Code | SNDR, transistors (dB) | SNDR, model (dB) | 3rd, transistors (dBc) | 3rd, model (dBc) | 5th, transistors (dBc) | 5th, model (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | -6 | 14 | 48.29 | 48.15 | -52.23 | -51.70 | -52.86 | -52.69 |
| tt | -2 | 14 | 47.04 | 56.41 | -49.99 | -60.77 | -50.37 | -62.46 |
| ss_hot | -6 | 2 | 46.68 | 50.30 | -48.76 | -56.27 | -53.39 | -52.62 |
| ss_hot | -2 | 2 | 50.91 | 51.08 | -57.62 | -55.05 | -53.44 | -54.91 |

The model agrees within 0.2 dB at tt and -6 dBFS and at ss_hot and -2 dBFS, and reads 3.6 dB more at ss_hot and -6 dBFS and 9.4 dB more at tt and -2 dBFS, where the transistors' third harmonic stands 10.8 dB above the model's. The transistors at ss_hot read 5 to 6 dB more than the records of commit 4916bd9 below, on a circuit that has since gained the mute and at code 2 instead of 3.

## The model beside the transistors, commit 4916bd9

The real-number model was run on the same stimulus as the four transistor records of commit 4916bd9 above: a tone at bin 513 of 2048, 2048 codes after 64 cycles, mute and tones released at cycle 32, at the codes of those runs (14 at tt, 3 at ss_hot). Its parameters come from the model bench's characterization of commit 7cbf96e (`signoff sim signoff/dibra.toml model --corner tt` and `--corner ss_hot`, 2026-12-20), and the records were run in Icarus with model::record and read by scripts/sndr.py. Note that the transistor records predate the present mute, which adds its switches to the transconductor, so the two circuits are not exactly the same.

| Corner | Level (dBFS) | SNDR, transistors (dB) | SNDR, model (dB) | 3rd, transistors (dBc) | 3rd, model (dBc) | 5th, transistors (dBc) | 5th, model (dBc) |
|---|---|---|---|---|---|---|---|
| tt | -6 | 48.70 | 52.06 | -51.16 | -52.96 | -53.96 | -60.43 |
| tt | -2 | 47.56 | 57.27 | -48.80 | -62.60 | -53.95 | -61.33 |
| ss_hot | -6 | 41.00 | 50.86 | -45.09 | -55.14 | -46.70 | -54.94 |
| ss_hot | -2 | 45.09 | 50.77 | -48.33 | -57.78 | -50.16 | -53.42 |

Before the model carried the charge of the DAC switch nodes, the same runs read 55.47, 60.37, 55.50 and 51.15 dB, with the third harmonic at -60.3, -67.4, -65.2 and -59.8 dBc. Carrying it brought the model within 3.4 dB at tt and -6 dBFS, but it still reads 5.7 to 9.9 dB above the transistors in the other three cases, so a mechanism is still missing. The candidates we have not modelled are the DAC's output conductance at the bottom of the node-1 swing (1.28 uS at ss_hot against 0.5 uS), the voltage dependence of the switch-node capacitance, and the raised floor of the ss_hot record at -6 dBFS (SNR without harmonics 41.7 dB against 53.2 dB on the model). This stands in the pending list as model_distortion_gap.

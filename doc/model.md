# Real-number model

The model is the DIBRA loop in SystemVerilog with real-valued signals, one module a block under model/, for Icarus (`iverilog -g2012`). It runs the calibration logic of rtl/calibration.sv from reset to done in about 6 s and an 8192-point SNDR record in about 5 s, which a transistor run cannot. Every block takes its numbers from one parameter file, written at each corner and mismatch sample by the block characterization, so the model carries the resonator's pole and signed Q at every bank code, the DAC units, the comparator thresholds with their offsets and the loop delay as the transistors have them. It has no thermal noise. It does carry the charge on the DAC switch nodes, which follow node 1 and move at every change of a main cell's bit, because the transistor spectra showed that as the main distortion of the loop.

## Top level

`dibra_model` (model/dibra_model.sv, timescale 1ps/1fs) has the IP's analog-facing ports with the input as a real:

| Port | Dir | Type | Meaning |
|---|---|---|---|
| clk | in | logic | 320 MHz clock |
| vin | in | real | differential input vinp - vinn in volts, updated by the bench at least every T/32 |
| code | in | logic [4:0] | bank code |
| tone | in | logic [1:0] | tone signs, tone[0] at 75 MHz and tone[1] at 85 MHz |
| tone_en | in | logic | tone enable |
| mute | in | logic | transconductor mute |
| dout | out | logic [2:0] | thermometer code of the three comparators, changed on the falling edge |

The parameter file is named by the plusarg `+params=PATH`. A missing or unreadable file, an unknown or repeated name, a missing entry or bank code, a wrong count of values, a word where a number belongs, or a transfer whose slope has the opposite sign of its gm stops the simulation with $fatal at time 0.

## Time base

The model steps at h = T/32 (97.66 ps). The module `stepper` times 32 step ends from each rising edge of clk and works through every step end in a fixed order. The resonator advances first, then the summing amplifier with the new node voltages, then the comparators see their clock edge, and last the transconductor and the DAC set the currents and voltages that they hold over the next step. Step ends are counted from the edge, so step end 16 falls exactly on the falling edge.

| Event | Time |
|---|---|
| comparators sample sp - sn | rising edge |
| dout changes, DAC latches the decisions, tone and tone_en | falling edge |
| main, direct and tone cells switch (NRZ, one period) | falling edge + loop_delay_s |
| the logic registers dout and drives code, tone, tone_en and mute | next rising edge |

A step that contains the DAC switch holds the time-weighted mean of the old and new levels, so the area of every DAC pulse is exact although the switch falls between step ends.

## Blocks and their equations

Voltages are differential (p minus n) and currents are differential currents into a node, i_d = i_p - i_n.

| Module | Equation |
|---|---|
| transconductor | i_in = (gm_in_s vin + r_in(vin)) g_mute, with g_mute = 10^(-mute_rejection_db/20) while mute is high and 1 otherwise |
| transfer_residual | r(v) = T(v) - T'(0) v, the large-signal transfer table minus its small-signal slope, resampled at 1 mV and held at its end currents beyond the sweep |
| resonator | C dv1/dt = ota2_gm_s v2 - G v1 + i_in + i_dac + r_ota2(v2), and C dv2/dt = ota1_gm_s v1 - G v2 + r_ota1(v1); while mute is high, the pole and G of the muted codes |
| sum_amp | ds/dt = 2 pi sum_pole_hz (sum_k1 v1 + sum_k2 v2 + v_direct + v_tone - s) |
| comparator | bit k = 1 when s > comparator_threshold_v[k] at the rising edge |
| dac | i_dac = sum of ±dac_unit_a[k], v_direct = sum of ±direct_unit_v[k], v_tone = sum of ±tone_unit_v[j] while tone_en is high, + for a bit of 1; each change of a main cell's bit moves -dac_switch_c_f v1 of charge into node 1 within the step of the switch |

The node capacitance of code K is C = sqrt(|ota1_gm_s ota2_gm_s|) / (2 pi f0(K)), and the loss G/C = a = 2 pi f0 / (2 Q) is split equally on both nodes. With x = (v1, v2) the resonator is dx/dt = A x + B u with

A = [[-a, ota2_gm_s/C], [ota1_gm_s/C, -a]], B = I/C,

whose eigenvalues are -a ± j 2 pi f0. A negative Q gives a growing pair, which the model keeps, because the search visits those codes. The two node voltages advance together by the exact update for an input held over the step,

x[k+1] = e^(A h) x[k] + A^-1 (e^(A h) - I) B u[k], with e^(A h) = e^(-a h) [cos(w0 h) I + sin(w0 h)/w0 (A + a I)].

The input u holds i_in and the DAC current on node 1 and the two OTA residuals, each taken at the start of the step. Both matrices are formed again only when the code changes. A forward-Euler step would lower 1/Q by w0 h = 0.049, and the free-ringing test fails on it.

The summing amplifier's pole is stepped exactly for node voltages that ramp between step ends and cell voltages held over the step:

s[k+1] = e^(-p h) s[k] + (1 - e^(-p h)) (w[k] + v_cells) + (1 - (1 - e^(-p h))/(p h)) (w[k+1] - w[k]), with w = sum_k1 v1 + sum_k2 v2.

## Parameter file

One entry a line, a name followed by its values, blanks between them, SI units and # for comments.

| Name | Values | Meaning |
|---|---|---|
| corner | word | corner of the characterization |
| seed | 1 | mismatch seed, 0 without mismatch |
| period_s | 1 | clock period |
| gm_in_s | 1 | input transconductance at 80 MHz from 50 ohm a side, signed |
| gm_in_transfer | pairs v i | large-signal transfer, at least 21 pairs over -0.5 to +0.5 V |
| mute_rejection_db | 1 | attenuation of the mute at 85 MHz |
| ota1_gm_s, ota2_gm_s | 1 each | OTA transconductance at 80 MHz in the resonator, opposite signs |
| ota1_transfer, ota2_transfer | pairs v i | DC transfers, at least 21 pairs over -0.5 to +0.5 V |
| code | K f0_hz q | pole and signed Q of bank code K, one line for each of the 32 codes |
| sum_k1, sum_k2 | 1 each | summing gains from node 1 and node 2 |
| sum_pole_hz | 1 | summing amplifier pole |
| dac_unit_a | 3 | main DAC units into node 1, signed |
| direct_unit_v | 3 | direct cells at the summing output, settled, signed |
| tone_unit_v | 2 | tone cells at the summing output while tone_en is high |
| dac_switch_c_f | 1 | capacitance that a main cell's switch node adds to the node-1 side it steers to |
| muted_code | K f0_hz q | pole and signed Q of code K with the transconductor muted, at least two codes in rising order; the model interpolates the mute's change of the pole and of 1/Q between them |
| comparator_threshold_v | 3 | switching level of each comparator, offset included |
| loop_delay_s | 1 | from the falling edge to the middle of the DAC step |

tests/cases/params_tt_design.txt is a hand-made file from the loop's design values and the tt bank scan (Bank code scan, tt section), not a simulation. It carries Gm_in = 104.3 uS, OTAs of ±350 uS, k1 = -0.25, k2 = -1.25, a 0.55 GHz pole, Iu = -15 uA, direct cells of -15.5 mV, tone cells of -37.5 mV (the same sign as the direct cells, as the characterization reads them), thresholds at -150, 0 and +150 mV and a loop delay of 0.12 ns. Its transfers are cubics i = gm v (1 - c v^2), with c = 0.03 V^-2 for the transconductor and 0.1 V^-2 for the OTAs. The signs follow the loop: a bit of 1 pulls node 1 down, so the sampled response from the code to the quantizer is +Δ/2 z^-2/(1 + z^-2) and the input comes out with a positive sign. A test in tests/test_model.py holds the model to this. With a lossless pole at 80 MHz and linear transfers, the response to a code step reads 0, 1, 0, -1, 0, 1 in units of Δ/2 per code within 0.05, and with the direct cells' sign swapped the first sample moves by more than 0.1.

## Benches

**model** (scripts/model.tcl) characterizes the blocks at the corner into a parameter file and prints the notch at the reset code 16 against 80 MHz (notch_before_pct). It then runs the calibration logic with the model from reset to done three times: with no input, with a -20 dBFS station at 85 MHz, and with a -20 dBFS tone at 80.37 MHz, which is not coherent with the correlator. 0 dBFS is 0.4 V differential peak. notch_after_pct is the notch of the worst final code of the three, with its sign, settle_us the longest time from reset to done, and mean_code_after_done the mean output code over 1024 cycles after done in the run without input. At the code of that run, a coherent tone at bin 2053 of 8192 (80.195 MHz) is swept from -12 to 0 dBFS in 4 dB steps with mute low and the tones off. Each level records 8192 codes after 512 cycles, and scripts/sndr.py reads the in-band SNDR with a Hann window, where the aliased third harmonic at 79.41 MHz counts as distortion. peak_sndr_db is the best level. Last, an AC run of the whole dibra top level at the code of the run without input (the clock held low and the DAC's inputs held at code +1 through 5.4 kohm, as the trim deck that makes the code table holds them) reads node 2's pole on the table's sweep: table_pole_mhz and top_pole_mhz are the two poles, and top_pole_error_steps is their difference over the mean step from that code to its neighbours in the table, which the row code_table_pole of signoff/dibra.toml holds within a quarter. The elapsed time of the Icarus runs goes to icarus.log in the run folder as cpu_seconds, which the CPU record adds to the bench.

The procedures of scripts/model_run.tcl serve other benches as well. `model::calibrate` returns the final code, settling and mean code of one calibration, and `model::tone_record` returns 256 codes of a tone at a given code in the way the transistor modulator bench runs it (mute and both tones on from the start, released at cycle 32, decisions of cycles 64 to 319). Its tone signs are the plain table, which is what the logic drives then, because both chips are +1 over the first table period after reset.

**rtl_bench** (scripts/rtl_bench.tcl, testbench/rtl_bench.sv) runs the calibration logic around the model on seven synthetic resonators, with a 1.7% step a code and the tt scan's Q carried along, negative at the codes far above 80 MHz. Their pole is at 80 MHz on code 0, 13 and 31, midway between codes 13 and 14 (13.5), and at 13.2, 13.8 and 25.75, where only the nearest code passes. It counts one check for every rule on every cycle and prints failures and checks:

| Check | When |
|---|---|
| code is 16 | in reset and on the first edge after it |
| y equals the number of ones in dout one edge earlier | every cycle, in reset as well |
| tone_en and mute high, done low | every cycle before done |
| each tone sign follows the table, or its inverse, over a whole table period: 75 and 85 MHz until 6400 cycles after the first table period starts (the start-up wait and the five trials), the fs/4 tone on both with one chip after | every cycle before done |
| the first table period after reset is not inverted | once |
| done within 40 us of reset | every cycle before done |
| final code within half a step of the pole's code (13 or 14 for the resonator at 13.5) | once, at done |
| each tone inverted in some table periods of the search and not in others, and the two tones' chips differ in at least one | once, at done |
| tone_en and mute low | every cycle after done |
| code held | 2048 cycles after done |

**Free ringing** (tests/test_model.py) gives the resonator one step of current and fits the next 512 steps to a two-pole ringing. At codes 0 (Q = -31.2), 9 (Q = -3911.5), 14 and 31 of the tt file it reads f0 within 0.1% and Q within 2%, and a forward-Euler update fails at all four codes.

## Results

These figures come from the model, not from transistors. The first table is the model bench at tt with the chipped tones, run by `signoff sim signoff/dibra.toml model --corner tt --samples 0 --out build/h_dither/model_tt` on 2026-12-20 at commit 0a5c93c. Its parameter file was characterized from the extracted bank and OTA and the schematics of the other blocks.

| Figure | Value |
|---|---|
| notch_before_pct (code 16, 76.617 MHz) | -4.23% |
| final code without input, with the 85 MHz station, with the 80.37 MHz tone | 14, 14, 14 |
| notch_after_pct (code 14, 79.195 MHz) | -1.01% |
| settle_us | 33.74 us |
| mean_code_after_done | 0.998 |
| peak_sndr_db | 54.92 dB at -4 dBFS, at code 14 |
| Icarus | 80.0 s, elapsed on a shared machine |

| Level (dBFS) | -12 | -10 | -8 | -6 | -4 | -2 | 0 |
|---|---|---|---|---|---|---|---|
| SNDR at code 14 (dB) | 51.23 | 52.32 | 47.81 | 50.39 | 54.92 | 54.57 | 51.50 |

The characterized file puts 80 MHz between codes 13 (80.566 MHz) and 14 (79.195 MHz). The first logic, which drove the plain tone table, ended on code 12 (+2.50%, peak SNDR 54.04 dB at -2 dBFS) in the same bench at commit ff1784c, because the test tones locked the loop. The design notes (Calibration on the model) give that fault and the other corners before and after the chips. With the loop delay 62.5 ps shorter, as it stands from the comparators' own clock, the chipped logic ends on code 13 (+0.71%) without input (testbench/calibration_tb.sv on a copy of the file with only loop_delay_s changed, 2026-12-20).

| Corner | notch_before_pct | Final code | notch_after_pct | settle_us | mean_code_after_done | peak_sndr_db |
|---|---|---|---|---|---|---|
| tt | -4.23% | 14 | -1.01% | 33.74 | 0.998 | 54.92 at -4 dBFS |
| ss_cold | -10.74% | 10 | -0.19% | 33.74 | 0 | 54.50 at -2 dBFS |
| ss_hot | -23.81% | 2 | +0.19% | 33.74 | 0 | 56.38 at 0 dBFS |
| ff_cold | +16.28% | 27 | -0.27% | 33.74 | 1.000 | 55.44 at -2 dBFS |
| ff_hot | -0.29% | 16 | -0.29% | 33.74 | -1.000 | 56.59 at 0 dBFS |

The corner table is the model bench at each corner on the same commit and day (`signoff sim signoff/dibra.toml model --corner C --samples 0`), and each corner's three calibrations end on the same code. The SNDR at each level and corner:

| Level (dBFS) | -12 | -10 | -8 | -6 | -4 | -2 | 0 |
|---|---|---|---|---|---|---|---|
| ss_cold, code 10 (dB) | 51.37 | 50.12 | 46.93 | 49.88 | 53.97 | 54.50 | 53.50 |
| ss_hot, code 2 (dB) | 53.16 | 54.18 | 49.52 | 53.22 | 55.29 | 55.71 | 56.38 |
| ff_cold, code 27 (dB) | 51.43 | 47.22 | 43.34 | 48.53 | 53.07 | 55.44 | 53.54 |
| ff_hot, code 16 (dB) | 51.33 | 52.30 | 44.16 | 52.63 | 53.96 | 56.22 | 56.59 |

notch_before_pct at ss_hot lies outside the ±20% of its stretch row.

The transistor bench's tone (-6 dBFS at 80 MHz, mute and tones released at cycle 32, 256 codes from cycle 64) through the model at code 14, the code of the transistor run at tt, reads an amplitude of 1.4913, or -0.07 dB against the ideal STF, with the characterized tt file (`model::tone_record` with tone.py's single-bin DFT, 2026-12-20, commit 239a5f1).

With the hand-made tt file, `SIGNOFF_DIR=build/h_model/hand tclsh scripts/model.tcl` at commit bce2dfe (before the characterization was merged, with the first version of the logic) read notch_before_pct -2.93%, final codes 14, 15 and 14, notch_after_pct -1.31%, settle_us 33.68 us, mean_code_after_done 0.0019 and peak_sndr_db 58.39 dB, with 63 s of Icarus.

rtl_bench (`signoff sim signoff/dibra.toml rtl_bench`, 2026-12-20, commit 0a5c93c) reads 0 failures of 197440 checks, and done rises 10798 cycles after reset on each resonator. The final codes are 0, 13, 31 and 14 for the resonators at 0, 13, 31 and 13.5. With the planted fault tests/faults/keep_bit_on_low.patch applied to a copy, it reads 4 failures: the search ends on 31, 31, 10 and 31. The first logic, which drove the plain table, fails the check on the chips (tones inverted in 0 of 169 table periods, in one run of the bench's image on the resonator at 13.5). It takes 51 s of Icarus.

The SNDR does not rise smoothly with the level. The loop without noise behaves like a first-order modulator around 80 MHz, and its in-band noise changes by a few dB from level to level as its limit-cycle pattern changes.

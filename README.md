# DIBRA

DIBRA is a continuous-time bandpass sigma-delta IF digitizer for an automotive radio tuner, on IHP SG13G2 at 1.2 V. It clocks at 320 MHz and digitizes a 2 MHz channel at an 80 MHz IF to a 4-level NRZ code. One Gm-C resonator places the noise notch at fs/4, a flash quantizer of three comparators makes the code, and a current-steering DAC feeds it back half a clock period after each decision. Every current in the block is a mirror of the bench's V/R bias current, so transconductances, DAC currents and thresholds scale together over corners. Only the capacitors and the part of each transconductance set by the transistors' own gm do not track, and a start-up calibration retunes the resonator's 5-bit capacitor bank to take that out.

The input transconductor is a source-degenerated NMOS pair with an AC-coupled N-type auxiliary pair that works against its third-order term (High Performance Integrated Circuit Blocks for High-IF Wideband Receivers, section 4.4). Its residual third-order product lies about 45 degrees from a memoryless compressive term, because the main pair's source nodes carry capacitance that mixes the second-order common mode back in quadrature. The coupler of the auxiliary pair therefore leads by about 60 degrees, and with a 2.5 uA tail the pair improves IM3 by 1.9 dB (ff_hot) to 10.9 dB (ff_cold) over the corners (doc/aux-sweep.md). A larger tail does better at tt (27 dB at 8.75 uA) but worse at ss_cold, because the pair's own cubic term changes about tenfold over the corners. While the calibration runs, the mute input steers half of each main device to the other side's fold node, so each fold node carries half of each side's current and the input no longer reaches node 1, while the output cascodes, and with them node 1's load, stay as they are.

The resonator's two leaf cells are drawn in Magic Tcl from the kit's device generators (layout/cap_bank.tcl and layout/ota.tcl). Both pass DRC and LVS in their own configuration, signoff/resonator.toml. The benches of signoff/dibra.toml simulate both cells from their extracted layouts (capacitance only) and every other block from its schematic with estimated wire loads.

## Block diagram

```
            +----------------+    n1     +-------------------------+    n2
 vinp  ---->| transconductor |---------->|  resonator               |-------+
 vinn  ---->|  (Gm_in)       |     +---->|  ota1: n1 -> n2          |       |
            +----------------+     |     |  ota2: n2 -> n1 (-)      |       |
                                   |     |  cap_bank on n1 and n2   |       |
                                   |     +-------------------------+       |
                                   |          | n1                         |
                                   |          v                            v
                                   |     +-------------------------------------+
                                   |     | sum_amp: k1 n1 + k2 n2 into rppd     |<---- direct and tone cells
                                   |     +-------------------------------------+
                                   |                   | sp, sn
                                   |                   v
                                   |     +-------------------------------------+   +------------+
                                   |     | comparator x3 (-Delta, 0, +Delta)    |<--| ref_ladder |
                                   |     | preamp, latch, falling-edge CML FF   |   +------------+
                                   |     +-------------------------------------+
                                   |          | qp/qn x3                  | qp/qn x3
                                   |          v                           v
                                   |     +-----------+              +------------+
                                   +-----| dac       |              | out_driver |---> dout[2:0]
                                  main   | main,     |              +------------+
                                  cells  | direct,   |
                                         | tone      |   clk --> clock_driver --> ck, ckb
                                         +-----------+   ibias --> bias --> every block
```

## Results

Every figure below comes from `signoff run signoff/dibra.toml` in `.ci/run` on a clean clone on 2026-12-22 (commit 2fe5345). The bank and the OTA are simulated from their extracted layouts (Magic, capacitance only) in every transistor bench, and every other block from its schematic with junction areas and estimated wire loads. The model's figures come from the real-number model with the parameters that its bench characterized from those netlists at the same corner or sample. doc/datasheet.md has every row at every corner.

| Row | Limit | Worst | Corner of the worst | Range over the runs | Source | Status |
|---|---|---|---|---|---|---|
| Notch after calibration, worst of no input, a -20 dBFS station at 85 MHz and a -20 dBFS in-channel tone | within 1.5% | +1.30% | ss_cold | -0.45% to +1.30% | model with the logic | met |
| Calibration settled after reset | at most 40 us | 30.94 us | tt, ff_hot | 27.34 to 30.94 us | model with the logic | met |
| Peak in-band SNDR after calibration, -12 to 0 dBFS at 80.2 MHz | at least 50 dB | 48.82 dB | ff_hot | 48.82 to 53.76 dB | model | missed at ff_hot, open |
| Peak in-band SNDR, five fixed-seed mismatch samples | at least 50 dB | 51.47 dB | tt sample 5 | 51.47 to 55.30 dB | model | met |
| Model against transistors, tone amplitude | within 1 dB | -0.35 dB | ss_hot | -0.35 to +0.18 dB | model and extracted bank and OTA | met |
| Tone amplitude at tt (-6 dBFS, 80 MHz, 256 cycles after 64, against the ideal STF) | within 0.5 dB | -0.05 dB | tt | | extracted bank and OTA | met |
| Tone amplitude at every corner | within 1.5 dB | -0.72 dB | ff_hot | -0.72 to -0.00 dB | extracted bank and OTA | met |
| Tone amplitude, three fixed-seed mismatch samples | within 1.5 dB | -0.42 dB | tt sample 1 | -0.42 to -0.04 dB | extracted bank and OTA | met |
| Analog power after calibration, tones off | at most 5 mW | 4.05 mW | tt | | extracted bank and OTA | met |
| Resonator Q at the codes that bracket 80 MHz, with every block and the top level's wire loads on the nodes | at least 25 | 30.7 | ff_cold | 30.7 to 83.2 | extracted bank and OTA | met |
| Input transconductor IM3, 79 and 81 MHz at -12 dBFS each | at most -42 dBc | -67.3 dBc | ss_hot | -76.9 to -67.3 dBc | schematic | met (stretch -50 dBc met) |
| Mute rejection at 85 MHz (the project's row) | at least 37 dB | 48.8 dB | ss_hot | 48.8 to 55.3 dB | schematic | met |
| Comparator decision at 5 mV overdrive, the middle comparator (xcmp1) only | at most 0.7 ns | 0.516 ns | ss_hot | 0.263 to 0.516 ns | schematic | met |
| CMFB phase margin, worst loop, with the transconductor, sum_amp and DAC on the nodes | at least 45 degrees | 63.2 degrees | ss_cold | 63.2 to 72.4 degrees | extracted bank and OTA | met |
| Start-up, supply ramp to every common-mode node that the start-up bench watches within 20 mV; the sum_amp's AC-coupled input gates are not watched, and were reported to miss 2 us after a 10 ns ramp (not simulated in this repository, design notes) | at most 2 us | 1.21 us | ss_hot | 0.18 to 1.21 us | extracted bank and OTA | met |
| Logic bench failures and checks | 0 failures | 0 of 283809 checks | | | logic and model, Icarus | met |
| Reset test, unknown outputs | 0 | 0 | | | logic, Icarus | met |
| Flow setup and hold slack, slow and fast corners with a 5% derate | at least 0 | 0.130 ns setup, 0.121 ns hold | slow, fast | | routed logic | met |
| Flow route and DRC violations | 0 | 0 | | | routed logic | met |
| Whole top level's pole at the model's code against the code table's, in bank steps there (the project's row) | within 0.25 | +0.178 | ss_cold | +0.000 to +0.178 | whole top level, extracted bank and OTA, against the model's table | met |
| DAC output conductance at node 1 over the node swing (the project's row) | at most 0.5 uS | 1.39 uS | ff_hot | 0.31 to 1.39 uS | schematic | missed at tt, ss_hot, ff_cold and ff_hot, open |
| DRC and LVS of the bank and the OTA, and their own rows (signoff/resonator.toml) | zero errors, match | | | | drawn cells | met, SIGNOFF PASS in the same `.ci/run` |

The planted faults of signoff/dibra.toml (a slipped degeneration resistor, a DAC unit drawn with the bias reference's fingers, the search keeping a bit on the wrong comparison, the last step keeping the farther of its last two codes) each fail their row in the same run. The layout fault of signoff/resonator.toml (one bit's gate wired to its neighbour in the bank layout) fails LVS in the same `.ci/run`. The bank codes that the model's calibration finds and the transistor runs use are 13 at tt, 10 at ss_cold, 2 at ss_hot, 26 at ff_cold and 15 at ff_hot, the codes nearest 80 MHz in the code table. The power at the ff corners is 5.2 to 5.5 mW; the specification sets power at typical only.

The long transistor records of `make spectrum` on commit 28ae003 (doc/spectrum.md, 2026-12-21, at the model's codes 14 and 2) read an in-band SNDR of 48.3 dB at -6 dBFS and 47.0 dB at -2 dBFS at tt, and 46.7 dB and 50.9 dB at ss_hot, limited by the aliased third and fifth harmonics (-57.6 to -48.8 dBc). The model, run by the same bench at the same code and stimulus, agrees within 0.2 dB at tt and -6 dBFS and at ss_hot and -2 dBFS, but reads 3.6 dB more at ss_hot and -6 dBFS and 9.4 dB more at tt and -2 dBFS, so the model's SNDR rows can stand above what the transistors show, and the gap stays open. The model's calibration now ends on code 13 at tt, so the tt spectra ran a code above it; make spectrum was not run on commit 2fe5345.

## Open items

Every item still open stands in signoff/pending with its best figure, and doc/design-notes.md keeps the failures met on the way. The main ones:

- The model's peak SNDR misses 50 dB at ff_hot, with 48.82 dB at code 15, the code nearest 80 MHz (+0.60%), on the bench's four input levels. A copy of the sweep on nine levels read 51.00 dB at -1 dBFS there. The model carries no thermal noise, and its figure moves by a few dB from level to level.
- The model reads up to 9.4 dB more SNDR than the transistor spectra of the same commit (tt, -2 dBFS), and the mechanism still missing is not found.
- Design targets still missed: loop distortion on transistors, DAC output conductance, the bank step at ss_hot, OTA and transconductor output conductance, the sum_amp pole, comparator offset, and negative Q at codes far above 80 MHz.
- The DC operating point at ss_cold sits on an edge: small changes of the circuit tip it between gmin stepping and ngspice's transient fallback.
- At the crossed corners (doc/crossed-corners.md) the resonator misses Q of 25 at four of ten corners. At ff, 1.08 V and 125 C its Q of 11 takes the -6 dBFS tone to -2.11 dB from the ideal STF at code 12, the code nearest 80 MHz, against the 1.5 dB of the tone row (make crossed, 2026-12-22). Three attempts, recorded in the design notes, either miss the row or break another row.

## Benches

Every bench takes its bias from the IP's bias block, fed by the bench's V/R current.

| Bench | What it runs | What comes from the bench instead of the IP |
|---|---|---|
| modulator | characterizes the blocks and calibrates on the model with the logic (no input), then runs the whole dibra top level at that code, 64 + 256 cycles. Mute, tone_en and the calibration logic's tone bits are on from the start (mute from 0.1 ns, because the operating point at ss_cold fails with mute high) and released at cycle 32, as the logic does it, and the record starts at cycle 64 | supply, the V/R bias current, a 50 ohm per side signal source, a 320 MHz clock through 50 ohm with 50 ps edges, the code bits and the calibration outputs through 500 ohm (edges 100 ps after the rising clock edge, 50 ps long), 10 fF on each dout |
| resonator | AC trim of the resonator with the bias block, transconductor, sum_amp and DAC and the top level's wire loads (the loop_wires subcircuit of circuits/dibra.sp) on its nodes, every bank code in one run from one operating point; prints Q at the codes that bracket 80 MHz, the step there, the spare codes and the count of negative-Q codes, and fails when 80 MHz lies outside the range | the DAC switches are held at code +1 by sources at CML levels through 5.4 kohm, and the three comparator inputs are 45 fF on each sum_amp output. With the clock held, the middle comparator sits balanced in the operating point and would leave a DAC cell half on |
| transconductor | two tones into 50 ohm per side, 1 us settling and a 1 us record, with and without the auxiliary pair, then the mute rejection at 85 MHz from two AC runs, mute low and high | the outputs held at vdd/2 through zero-volt sense sources with the node capacitance to vss |
| comparator | clock driver, three comparators, the reference ladder, the DAC and three output drivers; the decision time is measured on the middle comparator (xcmp1) alone, and the outer two, which decide about their own thresholds, are not measured | the input through 3 kohm per side and node 1 held at vdd/2 |
| stability | both CMFB loops of the resonator at code 14 with the transconductor, sum_amp and DAC on the nodes, Middlebrook injection at the CMFB ports | the DAC held at code +1 and the comparator inputs as in the resonator bench |
| dac | output conductance of the main cells at node 1 at codes +3 and -3, each side swept over its common mode +-125 mV | the switch gates at CML levels through 5.4 kohm, the node held by sources |
| startup | the whole dibra top level, clock held, mute high as from reset, supply and bias current ramped together over 0.5 us from all nodes at 0 V; it watches the common mode of node 1, node 2 and the summing node, ref_mid, the two CMFB nodes, bit 0's bank plates and the bias lines of the transconductor, ota1 and the DAC, and not the sum_amp's AC-coupled input gates | supply ramp and bias current |
| model | characterizes the blocks, calibrates with the logic in Icarus three times (no input, a -20 dBFS station at 85 MHz, a -20 dBFS tone at 80.37 MHz) and sweeps a tone at bin 2053 of 8192 from -12 to 0 dBFS at the code found (doc/model.md); then an AC run of the whole dibra top level at the code found without input, whose pole it sets against the code table's | the model stands for every block, with the parameters that the characterization reads from the transistors at the same corner or sample; in the top-level AC run the clock is held low and the DAC's inputs are held at code +1 through 5.4 kohm as in the resonator bench |
| rtl_bench | the calibration logic around the model on synthetic resonators whose right codes are 0, 13, 13.2, 13.5, 13.8, 25.75 and 31, checking the search and its last step (the final code within half a step of the right code), the tones and chips, done, the release and y | no corner bears on it |
| rtl_reset | the logic alone in Icarus, counting unknown outputs after reset | dout driven through the thermometer codes |
| flow | the stock ORFS flow on the logic at the slow and fast corners, then the kit's minimal KLayout deck on the GDS | 2.5 ns input delay of dout, the DAC's falling-edge retiming as the tone outputs' reference |
| bank_cells, ota_cell (signoff/resonator.toml) | the bank alone at codes 0, 15, 16 and 31, and the OTA alone at 80 MHz, each on its own extraction once drawn | 50 ohm drive about vdd/2, and for the OTA the V/R current into the bias block |

## Calibration logic

The calibration logic (rtl/calibration.sv) retunes the resonator's bank after reset. It drives the signs of two test tones, 75 MHz and 85 MHz (15/64 and 17/64 of the clock), into the summing amplifier and correlates the output code with each tone's sine and cosine over whole periods of a 64-entry table. A set bank bit adds capacitance and lowers the notch, so a successive-approximation search keeps each bit while the power P75 left in the output is larger than P85. The balance of the two powers lies up to three codes from the resonator's pole at some corners, so a last step reads the pole itself. Both tone cells then carry an fs/4 tone, the table's signs at every sixteenth entry (+, +, -, -), which enters where the quantization noise does. The output is correlated with that tone's own signs. The part left in phase with the tone is negative with the pole above 80 MHz and positive below it, and grows with the pole's distance; in the model its sign turns with the pole 0.02 to 0.58% above 80 MHz, so with the pole near the midpoint of two codes the code kept can be the one above 80 MHz. The part in quadrature follows the resonator's loss. The last step measures the in-phase part at the found code. It then steps one code at a time in the direction of its sign, until the sign turns or five codes have been measured. Of the last two codes it keeps the one with the smaller in-phase part. The input stays muted and the tones on until done rises.

Both tones repeat every 64 cycles, and with the input muted a deterministic loop driven by them falls into a pattern of the same period, in which neighbouring codes can read the same P75 - P85. We therefore multiply each tone by a chip of +1 or -1 that holds over one table period and changes from period to period, and multiply both correlator references of that tone by the same chip. The chips come from a 9-bit LFSR (x^9 + x^5 + 1, seed 0x066) that steps as each table period starts, with tap 0 for the 75 MHz tone and tap 8 for the 85 MHz tone. The fs/4 tone carries tap 0 on both cells. Every correlation window starts on a table period, and each period of the product on its own sums to zero for an 80 MHz input or DC, so both are still rejected exactly. Both taps of the seed are low, so the first 64 cycles after reset carry the plain table, which the transistor modulator bench drives for cycles 0 to 31.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | 320 MHz clock, asynchronous active-low reset |
| dout | in | 3 | thermometer code from the quantizer, registered on the rising edge |
| code | out | 5 | bank code, 16 at reset |
| tone, tone_en | out | 2, 1 | tone signs (tone[0] at 75 MHz and tone[1] at 85 MHz during the search, both the fs/4 tone in the last step, high in the negative half-wave, inverted over a table period whose chip is -1), tone enable |
| mute | out | 1 | transconductor mute, high from reset until done |
| done | out | 1 | code held |
| y | out | 2 | output code, offset binary: 0, 1, 2, 3 for -3, -1, +1, +3 (the number of ones in dout, registered every cycle) |

| Step | Cycles | Code during the step |
|---|---|---|
| start-up wait | 640 | 16 |
| bits 4 to 0, each | 128 wait, 1024 correlation | the code so far with the bit under trial set |
| last step, two to five codes, each | 128 wait, 1024 correlation | the search result, then one code a step in the direction of the in-phase sign, within 0 to 31 |

The reset code 16 is already the first trial, so the start-up wait runs straight into the first settling wait on the same code. The table holds round(7 |sin(2 pi (m + 0.5)/64)|) with a separate sign bit, so entry m + 32 is exactly minus entry m and an 80 MHz input (and DC) cancels over each table period. The chipped tone signs are registered from the next phase and the next LFSR state, so each tone output still comes straight from a flip-flop, and in the references the chip is one XOR on the sign bit. Each power is formed bit-serially while the next wait runs. A serial-parallel multiplier squares each of the four sums and a serial adder forms P75 - P85 in 44 cycles, so each new trial code is applied 44 cycles into its wait and the loop settles for 84 cycles (262 ns) before the next correlation. In the last step the first correlator takes the fs/4 tone's signs at the table's full magnitude and the other three are held at zero, so the same serial path gives the square of the in-phase sum. That square is judged against the previous code's, and the sum's sign is kept. The reset is released through two flip-flops, and done rises 8750 to 12206 cycles (27.3 to 38.1 us) after rst_n goes high: 2 + 640 + 5 x 1152 + k x 1152 + 44 for k = 2 to 5 codes measured in the last step.

The reset test (tests/rtl_reset_tb.sv, run by scripts/rtl_reset.tcl as the bench rtl_reset) holds rst_n low for eight cycles with dout driven, releases it and counts the output bits that are X or Z over the next 32 cycles while dout steps through the thermometer codes. The bench flow (flow/flow.tcl) runs the stock ORFS flow on the platform ihp-sg13g2 into the bench's own folder, with both corners repaired (slow 1.08 V 125 C, fast 1.32 V -40 C) and a 5% derate in flow/constraint.sdc. It reads the worst setup and hold slack of each corner from a report that the flow writes after extraction, and adds the detailed router's violations to the markers of the kit's minimal KLayout DRC deck on the final GDS. That deck runs with its density rules switched off, because they judge a chip after fill and sign-off, too, leaves them out of a plain block. `make reset` and `make flow` run the two outside sign-off.

The benches rtl_reset and flow in the `.ci/run` of commit 2fe5345 (the logic with the last step on the fs/4 tone) on 2026-12-22 read:

| Figure | Value |
|---|---|
| unknown_outputs | 0 |
| setup_slack_ns (worst, slow corner) | 0.130, from the mute flip-flop to the tone_en port |
| hold_slack_ns (worst, fast corner) | 0.121 |
| violations | 0 |
| CPU time of the flow | 450 s, KLayout's DRC included |

The routed block leaves no detailed-route violation and no DRC marker. The density rules are not run on it. With them the bare block breaks nine (Activ's global density and coverage, Metal1 to Metal4's global density and Metal1 to Metal3's coverage) even with the flow's metal fill, because ORFS places no Activ fill, so they are left to the chip that places the block. The flow's CPU time is above the 5 CPU-minutes planned for it, and about 200 s of it is detailed routing.

## Characterization

scripts/characterize.tcl simulates the blocks at a command bench's corner and mismatch sample and writes the real-number model's parameter file, characterize/parameters.txt in the bench's run folder. It makes five ngspice runs, each on the bench's header and netlist.

| Run | Circuit | Parameters |
|---|---|---|
| codes_op, codes | the resonator bench's trim deck, every bank code in one run by alter, each started from the operating point of codes_op | code (pole and signed Q of all 32 codes) |
| blocks_op, blocks | the bias block, the transconductor and both OTAs with their outputs held at vdd/2, the sum_amp with three comparators (clock held) and the DAC as its loads; AC at 80 and 85 MHz with mute low and high, the transconductor's output admittance at 80 MHz with mute high and low, and one DC sweep of +-0.5 V into the transconductor gates and both OTA inputs | gm_in_s, gm_in_transfer, mute_rejection_db, ota1_gm_s, ota2_gm_s, the two OTA transfers, sum_k1, sum_k2, sum_pole_hz, and muted_code (pole and Q at codes 0, 8, 16, 24 and 31 with mute high) |
| clocked | the clock driver, reference ladder, three comparators, output drivers, DAC and sum_amp with the clock running, node 1 held at vdd/2, 17 cycles | dac_unit_a, direct_unit_v, tone_unit_v, comparator_threshold_v, loop_delay_s |

In the clocked run each comparator takes its own level about the sum_amp's output common mode through 3 kohm a side, so the three thresholds are searched together, seven halvings of +-50 mV about the ladder's taps (0.8 mV at the end). The first eight cycles set the comparators and tone bits one at a time, and the DAC and direct units are half the settled change of node 1's current and of (sp - sn). tone_en is low for the direct cells and the search, because the tone cells move the sum_amp's common mode and with it the outer thresholds. The sum_amp's gain and pole are fitted to one pole at 80 MHz.

The mute acts on node 1 only through the transconductor's output admittance, so the muted poles are the plain ones moved by that change: its conductance adds to 1/Q and its capacitance lowers the pole. A trim deck run muted needs ngspice's transient fallback at every code and took 85 s for five codes at tt. At tt the admittance gives a muted Q of 55.3 at code 16 against 55.4 from a muted trim, and a pole 0.06% above the plain one against 0.35%, because the muted trim also carries the small shift of the operating point.

The first version's five runs took 79 s at tt, 91 s at ss_cold (34 s of them in the operating points, which need ngspice's transient fallback there), 89 s at ss_hot, 74 s at ff_hot and 206 s at ff_cold, where the clocked run needs 23 Newton iterations a time point against 6 at ss_cold and 14 at tt (one thread each, `signoff sim` of a throwaway command bench that runs only the characterization, 2026-12-20). The cause of the slow convergence is not found yet. On the final form the model bench at tt spent 118 s of ngspice in the characterization, 71 s of it in the clocked run with nine halvings and gear integration. The clocked run now takes seven halvings and the trapezoidal rule, which took 45 s there with the same thresholds, DAC units 0.7% smaller and a loop delay 9 ps shorter (`signoff sim signoff/dibra.toml model --corner tt`, 2026-12-20).

## Using it

| Command | What it does |
|---|---|
| `make test` | the test command: builds the drawn cells, reads the configurations and the lock, runs `signoff run` on every configuration in signoff/, prints the open items and the CPU time of each bench, and runs the project's own tests |
| `make modulator` | the whole modulator on transistors at tt with a -6 dBFS 80 MHz tone, printing its tone amplitude against the ideal STF |
| `make bench BENCH=resonator CORNER=ss_hot` | one bench at one corner |
| `make layout`, `make layout-png` | the drawn cells into build/layout/, and their pictures into doc/ |
| `make spectrum CORNER=tt LEVEL=-6` | a 2048-cycle transistor record of the whole modulator with its SNDR and aliased harmonics, appended to doc/spectrum.md (70 to 120 CPU-minutes, outside CI) |
| `make aux_sweep` | IM3 against the auxiliary pair's tail current, into doc/aux-sweep.md (outside CI) |
| `make crossed` | each block's shortest bench at the crossed corners of sweeps/crossed.toml, and the whole modulator at the two crossings of 1.08 V and 125 C, into doc/crossed-corners.md (outside CI) |
| `make scan CORNER=tt` | pole and signed Q of all 32 bank codes, into doc/code-scan.md (outside CI) |
| `make reset`, `make flow` | the logic's reset test and its OpenROAD flow outside sign-off |
| `make noise` | the input-referred noise estimate from .noise at every corner, into doc/noise.md (outside CI) |
| `make records`, `make records-samples SAMPLES=10` | long records of the real-number model at every corner, or at fixed-seed mismatch samples at tt, into build/records/ and doc/model-records.md (7 to 11 CPU-minutes a run, outside CI) |
| `make plots SPECTRA=build/spectrum` | the datasheet's curves from those records and the transistor spectra, as PNGs in doc/ listed in doc/plots.txt |
| `make unit` | the project's own tests of its measurement code |

The configurations in sweeps/ include signoff/dibra.toml and add corners or long benches, so CI, which runs only signoff/, never runs them.

The project needs these tools on the machine: `signoff`, the project's sign-off command, ngspice 45 with the kit's OSDI models, Magic and a Python 3 with the klayout module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), KLayout, Tcl 8.6 and Python 3 with NumPy. doc/plots.py also needs matplotlib, which CI does not run. `.ci/run` installs Tcl, make and NumPy and checks for the rest. The CPU record that CI prints sums the elapsed time of each single-threaded ngspice run and the time that the bench scripts log for Icarus and for the flow (cpu_seconds), so on a machine loaded beyond its cores it reads above the CPU time. The last whole `.ci/run` on a clean clone with an empty HOME (commit 2fe5345, 2026-12-22, with nothing else running on the machine) took 26.6 minutes on 8 cores, and its record summed to 154.6 minutes, within the 190 CPU-minute budget: 88.6 of them in the eight whole-modulator runs with their characterization (the slowest 12.3 minutes at ff_cold, against the bench's 60-minute time-out), 25.5 in the ten model runs, 16.0 in the transconductor bench with its fault and 7.5 in the flow. The runs of commits 151f6ca, 143c6a4 and 9923e40 on 2026-12-21, on the same circuit, recorded 251, 245.1 and 274.2 minutes under the same conditions. The cause of that spread was not looked into, so the budget stays open in the pending list. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the wiring levels resonator and dibra |
| rtl/ | the calibration logic |
| model/ | the real-number model, one module a block |
| testbench/ | SystemVerilog benches of the model and the logic |
| flow/ | the logic's OpenROAD flow configuration, constraints and report readers |
| benches/ | plain ngspice decks |
| scripts/ | Tcl bench drivers and measurements, and the NumPy spectrum measurements |
| layout/ | Magic Tcl scripts of the drawn cells and the GDS fix-up |
| signoff/ | the sign-off configurations, the copies of the locked limits and the open items |
| sweeps/ | configurations of the long and crossed-corner runs kept out of CI |
| mk/ | make fragments of the layout and the sweeps |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes, the records of the sweeps and long spectra, and the layout pictures with their script |

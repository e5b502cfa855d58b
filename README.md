# DIBRA

DIBRA is a continuous-time bandpass sigma-delta IF digitizer for an automotive radio tuner, on IHP SG13G2 at 1.2 V. It clocks at 320 MHz and digitizes a 2 MHz channel at an 80 MHz IF to a 4-level NRZ code. One Gm-C resonator places the noise notch at fs/4, a flash quantizer of three comparators makes the code, and a current-steering DAC feeds it back half a clock period after each decision. Every current in the block is a mirror of the bench's V/R bias current, so transconductances, DAC currents and thresholds scale together over corners. Only the capacitors and the part of each transconductance set by the transistors' own gm do not track, and a start-up calibration (not built yet) retunes the resonator's 5-bit capacitor bank to take that out.

The input transconductor is a source-degenerated NMOS pair with an AC-coupled N-type auxiliary pair that works against its third-order term (High Performance Integrated Circuit Blocks for High-IF Wideband Receivers, section 4.4). Its residual third-order product lies about 45 degrees from a memoryless compressive term, because the main pair's source nodes carry capacitance that mixes the second-order common mode back in quadrature. The coupler of the auxiliary pair therefore leads by about 60 degrees, and with a 2.5 uA tail the pair improves IM3 by 1.9 dB (ff_hot) to 10.9 dB (ff_cold) over the corners (doc/aux-sweep.md). A larger tail does better at tt (27 dB at 8.75 uA) but worse at ss_cold, because the pair's own cubic term changes about tenfold over the corners.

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

Every figure below is from transistors (schematic, with junction areas and estimated wire loads), made by `signoff run` inside `.ci/run` on a clean clone on 2026-12-20, on the circuits of the commit that added this table. The drawn cells are judged on their own in signoff/resonator.toml, where the bank's figures come from its extracted layout. The model, the calibration logic and the drawn cells inside the modulator's benches are not there yet, so no figure of the modulator comes from the model or from an extracted layout.

| Row | Limit | Worst | Corner of the worst | Range over the runs | Status |
|---|---|---|---|---|---|
| Tone amplitude at tt (-6 dBFS, 80 MHz, 256 cycles after 64, against the ideal STF) | within 0.5 dB | -0.04 dB | tt | | met |
| Tone amplitude at every corner | within 1.5 dB | -0.67 dB | ss_hot and ff_hot | -0.67 to +0.01 dB | met |
| Tone amplitude, three fixed-seed mismatch samples | within 1.5 dB | -0.29 dB | tt sample 1 | -0.29 to +0.27 dB | met |
| Analog power after calibration, tones off | at most 5 mW | 4.05 mW | tt | | met |
| Resonator Q at the codes that bracket 80 MHz, with every block on the nodes | at least 25 | 31.4 | ss_hot | 31.4 to 89.6 | met on the schematic, extraction pending |
| Input transconductor IM3, 79 and 81 MHz at -12 dBFS each | at most -42 dBc | -74.1 dBc | ss_cold | -82.0 to -74.1 dBc | met (stretch -50 dBc met) |
| Comparator decision at 5 mV overdrive | at most 0.7 ns | 0.513 ns | ss_hot | 0.263 to 0.513 ns | met |
| CMFB phase margin, worst loop, with the transconductor, sum_amp and DAC on the nodes | at least 45 degrees | 68.6 degrees | ss_cold | 68.6 to 74.1 degrees | met |
| Start-up, supply ramp to every common-mode node within 20 mV | at most 2 us | 1.20 us | ss_cold | 0.19 to 1.20 us | met |
| DAC output conductance at node 1 over the node swing (the project's row) | at most 0.5 uS | 1.39 uS | ff_hot | 0.31 to 1.39 uS | missed at tt, ss_hot, ff_cold and ff_hot, open |
| Bank C31/C0 alone, extracted (the project's row) | at least 1.9 | 1.76 | ff_hot | 1.76 to 1.86 | missed, open |
| Bank DRC and LVS (signoff/resonator.toml) | zero errors, match | | | | met on the drawn bank |
| Notch after calibration, calibration time, peak SNDR, model agreement | | | | | open, model and logic not built |
| Logic bench, reset test, flow slack and violations | | | | | open, logic not built |

The bank code of each transistor run comes from an AC trim of the resonator with the transconductor, sum_amp and DAC on its nodes, at the same corner: 15 at tt, 10 at ss_cold, 3 at ss_hot, 29 at ff_cold and 18 at ff_hot. The frequency step at those codes is 1.38% (ff_cold) to 2.38% (ss_hot), with two spare codes at ss_hot and ff_cold. The power at the ff corners is 5.2 to 5.5 mW; the specification sets power at typical only.

The long transistor records of `make spectrum` (doc/spectrum.md) read an in-band SNDR of 44.7 dB at tt and 39.6 dB at ss_hot at -6 dBFS on the first circuit, limited by the aliased third and fifth harmonics. The main cause is the charge on the DAC switch nodes, which follow node 1 and move with every bit change. Three recorded attempts (doc/design-notes.md) reach 50.4 dB at tt and 49.5 dB at ss_hot at -2 dBFS over 1024 cycles, and the 50 dB target at both levels is still open.

## Open items

Every item still open stands in signoff/pending with its best figure, and doc/design-notes.md keeps the failures met on the way. The main ones:

- The DC operating point at ss_cold converges only through ngspice's transient fallback, which the trim then uses from its second code on.
- Design targets still missed: loop distortion, DAC output conductance, the bank step at ss_hot, OTA and transconductor output conductance, the sum_amp pole, comparator offset, and negative Q at codes far above 80 MHz.
- At the crossed corners (doc/crossed-corners.md, `make crossed` on 2026-12-20 with the extracted bank and OTA) the resonator misses Q of 25 at five of eight corners, from -83.1 at ss_hv_hot to 24.2 at ff_lv_cold. The spread of the net lead over these corners is wider than any bank resistor can serve, and doc/design-notes.md gives the causes and the mends proposed.

## Benches

Every bench takes its bias from the IP's bias block, fed by the bench's V/R current.

| Bench | What it runs | What comes from the bench instead of the IP |
|---|---|---|
| modulator | the whole dibra top level at the trimmed code, 64 + 256 cycles, tones off | supply, the V/R bias current, a 50 ohm per side signal source, a 320 MHz clock through 50 ohm with 50 ps edges, the code bits through 500 ohm, 10 fF on each dout |
| resonator | AC trim of the resonator with the bias block, transconductor, sum_amp and DAC on its nodes, by binary search from the end codes; prints Q at the codes that bracket 80 MHz, the step there and the spare codes, and fails when 80 MHz lies outside the range | the DAC switches are held at code +1 by sources at CML levels through 5.4 kohm, and the three comparator inputs are 45 fF on each sum_amp output. With the clock held, the middle comparator sits balanced in the operating point and would leave a DAC cell half on |
| transconductor | two tones into 50 ohm per side, 1 us settling and a 1 us record, with and without the auxiliary pair | the outputs held at vdd/2 through zero-volt sense sources with the node capacitance to vss |
| comparator | clock driver, three comparators, the reference ladder, the DAC and three output drivers | the input through 3 kohm per side and node 1 held at vdd/2 |
| stability | both CMFB loops of the resonator at code 14 with the transconductor, sum_amp and DAC on the nodes, Middlebrook injection at the CMFB ports | the DAC held at code +1 and the comparator inputs as in the resonator bench |
| dac | output conductance of the main cells at node 1 at codes +3 and -3, each side swept over its common mode +-125 mV | the switch gates at CML levels through 5.4 kohm, the node held by sources |
| startup | the whole dibra top level, clock held, supply and bias current ramped together over 0.5 us from all nodes at 0 V | supply ramp and bias current |
| bank_cells, ota_cell (signoff/resonator.toml) | the bank alone at codes 0, 15, 16 and 31, and the OTA alone at 80 MHz, each on its own extraction once drawn | 50 ohm drive about vdd/2, and for the OTA the V/R current into the bias block |

## Using it

| Command | What it does |
|---|---|
| `make test` | the test command: builds the drawn cells, reads the configurations and the lock, runs `signoff run` on every configuration in signoff/, prints the open items and the CPU time of each bench, and runs the project's own tests |
| `make modulator` | the whole modulator on transistors at tt with a -6 dBFS 80 MHz tone, printing its tone amplitude against the ideal STF |
| `make bench BENCH=resonator CORNER=ss_hot` | one bench at one corner |
| `make layout`, `make layout-png` | the drawn cells into build/layout/, and their pictures into doc/ |
| `make spectrum CORNER=tt LEVEL=-6` | a 2048-cycle transistor record of the whole modulator with its SNDR and aliased harmonics, appended to doc/spectrum.md (70 to 120 CPU-minutes, outside CI) |
| `make aux_sweep` | IM3 against the auxiliary pair's tail current, into doc/aux-sweep.md (outside CI) |
| `make crossed` | each block's shortest bench at the crossed corners of sweeps/crossed.toml, into doc/crossed-corners.md (outside CI) |
| `make scan CORNER=tt` | pole and signed Q of all 32 bank codes, into doc/code-scan.md (outside CI) |
| `make unit` | the project's own tests of its measurement code |

The configurations in sweeps/ include signoff/dibra.toml and add corners or long benches, so CI, which runs only signoff/, never runs them.

The project needs these tools on the machine: `signoff`, the project's sign-off command, ngspice 45 with the kit's OSDI models, Magic and a Python 3 with the klayout module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6 and Python 3 with NumPy. `.ci/run` installs Tcl, make and NumPy and checks for the rest. The CPU record that CI prints sums the elapsed time of each single-threaded ngspice run, so on a machine loaded beyond its cores it reads above the CPU time. The last whole `.ci/run` on a clean clone took 33.5 minutes on 8 cores here, and its record summed to 207 minutes, 159 of them in the eight whole-modulator runs (the slowest 27.9 minutes at ss_cold, against the bench's 60-minute time-out). That is over the 190 CPU-minute budget, which stands in signoff/pending. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the wiring levels resonator and dibra |
| benches/ | plain ngspice decks |
| scripts/ | Tcl bench drivers and measurements, and the NumPy spectrum measurements |
| layout/ | Magic Tcl scripts of the drawn cells and the GDS fix-up |
| signoff/ | the sign-off configurations, the copies of the locked limits and the open items |
| sweeps/ | configurations of the long and crossed-corner runs kept out of CI |
| mk/ | make fragments of the layout and the sweeps |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes, the records of the sweeps and long spectra, and the layout pictures with their script |

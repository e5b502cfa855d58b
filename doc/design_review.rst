Design review
=============

The plan was reviewed before design work started, by readers who had only the
specification and the plan and who tried to break it with worked cases. A
second reading of the revised plan found five more cases. Every finding that
held is listed below with the case that fails, how serious it is, what the
design does about it, and the run or test that covers it. A finding whose part
is not built yet names the run that will cover it and stands in the pending
list of the sign-off configuration. Figures quoted here are from schematic simulations in the sign-off run that the README's results table names.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The search kept a bank bit when P75 < P85. A set bit adds capacitance and lowers f0, so typical ran from code 15 to 31 (notch 19% low) and ff_cold to code 0.
     - serious
     - Keep a bit while P75 > P85, that is while the notch is still above 80 MHz. The bit polarity is part of the cap_bank description.
     - rtl_bench (resonators whose right codes are 0, 13, 13.5 and 31) and the planted fault keep_bit_on_low, which it fails; model.notch_after_pct at every corner in the sign-off run of commit 28ae003 (README results).
   * - 2
     - At a fixed code f0 moves by +24.7% at ff_cold and -19% at ss_hot. A bank ratio of 1.6 centred at code 15 reaches only +24%, and code + 1 from 31 wrapped to 0.
     - serious
     - Bank range set from simulated OTA Gm at the corners (see case 4 of the second review), the neighbour code clamped at 31.
     - resonator bench: f0_code13_mhz and trim_code at every corner; the modulator bench trims at every corner.
   * - 3
     - With only a switch between the bottom plates, the plates follow the node common mode at power-up, the switch keeps 0.5 V of drive and about 6 kohm, and Q falls near 4. A bench that starts from the operating point hides it.
     - serious
     - Two small NMOS from the bottom plates to vss, gated by the bit.
     - startup deck from all nodes at 0 V with the bottom plates watched; resonator_q at every corner.
   * - 4
     - A steering cell always delivers its current, so after calibration the tone cells left 0.5 Delta of offset at the quantizer and overload began at -9.5 dBFS.
     - serious
     - A third switch in each tone cell dumps its current to vdd while the retimed tone_en is low.
     - modulator bench runs with tone_en low and prints mean_code; the model bench will print the mean code after done.
   * - 5
     - At -1 dBFS each resonator OTA must deliver about 5.9 Iu. With Iu = 30 uA that exceeded a 0.2 mA tail.
     - serious
     - Iu = 15 uA, Gm_in 0.104 mS, OTA Gm 0.35 mS, OTA tail at least 0.18 mA.
     - modulator bench at -6 dBFS on transistors; the model's sweep to 0 dBFS when the model lands.
   * - 6
     - Finite Q takes 0.27 dB of the 0.5 dB typical STF budget at Q = 50, so a 2% low Gm_in and a 1% notch error miss it.
     - serious
     - Gm_in centred 3% above full scale and held to 1% at typical.
     - tone_amplitude_typical (modulator bench at tt); transconductor bench prints gm_in_us.
   * - 7
     - A start-up run of the clocked modulator and faults on the modulator row would have made CI take about 188 minutes on 2 cores.
     - serious
     - Start-up deck with the clock held over the CMFB and bias blocks only, faults on short benches, CPU ceiling of 200 CPU-minutes.
     - CI prints each bench's CPU time (make cpu).
   * - 8
     - The first correlation started 0.4 us after reset, inside the 2 us start-up window.
     - minor
     - The search waits 640 cycles after reset.
     - model.settle_us (33.74 us at every corner) and rtl_bench, in the sign-off run of commit 28ae003 (README results).
   * - 9
     - Two different figures were given for when dout is valid.
     - minor
     - dout valid at most 2.5 ns after the rising edge, which is also the flow's input delay.
     - The modulator bench reads dout one period after each rising edge; the flow's setup slack with dout's 2.5 ns input delay (flow bench).
   * - 10
     - Table read, product and 16-bit add did not fit one cycle on slow cells.
     - minor
     - Table output and product registered, P formed serially during the wait.
     - flow.setup_slack_ns and flow.hold_slack_ns at the slow and fast corners with a 5% derate, in the sign-off run of commit 28ae003 (README results).
   * - 11
     - Q rested on an unbounded cancellation of OTA lag against output-conductance lead, and the switch resistance varies 2.2 times over temperature.
     - minor
     - Series rppd resistor in every bank branch with the switch resistance at most a fifth of it, and a bounded excess phase.
     - resonator bench prints Q with the sign from the phase slope at every corner.
   * - 12
     - k2 was given in units of the node-2 sample, which gives 1.39 and a residual first-sample response.
     - minor
     - k2 = -(Delta/2)/x2[2] = -1.25 with x2[2] = 60 mV.
     - sum_amp gains set as resistor ratios; modulator bench at every corner; the characterization reads k1, k2 and the pole at every corner and sample (model bench).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A station at 85 MHz and -20 dBFS during start-up outweighs the test tones, so the search drops bits it should keep and ends 7% high. The only calibration input tested is 80 MHz, which the correlation rejects exactly.
     - serious
     - The transconductor is muted at its output until done (second reading, D1), and the model bench calibrates with no input, a -20 dBFS station at 85 MHz and a -20 dBFS tone at 80.37 MHz, through the mute rejection characterised on transistors.
     - model.notch_after_pct (worst of the three cases) at every corner and five samples, in the sign-off run of commit 28ae003 (README results); mute_rejection row.
   * - 2
     - A forward-Euler update of the resonator at T/32 lowers 1/Q by 0.049, so a Q of 50 runs as -34 and the SNDR row hardly sees a poor resonator.
     - serious
     - The model advances both resonator states by the exact matrix exponential (model/resonator.sv).
     - tests/test_model.py: free ringing at codes 0 (negative Q), 9, 14 and 31 and with the mute on reads back the characterised f0 and Q; a forward-Euler copy fails it.
   * - 3
     - At exactly 80 MHz every odd harmonic aliases onto the carrier, so DAC distortion counts as signal.
     - serious
     - The SNDR sweep uses a coherent tone at bin 2053 of 8192 (80.195 MHz), where the aliased third harmonic lands in band.
     - model.peak_sndr_db at every corner and five samples, in the sign-off run of commit 28ae003 (README results); scripts/sndr.py and its tests.
   * - 4
     - The bank margin assumed exact 1/(RC) tracking, but the OTA's 1/Gm is a quarter 1/gm, which does not track 1/R over temperature. At ss_hot f0 at code 13 falls to about 0.755 of nominal, and code 0 cannot bring it back.
     - serious
     - Held on transistors: with every block on the nodes, f0 at code 13 is 21.8% low at ss_hot and 23.8% high at ff_cold. The bank is sized from the simulated OTA Gm and node loads, C_max/C_min is 1.76 to 1.95 over the corners, and the calibrated codes run from 4 (ss_hot) to 28 (ff_cold), at least three codes from either end. Steps near the calibrated codes are at most 2.7%.
     - resonator bench at every corner (f0_code13_mhz, f0_code0_mhz, f0_code31_mhz, trim_code).
   * - 5
     - With loss in both integrators Q = 1/(2 x lead), so the plan's lead window of 0.010 to 0.025 rad gave Q of 50 down to 20, not 40 to 100.
     - serious
     - Held. The Q budget uses Q = 1/(2 x net lead). The bank's series R*C (80 ps a cell, 5.0 kohm under 16 fF) is set against the OTA excess lag and the losses of the blocks on the nodes, on the extracted bank and OTA, and Q at the codes that bracket 80 MHz is 30.1 (ff_cold) to 76.5 (tt). At codes far above 80 MHz (codes 0 to 9 at tt, 0 to 6 at ff_cold) the OTA lag outgrows the lead of the few units switched on and Q is negative, which stays open.
     - resonator bench q at every corner; make scan (doc/code-scan.md) for the signed Q of every code; the negative-Q codes are listed as open in the sign-off pending list.

Review of the first circuit and second reading of the revised plan
--------------------------------------------------------------------

The first whole modulator on transistors was read as netlists and benches,
its sign-off run was repeated on a clean clone, and long transistor runs were
made. The revised plan was then read once more, working cases by arithmetic.
Figures below are from schematic runs on 2026-12-20 unless they say
otherwise: the resonator, DAC, stability and start-up benches through
``signoff sim`` at each corner, and the long records of ``make spectrum``
(doc/spectrum.md). Cases C5, C6, D1 and D2 are covered by the model, the logic and
the mute, in the sign-off run of commit 28ae003 (README results).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Q at the codes that bracket 80 MHz was 27.5 at ss_cold against 25, and the parasitics of a drawn bank and OTA move the net lead either way.
     - serious
     - Both cells are drawn and the modulator's benches simulate their extraction. With both extracted the lead fell, and the unit resistor went to 5.0 kohm with a fixed pair of 5 units, so Q at the bracketing codes is 30.1 (ff_cold) to 76.5 (tt) on the extracted cells (resonator bench, 2026-12-20). The drawn OTA reads 2.38 to 4.15 degrees of lag. At the crossed corners Q misses 25 at five of eight, which stays open (crossed_corners).
     - resonator bench q at every corner; signoff/resonator.toml (DRC, LVS, bank and OTA rows on each cell alone).
   * - C2
     - The auxiliary pair of the transconductor bought only 0.2 to 3 dB of IM3.
     - serious
     - The residual third-order product comes from the capacitance on the main pair's source nodes, which mixes the second-order common mode back in quadrature, and at ss_hot also from sink cascodes with 26 mV of margin. The sinks are twice as wide at a 0.16 V level, and the auxiliary coupler leads by about 60 degrees so the pair's product lies opposite. With a 2.5 uA tail the pair improves IM3 by 6.7 dB at tt and 1.9 to 10.9 dB over the corners. A larger tail does better at tt and worse at ss_cold.
     - transconductor bench (im3_dbc and im3_noaux_dbc) at every corner; make aux_sweep (doc/aux-sweep.md).
   * - C3
     - The transconductor, comparator and stability benches took their bias from ideal sources, and the CMFB loops were measured with estimates in place of the blocks on the nodes.
     - serious
     - Every bench takes its bias from the bias block fed by the V/R current. The stability deck carries the transconductor, sum_amp and DAC on the resonator nodes with the DAC held at code +1, and the comparator bench uses the real reference ladder. The margin is 68.5 to 74.1 degrees over the corners.
     - stability.phase_margin_deg at every corner; transconductor and comparator rows at every corner.
   * - C4
     - DAC output conductance at node 1 reached 8.5 uS at ss_hot and 3.2 uS at ff_hot at the bottom of the node swing, against 0.5 uS.
     - serious
     - Sinks at W/L of 4 under 24/1 um cascodes whose gate is a V/R replica, a wider PMOS return, 1 um switches. The DAC bench reads 0.31 to 1.39 uS over the corners (first circuit 0.38 to 6.11 uS). ss_hot lacks headroom and ff_hot leaks through the off switches, so the row stays open.
     - DAC bench (dac.gout_us, the project's dac_output_conductance row) at every corner; pending.
   * - C5
     - The IP exposes only the thermometer code where a 2-bit output is asked for.
     - minor
     - The calibration logic registers y[1:0] in offset binary on every rising edge.
     - rtl_bench checks y against dout on every cycle.
   * - C6
     - Codes far above 80 MHz have negative Q, and a search that passes near them is judged right only if the model carries the sign.
     - minor
     - The model takes the signed Q of every code from the characterization, and the free-ringing test reads a negative Q back. The resonator bench prints the count of negative-Q codes at every corner.
     - model bench at every corner; tests/test_model.py; budget_resonator_negative_q stays pending for the design target.
   * - C7
     - The sum_amp pole is 0.5 to 0.6 GHz and comparator offset sigma is 9.2 mV against 5 mV.
     - minor
     - The model characterises the pole, the gains and each comparator's threshold with its offset at every corner and sample. With them, peak SNDR on the model meets 50 dB at every corner (README results).
     - model.peak_sndr_db at every corner and five samples; budget_sum_amp_pole and budget_comparator_offset stay pending for the design targets.
   * - C8
     - The modulator bench at ss_cold ran out of its 30 minutes on a busy machine, where tt took 19.3 minutes of ngspice time.
     - serious
     - The modulator bench's time-out is 60 minutes, and the CPU record prints each bench's slowest run. In the sign-off run of 2026-12-20 the slowest modulator run took 27.9 minutes at ss_cold, trim included. ss_cold is the slow corner because its operating point fails gmin and source stepping and falls back to ngspice's transient method at every trim code.
     - CI's CPU record (make cpu).
   * - C9
     - Distortion limited the in-band SNDR on transistors to 45.0 dB at tt and 39.9 dB at ss_hot at -6 dBFS.
     - serious
     - The cause is the charge on the DAC switch nodes, which follow node 1 and move with every bit change: an ideal DAC reads 56.6 dB against 50.4 dB at tt and -2 dBFS. Three attempts are recorded in the design notes, the best at 50.4 dB (tt) and 49.5 dB (ss_hot) at -2 dBFS, with the aliased third near -51 dBc. The 50 dB target at both levels is not shown yet.
     - make spectrum (doc/spectrum.md); pending (budget_loop_distortion).
   * - D1
     - A mute across the transconductor gates gives 12.9 dB at 85 MHz where 37 dB is needed, because of the 9.5 pF couplers.
     - serious
     - The mute acts at the transconductor. While mute is high, half of each main device drains into the other side's fold node, so each fold node carries half of each side's current, while the output cascodes, the common mode and the couplers stay as they are. A first form with crossed copies of the output cascodes read 81 to 133 dB on the schematic, but joined the two outputs through two cascodes and took the resonator's Q down to 8 at ss_hot while muted, which pulled the calibration. The form at the drains reads 53 to 57 dB on the schematic (transconductor bench, README results). Mismatch of the two halves limits it in silicon: the first form read at least 41.4 dB over 30 fixed seeds at ss_cold, and the drain form was not run with mismatch.
     - mute_rejection row (transconductor bench at every corner); model bench calibration with the station at 85 MHz at every corner, in the sign-off run of commit 28ae003 (README results).
   * - D2
     - Releasing a gate mute steps the gates by up to the input peak and overloads the quantizer.
     - serious
     - The output-side mute leaves the couplers alone. The modulator bench holds mute, tone_en and the logic's tone bits from the start and releases them at cycle 32, and it reads an STF error of -0.047 dB and 4.05 mW at tt and +0.034 dB at ss_cold (signoff sim signoff/dibra.toml modulator --corner tt and ss_cold --samples 0, schematic with the extracted bank and OTA, 2026-12-20).
     - tone_amplitude rows and analog_power (modulator bench).
   * - D3
     - Half a bank step of 1.35% leaves no room in the 1.5% notch row.
     - serious
     - A 16 fF unit and a fixed pair of 5 units give steps of 1.30% (ff_cold) to 1.99% at the calibrated codes and 2.31% at ss_hot on the extracted cells with the top level's wire loads, with one spare code at ss_hot and four at ff_cold. The logic's last step walks the code towards 80 MHz on an fs/4 tone.
     - resonator bench step_pct and spare_codes at every corner; model.notch_after_pct; pending (budget_bank_step).
   * - D4
     - About 1 fF between the OTA's two degeneration source nets would spend the Q margin.
     - serious
     - Q of 30 or more on the extracted bank and OTA at every locked corner (30.7 and up). The drawn OTA routes each source net to its own half of the degeneration resistor and reads 0.08 fF between them.
     - resonator bench q; the OTA's lag row in signoff/resonator.toml (2.38 to 4.15 degrees, met).
   * - D5
     - The plan's CPU table overran its own ceiling.
     - moderate
     - Faults stay on short benches and CI records its own CPU time. The trim finds its code by binary search, the bank and OTA extractions are solved with KLU, and the whole-modulator transient runs with a 100 ps step ceiling. With the model, its characterization in every model and modulator run, the logic's benches and the flow, the sign-off run of commit 8712191 recorded 147 CPU-minutes on 8 cores, within the 190-minute budget, and took 24.1 minutes. The faults rerun only typical-only copies of their rows, and the whole-modulator transient runs on the trapezoidal rule.
     - CI's CPU record (make cpu).
   * - D6
     - At ff, 1.08 V and 125 C the OTAs' output conductance doubles, Q falls to 11 and the tone reads -1.92 dB against 1.5 dB.
     - serious
     - No fix landed. Three attempts are in the design notes.
     - make crossed and the pending list.
   * - D7
     - The code table missed the top level's wire loads, one bank step high; make noise read ngspice's total, 4.5 times low.
     - serious
     - The trim decks place the top level's loop_wires; scripts/noise.tcl integrates the density.
     - code_table_pole row; tests/noise.test.
   * - D8
     - Four statements claimed more than their runs: start-up of every node, a held code silent on temperature, noise from ngspice's total, the middle comparator as the quantizer's.
     - moderate
     - Each statement narrowed or replaced.
     - README results and benches; datasheet.
   * - D9
     - The calibration ended a code low at two crossed corners; the tones' balance lay off the pole.
     - serious
     - A last step walks on an fs/4 tone's in-phase part.
     - crossed notch row; rtl_bench nearest-code cases.

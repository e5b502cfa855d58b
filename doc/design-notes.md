# Design notes

Each entry is a failure met while designing, with its cause and the fix. Every figure here is from a schematic simulation (transistors with junction areas and estimated wire loads) of one bench at the corner named, run on the circuit as it stood at the time, and not from the sign-off run whose figures the README gives.

## Whole modulator

**CI over its CPU budget with the model.** With the characterization in every model and modulator run, the sign-off run of commit 22f0627 recorded 186 CPU-minutes before its faults and without its ss_cold modulator run, which stopped on the operating point (entry on the mute below), so the whole run would have passed 190. The resonator bench now reads every code in one deck instead of seven runs, the characterization's clocked deck and the whole-modulator transient run on the trapezoidal rule, the SNDR sweep takes four levels, and the planted DAC fault reruns a typical-only copy of the SNDR row. On four corners the trapezoidal transient took 600 to 630 s against 860 to 910 s for gear (copies outside CI, 2026-12-20), and the tone rows still hold. The sign-off run of commit 8712191 recorded 147 CPU-minutes.

**Bank trimmed 8% off in the loop.** The first modulator run at tt took its code (14) from an AC trim of the resonator alone, with estimated loads on the nodes. Run with the real transconductor, sum_amp and DAC on the nodes, code 14 put the pole at 73.2 MHz. The loop then locked into a plain +1, +1, -1, -1 pattern with no code of magnitude 3, and the tone read -0.53 dB against the ideal STF. The AC trim now carries every block that hangs on the two nodes, and the same run at code 10 read -0.17 dB.

**Trim with a DAC cell half on.** With the clock held, the middle comparator sits exactly balanced in the operating point, because its input and threshold are both zero. One DAC cell was then half on, with its cascode pressed into triode, and the trim read Q = 17 where the running loop sees about 40. The trim holds the DAC at code +1 through the flip-flops' 5.4 kohm load at CML levels instead.

**Bank range lost at ss_hot.** The loads of the blocks on the nodes added about 9% to the node capacitance, so with the fixed pair at 16 cells the right code at ss_hot fell below code 0. The fixed pair is now 12 cells. The codes at the corners are 4 (ss_hot) to 28 (ff_cold), and the largest step is 2.7%.

**More series resistance lowered Q.** The loads on the nodes (sum_amp inputs, transconductor and DAC outputs) cost Q, which fell to 20 at ss_cold. The first attempt raised the bank's series resistor from 5.0 to 6.2 kohm and Q fell to 15. A series R*C adds phase lead, which is loss like a parallel conductance, and only the OTA's excess lag works against it. The resistor is now 3.8 kohm, for Q of 27.5 (ss_cold) to 60 (tt) at the calibrated code.

**Node 1 held at 1.0 V for a microsecond at power-up.** The transconductor's gate bias came from a 5 uA replica, which also had to charge the two 9.5 pF input couplers. Until the gates rose, the main pair was off and the fold sources pushed node 1 up to 1.0 V, beyond what the CMFB of ota2 can sink, and the start-up took 1.83 us at tt. The replica now runs at 45 uA and the gate bias resistors are 20 kohm, so the same start-up takes 0.34 us. The coupling loss rises from 0.044 to 0.050 dB.

**No operating point at ss_cold.** The whole modulator's operating point failed at ss_cold (1.08 V, -40 C) with reltol=1e-4, through gmin and source stepping, and the run stopped with 'timestep too small' at node ibias. The trim deck, which leaves out the comparators and drivers, converged. The modulator deck now runs at ngspice's default reltol of 1e-3, with which the same corner converges and reads -0.08 dB. It also runs in two thirds of the time.

**Every transient ran twice.** A deck with both a .tran card and a control block that calls run executes the transient twice in batch mode. The modulator and start-up decks now start the transient from the control block only, which halved the modulator's CPU time to about 12 minutes a corner.

**Operating point at ss_cold lost again.** With the bank drawn in slices (one floating bottom-plate pair for every unit pair, as LVS needs it) the whole modulator's operating point at ss_cold failed once more through gmin and source stepping, with 'trouble with node ibias'. Swapping the old bank back in converged in 944 iterations (operating-point-only copies of the deck, 2026-12-20). The 15-cell bank with shared plates failed as well with the first circuit's DAC, so the deck sits on the edge and small changes tip it. Larger itl1, gminsteps and srcsteps, gmin of 1e-10 and 1e-11, rshunt, a nodeset on ibias and the nodes, and KLU did not help. With the transconductor's wider start-up follower, ngspice falls back to its transient operating point and finishes it. The benches therefore simulate the bank with each bit's plates shared (circuits/cap_bank.sp), LVS matches the drawing against layout/cap_bank_lvs.sp, and a robust start for the operating point is still open. The same fallback at every one of the 32 codes makes the ss_cold trim the slowest run of the resonator bench, 12 minutes in the sign-off run against 1.5 to 2 minutes at the other corners. The slice bank has since gone into the benches, and the whole modulator at ss_cold reaches its operating point through the same fallback (see both cells drawn in the loop, below).

**Resonator bench passed with 80 MHz out of range.** With the drawn bank at ss_hot the trim stopped at code 0 (75.7 MHz), and the bench still printed Q of that code, which met the row. The bench now fails when no pair of codes brackets 80 MHz.

**No operating point at ss_cold with mute high.** With the mute and the release sequence in the modulator deck, the whole modulator at ss_cold found no operating point, through gmin and source stepping and the transient fallback ('timestep too small' at node ibias). An operating-point copy of the deck with mute low and everything else as it was converged by gmin stepping alone in 9.5 s, and one with tone_en low but mute high failed. The startup bench, which ramps the supply with mute high, settles at ss_cold in 1.21 us, so the muted state itself is reached. The deck therefore starts from mute low and raises mute 0.1 ns into the transient, long before the first clock edge.

## Input transconductor and summing amplifier

**IM3 of -40.6 dBc in the first cut.** The NMOS output cascode held the main drains while the sources followed the input, so the pair went into triode on signal peaks. The drains now fold up to PMOS sources, and IM3 is near -75 dBc at tt.

**Gm of 144 uS instead of 106 uS.** Plain sinks at the degeneration nodes show about 45 uS of output conductance at 100 uA, even at L = 4 um. The sinks are cascoded.

**PMOS bias stack starved.** The wide-swing diode was tied at the wrong node. The diode connection now wraps both devices.

**Transconductor stuck off from 0 V.** The reference cascode gate depended on the PMOS bias, which depended on the reference, and the bias pin sat at 1.2 V. A weak follower from the pin lifts the cascode gate until the reference conducts, and it is off in operation.

**Bias mirrors off by 3% over corners.** DIBL in L = 0.3 um upper devices moved the drain voltage of the lower devices. The upper devices are L = 1 um, which holds the error within 1%.

**Auxiliary bias 35% high.** A 1 um wide source showed a narrow-width effect. The auxiliary bias is now a full 10 uA unit, divided by four with equal fingers in the transconductor.

**Input coupling loss of 0.118 dB.** The gate side carries about 50 fF. The couplers are 9.5 pF.

**The auxiliary pair buys little.** At this design point the residual IM3 lies about 45 degrees from a memoryless compressive term, so a memoryless cubic can cancel only part of it, and the pair improves IM3 by only 0.2 to 3 dB. Sensing at the source nodes, as in the thesis topology, helped less, and with a 15 uA tail it broke down to -48.8 dBc. The pair stays in, and the bench reports IM3 with and without it.

**The auxiliary pair's cubic pointed the wrong way.** We read the phase of the 77 and 83 MHz products against 2φ(79) − φ(81) of the same output, on the transconductor bench at tt with the first cut (2.5 uA tail), on 2026-12-20. Without the pair the product lay at -159 degrees, 21 degrees from a memoryless compressive term, and the pair's own share lay at -10 degrees, so the two were 30 degrees from opposition and no tail could take more than about 6 dB. Diagnostic copies under scratch/ isolated the cause. The divider's phase at 80 MHz was 1.2 degrees, and an ideal divider or ideal fold sources left both phases where they were. 60 fF more on each source node turned the product by a further 29 degrees and raised it by 3 dB, and 10 pF on a centre tap of the degeneration raised it by 8 dB. The square law gives the source nodes a second-order common mode (0.09 mV at 160 MHz), which drives current through their own capacitance, and that current mixes back with the fundamental in quadrature.

**Sink cascode at the edge of saturation at ss_hot.** At ss_hot the product without the pair lay at +57 degrees, expansive, and the pair made IM3 1 dB worse (-68.1 against -69.2 dBc). The sink cascodes under the source nodes had 26 mV between drain voltage and saturation voltage (0.200 against 0.174 V), while the source nodes swing 76 mV at the peak of the two tones. At tt the same term nearly balanced the compressive one, which is why the transconductor without the pair already read -77 dBc there.

**Raising the main sources cost IM3.** A replica resistor of 10.6 kohm put the main sources at 0.48 V instead of 0.40 V. The sink cascodes got their room, but the main devices lost drain voltage (0.39 V at tt), and IM3 without the pair went from -76.7 to -69.4 dBc at tt and from -69.2 to -64.1 dBc at ss_hot. Raising the fold nodes instead, by a wider diode at vpc, put the fold sources in triode (0.18 V against 0.19 V) and lowered Gm without the pair from 107.5 to 98.5 uS at tt. Both were undone.

**Sinks at twice the width.** The sinks, the output sinks and their reference are now twice as wide at the same length, and the sink level is 0.16 V instead of 0.20 V, which gives the sink cascode the room at ss_hot without touching the main devices. The product at ss_hot turned compressive (-147 degrees, -71.9 dBc without the pair). At tt the product without the pair rose from -76.7 to -70.2 dBc, because the sink's expansive term no longer hid the compressive one. The bare product lies 45 degrees from a memoryless compressive term, the figure that the entry above gives.

**Divider lead of 28 degrees was not enough.** A 12 kohm shunt rppd on each auxiliary gate, in place of 300 kohm, gave the divider 28 degrees of lead at 80 MHz and turned the pair's share to +13 degrees, against +45 needed. With a 5 uA tail IM3 improved by only 4.5 dB at tt (-74.5 against -70.0 dBc). The divider now has a 50 fF coupler, a 127 fF shunt and a 6 kohm rppd, for 60 degrees of lead, and the pair's share lies at +45 degrees, opposite the product.

**No tail holds the cancellation over the corners.** The pair's cubic moves by a factor of ten over the corners (6.1 nA at ss_cold against 0.57 nA at ff_hot, 3.75 uA tail), because a pair in weak inversion follows 1/T³ and the lead network's magnitude follows the R·C of rppd and cap_cmim, while the product without the pair moves by less than 1.5. At tt an 8.75 uA tail took 27 dB, but 3.75 uA already made ss_cold 0.55 dB worse, and 2.5 uA has the greatest least improvement over the corners. The tail is 2.5 uA, and the degeneration rppd was lengthened from 55.3 to 57.5 um to bring Gm_in back to 104.1 uS at tt. The pair then improves IM3 by 6.7 dB at tt, 4.0 dB at ss_cold, 4.8 dB at ss_hot, 10.9 dB at ff_cold and 1.9 dB at ff_hot. The tail sweep and the figures at every corner are in doc/aux-sweep.md.

**Start-up stopped at ss_cold after the sink change.** With the sinks at 0.16 V, the start-up deck at ss_cold stopped 0.41 us into the supply ramp with 'timestep too small' at node ibias, where the same deck had started in 1.13 us before. Diagnostic copies started in 1.21 us with the sinks back at 0.20 V, and in 1.20 us with the start-up follower of the reference cascode at twice the width (1 um). The follower is off in operation, so it now has the 1 um width and the sinks keep 0.16 V. The start-up deck then reads 0.13 us (ff_cold) to 1.20 us (ss_cold).

**Trim without an operating point at ss_bcs_cold.** The crossed-corner run of the resonator trim (slow transistors at 1.08 V and -40 C against fast passives) found no operating point at code 0 ('transient op failed, timestep too small'), where the first cut had trimmed to code 28 with Q of 41.4. With the sinks at 0.18 V (36 kohm) the trim ran there and read Q of 40.6, and IM3 at tt was -83.2 dBc, but the start-up deck then stopped at ss_cold 0.41 us into the ramp with 'timestep too small' at node ibias. With the 0.5 um follower as well, the trim's operating point at ss_bcs_cold came only from a transient op. Every one of these failures sits at node ibias, with slow transistors at -40 C. The sinks stay at 0.16 V with the 1 um follower, which runs at every locked corner, and the case at ss_bcs_cold stays open.

**Resonator Q at ss_hot fell with the sink change.** With the transconductor on node 1, the resonator bench read Q of 26.0 at ss_hot and 27.1 at ss_cold, against 27.8 and 27.5 before. A diagnostic copy with the new auxiliary divider but the sinks and their reference as before read 27.85 at ss_hot, so the loss comes from the sink change, most likely from the output sinks, which share the reference and now sit at 0.16 V. The row still holds, but the margin that extraction needs is smaller, and this stays open.

**Longer cascodes raised the 80 MHz output conductance.** They lowered the 1 MHz figure to about 1.1 uS but raised the 80 MHz figure to 2.5 uS, because the drain-source capacitance into a capacitive internal node gives a real output admittance. Medium sizes were kept.

**sum_amp loaded each node with 6.7 uS.** A 160 kohm rppd gate-bias resistor did it. The kit's rppd model lumps its parasitic capacitance at the two terminals, so long bias resistors look better in simulation than they will be in silicon. The bias resistor is a PMOS in triode, at the cost of slow gate settling at ss.

**sum_amp tails 13% high.** The tails were mirrored at another drain voltage than their reference, which pushed the output common mode to vdd - 0.349 V. They are self-cascoded now, with the tail node at 0.25 V.

**Resonator Q of 8 to 22 while muted.** With mute high, the crossed cascode copies share each fold node with the original cascodes, so the two devices on a fold node act as a pair driven from their drains, and node 1's differential voltage moves the split. The node then sees roughly a cascode's own output conductance instead of the cascoded one. The trim deck with mute high read Q of 21.8 at tt (107.0 with mute low, code 13), 14.8 at ff_cold (31.1, code 27), 9.2 at ff_hot (42.8, code 17) and 8.4 at ss_hot (64.6, code 3), and the pole 0.13% (tt) to 0.31% (ss_hot) higher than with mute low (copies of the trim deck outside CI, 2026-12-20). The calibration therefore runs on a lower Q than the loop after it, and the notch left after the release lies up to 0.31% below the one the calibration found. The model then calibrated at ss_hot on code 3 (-2.03%) where the same file with the muted poles set to the plain ones calibrated on code 2 (`signoff sim signoff/dibra.toml model --corner ss_hot`, then the logic on both files in Icarus, 2026-12-20, commit b05e345).

**Mute moved to the main pair's drains.** Each main device is now two halves with their own drains. One half always drains into its own fold node, the other into its own fold node while mute is low and into the other side's while mute is high, through PMOS switches, so each fold node then carries half of each side's current. The output cascodes and sinks are untouched, so node 1 no longer sees two cascodes in series between outp and outn. The first cut switched only the steered half, and the pole of its switch and drain node delayed that half alone, which left 28.9 dB of rejection at tt. The fixed half then passed an on and an off copy of the same switches, and the rejection read 54.7 dB at tt. With those off copies, though, the whole modulator's operating point at ss_cold failed (gmin and source stepping, then the transient fallback with 'timestep too small' at node ibias, in the sign-off run of commit 22f0627), while an operating-point copy of the same deck without them converged by gmin stepping in 13 s. The fixed half now passes only the always-on copy, and the rejection reads 52.4 dB at tt and 49.7 dB at ss_cold (transconductor bench, schematic, 2026-12-20). Note that this operating point sits on an edge, as the entry on the ss_cold operating point above says, and small changes tip it. The auxiliary pair's linear part would pass the input while muted, so its tail opens with the mute. With 4 um switches the steered half lost drain headroom at ss_hot, and IM3 there fell to -52.0 dBc. The switches are 12 um now, and IM3 reads -66.9 dBc at ss_hot and -72.0 dBc at tt (-75.8 dBc at tt with the crossed copies). The muted resonator at ss_hot now reads Q of 16.0 at code 16 against 19.1 with mute low, and the pole 0.2% higher (the model bench's characterization, 2026-12-20), against Q of 8.4 with the crossed copies. The characterization reads five codes muted, and the model calibrates on them.

## Resonator and OTA

**Bank capacitance did not scale with m.** An m on a subcircuit instance that holds a cap_cmim, an rppd and a C left the capacitance unscaled, and the bank read 121 and 171 fF. The cell count is now passed down as a parameter to the m of each leaf device.

**alterparam changed only the first bit.** Several assignments on one alterparam line changed only the first, so the AC trim swept bit 0 alone. The trim now issues one alterparam per bit.

**Input tails in triode at ss_cold.** With the node common mode at vdd/2 the pair's sources sat at 0.03 V, Gm rose by 33% and Q fell to 17. Each OTA gate now sits 0.22 V above its node, set by a 10 uA source into a 22 kohm rppd and bypassed by a 490 fF cap_cmim. AC coupling was rejected because it would break the loop's differential DC path.

**CMFB margin of 14 to 24 degrees.** Steering the whole output sink loaded the CMFB output with the sink gates. A fixed sink plus a small steered part gives 67 degrees or more at every corner.

**CMFB lock-up at ss_cold.** A fixed sink larger than the branch current latched the resonator with node 1 at 0.94 V and node 2 at 0.10 V, with the sensing pair cut off. The fixed sink is now below the branch current at every corner, with L = 1 um NMOS mirrors and a cascoded PMOS reference.

**Mirror currents off by almost a factor of two.** Mirrors of unequal length (1 um against 0.5 um) gave 75 uA instead of 40 uA. Every mirror now uses one length for reference and copies.

**Q strongly dependent on the code.** With the rppd on the node side of each bank branch, its own parasitic sat on the node without series resistance. The rppd now sits below the bottom plate.

**Output conductance read a factor of two low.** A scratch OTA bench measured one side against the differential current. The bench was corrected before any figure here was taken from it.

**Unequal level-shift sources.** An edit left the two level-shift sources of the OTA sized differently. It was found by reading the netlist and fixed.

## Comparator, DAC and drivers

**ck came out inverted.** Both clock paths had an odd number of inversions. ck now has two stages and ckb one.

**Comparator tails 50% above their ratio.** The diode and the tails had different widths. Every tail is now m copies of the 2u/1u diode.

**Latch remembered the previous decision.** With 6 kohm latch loads, a +5 mV input after a -0.3 V decision was decided the wrong way. An equalizer cut the gain three times, so the fix is 3 kohm loads with a 120 uA tail.

**Regeneration took 1.09 ns at ss_hot.** The tail and the regeneration pair were enlarged, and the track pair and master input made smaller.

**DAC unit current 5 to 8% high.** Current per width still rises with finger width in this model, and the reference drain sat at another voltage than the units'. Every source now uses equal 4.33 um fingers and the reference is cascoded too.

**PMOS return ratio of 1.12 instead of 1.5.** Wide single fingers were used. Every PMOS source now uses 10 um fingers.

**DAC could start with zero current.** At ss_cold the operating point had the bias pin at 3.66 V, because a cascoded return sink and the PMOS reference held each other off. The return sink has no cascode now.

**Node-1 output conductance too high.** An uncascoded PMOS return (0.5 uS), a cascode bias that drifted with temperature, and off-switch leakage at ff_hot with a 0.6 V swing. The return is cascoded, the cascode bias comes from stacked diodes, and the CML swing is 0.7 V with the master raised to 0.4 V.

**DAC switched 0.24 ns after the falling edge.** The slave tail was raised to 130 uA with 5.4 kohm loads.

**Output driver too slow at the slow corners.** A 15 uA tail gated at vdd missed dout at ss_hot, and a PMOS-input version lacked gate drive at ss_cold. The tail is now W = 0.6 um, L = 1 um.

**Clock edges of 85 to 106 ps at ss_cold.** Drain self-loading and the cross-coupled inverters fighting the skew. Fingered drivers, a transmission-gate path that matches the ckb delay, and weaker keepers.

**Threshold bench read 143 mV.** The bench held inn fixed, which moved the pair's common mode. It now drives the inputs symmetrically and reads 150.0 mV.

## Loop distortion on transistors

The figures in this section and the two after it are from schematic runs made on 2026-12-20. The loop runs are whole-modulator transients at the calibrated code with a -2 dBFS tone at 80.3125 MHz (bin 257 of 1024, 1024 cycles after 64 of settling, codes read one period after each rising edge, Hann window over 79 to 81 MHz). The third harmonic aliases to 79.06 MHz and stays in band, the fifth falls outside. With only seven bins in band the SNR figure of such a record scatters by a few dB, so the harmonic level is the figure to compare.

**Aliased third harmonic at -51.6 dBc.** The first circuit read an in-band SNDR of 50.4 dB at tt with the third at -51.6 dBc. We swapped one block at a time for an ideal one in scratch copies. With the DAC's main cells replaced by ideal switched currents (plus a fixed 52 fF a side for their mean node capacitance) the same run read 56.6 dB and -62.1 dBc. The cause is in the DAC switches. They are in triode, so each cell's switch node follows whichever side of node 1 the cell steers to, and an AC run of the DAC bench at tt showed 12.7 fF on node 1 for every cell switched on, most of it the 3 um switch's own gate and channel. At each change of a bit that charge is moved by the node-1 differential voltage. The cells then act as a resistor across node 1 whose value follows the number of bit changes per cycle, and that number falls as the signal grows. The ideal-DAC residual matches the resonator OTA alone, which gives -62.5 dBc of third harmonic in its output current at 140 mV differential at tt (-61.6 dBc at ss_hot), with its outputs held.

**Attempt 1, smaller switches.** The main-cell switches went from 3 um to 1 um wide, which cuts the switched charge to 5.0 fF a cell (same AC run). At tt the third harmonic fell from -51.6 to -57.0 dBc and the SNDR read 50.3 dB (code 16 from the trim, 1024-point record). Everything else was still the first circuit.

**Attempt 2, smaller switches with the DAC headroom mended.** The 1 um switches together with the DAC stack and bias of the next section, and the bank below, read an SNDR of 50.4 dB with the third at -51.8 dBc at tt (code 14), and 49.5 dB with the third at -51.1 dBc at ss_hot (code 2, the tone at -2.8 dBFS). That is no better than the first circuit at tt. The wider and longer cascodes (24/1 um on four fingers) put their drains on the switch node, and the same AC run reads 8.5 fF a cell again instead of 5.0 fF. This run also still had the starved return-cascode bias described below, so its node-1 conductance reached 0.64 uS at the top of the swing at tt and 0.88 uS at ss_hot, against 0.21 uS and 0.33 uS once mended. Going back to 12/0.5 um cascodes reads 6.0 fF a cell but raises the DAC bench to 0.73 uS at tt and 2.2 uS at ss_hot, so the switched charge and the headroom pull against each other in this cell. The circuit as committed is this attempt with the return bias mended. The 50 dB target at -6 and -2 dBFS is not shown on it, and the next step is a cell whose switch node does not follow node 1.

**A faster OTA pair was not taken.** Tails of 150 uA instead of 105 uA, with the folding sources and the degeneration scaled to keep Gm, lowered the OTA's third harmonic by 5.8 dB at tt (-68.3 dBc at 140 mV). The lag fell from 3.0 to 2.6 degrees at tt, so with the new DAC and the old bank resistor Q at tt dropped from 60 to 26, and the Gm still fell 13.5% from ss_cold to ss_hot. With the ideal DAC the residual sits at -62 dBc, so the OTA stays as it was until the DAC's share is down.

**Spectra with both cells drawn.** `make spectrum` on the circuit with the extracted bank and OTA (commit 4916bd9, 2048 points) reads 48.7 dB at -6 dBFS and 47.6 dB at -2 dBFS at tt, with the aliased third at -51.2 and -48.8 dBc, and 41.0 dB and 45.1 dB at ss_hot, with -45.1 and -48.3 dBc. At ss_hot and -6 dBFS the SNR without the harmonics is only 41.7 dB against 46.6 dB for the first circuit, so noise now limits that record as much as distortion. That corner calibrates at code 3, where f0 lies 0.35% below 80 MHz, and the cause of the higher floor is not found yet.

## DAC output conductance

**6.1 uS at ss_hot at the bottom of the node swing.** The DAC bench (codes +3 and -3, each side of node 1 swept over its common mode +-125 mV) read 0.58 uS at tt, 0.38 uS at ss_cold, 6.11 uS at ss_hot, 0.54 uS at ff_cold and 2.31 uS at ff_hot. At 1.08 V the bottom of the swing is 0.415 V. The unit sink (W/L of 1) needs about 0.3 V, and the narrow cascode-gate diode put the sink drain at 0.35 V at ss_hot, which left the cascode 0.05 V. The PMOS return (W/L of 7.5) needed 0.38 V at ss_hot and pressed its cascode into triode at the top of the swing. At ff_hot the off switches leak, because their gates sit at vdd - 0.69 V, 0.1 V above the bottom of the swing.

**Fix.** The sinks are W/L of 4 (39/9.75 um, 380 um2, so the area grows with the overdrive), with every NMOS source and the reference on the same 4.33/9.75 um finger. The cascodes are 24/1 um for gain. Their gate is a replica of the unit cascode on 5 uA into a 47 kohm rppd, which holds the sink drains at 0.24 V over the corners because the current is a V/R copy. The PMOS return is W/L of 30 on 10 um fingers. The DAC bench then read 0.51 uS at tt, 0.31 uS at ss_cold, 1.28 uS at ss_hot, 0.56 uS at ff_cold and 1.39 uS at ff_hot, each the on side at the bottom of the swing. The row of 0.5 uS is missed at every corner but ss_cold. At ss_hot the sink, cascode and switch drop do not fit in 0.415 V, and at ff_hot the off-switch leakage alone is about 0.4 uS. Both need a lower low level at the switch gates than the comparator's CML gives.

**Return cascode gate starved.** The replica that sets the return cascode gate had two fingers of the PMOS reference against a 5 uA sink, no more than the sink demands (as in the first circuit), so the gate was set by the sink in triode. At tt it sat at 0.24 V and left the return cascode in triode at the top of the swing. The replica top device has three fingers now and the diode is back at a quarter of the cascode's density.

**Return ratio.** The reference unit under the PMOS diode sits at a drain of about 0.7 V against the units' 0.24 V, so it is 11 um long instead of 9.75 um. The return then lies 1% to 4% below 1.5 Iu over the corners (the first circuit's was 2.3% low at tt), and the CMFB of ota2 takes the difference.

## Resonator Q and bank step

**Q below 30 at ss_cold and ss_hot.** The first circuit's Q at the codes that bracket 80 MHz was 27.5 at ss_cold and 27.8 at ss_hot. The bank resistor went from 3.8 to 3.5 kohm a cell, with the cell capacitance below, so the series R*C fell from 65 to 56 ps. The resonator bench then read Q of 95.3 at tt, 33.8 at ss_cold, 34.3 at ss_hot, 44.5 at ff_cold and 46.7 at ff_hot, together with the DAC and bank changes below. The codes with negative Q now run from 0 to 8 at tt and 0 to 7 at ff_cold (0 to 6 before).

**Bank step of 2.55% at ss_hot.** At the calibrated code of ss_hot (code 4) the step to the next code was 2.55%, and ff_cold calibrated at code 28, so the bank had no codes left to spend. The step at 80 MHz depends only on the unit against the node capacitance that puts the pole at 80 MHz, so a smaller unit is the only way down, and the drift sets how many codes it needs. The unit went from 17.2 to 16.0 fF (cap_cmim 3.22 um square) and the fixed pair from 12 to 15 cells, which puts ss_hot at codes 2 and 3 and ff_cold at codes 28 and 29 with two codes to spare at either end. The resonator bench reads steps of 1.80% at tt, 2.09% at ss_cold, 2.39% at ss_hot, 1.38% at ff_cold and 1.57% at ff_hot, so ss_hot is still above 2.2%. A 2.2% step needs the unit 14% below the first circuit's, and the drift then spans about 28 codes where two spare codes at either end leave 26. The Gm of the OTA falls 13% from ss_cold to ss_hot. In a DC run the degeneration's current per volt fell 6% over that range, where the bias current tracks only 3%, and the pair's own 1/gm share added 7%.

## Drawn resonator cells

Figures in this section come from extracted layouts (Magic, capacitance only) unless they are marked as schematic, all run on 2026-12-20. Bank figures are from `signoff sim signoff/resonator.toml bank_cells --corner tt` and `signoff sim signoff/dibra.toml resonator` at tt and ss_hot. OTA figures are from `signoff sim signoff/resonator.toml ota_cell --corner C` on the extracted OTA. Up to the entry on the gate nets that bench was run on a copy of circuits/ota.sp without its six wire-load capacitors, because the OTA was not listed yet. It is listed now, and the schematic has no wire loads. The CPU times are from a copy of the ss_hot trim deck cut to two codes.

**Plates routed to shared switches.** The first drawing tied the plates of each bit together under the array and put the bit's resistors and switches in rows below it, so the schematic could stay as it was. Long Metal4 plate tracks side by side in the channels and the bp/bn straps of the switch rows coupled 25 to 50 fF between nets that carry signal when a bit is off. The bank alone read C0 = 491 fF and C31 = 795 fF (ratio 1.62) against 304 fF and 742 fF on the schematic (ratio 2.44), and the MSB step was 0.55 LSB short. The bank is now drawn in slices: each p unit has its n twin in the next column of the same row, and the two resistors, the switch and the clamps sit in the channel between them, so no plate net leaves its unit. The schematic lists the same slices (cap_slice) so LVS can match them. The bank then read C0 = 410 fF, C31 = 814 fF and an MSB step 0.14 LSB short.

**Outer columns against the dummy ring.** With the pair orientation pn, np, pn, np both outer columns were p, and only p faced the vss plates and TopMetal1 of the dummy ring. Node p read 37 fF to vss against 23 fF for n. The pairs now run pn, np, np, pn, so the p columns are the n columns turned half about the centre, and the side dummies tie their top plates outward through a TopVia1. Each node now reads 28 fF to vss, with 8 fF between p and n where the two inner pairs meet. Groups of a multiple of four are dealt in quads with one unit in each p column, so their centroids still sit at the array centre. Bit 1 and bit 0 share the middle row, half a column off the centre.

**Drawn bank moves the trim range down.** With the extracted bank in the resonator trim, f0 at code 13 fell from 84.5 MHz (schematic) to 73.7 MHz at tt, and the range from 61.1 to 116.8 MHz became 56.4 to 95.0 MHz. At ss_hot the range is 44.1 to 75.7 MHz, so 80 MHz is out of reach. The cause is the 110 fF a side that the drawing adds at code 0 (node wiring, and about 2 fF on each switched-off unit). Q at the trimmed code rose from 59 to 138 at tt. Shrinking the fixed pair by about six cells should recentre the range; that change is not made yet.

**Extracted bank slows the trim five times.** Two codes of the resonator trim at ss_hot took 46.6 s of CPU with the extracted bank against 10.7 s with the schematic, and the whole trim took about 13 minutes a corner. Extraction leaves each of the 86 resistor bodies as a node of its own, tied to ground through 1e15 ohm and coupled by a few aF to the bit lines, both nodes and neighbouring slices. Eliminating those nodes fills the matrix in (39751 fill-in entries against 4144). With the bodies and their 1121 couplings left out of a copy of the netlist, the same two codes took 12.7 s. A vss Metal1 shield over every body halved its couplings to the nodes but left the fill-in as it was, so it was not kept.

**OTA rows of separate fingers.** The first OTA drawing placed every finger as a device of its own, so the row of folding sources ran 121 um, and every Metal4 trunk ran the whole 196 um height at 0.7 um pitch. The extracted OTA read 320 uS and 4.8 degrees of lag at tt against 352 uS and 3.0 degrees on the schematic (ota_cell bench). The outp and outn trunks coupled 33 fF, and s1 and s2 coupled 29 fF because their straps ran side by side out to the degeneration resistors. The source nets now keep to opposite sides of the tail and pair rows and each has its own trunk beside its own half of the resistor, trunks are only as long as their net with a quiet trunk between two differential ones, and the tail, fixed sinks and folding sources are each one device whose fingers share their diffusion. The rows now also stack along the signal (tail, pair, folding sources, PMOS and NMOS cascodes, sinks, sensing), so the folding and output nets reach only the next row. The same bench then read s1 to s2 0.08 fF, s1 and s2 to vss 6.7 and 9.8 fF, and at tt 320 uS and 4.08 degrees. Over the corners the extracted OTA reads 272 to 367 uS and 3.56 to 4.94 degrees of lag, against 297 to 408 uS and 2.46 to 3.85 degrees on the schematic. Most of the difference is wiring on the folding nodes (fp reads about 45 fF to its neighbours), and it is still open.

**Sensing pairs split in two.** Each sensing device was drawn as two fingers of half width to interleave the pairs, and LVS refused them, because it compares finger widths and the schematic has one finger. The two pairs are now interleaved as whole devices, output sides outermost.

**Gate nets, not only the folding nodes.** The bypass caps sat above the resistor row at the top of the block, so gp and gn each ran a Metal4 trunk about 180 um long between the pair row and the caps, and read 43 and 47 fF. We removed the capacitances of one net pair at a time from a copy of the extracted ss_hot netlist and reran the deck. Without those on gp and gn, the OTA read 295 uS and 0.8 degree less lag. Without those on fp and fn, it read 274 uS and 1.1 degrees less lag. Every gate-net femtofarad divides the input with the 490 fF bypass cap and also adds lag, because the 22 kohm shift resistor is in parallel with that cap. The shift sources (the bias_p row) now sit at the bottom, below the tail. The shift resistors and bypass caps are placed right of the degeneration resistor, with gp, gn, inp and inn on short trunks of their own there. gp and gn then read 19 and 21 fF, and the OTA read 285 uS and 4.45 degrees at ss_hot (4.07 at ff_hot).

**Folding straps across the row boundary.** The top strap of the folding row (fn) lay next to the bottom strap of the PMOS cascode row (fp), and the fp drops of the cascode row crossed seven tracks. The folding row now puts fp and fn nearest its drains with the pr strap above them. The cascode row puts fp nearest its sources and fn next, with the quiet pf, vdd and rp straps below. This gave 4.36 degrees at ss_hot, still over 4.3. fp and fn still read 40 fF each, and 5 fF between them.

**Gm at ss_hot short by the gate wiring that remains.** Even with every gate-net capacitance removed, the extracted OTA reads 294.5 uS at ss_hot, against 297 uS on the schematic. The 20 fF that the shortest gate route still carries therefore took it to 285 uS. In a copy of the netlist, a 24 um bypass cap gave 294 uS and 4.12 degrees at ss_hot, and a degeneration resistor 3% shorter gave 291 uS with no change in lag. The bypass caps in circuits/ota.sp are now 30 x 19.2 um (860 fF, the same area as 24 um square), with the reason beside the device. The PCell stops at 30 um a side, and the long shape lets both caps stand one above the other below the folding row. On the schematic this raises ff_cold to 417.3 uS and 2.26 degrees, close to both bars (`signoff sim signoff/resonator.toml ota_cell --schematic`).

**Input group wiring shorts.** The first placement of the input group put the shift resistors up into the folding row, which shorted inp to vdd. Caps placed side by side ran the far cap's straps under the near cap's bottom plate, which shorted inp to inn, and the stacked caps' tab straps then met the bias_p row's gp and gn straps. Each cap tab now takes the first Metal3 track clear of every strap already drawn.

With the OTA bias taken from the bias block, the extracted OTA reads as below (`signoff sim signoff/resonator.toml ota_cell --corner C`, 2026-12-20). ota_gm asks for 290 to 418 uS and ota_lag for 2.2 to 4.3 degrees.

| Corner | Gm (uS) | Lag (degrees) |
|---|---|---|
| tt | 347.4 | 3.07 |
| ss_cold | 336.8 | 2.79 |
| ss_hot | 293.3 | 4.15 |
| ff_cold | 401.6 | 2.38 |
| ff_hot | 350.8 | 3.45 |

**Extracted OTA moves the trim range down.** With the extracted OTA in the resonator trim and the bank on its schematic (`signoff sim signoff/dibra.toml resonator --corner C`, 2026-12-20), f0 at code 13 fell from 84.5 to 73.8 MHz at tt, and the range became 56.6 to 94.4 MHz (Q of 314.6 at the codes that bracket 80 MHz, trim code 8). At ss_hot the range is 44.3 to 75.0 MHz, so 80 MHz is out of reach and the bench stops without a Q. The extracted OTA has 38 fF on outp and 13 fF on inp besides its drain junctions, and that alone does not explain a shift of this size. The split between wiring, junctions and any change in the OTA's operating point in the loop is not found yet. The bank's fixed pair must shrink further than the six cells named above for the drawn bank.

## Both cells drawn in the loop

From here the benches of signoff/dibra.toml simulate the extracted bank and OTA (layout keys), and circuits/cap_bank.sp is the slice form that LVS matches. Figures are from `signoff sim signoff/dibra.toml resonator --corner C` on 2026-12-20, with the other blocks as schematics.

**Both cells drawn left no loss at tt.** With the bank as it stood (fixed pair of 8, 3.5 kohm) and both cells extracted, the trim read Q of -1981 at tt, so the resonator would ring on its own, while ff_cold read 50.6 and ff_hot 67.6. Taken one at a time, the extracted bank moved 1/Q at tt by -0.006 and the extracted OTA by -0.012 against the schematics without wire loads (Q 55.4), and the two effects add. The wiring that extraction brings sits on the nodes without a series resistor, so it dilutes the bank's lead, and the drawn OTA lags about 0.35 degree more than its schematic. The unit resistor had to grow.

**Q depends on the code.** Only the switched-on units and the fixed pair carry the series resistor, so the bank's lead grows with the code. The calibrated codes run with the corners the same way as the OTA's lag falls: ss_hot calibrates near code 3 with the OTA's largest lag, ff_cold near code 28 with its smallest. With 6.2 kohm and a fixed pair of 3, ff_cold read Q of 22.9 at code 29 (one spare code) and ss_hot 45.7 at code 4. At 5.6 kohm and a fixed pair of 4, ff_cold read 26.0. At 5.0 kohm (rppd 9.6 um long) and a fixed pair of 4, ff_cold read 29.2 at code 29, still with one spare code, because the shorter resistors shortened the array and its wiring.

**Range recentred with a fixed pair of five.** The drawing added about 110 fF a side at code 0, so the fixed pair went from 15 to 5 units. The resonator bench then reads:

| Corner | Q | Code | f0 at the code (MHz) | Step (%) | Spare codes | Range (MHz) |
|---|---|---|---|---|---|---|
| tt | 76.5 | 14 | 80.31 | 1.70 | 14 | 62.3 to 105.7 |
| ss_cold | 35.4 | 11 | 79.73 | 1.99 | 10 | 57.2 to 101.8 |
| ss_hot | 70.3 | 3 | 79.72 | 2.27 | 2 | 49.1 to 85.5 |
| ff_cold | 30.1 | 28 | 79.72 | 1.28 | 3 | 76.7 to 125.3 |
| ff_hot | 43.7 | 17 | 79.67 | 1.52 | 14 | 66.1 to 106.8 |

The bank alone now reads C31/C0 of 2.17 to 2.37 and an MSB step within 0.007 LSB over the corners (`signoff run signoff/resonator.toml`).

**Extracted netlists made the trim five times slower.** The bank's extraction holds 2230 coupling capacitors among its resistor bodies and slices, and the default sparse solver filled the matrix in (43086 fill-in entries for 3438 equations), so factoring took 13.5 of 18 s for one code at tt. ngspice's KLU solver takes 0.44 s for the same factoring, and the AC response agrees within 5e-6. KLU is now set in the configuration's options. KLU warns of a singular matrix on the first Newton step (the PSP noise node has no DC path), and the gmin stepping then converges, so the trim stops only on a singular matrix that is not such a warning.

**ss_cold still needs the transient operating point.** With the slice bank, gmin and source stepping fail at ss_cold as before, and each code took about 45 s with the failing steps and the fallback. The transconductor alone, fed by ideal currents, already fails gmin stepping there and converges with a nodeset on its bias loop, but the whole trim deck does not. The trim now runs code 0 first, and where that needed the fallback it starts the other codes on it directly (17 s a code), with the same response within 1e-4.

**Trim by binary search.** The resonator and modulator benches need the codes either side of 80 MHz, not all 32. The trim runs codes 0 and 31, then halves the range five times, since the pole falls as the code rises. A resonator bench takes 52 s at tt and 187 s at ss_cold instead of 110 s and 509 s. The bench no longer lists the Q of every code, so `make scan CORNER=...` runs all 32 codes outside CI and records them in doc/code-scan.md.

## DAC on the fold nodes, not yet in the circuit

This section records a redesign that was simulated but does not stand in circuits/ yet, because the whole modulator lost its operating point at ss_cold and the characterization's clocked run slowed down tenfold at the fast corners with it (below). The circuit in circuits/ is still the one whose figures the README gives. Every figure here is from `signoff sim` of one bench at the corners named, or from the sign-off run named below, on 2026-12-21, with both drawn cells extracted unless it says schematic or estimated, on a working copy of the redesign.

**The redesign.** The main DAC cells sink from ota2's fold nodes, and ota2's PMOS output cascodes pass each step on to node 1, so the cells' switches sit 0.2 to 0.3 V below vdd, stay saturated and no longer follow node 1. The OTA gets two ports on its fold nodes (fold_p is the one whose cascode drives outp), and the resonator brings ota2's out as the DAC's ports and ota1's to three hold cells of the same units with their switches held on, so both integrators carry the same 1.5 Iu a side on the same fold node. The PMOS return leaves the DAC, because ota2's fold sources carry the cells' mean. Sizes that held Q on extraction: fold sources 160/0.8 um on 32 fingers (263 uA), fixed sinks 48/1 um (120 uA), degeneration 12.8 um with an 8 fF cap_cmim (2.31 um square) across it, main and hold switches 2 um, the DAC's cascode-reference rppd 104 um (0.28 V), a bank resistor of 8.4 um (4.4 kohm) and a fixed pair of six units.

**Figures of the redesign.** Q at the bracketing codes read 162 (tt), 40.9 (ss_cold), 67.5 (ss_hot), 33.3 (ff_cold) and 45.8 (ff_hot), with two spare codes at either end and a step of 2.16% at ss_hot. The drawn OTA read 296 to 410 uS and 2.26 to 4.10 degrees, and `signoff run signoff/resonator.toml` passed on it. In the characterization of the sign-off run below (tt, ss_cold, ss_hot and ff_hot), a main cell changed node 1's capacitance by -0.55 to -0.91 fF against the 8.5 fF (tt) and 20.8 fF (ff_hot) of the cells on node 1. In that run the model read a peak SNDR of 56.7 dB (tt), 54.5 dB (ss_cold), 54.6 dB (ss_hot) and 54.4 dB (ff_hot), and a notch within -0.11% to +1.15% after calibration. The nodes bench of the same run put the DAC's share of node 1's conductance at 0.52 to 1.12 uS, against 0.5 uS, because ota2's cascode conducts differently with 3 Iu less in it. ota2's least cascode current over the sweeps was 74 uA (ss_hot) to 117 uA, and each OTA's output conductance 10 to 36 uS a side, highest at the hot corners.

**Why it is not in the circuit.** Three things failed in a `signoff run signoff/dibra.toml` of the redesign (commit be616d4, with long transistor runs beside it). The whole modulator found no operating point at ss_cold: gmin stepping, source stepping and ngspice's transient fallback all failed with 'timestep too small' at node ibias. The old transconductor in its place, a DAC with the first 1 um switches, tone_en low at the start, gear integration, more gmin and source steps and a nodeset from the resonator's operating point did not converge either: the old transconductor and the extra steps failed outright, and the others were still in the transient fallback after about seven minutes, when they were stopped. An operating-point copy of the same deck fails at ss_cold with the circuit of the README's run too when every cell is its schematic, so the redesign has tipped the known edge of this operating point (pending, budget_ss_cold_operating_point) rather than broken one device, and the whole modulator needs a start that does not rest on it. The startup bench, which ramps the supply from all nodes at 0 V with the clock held, settled the redesign in 0.28 to 1.39 us over the corners (1.39 us at ss_cold), so a modulator deck that starts the same way and lets the clock run after about 2.5 us would need no operating point, for about 3 more CPU-minutes a run. The characterization's clocked run took 1220 s at ff_hot against 30 to 100 s at the other corners (218136 Newton iterations for 6427 time points), so the model bench at ff_cold ran out of its 30 minutes, and in the same run the clocked deck of mismatch sample 4 at tt stopped with 'timestep too small'. Copies of the ff_hot deck with the DAC's fold ports at vdd - 0.25 V and the summing inputs at vdd/2, as before the loop's levels, with gear integration, or with 1 um switches were no faster over their first two minutes, and were stopped there. The tone at tt also read +0.69 dB from the ideal STF against 0.5 dB, with the model 0.64 dB below the transistors; a transconductor degeneration of 124.7 um reads Gm_in of 98.8 uS (-5.6%) in the transconductor bench at tt, which by that ratio would bring the tone to about +0.2 dB; the modulator was not rerun with it. Each of these is a row that the present circuit meets, so the redesign must meet them before it replaces it.

**A branch of 220 uA was the differential current.** The plan asked for about 220 uA a side so that each PMOS cascode keeps half its mean current at the combined peak of the OTA's own 88 uA and the DAC's 22.5 uA. The 88 uA is the differential output current (0.35 mS times 0.25 V), so a side carries 44 uA. With the DAC's 22.5 uA a side a cascode swings by 66.5 uA at most, and half the mean needs a branch of 133 uA. The redesign's branch is 135 uA.

**Output stacks with room at 1.08 V lost Q.** On the schematic, a first cut sized the stack for 222 uA at 0.45 to 1 uA a square, with sinks on a reference diode of their own and a 12 fF cap across the degeneration. Every margin came to about 30 mV (the NMOS cascode at ss_hot to 15 mV), but the output conductance stayed at 12.8 to 15.6 uS a side, because the lv NMOS reaches a gm/gds of only 16 to 30 at 0.3 V of drain, and the lag reached 4.8 degrees at ss_hot. A second cut at 170 uA with 0.39 um fold sources brought the lag down by about 2 degrees, and with the old drawing's capacitance scaled to its devices Q read 34 (tt), 121 (ss_hot) and 60 (ff_hot) but 19.3 (ss_cold) and 19.0 (ff_cold). Its output conductance was 12 to 13 uS a side at every corner, so the loss stayed flat while the lag rose by 0.8 to 1.3 degrees from cold to hot. That spread of about 20 mrad in the net lead is wider than the 16.7 mrad that Q of 30 allows. In the drawn stack the hot corners' sinks slip into triode and their conductance rises with the lag, which is what holds Q over the corners. A stack with room at 1.08 V therefore needs an output conductance near 1.5 uS (a gain-boosted NMOS cascode or another topology) before it can keep Q.

**The drawn stack with the DAC's mean.** With the fold sources widened and the fixed sinks left at 110 uA, the steered sinks ran out of range at the hot corners, node 1 rose to 0.742 V at ff_hot, the PMOS cascodes left saturation at the top of the swing, and Q read 23 at ff_hot and -420 at tt. Fixed sinks of 120 uA brought node 1 to 0.682 V and Q to -154 (tt), 111, -757 (ss_hot), 49 and 74: the spread of the net lead fitted, but tt and ss_hot had no loss left. A larger bank resistor added lead mostly at the high codes where the cold corners calibrate, so a cap across the degeneration, whose zero gives about the same lead at every code, was added. The generator drew a 1.63 um cap_cmim as 2 um square. With 6 fF the OTA read 283.8 uS at ss_hot against its 290 uS bar, and the degeneration went to 12.8 um with six fixed units to hold the range, after which 8 fF gave the Q above.

**Transconductor.** A 5 uA replica of the output cascode into a 70 um rppd held its fold nodes 0.22 to 0.28 V below vdd (the diode gives up to 0.42 V at ff_hot). At ss_hot the first stack kept 13 to 14 mV at the fold sources and NMOS cascodes, so the bias-pin devices, fold sources and cascodes went to half their density with the sinks at 0.14 V, and every device kept 32 mV or more at every corner on the schematic, except at ss_hot once node 1 sat at the redesign's lower level of 0.512 V, where the least margin was 17 mV. With the two halves of each main device on one gate and one source a mismatch sample read 40.9 dB of mute at 80 MHz; as separate degenerated pairs five samples read 47.35 to 63.17 dB, two under 48 dB. IM3 read -66.3 to -73.0 dBc over the corners. A 100 ps step ceiling in the two-tone transient read the same IM3 and Gm_in at tt as 50 ps in half the time.

**Benches of the redesign.** scripts/loop_cm.tcl read the loop's node, fold, hold and summing levels from the resonator's operating point at the bench's corner, and the transconductor, mute, comparator and nodes benches and the characterization held their nodes there instead of at vdd/2. The nodes bench's sweeps reached their first point at ss_cold only through ngspice's transient fallback and took about 7 CPU-minutes there against under one elsewhere.

## Crossed corners

Figures in this section come from `make crossed` on 2026-12-20 and from diagnostic copies of its resonator and startup decks made the same day. The bank and the OTA are their extracted layouts (Magic, capacitance only), and every block around them is its schematic with estimated wire loads. The locked ss_hot and ff_hot trims used for comparison were run on the same circuit with `signoff sim signoff/dibra.toml resonator`. doc/crossed-corners.md now holds the later run of 2026-12-21, which adds tt at 1.08 V and 125 C and the whole modulator (section on the tone at 1.08 V and 125 C below).

To split the loss we took each corner's trim deck at the code that brackets 80 MHz, put a zero-volt source in series with every block on the two nodes and drove node 1 (then node 2) with an AC current at the pole frequency. Each block's real current over the node voltage, divided by the node's susceptance, gives its share of the lead in mrad. Summed over both nodes the shares come within 20% of 1/Q. Two drives also give the OTA's Gm, lag and output conductance as they are in the loop. Its Gm and lag agree with the ota_cell bench, its output conductance is about half of what an OTA alone with its outputs driven reads.

| Corner | Code | Q | Loads (mrad) | Bank (mrad) | OTAs (mrad) | OTA lag (degrees) | OTA output conductance (uS) |
|---|---|---|---|---|---|---|---|
| ss_hot | 3 | 70.3 | 56.6 | 37.1 | -76.8 | 4.13 | 11.7 |
| ff_hot | 17 | 43.7 | 47.6 | 52.1 | -73.6 | 3.43 | 9.5 |
| ss_hv_hot | 4 | -62.9 | 46.6 | 40.4 | -105.5 | 3.89 | 6.7 |
| ss_bcs_hot | 14 | 18.9 | 62.0 | 38.3 | -39.1 | 4.00 | 18.0 |
| ff_lv_hot | 14 | 11.5 | 67.9 | 51.2 | -17.6 | 3.51 | 18.8 |
| ff_wcs_cold | 12 | 23.9 | 50.2 | 54.0 | -56.8 | 2.36 | 5.6 |
| ff_lv_cold | 27 | 24.2 | 48.9 | 48.3 | -50.8 | 2.50 | 8.3 |

Loads are the transconductor output, both OTA inputs, the sum_amp inputs and the DAC. The OTA column is the lag that both OTAs give back less their own output conductance, so it is negative. Q of 25 allows a net lead of 0 to 40 mrad over both nodes. The crossed corners need -16 mrad (ss_hv_hot) to 87 mrad (ff_lv_hot), so no bank resistor serves both ends, and the spread itself must shrink.

**Q of 11.5 at ff_lv_hot and 18.9 at ss_bcs_hot.** At 1.08 V and 125 C with fast passives, the OTA's output conductance in the loop is 18 to 19 uS, twice the 9.5 to 11.7 uS of the locked hot corners, and it takes back most of the lag. The transconductor's output adds 18 to 20 mrad here against 4.7 to 12 elsewhere. The same decks at 1.2 V read 12.6 uS (ff_lv_hot) and 13.1 uS (ss_bcs_hot), while the bias current of wcs instead of bcs at 1.08 V read 16.8 uS at ss_bcs_hot, so the supply is the cause and the current only a small part. The PMOS output cascode has 0.27 V (ff_lv_hot) and 0.29 V (ss_bcs_hot) across it, and the sinks 0.15 V at ss_bcs_hot, against 0.33 V and 0.21 V at ff_hot. Which device of the output stack gives most of the conductance was not split. The proposed mend is more room for the output stack at 1.08 V, first the PMOS cascode, and the transconductor's output the same way.

**Negative Q at ss_hv_hot.** At 1.32 V with slow transistors and slow passives, the pole at 80 MHz lies at codes 4 and 5, which read Q of -62.9 and -83.1, so the resonator would ring on its own there. Codes 0 to 8 are all negative. The OTA keeps a lag of 3.89 degrees, close to ss_hot's, but its output conductance falls to 6.7 uS with the extra supply, and the transconductor and OTA inputs lose about 9 mrad together. With few codes on, the bank's lead of 40 mrad cannot make up for that. A larger bank resistor would mend this corner and make ff_lv_hot worse, so the mend we propose is a smaller OTA lag at the slow hot corners (3.9 to 4.1 degrees, of which the drawn wiring adds about one degree over the schematic) together with the mend above.

**Q of 23.9 at ff_wcs_cold and 24.2 at ff_lv_cold.** Cold OTAs have little lag (2.36 and 2.50 degrees), and at the high codes these corners need (12 and 27) the bank adds about 50 mrad. The shares are all ordinary, and the two corners miss by less than one Q. They follow from the same spread, and a smaller lag at the hot corners leaves them as they are, so they need either a smaller bank lead or a lag that does not fall with temperature. No single change was found here.

**Start-up bench without a figure.** The startup deck probed the bank plates bp1 and bp3, which the slice bank no longer has in its schematic or its extraction, so ngspice stopped with 'no such vector plate_bank1'. In a copy that probed the same plates (bit 1 and bit 3, p side) by their extracted names, every node settled in 0.25 us (ff_wcs_cold) to 1.02 us (ss_bcs_hot, the sum_amp common mode), within the 2 us of the row. Bit 0's plates keep their names through extraction, but at code 14 they are off and float on leakage, and took 2.26 us at ff_lv_hot and 2.29 us at ff_wcs_hot. The deck now sets code 15, so bit 0 is on, and probes bit 0's plates (xb0_bp in bank 1, xb0_bn in bank 2). It read 1.21 us at ss_hot (`signoff sim signoff/dibra.toml startup --corner ss_hot`). Those plates are clamped to vss, so they settle at once. Switched off, at code 14, bit 0's plates took 2.30 us at ff_hot and 0.17 to 0.49 us at the other locked corners in a copy of the bench, over the row's 2 us at ff_hot. The deck does not watch an off plate, and this stays open in the pending list. The crossed record above was made with the old deck. The mended deck reads 0.25 us (ff_wcs_cold) to 1.02 us (ss_bcs_hot) at the eight crossed corners (`signoff sim sweeps/crossed.toml startup --corner C`, 2026-12-20).

**CPU of the sign-off run.** With both cells extracted, the whole-modulator transient at tt took 1696 s at the 20 ps step ceiling with KLU, against about 17 minutes for the schematic run of the previous sign-off, because each extracted finger and resistor segment is a device of its own (787 devices against about 400). The step was set by the ceiling there (61096 points for 1 us). With a 100 ps ceiling the same deck took 933 s in 28782 points. It read the same tone amplitude (1.5443) and STF error (0.2325 dB), but 40 of the 256 recorded codes differ from the 20 ps run, because a small numerical change sends the loop down another path, so the two runs agree on the tone and not code by code. The modulator deck uses 100 ps. The long spectra of `make spectrum` were made at 100 ps too, and their harmonics have not been checked against a 20 ps run. An earlier version of this note and of the deck's comment said the codes were the same; that was wrong, because only the tone amplitude and the mean code had been compared. The sign-off run then recorded 130 minutes of ngspice time, 105 of them in the eight modulator runs (slowest 14.3 minutes at ss_cold), and took 18.8 minutes on 8 cores (`.ci/run` on a clean clone, 2026-12-20).

## Calibration logic

Every figure here is from flow/flow.tcl (the stock ORFS flow at the slow and fast corners with a 5% derate) on 2026-12-20, run on the RTL as it stood at the time.

**Parallel arithmetic missed the slow corner by 1.04 ns.** The first cut added each product into a 17-bit sum in one cycle, squared the four sums with 18-bit shift-and-add steps, and added, subtracted and compared 34-bit powers in single cycles. At the slow corner (1.08 V, 125 C) a gate takes 0.15 to 0.3 ns, so the 18-bit step alone took 3.6 ns, and the flow closed at -1.04 ns with 189 endpoints failing and 505 flip-flops. The sums now pass the carry of their low six bits to the upper bits a cycle later, each square is a serial-parallel multiplication whose carry-save state needs one full adder a step, and P75 - P85 is formed and judged one bit a cycle. The logic is now 2164 cells after synthesis, 359 of them flip-flops, and meets setup with 0.13 ns at the slow corner. The decision now comes 44 cycles into each wait instead of about 20.

**Detailed routing took 12 CPU-minutes.** The first cut's routing started with 1475 violations, mostly Metal2 spacing and shorts, and took 722 CPU-seconds. With the smaller logic, a core utilization of 30% and a placement density of 0.5 it starts with 610 and takes 203, which is still most of the flow's 377 CPU-seconds.

**Global density rules on the bare block.** The kit's minimal KLayout deck, which the flow's DRC runs, checks the global density of Activ, Metal1 to Metal5 and both top metals. Without fill the block failed all 14 of them. With the flow's metal fill (USE_FILL) 9 remain: Activ's global density and coverage, Metal1 to Metal4's global density and Metal1 to Metal3's coverage. ORFS has no Activ fill. These rules judge a filled chip, and sign-off leaves them out of a plain block too, so the flow now runs the minimal deck itself with its density rules switched off (densityRules=false) and drops the metal fill, which served only them. Every other rule of the deck runs and reads no marker.

**No slack of one corner from report_worst_slack.** This OpenROAD's report_worst_slack takes no -corner, and the final report stopped with STA-0562. flow/corner_report.tcl reads sta::worst_slack -corner instead.

## Calibration on the model

The figures of this section come from the real-number model, not from transistors. The first two entries are runs of testbench/calibration_tb.sv and testbench/record_tb.sv on 2026-12-20 with the first logic, which drove the plain tone table, on either the hand-made tt file (tests/cases/params_tt_design.txt) or the one that the model bench characterized at tt (`signoff sim signoff/dibra.toml model --corner tt`, commit 0b7984f), as each entry says. The last entry names its own runs.

**The test tones lock the loop.** With the first logic and the hand-made file, the tones on and no input, the model's output repeats every 64 cycles, and the 75 and 85 MHz tones come out of the loop with exactly the same amplitude (0.1256 of a code step) at both codes 14 (80.31 MHz) and 15 (78.95 MHz). Codes 13 and 16 read +9.2 and -9.2 dB. The search's last comparison then ties, and the logic keeps the code it found. Any input during the search that breaks the pattern, even 0.1 mV at 85 MHz, can tip a trial bit the wrong way. With a -20 dBFS station at 85 MHz muted by 40 dB the search ends on code 15, at -1.31%, against 14 and +0.38% without input. Whether the circuit's own noise (about 0.31 mV rms input-referred in the channel at tt, doc/noise.md) dithers the pattern was not simulated. In a copy of the model, 5 mV rms of noise at the comparators still left codes 14 and 15 tied, and 30 mV rms gave the graded readings +5.8, +1.0, -3.8 and -8.7 dB at codes 13 to 16. Both tones have a period of 64 cycles and the loop is deterministic, so the loop must be kept from following the tone table during the search. The chipped tones below do that.

**Calibration 2.5% high at tt.** With the characterized tt file the search ends on code 12 (82.0 MHz) in all three runs, against the 1.5% row. The locking above is worse there: codes 12 and 13 give the same output, with the 85 MHz tone 0.32 dB above the 75 MHz tone at both, so the trial at code 12 reads P75 < P85, the search drops bit 2 and ends on 11, and the final measurements move it up to 12. The file's loop delay, 0.290 ns, is timed from the falling edge at the clock pin, while the comparators sample on the internal clock, which rises 62.5 ps after the pin (a copy of the characterization's clocked deck with ck saved). The model samples at the pin's edge, so it runs with 62.5 ps more excess delay than the circuit. With loop_delay_s set to 0.227 ns in a copy of the file, all three calibrations end on code 14 (79.2 MHz, -1.0%). The characterization now times the loop delay from the comparators' clock (0.229 ns at tt). That result still hung on the pattern the loop fell into, which the chipped tones below remove.

**Chipped tones.** Each tone and both of its correlator references are now multiplied by a chip of +1 or -1 that holds over one table period. The chips are taps 0 and 8 of a 9-bit LFSR that steps as each period starts (rtl/calibration.sv, commit 0a5c93c). The loop is then no longer driven by a signal of period 64, while each table period of the product still cancels an 80 MHz input and DC on its own, because every window starts on a period boundary. We ran the model bench on this logic at every corner (`signoff sim signoff/dibra.toml model --corner C --samples 0`, 2026-12-20, commit 0a5c93c). For the first logic we have the model bench at tt on commit ff1784c, and at the other corners the first logic's calibrations on the same characterized files, from a copy of testbench/calibration_tb.sv that also prints the four correlator sums at each decision (kept outside the repository, same day). Every corner's three calibrations end on the same code with either logic.

| Corner | Code and notch, first logic | Code and notch, chipped tones | Peak SNDR, chipped tones | notch_before_pct | mean_code_after_done |
|---|---|---|---|---|---|
| tt | 12, +2.50% | 14, -1.01% | 54.92 dB at -4 dBFS | -4.23% | 0.998 |
| ss_cold | 9, +1.82% | 10, -0.19% | 54.50 dB at -2 dBFS | -10.74% | 0 |
| ss_hot | 3, -2.03% | 2, +0.19% | 56.38 dB at 0 dBFS | -23.81% | 0 |
| ff_cold | 27, -0.27% | 27, -0.27% | 55.44 dB at -2 dBFS | +16.28% | 1.000 |
| ff_hot | 16, -0.29% | 16, -0.29% | 56.59 dB at 0 dBFS | -0.29% | -1.000 |

settle_us reads 33.74 us at every corner with both logics. The first logic missed the 1.5% row at tt, ss_cold and ss_hot, and the chipped tones meet it at all five corners. At tt the first logic's peak SNDR was 54.04 dB at code 12.

The correlator sums show the pattern breaking up. With the first logic, codes 9 and 10 at ss_cold and code 27 at ff_cold all read exactly P75 - P85 = +28672 in the correlator's units, the same value as the locked pattern of the hand-made file, so the final comparison at ss_cold tied and kept 9. With the chipped tones the final measurements read +155264 and -474444 at codes 10 and 11 (ss_cold), -228112 and -806848 at codes 14 and 15 (tt), and +188208 and +62352 at codes 26 and 27 (ff_cold). The search at tt still reads +17424 at code 14 in its 1024-cycle trial, where the 2048-cycle measurement reads -228112, so a single trial near balance can still go the wrong way and the result stays a step from the closest code (13, +0.71%). With loop_delay_s lowered by 62.5 ps in a copy of the tt file, the chipped logic ends on code 13 without input.

The mean code after done of +1 or -1 at tt and at the ff corners is a DC level in the loop's idle output without input, which the bandpass loop leaves unshaped. The first logic idles the same way at code 27 at ff_cold (1.000), and at code 14 at tt with the shorter loop delay (-0.996), so it does not come from the chips.

The chips add 11 flip-flops (the LFSR and a register for each tone sign), and synthesis now gives 2191 cells. The flow (`signoff sim signoff/dibra.toml flow`, same commit and day) reads a setup slack of 0.114 ns at the slow corner against 0.130 ns before, on the path from the mute flip-flop to the tone_en port, which the chips do not touch, a hold slack of 0.121 ns and no violation.

The logic bench's synthetic resonators, built from the design values, did not make the first logic miss by more than a step at any pole position we tried, on codes and between them from 0 to 31, also with the characterized tt file's non-bank values, so the bench has no resonator that only the chipped tones calibrate. It checks the chips on the tone outputs instead, which the first logic fails.

**Balance point off the pole (third attempt).** With the muted resonator in the model, the loop delay timed from the comparators' clock, the mute moved to the main pair's drains and the DAC switch charge in the model, the model bench (`signoff sim signoff/dibra.toml model --corner C`, 2026-12-20, commit 55dee11) ends within the notch row at tt (+0.27%), ss_cold (-0.83%), ss_hot (-0.62%) and ff_cold (+0.79%), and at five mismatch samples at tt (-0.65% to +1.00%), but at ff_hot on code 18 (-2.10%) without input and with the in-channel tone, and on code 17 with the station. At ff_hot the first trial, at code 16 (+0.84%), decides either way from run to run: on the parameters of an earlier run, the quiet calibration dropped bit 4 there and ended on 16, and the in-channel one kept it and ended on 18. The 1024-cycle correlations therefore scatter by more than the 0.18% that the plan assumed, and at ff_cold an earlier run put the balance of P75 and P85 near -1.2% instead of at the pole. The ideal loop's noise transfer 1 + z^-2 is symmetric about its zero, so equal powers at 75 and 85 MHz mean a notch at 80 MHz, but the characterized loop has a summing pole near 470 MHz, k2 off by several percent and an excess delay of about 0.23 ns, which give the noise transfer poles away from the origin and tilt it. The tilt changes over the corners, so no fixed correction in the logic takes it out. Half a bank step (0.64% at ff_cold, 1.14% at ss_hot) comes on top. The missed calibration also costs SNDR, 48.1 dB at ff_hot against 51.3 to 54.6 dB elsewhere. Both rows stay open in the pending list, with the three attempts of this section (the plain table, the chipped tones, and this one).

## Calibration at the crossed corners

Every figure here comes from the real-number model with the calibration logic, on parameter files that the model bench characterized from the extracted bank and OTA and the schematics of the other blocks, with the top level's wire loads. The runs are `signoff sim sweeps/crossed.toml model --corner C --samples 0` and `signoff sim signoff/dibra.toml model --corner C` on 2026-12-22, before commit 2fe5345 and on its tree, and copies of testbench/calibration_tb.sv outside the repository. The copies ran the bench's three calibrations on those files, or held the bank at one code and printed the four correlator sums of each window. Each run of the model is deterministic. A copy reproduced the bench's final codes wherever both ran.

**A code low at 1.32 V and -40 C, and at 1.08 V and 125 C with fast transistors.** With the logic of commit 2c5555f, the model bench read notch_after_pct -1.99% at tt_hv_cold (code 18 with the station, 17 otherwise) and -2.09% at ff_lv_hot (code 13 in all three cases). The codes nearest 80 MHz there are 17 (-0.40%) and 12 (-0.58%). The copies on the parameter files of the other crossed corners found three more misses: ff_lv_cold ended on 23 (+2.53%) against 25 (-0.04%), ss_bcs_hot on 11 with the station (+1.65%), and ff_wcs_cold on 11 with the station (-1.54%). No bench had run the calibration at a crossed corner. The row notch_after_calibration_crossed of sweeps/crossed.toml now holds it at tt_hv_cold and ff_lv_hot, and make crossed runs it.

**Cause.** The balance P75 = P85 lies away from the pole, by up to three codes at ff_lv_cold, and near the pole the ratio hardly moves. At ff_lv_hot (Q of 11) codes 11, 12 and 13 all read P75/P85 between -1 and +1 dB, and the seven windows of one code scatter by about 0.8 dB. At tt_hv_cold codes 16 and 17 read about +0.5 dB, code 18 -1.3 dB and code 19 -8 dB. A chip inverts a tone once a table period, and that spreads each tone over about 5 MHz (fs/64) either side of its frequency. The two powers therefore weigh the noise transfer over 70 to 80 and 80 to 90 MHz, not at 75 and 85 MHz, and any tilt of the transfer across that span moves the balance. The last comparison, of the found code with the next code up, can neither move down nor move further than one code.

**First attempt, the least fs/4 power.** Before the logic was built, the plan chose a last step that drives both tone cells with an fs/4 tone and keeps the code of least residual power among found - 1, found and found + 1. That residual's power is flat where Q is low. At ff_lv_hot the mean powers of codes 11 to 14 lie within 1 dB of each other, with chips of 64, 128, 256 or 512 cycles. Without chips the loop locked into a pattern of period 4, and at most codes every window read the same sums. With 1536-cycle windows and the plan's choice, the calibration still ended on 13 at ff_lv_hot with the station and with the in-channel tone (-2.09%). At tt_hv_cold it ended on 16 (+1.26%) without input.

**Fix, the in-phase part of the fs/4 tone.** The part of that residual in phase with the tone changes sign where the pole crosses 80 MHz, and the part in quadrature follows the loss. Correlated against the tone's own signs at the table's full magnitude over 1024 cycles, the in-phase sum reads -92 and +143 at codes 15 and 16 at ff_hot (means of five windows), and -126 and +98 at codes 11 and 12 at ff_lv_hot. It rises by 220 to 410 a code, and the windows of one code scatter by up to about 80. At the seven corners scanned the sum is zero with the pole 0.02% (ff_hot) to 0.58% (ff_cold) above 80 MHz, so it tracks the pole however the balance of the two tones lies. The last step measures it at the found code. It then steps one code at a time towards 80 MHz, as the sign says, until the sign turns or five codes have been measured. Of the last two codes it keeps the one whose sum has the smaller square (rtl/calibration.sv). Its result, worst of the three calibrations:

| Runs | Final codes (no input, station, in-channel tone) | notch_after_pct, worst | Before |
|---|---|---|---|
| tt, ss_cold, ss_hot, ff_cold, ff_hot (model bench) | 13, 13, 13; 10, 10, 9; 2, 2, 2; 26, 26, 26; 15, 15, 15 | +0.21%, +1.30%, -0.45%, +0.55%, +0.60% | -1.49%, -0.69%, -0.45%, -0.75%, -0.88% |
| tt_hv_cold, ff_lv_hot (copies on the model bench's files) | 17, 17, 17; 12, 12, 11 | -0.40%, +0.98% | -1.99%, -2.09% |
| ff_lv_cold, ff_wcs_cold, ff_wcs_hot, ss_bcs_hot, ss_hv_cold, ss_hv_hot, tt_lv_hot (copies) | 25; 10; 3; 12; 11, 10, 11; 3; 6 | -0.04%, +0.39%, -0.02%, +0.06%, +1.45%, +1.03%, -0.57% | +2.53%, -1.54%, -0.02%, +1.65%, -0.51%, -1.23%, -0.57% |
| five mismatch samples at tt (model bench in the sign-off run of commit 2fe5345; before, copies) | | -0.01% to +1.16% | -0.77% to +1.16% |

The model bench did not run at ss_hv_cold, where its whole-top-level AC run stopped with 'timestep too small', nor at ss_bcs_cold, where the characterization stopped the same way. Both are the edge of the ss operating point that the pending list keeps. The copy at ss_hv_cold ran on the parameter file that the characterization had written before the stop. The calibration now ends 8750 to 12206 cycles after reset (27.3 to 38.1 us), as the walk measures two to five codes. The runs above read 27.3 to 30.9 us.

**Tone polarity of the hand-made parameters.** scripts/model_run.tcl and tests/cases/params_tt_design.txt gave the tone cells +0.0375 V a cell. The characterization reads -0.035 V at every corner, the same sign as the direct cells. The powers of the search do not depend on that sign, but the in-phase part does. On the old sign, the logic bench's synthetic resonators drove the walk away from 80 MHz, and it ended five codes off. Both files now carry -0.0375 V.

**Peak SNDR at the new codes.** The model's peak SNDR reads 53.76 dB at tt (code 13, was 51.74 dB at code 14) and 53.15 dB at ff_cold (code 26, was 49.65 dB at code 27), which meets 50 dB there. At ff_hot it reads 48.82 dB (code 15, was 49.30 dB at code 16). On the bench's four levels the peak at ff_hot falls at 0 dBFS either way. A copy of the sweep on nine levels (-12, -10, -8, -6, -4, -3, -2, -1 and 0 dBFS) read 51.00 dB at -1 dBFS at code 15 and 50.44 dB at code 16. Code 15 read the higher figure at six of the nine levels. The noiseless loop's figure moves by a few dB from level to level, as doc/model.md says.

**At the crossed corners.** `make crossed` on the tree of commit 2fe5345 (2026-12-22, doc/crossed-corners.md) reads notch_after_pct -0.40% at tt_hv_cold and +0.98% at ff_lv_hot. The model's peak SNDR there reads 52.92 dB (code 17, as before) and 46.46 dB (code 12, was 45.09 dB at code 13). The whole modulator's -6 dBFS tone at ff_lv_hot now runs at code 12 and reads -2.11 dB from the ideal STF, against -1.92 dB at code 13 before. At tt_lv_hot it stays at code 6 and -1.11 dB. Code 12 is the code nearest 80 MHz there. The tone row stays open at that corner, as the section on that corner records.

**Logic.** The last step adds a 36-bit candidate register, a fourth bit to the step counter and the walk's direction. The correlators and the serial squarer stay as they were. In the last step the first correlator takes the tone's signs and the other three are held at zero. Synthesis gives 2472 cells, 407 of them flip-flops. The flow (`signoff sim signoff/dibra.toml flow`, 2026-12-22) reads a setup slack of 0.130 ns at the slow corner on the path from the mute flip-flop to the tone_en port, a hold slack of 0.121 ns and no violation. The logic bench now holds the final code to the code nearest the pole (within half a step) at seven synthetic resonators, including 13.2, 13.8 and 25.75. A planted fault that keeps the farther of the last two codes fails it. The first cut switched the tones to the fs/4 tone one cycle after the window ended, so the first table period of the last step began with one sample of the old tones, and the logic bench's check of the tone signs failed there; the switch now takes the step's next value, on the edge that starts the table period. The check on the final code is not a claim that the walk finds the nearest code on the circuit's loop: at the model bench's corners and samples it ended on the nearest code in 21 of 30 calibrations, and one code above 80 MHz in the others, all within the notch row.

## Characterization

**Outer thresholds 8% wide at ss_cold with the tones on.** The first version of the characterization searched the comparator thresholds with tone_en high, and the outer thresholds read +-0.1602 V at ss_cold against the ladder's +-0.1478 V (+-0.1515 V against +-0.1501 V at tt). The tone cells' 25 uA then flows in the sum_amp loads, which most likely moves the sum_amp's output common mode away from the ladder's; this was not split further. The search now runs with tone_en low and reads +-0.1479 V at ss_cold and +-0.1502 V at tt. During the calibration, with the tones on, the outer thresholds stay about that much wider at ss_cold.

**Summing gain read 0.5% off in a second AC run with KLU.** The block deck of the characterization reads the sum_amp's gain from node 2 in its second AC run, after the mute source and the AC magnitudes are altered. With KLU that run read -1.2150 + 0.2069j, against -1.2214 + 0.2089j from the first run or with ngspice's Sparse solver, which agree. With nodesets added, KLU stopped the same AC runs with 'out of memory'. The block deck therefore runs on Sparse. The transconductor bench reads its mute rejection in a second AC run under KLU too, and there KLU and Sparse agree within 0.001 dB (tt, ff_hot and two mismatch seeds).

**Clocked deck stopped at node ibias.** At tt with reltol 1e-3, the clocked deck of the characterization stopped 40 ns in with 'timestep too small' at node ibias, while the comparator levels jumped at each stop of the transient. Each level is now smoothed over 0.1 ns by an RC, and the deck runs through at every corner tried (tt, ss_cold and two mismatch samples at tt).


## Tone at 1.08 V and 125 C with fast transistors

The -6 dBFS tone through the whole modulator at ff, 1.08 V and 125 C (ff_lv_hot in sweeps/crossed.toml) reads -1.86 dB from the ideal STF at the model's code 14, against the 1.5 dB of the tone row, and -1.10 dB at code 8 at tt, 1.08 V and 125 C (tt_lv_hot) (`make crossed` on 2026-12-21, on the circuit of commit 4b624c4 with the bank and the OTA extracted, doc/crossed-corners.md). An earlier `signoff sim` of the same bench at the two corners read the same figures. Except where an entry says otherwise, every figure below comes from copies of the resonator bench's trim deck and of the modulator bench's script run outside the repository on that circuit or on working copies of it, with the bank and the OTA extracted from each copy's own layout scripts (Magic, capacitance only) and every other block as its schematic, on 2026-12-21.

**Cause.** The miss is the sum of two terms. Gm_in over the DAC unit (105.5 uS over 17.08 uA, from the model bench's characterization at that corner) sits 0.77 dB below the ideal STF, against 0.56 dB at ff_hot, because Gm_in falls 2.6% at 1.08 V. The resonator's Q of 11 at the calibrated code costs 1.09 dB more by 1/(2 - exp(-pi/2Q)), and the two add up to the -1.86 dB measured. Split into the admittances of every block on the two nodes at the pole (the trim deck at code 13, the DAC held as the trim holds it), each OTA's output conductance reads 18.4 to 18.8 uS a side at ff_lv_hot against 9.5 to 10.0 uS at ff_hot, 11.6 uS at ss_hot and 6.5 uS at tt. The NMOS half gives 15 uS of it. Its sinks sit 31 mV deeper in triode than at ff_hot (0.176 V against a saturation voltage of 0.21 V, 154 uS against 98 uS), because the replica current behind the cascode gate rises 8% from 1.08 to 1.32 V with the drain voltage of the NMOS mirror that feeds the PMOS reference, and the NMOS cascode, at five times its replica's density, keeps only 15 mV above saturation (75 uS against 46 uS). The transconductor's PMOS output cascode is in triode there as well (0.152 V against 0.193 V), which adds 11 mrad of loss and takes its IM3 to -57 dBc.

At the five locked corners the sinks' triode conductance rises with temperature as the OTA's lag does, and the lag less the output conductance's share stays within 49 to 69 mrad, which holds Q. That balance rests on the slow corners running at 1.08 V and the fast ones at 1.32 V. At 1.08 V and 125 C the slow corner's lag is 20 mrad larger than the fast corner's and its bank code leaves 13 mrad less lead, while the same sink level gives the fast corner, with its higher currents, the higher output conductance. In the attempts below the two corners' net lead stayed about 48 mrad apart whatever the sink level, where Q of 25 allows 40.

**Attempt 1, room for the output cascodes at 1.08 V.** The transconductor's fold nodes were held about 0.27 V below vdd by a V/R replica of its output cascode (5 uA into a 96 um rppd) instead of the weak diode, and the OTA's fold nodes were raised 40 mV by a 56 um top resistor. Q at ff_lv_hot rose from 11.1 to 13.8, at tt_lv_hot from 21 to 27 and at ss_bcs_hot from 17 to 23, and the locked corners read 29.5 (ff_cold) to 102. The modulator bench read -1.73 dB at ff_lv_hot (code 14) and -1.15 dB at tt_lv_hot (`signoff sim` of the copy's crossed configuration). The OTA's output conductance at ff_lv_hot stayed at 17.1 to 17.8 uS, and the drawn OTA read 286 uS and 4.32 degrees at ss_hot in its own bench, outside the rows of signoff/resonator.toml (290 uS, 4.3 degrees).

**Attempt 2, the NMOS cascode at its replica's density.** Wider NMOS output cascodes (14, 20, 30 and 40 um at 0.8 um), with the sink level set again by the replica resistor or by a replica at the cascode's own density, keep 70 to 220 mV above saturation at 1.08 V. Whenever Q at ff_lv_hot passed about 20, Q at ss_hot went negative: 14 um read 18.0 against -247, 20 um 25.8 against -83, and 30 um with a matched replica read 13.2, 21.3 and 31.5 at ff_lv_hot against 76, -158 and -56 at ss_hot for replica resistors of 20, 24 and 28 um, because the sinks leave triode at ss_hot, where the lag is largest. The modulator bench's script read -1.73 dB at ff_lv_hot with the 20 um resistor (code 12) and -1.35 dB with the 24 um one (code 12), but the 24 um resistor leaves Q at ss_hot negative.

**Attempt 3, lead that follows the passives.** This attempt combined the 30 um cascode with the 24 um replica resistor, a 9 fF capacitor across each OTA's degeneration (its lead follows R*C, so the slow corners with their wcs passives get more), the bank's unit resistor cut from 9.6 to 3.4 um (less lead that grows with the code), and the transconductor of attempt 1. The capacitor was added to the extracted OTA's netlist and not drawn. Q read 81 (tt), 38.6 (ss_cold), 145 (ss_hot), 33.4 (ff_cold), 54 (ff_hot), 20.3 (ff_lv_hot), 41 (tt_lv_hot), 65 (ss_bcs_hot) and -130 (ss_hv_hot), and the modulator bench's script read -1.32 dB at ff_lv_hot (code 15), which meets the row. The OTA alone then lags 1.78 degrees at ff_cold and 2.11 degrees at ss_cold (a copy of the OTA's own bench on that netlist), below the 2.2 degrees of the OTA's lag row in signoff/resonator.toml, which is a gate, so this attempt does not land either. That row's bars were derived from the spread of an OTA without such a lead, and this path needs the row settled before it can go on, with the capacitor drawn and every row run again.

**A smaller lag needs a far smaller loss.** A 16/0.15 um PMOS output cascode and 70/0.4 um fold sources (with the PMOS mirrors at 0.4 um) cut the OTA's lag at tt from 2.87 to 0.84 degree and its spread over the corners from 1.55 to 0.64 degree (schematic OTA alone), but Q fell to 5 to 10 at every corner on the extracted cells, and to 6 to 15 with the bank's resistors almost removed, because the lag had been cancelling the loads of the sum_amp, the OTA inputs and the output stacks. Such an OTA needs an output conductance near 1.5 uS, as the entry on output stacks with room at 1.08 V found.

None of the three attempts is in circuits/, the row stays open in the pending list, and the crossed corners' record keeps the fault at ff_lv_hot.

## Code table without the top level's wire loads

**The table stood a bank step above the circuit.** The model's code table, the resonator bench, `make noise` and `make scan` all take their poles from the trim deck, which placed the transconductor, the resonator, the sum_amp and the DAC on the loop's nodes but not the top level's wire loads on node 1 (15 fF a side), node 2 (10 fF) and the summing node (12 fF). Every pole of the table, and so the model's resonator at each code, stood 1.5 to 1.8% above the circuit's at the same code, about one bank step. The model then calibrated to a code about one step above the one the circuit needed, every transistor run at the model's code ran that far off, and the notch row was judged on a resonator that was not the circuit's. No bench compared the table with the whole top level at the same code, and the modulator bench, which runs the whole top level, reads only the tone amplitude, which holds a code away from the best.

The model bench now runs the whole dibra top level (every block and wire load, the clock held low, the DAC's inputs held at +1 as the trim deck holds them) at its calibrated code and prints the pole's distance from the table's pole at that code in bank steps, which the row code_table_pole of signoff/dibra.toml holds within a quarter step at every corner. On the old trim deck it read -1.006 steps at tt, code 14: 78.823 MHz against 80.213 MHz (`signoff sim signoff/dibra.toml model --corner tt --samples 0`, 2026-12-21, scripts of commit 3308536, schematic with the extracted bank and OTA).

**Fix.** The six loads form the subcircuit loop_wires in circuits/dibra.sp, which the top level places, and so do the trim deck, the stability bench and the characterization's block and clocked decks, so the decks cannot drift from the top level. The circuit is unchanged. In the sign-off run of commit 28ae003 (`signoff run signoff/dibra.toml` on a clean clone, 2026-12-21, schematic with the extracted bank and OTA) the row reads +0.013 (tt), +0.178 (ss_cold), +0.000 (ss_hot), +0.027 (ff_cold) and +0.007 (ff_hot) steps, and -0.031 to +0.037 over the five samples at tt.

The model's calibration now ends on codes 14 (tt), 10 (ss_cold), 2 (ss_hot), 27 (ff_cold) and 16 (ff_hot), against 14, 11, 3, 27 and 18 on the old table. The notch row holds at every corner, from -1.49% (tt) to -0.45% (ss_hot), and the miss at ff_hot (-2.10%) is gone. At tt the calibration ends on code 14 without input, a step below the trim's nearest code 13 (+0.21%), and on 13 with the station and with the in-channel tone, so the row holds there by 0.008%. The peak SNDR of the model reads 49.65 dB at ff_cold, where it read 51.39 dB on the old table at the same code, and 49.30 dB at ff_hot, so that row now misses at two corners. The resonator's Q at the codes that bracket 80 MHz rises to 30.7 to 83.2, and the bank step at ss_hot to 2.31% with one spare code below the bracketing pair. At the crossed corners (`make crossed` on commit 28ae003, doc/crossed-corners.md) the trim's Q misses 25 at four corners instead of six (ff_lv_cold now reads 25.2 and ff_wcs_cold 25.1), and the whole modulator's tone reads -1.92 dB at ff, 1.08 V and 125 C (code 13) and -1.11 dB at tt, 1.08 V and 125 C (code 6), against -1.86 and -1.10 dB on the old table; the attempts of the section on that corner were made on the old table.

**Spectra at the model's code on the same commit.** `make spectrum` at tt and ss_hot, -6 and -2 dBFS, on commit 28ae003 ran at the model's codes 14 and 2 and read 48.29, 47.04, 46.68 and 50.91 dB on transistors against 48.15, 56.41, 50.30 and 51.08 dB on the model at the same code and stimulus (doc/spectrum.md). The four rows of the runs table had first been recorded as failed with no code: scripts/spectrum_record.tcl still looked for trim_code, which the bench stopped printing when it moved to the model's code (commit 083b4bf). It now reads model_code and puts each row at the end of the runs table rather than at the end of the file.

## The noise total

**ngspice's integrated total read 4.5 times low.** scripts/noise.tcl took the channel's noise from inoise_total of ngspice's noise2 plot. On the trim deck at tt and code 13 (the run of `make noise` on commit 28ae003 and a copy of its deck outside the repository, 2026-12-21, schematic with the extracted bank and OTA) that total reads 68.9 uV, while the same run's input-referred density, 217.5 nV/rtHz at 80 MHz and nearly flat, integrates over 79 to 81 MHz to 307.6 uV. The output density at node 2 over the deck's differential AC gain (26.7 at 80 MHz) integrates to 307.9 uV, so the density is right and the total is not; onoise_total is likewise 0.31 of its own density's integral. Why ngspice's total disagrees on a 41-point linear sweep was not looked into. No bench had compared the total with the density, and the datasheet carried 68.9 uV rms and an SNR bound of 72.3 dB at tt.

**Fix.** scripts/noise.tcl writes the input-referred density and integrates its square over the band itself, and fails on a density that is missing, empty, garbled, not rising in frequency, not positive or not spanning the band. `make noise` on commit 28ae003 reads 273 (ff_cold) to 350 uV rms (ss_hot) and 308 uV at tt, an SNR bound at full scale of 58.2 to 60.3 dB (doc/noise.md).

## Statements that claimed more than the benches show

Four statements of the README and the datasheet were false or claimed more than their runs hold for. They were corrected in the documents alone; nothing below was simulated in this repository, and the figures come with the request that reported them (2026-12-21, runs outside the repository).

**Start-up of every node.** The results row and the datasheet read as if every common-mode node settled within 20 mV in at most 1.21 us. The start-up bench watches node 1, node 2, the summing node, ref_mid, the two CMFB nodes, bit 0's plates and three bias lines, but not the summing amplifier's AC-coupled input gates, which are biased through about 0.7 Mohm behind 1 pF. After a 10 ns supply ramp from all nodes at 0 V their common mode was reported to take 2.7 us at tt, 3.1 us at ss_cold and 4.1 us at ss_hot. The claims now name the nodes watched and say that those gates miss 2 us after a fast ramp.

**The held code and the temperature.** The datasheet said that the code is held after calibration, but not that it does not follow the die temperature. At tt and 1.2 V the pole was reported to move about 0.09% a degree, so a die that warms by about 17 degrees after calibration takes the notch outside 1.5%. The specification asks only for a start-up calibration; the datasheet's Calibration section now says that the code is held until the next reset.

**Noise figures.** The figures from ngspice's integrated total are withdrawn and replaced by those of the mended `make noise` (the noise total, above).

**The comparator row.** The comparator bench times only the middle comparator (xcmp1); the outer two decide about their own thresholds and were reported to decide more slowly at the slow corners, within 0.7 ns. The README's results row and bench table and a sentence under the datasheet's table now say that the figures are the middle comparator's.

# Design notes

Each entry is a failure met while designing, with its cause and the fix. Every figure here is from a schematic simulation (transistors with junction areas and estimated wire loads) of one bench at the corner named, run on the circuit as it stood at the time, and not from the sign-off run whose figures the README gives.

## Whole modulator

**Bank trimmed 8% off in the loop.** The first modulator run at tt took its code (14) from an AC trim of the resonator alone, with estimated loads on the nodes. Run with the real transconductor, sum_amp and DAC on the nodes, code 14 put the pole at 73.2 MHz. The loop then locked into a plain +1, +1, -1, -1 pattern with no code of magnitude 3, and the tone read -0.53 dB against the ideal STF. The AC trim now carries every block that hangs on the two nodes, and the same run at code 10 read -0.17 dB.

**Trim with a DAC cell half on.** With the clock held, the middle comparator sits exactly balanced in the operating point, because its input and threshold are both zero. One DAC cell was then half on, with its cascode pressed into triode, and the trim read Q = 17 where the running loop sees about 40. The trim holds the DAC at code +1 through the flip-flops' 5.4 kohm load at CML levels instead.

**Bank range lost at ss_hot.** The loads of the blocks on the nodes added about 9% to the node capacitance, so with the fixed pair at 16 cells the right code at ss_hot fell below code 0. The fixed pair is now 12 cells. The codes at the corners are 4 (ss_hot) to 28 (ff_cold), and the largest step is 2.7%.

**More series resistance lowered Q.** The loads on the nodes (sum_amp inputs, transconductor and DAC outputs) cost Q, which fell to 20 at ss_cold. The first attempt raised the bank's series resistor from 5.0 to 6.2 kohm and Q fell to 15. A series R*C adds phase lead, which is loss like a parallel conductance, and only the OTA's excess lag works against it. The resistor is now 3.8 kohm, for Q of 27.5 (ss_cold) to 60 (tt) at the calibrated code.

**Node 1 held at 1.0 V for a microsecond at power-up.** The transconductor's gate bias came from a 5 uA replica, which also had to charge the two 9.5 pF input couplers. Until the gates rose, the main pair was off and the fold sources pushed node 1 up to 1.0 V, beyond what the CMFB of ota2 can sink, and the start-up took 1.83 us at tt. The replica now runs at 45 uA and the gate bias resistors are 20 kohm, so the same start-up takes 0.34 us. The coupling loss rises from 0.044 to 0.050 dB.

**No operating point at ss_cold.** The whole modulator's operating point failed at ss_cold (1.08 V, -40 C) with reltol=1e-4, through gmin and source stepping, and the run stopped with 'timestep too small' at node ibias. The trim deck, which leaves out the comparators and drivers, converged. The modulator deck now runs at ngspice's default reltol of 1e-3, with which the same corner converges and reads -0.08 dB. It also runs in two thirds of the time.

**Every transient ran twice.** A deck with both a .tran card and a control block that calls run executes the transient twice in batch mode. The modulator and start-up decks now start the transient from the control block only, which halved the modulator's CPU time to about 12 minutes a corner.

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

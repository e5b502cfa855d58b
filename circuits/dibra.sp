* DIBRA modulator top level

* Estimated wire loads of the top-level routes on node 1, node 2 and the summing node.
* The benches that build the loop's nodes without this top level (the resonator trim and
* every deck made from it, the characterization and the stability bench) place this
* subcircuit too, so that their poles are the top level's.
.subckt loop_wires n1p n1n n2p n2n sp sn vss
cw_n1p n1p vss 15f    ; route from the transconductor, ota2 and the DAC to the bank and the sum_amp
cw_n1n n1n vss 15f
cw_n2p n2p vss 10f    ; route from ota1 to the bank and the sum_amp
cw_n2n n2n vss 10f
cw_sp sp vss 12f      ; route from the sum_amp to the three comparators and the direct DAC cells
cw_sn sn vss 12f
.ends loop_wires

.subckt dibra vinp vinn clk ibias code0 code1 code2 code3 code4 tone0 tone1 tone_en mute dout0 dout1 dout2 vdd vss

* bias distribution
xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref b_dac b_cmp0 b_cmp1 b_cmp2 vdd vss bias

* loop filter
xgm vinp vinn n1p n1n vdd vss b_gm b_aux mute transconductor
xres n1p n1n n2p n2n code0 code1 code2 code3 code4 vdd vss b_ota1 b_ota2 resonator
xsum n1p n1n n2p n2n sp sn vdd vss b_sum sum_amp

* quantizer
xref ref_hi ref_mid ref_lo vdd vss b_ref ref_ladder
xcmp0 sp sn ref_lo ref_hi ck ckb qp0 qn0 vdd vss b_cmp0 comparator
xcmp1 sp sn ref_mid ref_mid ck ckb qp1 qn1 vdd vss b_cmp1 comparator
xcmp2 sp sn ref_hi ref_lo ck ckb qp2 qn2 vdd vss b_cmp2 comparator

* feedback
xdac qp0 qp1 qp2 qn0 qn1 qn2 tone0 tone1 tone_en ck ckb n1p n1n sp sn vdd vss b_dac dac

* clock and outputs
xclk clk ck ckb vdd vss clock_driver
xout0 qp0 qn0 dout0 vdd vss out_driver
xout1 qp1 qn1 dout1 vdd vss out_driver
xout2 qp2 qn2 dout2 vdd vss out_driver

* estimated wire loads of the top-level routes
xwires n1p n1n n2p n2n sp sn vss loop_wires
cw_ref_hi ref_hi vss 8f
cw_ref_mid ref_mid vss 8f
cw_ref_lo ref_lo vss 8f
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_qp0 qp0 vss 8f
cw_qn0 qn0 vss 8f
cw_qp1 qp1 vss 8f
cw_qn1 qn1 vss 8f
cw_qp2 qp2 vss 8f
cw_qn2 qn2 vss 8f
.ends dibra

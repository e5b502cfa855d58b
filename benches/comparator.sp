comparator decision time at 5 mV overdrive after a full-scale opposite decision
.options num_threads=1

.param period=3.125n
.param cm={vdd-0.3}
.param fs=0.3
.param od=5m

vdd vdd 0 {vdd}
* one supply a block, for its current
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vddk vddk 0 {vdd}
vddo vddo 0 {vdd}

* clock from a 50 ohm source, 50 ps edges, rising at 0.5 ns + k T
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
rclk clks clk 50
xclock clk ck ckb vddk 0 clock_driver

* sum_amp output through its 3 kohm loads and 5 fF of wire, stepped 0.15 ns
* after each falling edge as the DAC would move it
vinp ip 0 pwl(0 {cm-fs/2} 2.25n {cm-fs/2} 2.35n {cm+od/2} 5.375n {cm+od/2} 5.475n {cm+fs/2} 8.5n {cm+fs/2} 8.6n {cm-od/2})
vinn in 0 pwl(0 {cm+fs/2} 2.25n {cm+fs/2} 2.35n {cm-od/2} 5.375n {cm-od/2} 5.475n {cm-fs/2} 8.5n {cm-fs/2} 8.6n {cm+od/2})
rsp ip sp 3k
rsn in sn 3k
csp sp 0 5f
csn sn 0 5f

* V/R current into the bias block, on its own supply
vddb vddb 0 {vdd}
ibench vddb ibias {ibias}
xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref bd b0 b1 b2 vddb 0 bias

* reference ladder
vddr vddr 0 {vdd}
xref rhi rmid rlo vddr 0 b_ref ref_ladder

* quantizer, comparator 1 is the one measured
xcmp0 sp sn rlo rhi ck ckb q0p q0n vddc 0 b0 comparator
xcmp1 sp sn rmid rmid ck ckb q1p q1n vddc 0 b1 comparator
xcmp2 sp sn rhi rlo ck ckb q2p q2n vddc 0 b2 comparator

* DAC switch gates and clock load, its currents into held nodes
vn1 n1 0 {vdd/2}
rn1p n1 n1p 100
rn1n n1 n1n 100
rdsp vdd dsp 3k
rdsn vdd dsn 3k
vtone tl 0 0
xdac q0p q1p q2p q0n q1n q2n tl tl tl ck ckb n1p n1n dsp dsn vddd 0 bd dac

* output drivers
xout0 q0p q0n dout0 vddo 0 out_driver
xout1 q1p q1n dout1 vddo 0 out_driver
xout2 q2p q2n dout2 vddo 0 out_driver
cd0 dout0 0 10f
cd1 dout1 0 10f
cd2 dout2 0 10f

.control
tran 2p 12.5n 0 5p
let vclk = v(ck)
let vlatch = v(xcmp1.lp) - v(xcmp1.ln)
let vsource = v(ip) - v(in)
let vinput = v(sp) - v(sn)
let vq = v(q1p) - v(q1n)
wrdata decision.txt vclk vlatch vsource vinput vq

* clock edges at the latches, and the output driver after the falling edge
let v10 = 0.1*v(vdd)[0]
let v50 = 0.5*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
meas tran ck_rise trig v(ck) val=$&v10 rise=2 targ v(ck) val=$&v90 rise=2
meas tran ck_fall trig v(ck) val=$&v90 fall=2 targ v(ck) val=$&v10 fall=2
meas tran ckb_rise trig v(ckb) val=$&v10 rise=2 targ v(ckb) val=$&v90 rise=2
meas tran ckb_fall trig v(ckb) val=$&v90 fall=2 targ v(ckb) val=$&v10 fall=2
let clock_edge_ps = max(max(ck_rise, ck_fall), max(ckb_rise, ckb_fall))*1e12
meas tran dout_up trig v(ck) val=$&v50 fall=2 targ v(dout1) val=$&v50 rise=1
meas tran dout_down trig v(ck) val=$&v50 fall=4 targ v(dout1) val=$&v50 fall=1 td=11n
let dout_ns = max(dout_up, dout_down)*1e9
meas tran skew_r trig v(ckb) val=$&v50 fall=2 targ v(ck) val=$&v50 rise=2
meas tran skew_f trig v(ckb) val=$&v50 rise=2 targ v(ck) val=$&v50 fall=2
print clock_edge_ps dout_ns

* junction area that the kit fills in, one input device
let input_drain_area_um2 = @n.xcmp1.xin1.nsg13_lv_nmos[ad]*1e12
print input_drain_area_um2

* supply currents over two periods, bias pins excluded
meas tran icmp avg i(vddc) from=3.625n to=9.875n
meas tran idac avg i(vddd) from=3.625n to=9.875n
meas tran iclk avg i(vddk) from=3.625n to=9.875n
meas tran iout avg i(vddo) from=3.625n to=9.875n
let comparator_ma = -icmp/3*1e3
let dac_vdd_ma = -idac*1e3
let clock_driver_ma = -iclk*1e3
let out_driver_ma = -iout/3*1e3
print comparator_ma dac_vdd_ma clock_driver_ma out_driver_ma
* CPU record for CI
rusage all
.endc
.end

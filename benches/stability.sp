resonator common-mode loops, Middlebrook double injection
.include circuits/dibra.sp
.options num_threads=1

* supply and the V/R current into the bias block
vdd vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref b_dac b_cmp0 b_cmp1 b_cmp2 vdd 0 bias

* bank at the typical code 14
vb0 b0s 0 0
vb1 b1s 0 {vdd}
vb2 b2s 0 {vdd}
vb3 b3s 0 {vdd}
vb4 b4s 0 0
rb0 b0s b0 500
rb1 b1s b1 500
rb2 b2s b2 500
rb3 b3s b3 500
rb4 b4s b4 500

* resonator wiring with each common-mode loop brought out to a probe
xota1 n1p n1n n2p n2n vdd 0 b_ota1 cmo1 cmi1 ota
xota2 n2p n2n n1n n1p vdd 0 b_ota2 cmo2 cmi2 ota
xbank1 n1p n1n b0 b1 b2 b3 b4 0 cap_bank
xbank2 n2p n2n b0 b1 b2 b3 b4 0 cap_bank
cw1p n1p 0 12f
cw1n n1n 0 12f
cw2p n2p 0 12f
cw2n n2n 0 12f
cwc1 cmo1 0 2f
cwc2 cmo2 0 2f

* probes: the voltage source sits between the common-mode amplifier output (y)
* and the sink gates (x), the current source drives y
vpr1 cmi1 cmo1 dc 0 ac 0
ipr1 0 cmo1 dc 0 ac 0
vpr2 cmi2 cmo2 dc 0 ac 0
ipr2 0 cmo2 dc 0 ac 0

* input transconductor on node 1, its input at rest through 50 ohm a side
rsigp vinp 0 50
rsign vinn 0 50
xgm vinp vinn n1p n1n vdd 0 b_gm b_aux 0 transconductor

* sum_amp on both nodes, three comparator inputs on its outputs
xsum n1p n1n n2p n2n sp sn vdd 0 b_sum sum_amp
csp sp 0 45f
csn sn 0 45f

* DAC held at code +1 at CML levels through the flip-flops' 5.4 kohm, clock held
* With the clock held the middle comparator would sit balanced and leave one cell half on.
vhigh high 0 {vdd}
vlow low 0 {vdd-0.69}
rdp0 high dp0 5.4k
rdn0 low dn0 5.4k
rdp1 high dp1 5.4k
rdn1 low dn1 5.4k
rdp2 low dp2 5.4k
rdn2 high dn2 5.4k
vck ck 0 0
vckb ckb 0 {vdd}
vtone0 tone0 0 0
vtone1 tone1 0 0
vtone_en tone_en 0 0
xdac dp0 dp1 dp2 dn0 dn1 dn2 tone0 tone1 tone_en ck ckb n1p n1n sp sn vdd 0 b_dac dac

* the top level's wire loads on node 1, node 2 and the summing node
xwires n1p n1n n2p n2n sp sn 0 loop_wires

.control
set wr_singlescale
set wr_vecnames=0
op
let node1_cm = (v(n1p) + v(n1n))/2
let node2_cm = (v(n2p) + v(n2n))/2
echo "node1_cm_v = $&node1_cm"
echo "node2_cm_v = $&node2_cm"
echo "cmfb1_v = $&v(cmo1)"
echo "bias1_v = $&v(b_ota1)"
let supply = -1000*i(vdd)
echo "supply_ma = $&supply"

* ota1 loop
alter @vpr1[acmag] = 1
ac dec 20 1e4 1e10
let tv = -v(cmo1)/v(cmi1)
alter @vpr1[acmag] = 0
alter @ipr1[acmag] = 1
ac dec 20 1e4 1e10
let ti = (1 + i(vpr1))/(-i(vpr1))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_ota1.txt t
alter @ipr1[acmag] = 0

* ota2 loop
alter @vpr2[acmag] = 1
ac dec 20 1e4 1e10
let tv = -v(cmo2)/v(cmi2)
alter @vpr2[acmag] = 0
alter @ipr2[acmag] = 1
ac dec 20 1e4 1e10
let ti = (1 + i(vpr2))/(-i(vpr2))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata loop_ota2.txt t
* CPU record for CI
rusage all
.endc
.end

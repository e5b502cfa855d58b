DIBRA start-up from all nodes at 0 V, clock held
.include circuits/resonator.sp
.include circuits/dibra.sp
.options num_threads=1

* supply and bias current ramp together over 0.5 us
vsupply vdd 0 pwl(0 0 0.5u {vdd})
ibench vdd ibias pwl(0 0 0.5u {ibias})

* input source at rest, 50 ohm per side
rsigp vinp 0 50
rsign vinn 0 50

* clock held low through its source
vclock clock_source 0 0
rclock clock_source clk 50

* typical bank code 15 (b0 to b3 set) and tones off, from a register on the same supply
rcode0 code0 vdd 500
rcode1 code1 vdd 500
rcode2 code2 vdd 500
rcode3 code3 vdd 500
rcode4 code4 0 500
vtone0 tone0 0 0
vtone1 tone1 0 0
vtone_en tone_en 0 0

* mute high, as the calibration logic holds it from reset
rmute mute vdd 500

xdibra vinp vinn clk ibias code0 code1 code2 code3 code4 tone0 tone1 tone_en mute dout0 dout1 dout2 vdd 0 dibra
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f

.control
tran 1n 3u uic
let cm_node1 = (v(xdibra.n1p) + v(xdibra.n1n)) / 2
let cm_node2 = (v(xdibra.n2p) + v(xdibra.n2n)) / 2
let cm_sum = (v(xdibra.sp) + v(xdibra.sn)) / 2
let ref_mid = v(xdibra.ref_mid)
let cmfb1 = v(xdibra.xres.cm1)
let cmfb2 = v(xdibra.xres.cm2)
* bit 0's plates keep their names through extraction
let plate_bank1 = v(xdibra.xres.xbank1.xb0_bp)
let plate_bank2 = v(xdibra.xres.xbank2.xb0_bn)
let bias_gm = v(xdibra.b_gm)
let bias_ota1 = v(xdibra.b_ota1)
let bias_dac = v(xdibra.b_dac)
set wr_vecnames
wrdata startup.txt cm_node1 cm_node2 cm_sum ref_mid cmfb1 cmfb2 plate_bank1 plate_bank2 bias_gm bias_ota1 bias_dac
* CPU record for CI
rusage all
.endc
.end

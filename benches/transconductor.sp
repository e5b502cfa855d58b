transconductor two-tone intermodulation
.options num_threads=1

* 79 and 81 MHz at -12 dBFS each, 0.1 V differential peak per tone
.param tone=0.05

* the tail sweep sets aux_scale, the product runs at one
.param aux_scale=1

* each copy has its own bias block, fed with the V/R current from the bench
vdd_main vdd_main 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vcm cm 0 {vdd/2}

* main copy
vsp1 sp1 cm sin(0 {tone} 79meg) ac 0.5
vsq1 sq1 sp1 sin(0 {tone} 81meg)
vsn1 sn1 cm sin(0 {-tone} 79meg) ac -0.5
vsm1 sm1 sn1 sin(0 {-tone} 81meg)
rsp1 sq1 inp1 50
rsn1 sm1 inn1 50
ibias1 vdd_bias ibias1 {ibias}
xbias1 ibias1 bgm1 baux1 bota11 bota21 bsum1 bref1 bdac1 bcmp01 bcmp11 bcmp21 vdd_bias 0 bias
* mute low for the two-tone record
vmute1 mute1 0 0
xmain inp1 inn1 outp1 outn1 vdd_main 0 bgm1 baux1 mute1 transconductor aux_scale={aux_scale}
vop1 outp1 cm 0
von1 outn1 cm 0
xcp1 outp1 0 cap_cmim w=21.65u l=21.65u
xcn1 outn1 0 cap_cmim w=21.65u l=21.65u

* reference copy with the auxiliary pair off, its bias pin grounded
vsp2 sp2 cm sin(0 {tone} 79meg)
vsq2 sq2 sp2 sin(0 {tone} 81meg)
vsn2 sn2 cm sin(0 {-tone} 79meg)
vsm2 sm2 sn2 sin(0 {-tone} 81meg)
rsp2 sq2 inp2 50
rsn2 sm2 inn2 50
ibias2 vdd_bias ibias2 {ibias}
xbias2 ibias2 bgm2 baux2 bota12 bota22 bsum2 bref2 bdac2 bcmp02 bcmp12 bcmp22 vdd_bias 0 bias
xnoaux inp2 inn2 outp2 outn2 vdd_ref 0 bgm2 0 0 transconductor
vop2 outp2 cm 0
von2 outn2 cm 0
xcp2 outp2 0 cap_cmim w=21.65u l=21.65u
xcn2 outn2 0 cap_cmim w=21.65u l=21.65u

.control
tran 50p 2u 1u 50p
let mute_high = mean(v(vdd_main))
set mute_level = "$&mute_high"
let vid = v(sq1) - v(sm1)
let vgate = v(xmain.gp) - v(xmain.gn)
let iod_main = i(vop1) - i(von1)
let iod_noaux = i(vop2) - i(von2)
let idd = -i(vdd_main)
set wr_singlescale
set wr_vecnames
linearize vid vgate iod_main iod_noaux idd
let supply_ua = mean(idd)*1e6
echo "supply_ua = $&supply_ua"
wrdata im3_record.txt vid vgate iod_main iod_noaux

* mute rejection at 85 MHz, main copy with the mute pin low and then at vdd
ac lin 1 85meg 85meg
let gm_open = mag((i(vop1) - i(von1)) / (v(sq1) - v(sm1)))
set gm_open = "$&gm_open"
alter vmute1 dc = $mute_level
ac lin 1 85meg 85meg
let gm_muted = mag((i(vop1) - i(von1)) / (v(sq1) - v(sm1)))
let mute_rejection_db = db($gm_open / gm_muted)
echo "mute_rejection_db = $&mute_rejection_db"
* CPU record for CI
rusage all
.endc
.end

* dac: NRZ current-steering feedback DAC with tone cells

.subckt dac dp0 dp1 dp2 dn0 dn1 dn2 tone0 tone1 tone_en ck ckb n1p n1n sp sn vdd vss bias

* bias
* Every NMOS source is built of 4.33 um by 9.75 um fingers, because current per
* width still rises with finger width in this model. The reference is cascoded
* like the units so that its drain sits at their voltage.
xbiasc bias vcn bx vss sg13_lv_nmos w=16u l=1u ng=2      ; density of the unit cascodes
xbias bx bias vss vss sg13_lv_nmos w=26u l=9.75u ng=6   ; 10 uA, six fingers
* The NMOS cascode gate is a replica of the unit cascode at a third of its
* current, sitting on 5 uA into an rppd. The source of every cascode then sits
* near 0.25 V over the corners, because the current is a V/R copy, and leaves
* the cascode 0.12 V at the bottom of the node swing at 1.08 V.
xcsrc vcn pref vdd vdd sg13_lv_pmos w=20u l=3u ng=2     ; 5 uA
xcref vcn vcn vcm vss sg13_lv_nmos w=8u l=1u            ; a third of a unit cascode
xcres vcm vss vss rppd w=0.5u l=90u b=0                 ; 47 kohm, 0.24 V
xpref pref pref vdd vdd sg13_lv_pmos w=60u l=3u ng=6    ; PMOS reference diode, 10 um fingers throughout
xcpsnk vcp bias vss vss sg13_lv_nmos w=13u l=9.75u ng=3  ; 5 uA
xcpref vcp vcp vpm vdd sg13_lv_pmos w=1.67u l=0.5u      ; a quarter of the return cascode density
xcptop vpm pref vdd vdd sg13_lv_pmos w=30u l=3u ng=3     ; 7.5 uA against 5 uA of demand, so it sits in triode
* The return sink is left without a cascode. With one, the cascode gate and
* the PMOS reference held each other off and the block could start at zero.
xpsnk pref bias vss vss sg13_lv_nmos w=39u l=11u ng=9   ; a unit, longer for its 0.7 V drain

* main cells
* The switches are in triode, so each cell's switch node follows whichever
* side it steers to, and every change of code moves its charge by the node-1
* differential voltage. That acts as a code-dependent resistor across node 1
* and was the main odd-order distortion of the loop. The switches are kept
* small to hold that charge down.
xm0s m0y bias vss vss sg13_lv_nmos w=39u l=9.75u ng=9   ; Iu = 15 uA, W/L of 4 for 0.2 V of saturation, 380 um2
xm0c m0x vcn m0y vss sg13_lv_nmos w=24u l=1u ng=4       ; cascode, 1 um for gain
xm0p n1p dp0 m0x vss sg13_lv_nmos w=1u l=0.13u          ; switches, 5 fF of switched charge a cell
xm0n n1n dn0 m0x vss sg13_lv_nmos w=1u l=0.13u
xm1s m1y bias vss vss sg13_lv_nmos w=39u l=9.75u ng=9
xm1c m1x vcn m1y vss sg13_lv_nmos w=24u l=1u ng=4
xm1p n1p dp1 m1x vss sg13_lv_nmos w=1u l=0.13u
xm1n n1n dn1 m1x vss sg13_lv_nmos w=1u l=0.13u
xm2s m2y bias vss vss sg13_lv_nmos w=39u l=9.75u ng=9
xm2c m2x vcn m2y vss sg13_lv_nmos w=24u l=1u ng=4
xm2p n1p dp2 m2x vss sg13_lv_nmos w=1u l=0.13u
xm2n n1n dn2 m2x vss sg13_lv_nmos w=1u l=0.13u

* return of the mean main current, 1.5 Iu a side
xrp rpy pref vdd vdd sg13_lv_pmos w=90u l=3u ng=9      ; W/L of 30 leaves room for the cascode at 1.08 V
xrn rny pref vdd vdd sg13_lv_pmos w=90u l=3u ng=9
xrpc n1p vcp rpy vdd sg13_lv_pmos w=30u l=0.5u ng=3
xrnc n1n vcp rny vdd sg13_lv_pmos w=30u l=0.5u ng=3

* direct cells
xd0s d0y bias vss vss sg13_lv_nmos w=13u l=9.43u ng=3  ; Id = 5.17 uA, three fingers made shorter
xd0c d0x vcn d0y vss sg13_lv_nmos w=8u l=1u
xd0p sp dp0 d0x vss sg13_lv_nmos w=1u l=0.13u
xd0n sn dn0 d0x vss sg13_lv_nmos w=1u l=0.13u
xd1s d1y bias vss vss sg13_lv_nmos w=13u l=9.43u ng=3
xd1c d1x vcn d1y vss sg13_lv_nmos w=8u l=1u
xd1p sp dp1 d1x vss sg13_lv_nmos w=1u l=0.13u
xd1n sn dn1 d1x vss sg13_lv_nmos w=1u l=0.13u
xd2s d2y bias vss vss sg13_lv_nmos w=13u l=9.43u ng=3
xd2c d2x vcn d2y vss sg13_lv_nmos w=8u l=1u
xd2p sp dp2 d2x vss sg13_lv_nmos w=1u l=0.13u
xd2n sn dn2 d2x vss sg13_lv_nmos w=1u l=0.13u

* tone cells
xt0s t0y bias vss vss sg13_lv_nmos w=34.67u l=10.4u ng=8 ; It = 12.5 uA, eight fingers made longer
xt0c t0x vcn t0y vss sg13_lv_nmos w=20u l=1u ng=2
xt0p sp gp0 t0x vss sg13_lv_nmos w=1.5u l=0.13u
xt0n sn gn0 t0x vss sg13_lv_nmos w=1.5u l=0.13u
xt0d vdd gd t0x vss sg13_lv_nmos w=1.5u l=0.13u     ; dump while tone_en is low
xt1s t1y bias vss vss sg13_lv_nmos w=34.67u l=10.4u ng=8
xt1c t1x vcn t1y vss sg13_lv_nmos w=20u l=1u ng=2
xt1p sp gp1 t1x vss sg13_lv_nmos w=1.5u l=0.13u
xt1n sn gn1 t1x vss sg13_lv_nmos w=1.5u l=0.13u
xt1d vdd gd t1x vss sg13_lv_nmos w=1.5u l=0.13u

* tone retiming, falling edge of ck
xfe1n fem1 ck tone_en vss sg13_lv_nmos w=0.5u l=0.13u
xfe1p fem1 ckb tone_en vdd sg13_lv_pmos w=0.5u l=0.13u
xfe2n fem2 fem1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfe2p fem2 fem1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfe3n fem3 fem2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfe3p fem3 fem2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfe4n fem1 ckb fem3 vss sg13_lv_nmos w=0.3u l=0.13u
xfe4p fem1 ck fem3 vdd sg13_lv_pmos w=0.3u l=0.13u
xfe5n fes1 ckb fem2 vss sg13_lv_nmos w=0.5u l=0.13u
xfe5p fes1 ck fem2 vdd sg13_lv_pmos w=0.5u l=0.13u
xfe6n en fes1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfe6p en fes1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfe7n fes3 en vss vss sg13_lv_nmos w=0.3u l=0.13u
xfe7p fes3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfe8n fes1 ck fes3 vss sg13_lv_nmos w=0.3u l=0.13u
xfe8p fes1 ckb fes3 vdd sg13_lv_pmos w=0.3u l=0.13u

xf01n f0m1 ck tone0 vss sg13_lv_nmos w=0.5u l=0.13u
xf01p f0m1 ckb tone0 vdd sg13_lv_pmos w=0.5u l=0.13u
xf02n f0m2 f0m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xf02p f0m2 f0m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf03n f0m3 f0m2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xf03p f0m3 f0m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf04n f0m1 ckb f0m3 vss sg13_lv_nmos w=0.3u l=0.13u
xf04p f0m1 ck f0m3 vdd sg13_lv_pmos w=0.3u l=0.13u
xf05n f0s1 ckb f0m2 vss sg13_lv_nmos w=0.5u l=0.13u
xf05p f0s1 ck f0m2 vdd sg13_lv_pmos w=0.5u l=0.13u
xf06n tq0 f0s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xf06p tq0 f0s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf07n f0s3 tq0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xf07p f0s3 tq0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf08n f0s1 ck f0s3 vss sg13_lv_nmos w=0.3u l=0.13u
xf08p f0s1 ckb f0s3 vdd sg13_lv_pmos w=0.3u l=0.13u

xf11n f1m1 ck tone1 vss sg13_lv_nmos w=0.5u l=0.13u
xf11p f1m1 ckb tone1 vdd sg13_lv_pmos w=0.5u l=0.13u
xf12n f1m2 f1m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xf12p f1m2 f1m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf13n f1m3 f1m2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xf13p f1m3 f1m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf14n f1m1 ckb f1m3 vss sg13_lv_nmos w=0.3u l=0.13u
xf14p f1m1 ck f1m3 vdd sg13_lv_pmos w=0.3u l=0.13u
xf15n f1s1 ckb f1m2 vss sg13_lv_nmos w=0.5u l=0.13u
xf15p f1s1 ck f1m2 vdd sg13_lv_pmos w=0.5u l=0.13u
xf16n tq1 f1s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xf16p tq1 f1s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf17n f1s3 tq1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xf17p f1s3 tq1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf18n f1s1 ck f1s3 vss sg13_lv_nmos w=0.3u l=0.13u
xf18p f1s1 ckb f1s3 vdd sg13_lv_pmos w=0.3u l=0.13u

* switch drive
xienn gd en vss vss sg13_lv_nmos w=0.5u l=0.13u
xienp gd en vdd vdd sg13_lv_pmos w=1u l=0.13u
xiq0n tb0 tq0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xiq0p tb0 tq0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xiq1n tb1 tq1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xiq1p tb1 tq1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgp0na gp0 gd vss vss sg13_lv_nmos w=0.5u l=0.13u
xgp0nb gp0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgp0pa gp0i gd vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp0pb gp0 tb0 gp0i vdd sg13_lv_pmos w=2u l=0.13u
xgn0na gn0 gd vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn0nb gn0 tq0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn0pa gn0i gd vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn0pb gn0 tq0 gn0i vdd sg13_lv_pmos w=2u l=0.13u
xgp1na gp1 gd vss vss sg13_lv_nmos w=0.5u l=0.13u
xgp1nb gp1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgp1pa gp1i gd vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp1pb gp1 tb1 gp1i vdd sg13_lv_pmos w=2u l=0.13u
xgn1na gn1 gd vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn1nb gn1 tq1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn1pa gn1i gd vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn1pb gn1 tq1 gn1i vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
cw1 n1p vss 10f
cw2 n1n vss 10f
cw3 sp vss 10f
cw4 sn vss 10f

.ends dac

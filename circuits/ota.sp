* ota: folded-cascode transconductor for the resonator

.subckt ota inp inn outp outn vdd vss bias cmfb_out cmfb_in

* bias reference
xnb bias bias vss vss sg13_lv_nmos w=4u l=1u ng=1          ; pin diode, 10 uA at tt, long so the mirrors hold over drain voltage
xnm0 pr bias vss vss sg13_lv_nmos w=4u l=1u ng=1           ; 10 uA into the PMOS reference
xpb pf pr vdd vdd sg13_lv_pmos w=7u l=0.8u ng=1            ; PMOS reference, 1/20 of a top source
xpbc pr vcp pf vdd sg13_lv_pmos w=4u l=0.3u ng=1           ; holds the reference drain near the folding nodes
xnm1 vcp bias vss vss sg13_lv_nmos w=4u l=1u ng=1          ; 10 uA for the PMOS cascode gate
xpcb vcp vcp rp vdd sg13_lv_pmos w=4u l=0.3u ng=1          ; cascode replica
xrcp vdd rp vss rppd w=0.5u l=68u b=0                      ; 17.8 kohm, holds the top sources about 0.3 V from vdd
xpm1 vcn pr vdd vdd sg13_lv_pmos w=7u l=0.8u ng=1          ; 10 uA for the NMOS cascode gate
xncb vcn vcn rn vss sg13_lv_nmos w=4u l=0.8u ng=1          ; cascode replica
xrcn rn vss vss rppd w=0.5u l=60u b=0                      ; 15.7 kohm, holds the sinks about 0.2 V above vss

* input level shift
* The node common mode near vdd/2 leaves no room for a tail under the pair at ss and
* -40 C, so each gate sits 0.22 V above its node. The 10 uA source tracks 1/R of rppd,
* which keeps the shift constant, and the cap carries the signal past the resistor.
xls1 gp pr vdd vdd sg13_lv_pmos w=7u l=0.8u ng=1           ; 10 uA shift current
xls2 gn pr vdd vdd sg13_lv_pmos w=7u l=0.8u ng=1
xrs1 gp inp vss rppd w=0.5u l=42u b=0                      ; 22 kohm, 0.22 V shift
xrs2 gn inn vss rppd w=0.5u l=42u b=0
xcs1 gp inp cap_cmim w=30u l=19.2u                           ; 860 fF bypass, so the 20 fF of drawn gate wiring costs under 3% of Gm
xcs2 gn inn cap_cmim w=30u l=19.2u

* degenerated input pair, one tail per side
xt1 s1 bias vss vss sg13_lv_nmos w=40u l=1u ng=8           ; 105 uA tail at tt, wide for a low saturation voltage
xt2 s2 bias vss vss sg13_lv_nmos w=40u l=1u ng=8
xm1 fn gp s1 vss sg13_lv_nmos w=16u l=0.15u ng=4           ; short and wide, for gm at a small drain capacitance
xm2 fp gn s2 vss sg13_lv_nmos w=16u l=0.15u ng=4
xrd s1 s2 vss rppd w=1u l=13.7u b=0                        ; degeneration, sets 1/Gm with 1/gm of the pair

* folding sources and cascodes
xp1 fp pr vdd vdd sg13_lv_pmos w=140u l=0.8u ng=28         ; 230 uA, the tail plus the output branch
xp2 fn pr vdd vdd sg13_lv_pmos w=140u l=0.8u ng=28
xc1 outp vcp fp vdd sg13_lv_pmos w=32u l=0.3u ng=8         ; short cascode keeps the folding pole high
xc2 outn vcp fn vdd sg13_lv_pmos w=32u l=0.3u ng=8
xnc1 outp vcn ap vss sg13_lv_nmos w=10u l=0.8u ng=2        ; long cascode for a low output conductance
xnc2 outn vcn an vss sg13_lv_nmos w=10u l=0.8u ng=2
xs1 ap bias vss vss sg13_lv_nmos w=44u l=1u ng=8           ; fixed 110 uA, below the branch current at every corner
xs2 an bias vss vss sg13_lv_nmos w=44u l=1u ng=8
xf1 ap cmfb_in vss vss sg13_lv_nmos w=3u l=0.5u ng=1       ; steered by the common-mode loop, about 30 uA at tt, 60 uA at most
xf2 an cmfb_in vss vss sg13_lv_nmos w=3u l=0.5u ng=1

* common-mode reference at vdd/2
xr1 vdd vref vss rppd w=0.5u l=192u b=0                    ; 100 kohm, 6 uA in the divider
xr2 vref vss vss rppd w=0.5u l=192u b=0

* sensing pairs
xta sa bias vss vss sg13_lv_nmos w=4u l=1u ng=1            ; 10 uA tail
xtb sb bias vss vss sg13_lv_nmos w=4u l=1u ng=1
xa1 da outp sa vss sg13_lv_nmos w=4u l=0.5u ng=1           ; output side
xa2 db vref sa vss sg13_lv_nmos w=4u l=0.5u ng=1           ; reference side
xb1 da outn sb vss sg13_lv_nmos w=4u l=0.5u ng=1
xb2 db vref sb vss sg13_lv_nmos w=4u l=0.5u ng=1
xda da da vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1            ; load carrying the output-side current
xdb db db vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1            ; matching load on the reference side
xpc cmfb_out da vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1      ; copies the output-side current
xnd cmfb_out cmfb_out vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; a third of a steered sink, light gate load keeps its pole high

.ends ota

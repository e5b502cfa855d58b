* cap_bank: 5-bit binary cap_cmim bank for one resonator node

* Every branch is made of copies of one cell (a cap_cmim with an rppd under its bottom
* plate), so the series R*C and with it the phase lead is the same for every code. The
* resistor sits below the cap to keep its own parasitic off the node.
.subckt cap_unit top bot vss cells=1
xc top plate cap_cmim w=3.22u l=3.22u m={cells}            ; 16.0 fF a cell, sized so the bank spans the drift with two codes to spare
xr plate bot vss rppd w=0.5u l=6.7u b=0 m={cells}          ; 3.5 kohm a cell, R*C about 56 ps, lead less the loss of the blocks on the nodes
* bottom-plate parasitic, wire load: Metal5 plate 4.42 um square, 7.1 aF/um2 and 27.5 aF/um
cbp plate vss {0.62f*cells}
.ends cap_unit

.subckt cap_bank p n b0 b1 b2 b3 b4 vss

* fixed pair
xfp p vss vss cap_unit cells=15                                ; sets C_min with the node parasitics and the loads of the blocks on the node
xfn n vss vss cap_unit cells=15

* bit 0
xu0p p bp0 vss cap_unit cells=1
xu0n n bn0 vss cap_unit cells=1
xw0 bp0 b0 bn0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1      ; between the plates, 0.5 kohm at most, a seventh of R
xg0p bp0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; clamps the bottom plate to vss when on
xg0n bn0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* bit 1
xu1p p bp1 vss cap_unit cells=2
xu1n n bn1 vss cap_unit cells=2
xw1 bp1 b1 bn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2
xg1p bp1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xg1n bn1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2

* bit 2
xu2p p bp2 vss cap_unit cells=4
xu2n n bn2 vss cap_unit cells=4
xw2 bp2 b2 bn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4
xg2p bp2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
xg2n bn2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4

* bit 3
xu3p p bp3 vss cap_unit cells=8
xu3n n bn3 vss cap_unit cells=8
xw3 bp3 b3 bn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8
xg3p bp3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xg3n bn3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8

* bit 4
xu4p p bp4 vss cap_unit cells=16
xu4n n bn4 vss cap_unit cells=16
xw4 bp4 b4 bn4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=16
xg4p bp4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
xg4n bn4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16

.ends cap_bank

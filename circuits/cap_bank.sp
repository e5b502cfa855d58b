* cap_bank: 5-bit binary cap_cmim bank for one resonator node, one slice a unit pair as drawn

* Every branch is made of copies of one cell (a cap_cmim with an rppd under its bottom
* plate), so the series R*C and with it the phase lead is the same for every code. The
* resistor sits below the cap to keep its own parasitic off the node. The drawn bank
* brings its plate and wiring capacitance through extraction.
.subckt cap_unit top bot vss cells=1
xc top plate cap_cmim w=3.22u l=3.22u m={cells}            ; 16.0 fF a cell, sized so the bank spans the drift with two codes to spare
xr plate bot vss rppd w=0.5u l=9.6u b=0 m={cells}           ; 5.0 kohm a cell, R*C about 80 ps, lead that leaves Q 30 at ff_cold once extracted
.ends cap_unit

* One p unit, its n twin and their own switches, as drawn side by side in the array. Each
* slice keeps its plate nets to itself, because routing a bit's plates to shared switches
* put 190 fF of wiring on the off branches.
.subckt cap_slice p n b vss
xup p bp vss cap_unit
xun n bn vss cap_unit
xw bp b bn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1          ; between the plates, 0.5 kohm at most, a tenth of R
xgp bp b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; clamps the bottom plate to vss when on
xgn bn b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends cap_slice

.subckt cap_slices2 p n b vss
xs0 p n b vss cap_slice
xs1 p n b vss cap_slice
.ends cap_slices2

.subckt cap_slices4 p n b vss
xs0 p n b vss cap_slices2
xs1 p n b vss cap_slices2
.ends cap_slices4

.subckt cap_slices8 p n b vss
xs0 p n b vss cap_slices4
xs1 p n b vss cap_slices4
.ends cap_slices8

.subckt cap_slices16 p n b vss
xs0 p n b vss cap_slices8
xs1 p n b vss cap_slices8
.ends cap_slices16

* fixed pair of units, bottom plates through their resistors to vss
.subckt cap_fixed p n vss
xup p vss vss cap_unit
xun n vss vss cap_unit
.ends cap_fixed

.subckt cap_bank p n b0 b1 b2 b3 b4 vss

* fixed pair, 5 units a side
* With the extracted wiring on the nodes, five units leave code 0 three codes above
* 80 MHz at ss_hot and code 31 two codes below it at ff_cold.
xf0 p n vss cap_fixed
xf1 p n vss cap_fixed
xf2 p n vss cap_fixed
xf3 p n vss cap_fixed
xf4 p n vss cap_fixed

* bits, binary in slices
xb0 p n b0 vss cap_slice
xb1 p n b1 vss cap_slices2
xb2 p n b2 vss cap_slices4
xb3 p n b3 vss cap_slices8
xb4 p n b4 vss cap_slices16

.ends cap_bank

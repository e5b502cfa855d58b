* cap_bank as drawn: the units, switches and clamps of circuits/cap_bank.sp, one slice a unit pair

* LVS matches the layout against this netlist. The benches simulate circuits/cap_bank.sp,
* whose bits share their bottom plates, because with a floating plate pair in every slice the
* whole modulator's operating point fails at ss_cold. Sizes must follow circuits/cap_bank.sp.
.subckt cap_unit top bot vss cells=1
xc top plate cap_cmim w=3.22u l=3.22u m={cells}            ; 16.0 fF a cell
xr plate bot vss rppd w=0.5u l=6.7u b=0 m={cells}          ; 3.5 kohm a cell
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

* fixed pair, 15 units a side
xf0 p n vss cap_fixed
xf1 p n vss cap_fixed
xf2 p n vss cap_fixed
xf3 p n vss cap_fixed
xf4 p n vss cap_fixed
xf5 p n vss cap_fixed
xf6 p n vss cap_fixed
xf7 p n vss cap_fixed
xf8 p n vss cap_fixed
xf9 p n vss cap_fixed
xf10 p n vss cap_fixed
xf11 p n vss cap_fixed
xf12 p n vss cap_fixed
xf13 p n vss cap_fixed
xf14 p n vss cap_fixed

* bits, binary in slices
xb0 p n b0 vss cap_slice
xb1 p n b1 vss cap_slices2
xb2 p n b2 vss cap_slices4
xb3 p n b3 vss cap_slices8
xb4 p n b4 vss cap_slices16

.ends cap_bank

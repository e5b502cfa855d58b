ota alone: transconductance and excess phase at 80 MHz
.options num_threads=1

* The inputs come from vdd/2 through 50 ohm a side, the outputs are held at vdd/2 by
* zero-volt sense sources, and the common-mode loop is closed as in the resonator.
* The bias pin takes its 10 uA from the bias block, fed by the V/R current.
.include circuits/bias.sp
vdd vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref b_dac b_cmp0 b_cmp1 b_cmp2 vdd 0 bias
vip sp 0 dc {vdd/2} ac 0.5
vin sn 0 dc {vdd/2} ac 0.5 180
rip sp inp 50
rin sn inn 50
vop outp mid 0
von outn mid 0
vmid mid 0 {vdd/2}
xota inp inn outp outn vdd 0 b_ota1 cm cm ota

.control
op
let supply = -1000*i(vdd)
echo "supply_ma = $&supply"
ac lin 1 80e6 80e6
let gm = (i(vop) - i(von))/(v(inp) - v(inn))
let gm_us = 1e6*mag(gm)
let lag_deg = -180/pi*cph(gm)
let gm_us_r = real(gm_us)
let lag_deg_r = real(lag_deg)
echo "gm_us = $&gm_us_r"
echo "lag_deg = $&lag_deg_r"
rusage all
.endc
.end

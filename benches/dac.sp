DAC output conductance at node 1 across the node swing
.options num_threads=1

.param sign=1

vdd vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref b_dac b_cmp0 b_cmp1 b_cmp2 vdd 0 bias

* flip-flop outputs at CML levels through their 5.4 kohm loads, all three cells to one side
vdhigh dhigh 0 {sign > 0 ? vdd : vdd-0.69}
vdlow dlow 0 {sign > 0 ? vdd-0.69 : vdd}
rdp0 dhigh dp0 5.4k
rdp1 dhigh dp1 5.4k
rdp2 dhigh dp2 5.4k
rdn0 dlow dn0 5.4k
rdn1 dlow dn1 5.4k
rdn2 dlow dn2 5.4k

* clock held, tones off
vck ck 0 0
vckb ckb 0 {vdd}
vtone tone 0 0

* node 1 held at its common mode, one side at a time swept over the swing
vn1p n1p 0 {vdd/2}
vn1n n1n 0 {vdd/2}
vn2p n2p 0 {vdd/2}
vn2n n2n 0 {vdd/2}
xdac dp0 dp1 dp2 dn0 dn1 dn2 tone tone tone ck ckb n1p n1n sp sn vdd 0 b_dac dac
xsum n1p n1n n2p n2n sp sn vdd 0 b_sum sum_amp

.control
op
let edge = v(vdd) / 2 - 0.125
set low = "$&edge"
let edge = v(vdd) / 2 + 0.125
set high = "$&edge"

* codes +3 and -3, each side swept across the swing
foreach code 1 -1
  alterparam sign=$code
  reset
  dc vn1p $low $high 5m
  let g = abs(deriv(i(vn1p)))
  dc vn1n $low $high 5m
  let g = abs(deriv(i(vn1n)))
end

* worst of the four sweeps
let gout_on_p_us = vecmax(dc1.g) * 1e6
let gout_on_n_us = vecmax(dc4.g) * 1e6
let gout_off_p_us = vecmax(dc3.g) * 1e6
let gout_off_n_us = vecmax(dc2.g) * 1e6
let worst = vector(4)
let worst[0] = gout_on_p_us
let worst[1] = gout_on_n_us
let worst[2] = gout_off_p_us
let worst[3] = gout_off_n_us
let gout_us = vecmax(worst)
print gout_on_p_us gout_on_n_us gout_off_p_us gout_off_n_us
print gout_us
rusage all
.endc
.end

cap_bank alone: capacitance and loss of one side at 80 MHz, codes 0, 15, 16 and 31
.options num_threads=1

* Each copy of the bank is driven differentially about vdd/2 through 50 ohm a side, and its
* bits come from the supply or ground through 1 kohm.
vdd vdd 0 {vdd}

.subckt code_copy b0v b1v b2v b3v b4v vdd
vp sp 0 dc {vdd/2} ac 0.5
vn sn 0 dc {vdd/2} ac 0.5 180
rsp sp p 50
rsn sn n 50
rb0 b0v b0 1k
rb1 b1v b1 1k
rb2 b2v b2 1k
rb3 b3v b3 1k
rb4 b4v b4 1k
xbank p n b0 b1 b2 b3 b4 0 cap_bank
.ends code_copy

xcode0 0 0 0 0 0 vdd code_copy
xcode15 vdd vdd vdd vdd 0 vdd code_copy
xcode16 0 0 0 0 vdd vdd code_copy
xcode31 vdd vdd vdd vdd vdd vdd code_copy

.control
ac lin 1 80e6 80e6
let w = 2*pi*80e6
let y = -i(v.xcode0.vp)/v(xcode0.p)
let c0 = imag(y)/w
let loss0 = 1000*atan(real(y)/imag(y))
let y = -i(v.xcode15.vp)/v(xcode15.p)
let c15 = imag(y)/w
let loss15 = 1000*atan(real(y)/imag(y))
let y = -i(v.xcode16.vp)/v(xcode16.p)
let c16 = imag(y)/w
let loss16 = 1000*atan(real(y)/imag(y))
let y = -i(v.xcode31.vp)/v(xcode31.p)
let c31 = imag(y)/w
let loss31 = 1000*atan(real(y)/imag(y))
let c0_ff = 1e15*real(c0)
let c31_ff = 1e15*real(c31)
let ratio = real(c31/c0)
let lsb = (c31 - c0)/31
let msb_dnl = real((c16 - c15)/lsb - 1)
let loss0_mrad = real(loss0)
let loss31_mrad = real(loss31)
echo "c0_ff = $&c0_ff"
echo "c31_ff = $&c31_ff"
echo "ratio = $&ratio"
echo "msb_dnl_lsb = $&msb_dnl"
echo "loss0_mrad = $&loss0_mrad"
echo "loss31_mrad = $&loss31_mrad"
rusage all
.endc
.end

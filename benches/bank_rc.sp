* bank_rc: radlet_capbank alone at 2.4 GHz, seen from rfout, in both ranges.
* rfout is driven by a source of 0 V DC and 1 V AC (rfout sits at 0 V DC behind the load); vdd from
* {vdd}; lo = 0 (high range: the switches on) in the first .ac, lo = vdd (low range: off) in the
* second. Y = I/V at rfout. High range: Z = 1/Y = R_on + 1/(j w C): r_on_ohm = Re(Z) (switch
* channel plus MIM and wiring R; only the channel where the extraction is C-only), c_high_pf =
* -1/(w Im(Z)). Low range: c_off_pf = Im(Y)/w, the residual C of the off bank.
* residual_pct = 100 * c_off / c_high, the share that the design script's --residual assumes.
.param losel = 0
vsup vdd 0 {vdd}
vlo lo 0 {losel*vdd}
vrf rfout 0 dc 0 ac 1
xbank rfout lo vdd 0 radlet_capbank
.control
ac lin 1 2.4g 2.4g
let y = -i(vrf)
let z = 1/y
let r_on_ohm = real(z)
let c_high_pf = -1e12/(2*pi*2.4e9*imag(z))
alterparam losel = 1
reset
ac lin 1 2.4g 2.4g
let y2 = -i(vrf)
let c_off_pf = 1e12*imag(y2)/(2*pi*2.4e9)
let residual_pct = 100*c_off_pf/ac1.c_high_pf
let r_on_ohm = ac1.r_on_ohm
let c_high_pf = ac1.c_high_pf
print r_on_ohm c_high_pf c_off_pf residual_pct
.endc
.end

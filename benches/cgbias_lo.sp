* Radlet cgbias_lo bench: the cascode gate bias in the low range, at its ports (Radlet design
* review E1 to E3). radlet_cgbias with lo = vdd and ck at rest (ck stops in the low range), and
* beside it radlet_cgref alone with lo = vdd (the pump removed). Each drives the vcg of its own
* radlet_sw with the segment on (gs at vdd), ga = gb = 0 and d held at 1.5 V by a source behind a
* 0 V ammeter, so that the switch current is the CG's limit. The supplies and lo ramp from 0 to
* {vdd} over 50 ns; the figures are means over 450 to 500 ns.
* Figures: vcg_lo_v (radlet_cgbias's vcg), vcg_park_mv (|vcg of radlet_cgbias - vcg of
* radlet_cgref alone| in mV: what the parked pump leaks into vcg, E2), ilim_ma (the switch's d
* current under radlet_cgbias), ibias_lo_ma (radlet_cgbias's supply current with lo = 1).
vsb vb 0 pwl(0 0 50n {vdd})
vsr vr 0 pwl(0 0 50n {vdd})
vlo lo 0 pwl(0 0 50n {vdd})
vck ck 0 0
vgs gs 0 pwl(0 0 50n {vdd})
xb vcgb ck lo vb 0 radlet_cgbias
xr vcgr enr lo vr 0 radlet_cgref
* the loads: d at 1.5 V behind 0 V ammeters, segment gate on, ga and gb at 0
vd ds 0 1.5
vimb ds db 0
vimr ds dr 0
xswb db gs 0 0 vcgb 0 radlet_sw
xswr dr gs 0 0 vcgr 0 radlet_sw
.save v(vcgb) v(vcgr) i(vimb) i(vsb)
.tran 200p 1000n
.meas tran vcg_lo_v avg v(vcgb) from = 950n to = 1000n
.meas tran vcg_ref_v avg v(vcgr) from = 950n to = 1000n
.meas tran vcg_park_mv param = 'abs(vcg_lo_v - vcg_ref_v) * 1000'
.meas tran ilim_a avg i(vimb) from = 950n to = 1000n
.meas tran ilim_ma param = 'ilim_a * 1000'
.meas tran ibias_a avg i(vsb) from = 950n to = 1000n
.meas tran ibias_lo_ma param = '-ibias_a * 1000'
.end

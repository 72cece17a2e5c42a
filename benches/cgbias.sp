* cgbias: radlet_sw with radlet_cgbias; d driven by a Class-E-like drain waveform
* vdd ramps from 0 to {vdd} over 1 ns (through the fixture's 1 nH, 0.1 ohm lead, with a 1 nF
* damped stand-in for the IP's supply decap); RF starts at 6 ns: d is 0 V while on (45%) and a
* half-sine to 3.6*vdd while off, at 2.4 GHz, amplitude ramped over 2 ns, from 2 ohm. While the
* RF is off, d rests at vdd, as the feed coil holds it. The gates ga, gb are driven in step
* (on while d is 0) from 15 ohm with 35 ps edges.
* Prints vcg_start_v, vcg_v, vcg_ripple_v, vcg_settle_ns, hv_stress_v, vmid_max_v.
.param f0=2.4g tp={1/f0} ton={0.45/f0} trf=6n
vsup vsup 0 pwl(0 0 1n {vdd})
rlead vsup vl 0.1
llead vl vdd 1n
* stand-in for the IP's supply decap, damped (2*sqrt(1n/1n) = 2 ohm critical)
cdec vdd vdec 1n
rdec vdec 0 1
* drain waveform: vdd before RF; then blend to the Class-E shape over 2 ns
bd dsrc 0 v = { (time < trf) ? v(vdd) :
+  (1 - min((time-trf)/2n, 1)) * v(vdd) + min((time-trf)/2n, 1) *
+  ( (time-trf - floor((time-trf)/tp)*tp) < ton ? 0 :
+    3.6*v(vdd)*sin(pi*((time-trf - floor((time-trf)/tp)*tp) - ton)/(tp-ton)) ) }
rd dsrc d 2
* gates: on for the first 45% of each period once RF is up
vg gs 0 pulse(0 {vdd} {trf-17p} 44p 44p {ton-44p} {tp})
rga gs ga 15
rgb gs gb 15
cwga ga 0 30f
cwgb gb 0 30f
xsw d ga gb vcg 0 radlet_sw
xcgb vcg d vdd 0 radlet_cgbias
* top-level wire load on vcg
cw_vcg vcg 0 10f
.param tend=40n
.meas tran vcg_start_v find v(vcg) at={trf-0.1n}
.meas tran vcg_v avg v(vcg) from={tend-3n} to={tend}
* stress probes of the only g5v0d10v5 device (the CG); the rectifier is a junction diode
bvgd vgd 0 v = abs(v(d)-v(vcg))
bvgs vgs 0 v = abs(v(vcg)-v(xsw.mid))
.meas tran vmid_max_v max v(xsw.mid) from=0 to={tend}
.meas tran vd_max_v max v(d) from=0 to={tend}
.meas tran vs_max_v max v(xcgb.s)
.meas tran vs_min_v min v(xcgb.s)
.meas tran vhold_max_v max v(xcgb.hold)
* settle: vcg through a bench-only 1 ns RC (it removes most of the 2.4 GHz ripple), last time
* it is more than 0.1 V from vcg_v, counted from the RF start
rf1 vcg vcgf 1k
cf1 vcgf 0 1p
.control
save v(vcg) v(vcgf) v(d) v(xsw.mid) v(xcgb.s) v(xcgb.hold) v(vgd) v(vgs)
tran 1p 40n
meas tran vfin avg v(vcg) from=37n to=40n
meas tran vcg_max3 max v(vcg) from=37n to=40n
meas tran vcg_min3 min v(vcg) from=37n to=40n
let vcg_ripple_v = vcg_max3 - vcg_min3
print vcg_ripple_v
meas tran vgd_cg max v(vgd)
meas tran vgs_cg max v(vgs)
let hv_stress_v = vgd_cg
if vgs_cg > vgd_cg
  let hv_stress_v = vgs_cg
end
print hv_stress_v
let off = (abs(v(vcgf) - vfin) gt 0.1) * (time gt 6e-9)
let vcg_settle_ns = vecmax(off * (time - 6e-9)) * 1e9
print vcg_settle_ns
.endc
.end

* sw_rext: on-resistance of the drawn switch's fingers with their wiring (outside CI: make rext)
* Each drawn finger group of layout/radlet_sw.tcl, in its small cell of layout/radlet_sw_rext.tcl,
* as Magic extracts it with capacitance only (_c) and with wire resistance (extresist, _r), against
* the kit model of the same fingers (one instance); and one finger in kit-model pieces with its
* contact columns' ladders (tools/rext_slices.py: ideal, metal 1 over the whole column, metal 1
* over half of it). Gate at 1.8 V (the CS's drive; the CG also at 2.2 V, the low end of vcg),
* drain at 0.1 V, source and body at 0. Each figure is 0.1 V over the drain current, in ohm:
* cs_* one CS group (10 fingers of 4 um, 40 um), cg_* one CG group (10 fingers of 25 um, 250 um),
* *_finger_* one finger; sw_ohm the whole switch (gs, ga, gb at 1.8 V, vcg at 2.2 V, d at 0.1 V).
* cs_gate_ohm and cs_gate_pf: one CS group's gate at 2.4 GHz (1.8 V, drain and source at 0) on its
* extresist netlist, the real part of its impedance and its C; extresist takes each finger's poly
* as one resistor from its contact to the finger's middle (R/2, where the distributed gate is R/3
* for one contact, R/12 for two).
.include build/rext/radlet_sw_rcs_c.spice
.include build/rext/radlet_sw_rcs_r.spice
.include build/rext/radlet_sw_rcg_c.spice
.include build/rext/radlet_sw_rcg_r.spice
.include build/rext/slices.spice
vg18 g18 0 1.8
vg22 g22 0 2.2
* the whole switch
vsw dsw 0 0.1
xsw dsw g18 g18 g18 g22 0 radlet_sw
* one CS group (ports d g s b)
vcsm dcsm 0 0.1
xcsm dcsm g18 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
vcsc dcsc 0 0.1
xcsc dcsc g18 0 0 radlet_sw_rcs_c
vcsr dcsr 0 0.1
xcsr dcsr g18 0 0 radlet_sw_rcs_r
* one CS group's gate (ac)
vgac gac 0 dc 1.8 ac 1
xcsg 0 gac 0 0 radlet_sw_rcs_r
* one CS finger in 8 pieces
vcfi dcfi 0 0.1
xcfi dcfi g18 0 0 cs_finger_ideal
vcff dcff 0 0.1
xcff dcff g18 0 0 cs_finger_full
vcfh dcfh 0 0.1
xcfh dcfh g18 0 0 cs_finger_half
* one CG group, gate at 1.8 V and at 2.2 V
vcgm dcgm 0 0.1
xcgm dcgm g18 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=250 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48
vcgc dcgc 0 0.1
xcgc dcgc g18 0 0 radlet_sw_rcg_c
vcgr dcgr 0 0.1
xcgr dcgr g18 0 0 radlet_sw_rcg_r
vcgm2 dcgm2 0 0.1
xcgm2 dcgm2 g22 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=250 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48
vcgc2 dcgc2 0 0.1
xcgc2 dcgc2 g22 0 0 radlet_sw_rcg_c
vcgr2 dcgr2 0 0.1
xcgr2 dcgr2 g22 0 0 radlet_sw_rcg_r
* one CG finger in 50 pieces, gate at 2.2 V
vgfi dgfi 0 0.1
xgfi dgfi g22 0 0 cg_finger_ideal
vgff dgff 0 0.1
xgff dgff g22 0 0 cg_finger_full
vgfh dgfh 0 0.1
xgfh dgfh g22 0 0 cg_finger_half
.control
op
let sw_ohm = -0.1/i(vsw)
let cs_model_ohm = -0.1/i(vcsm)
let cs_conly_ohm = -0.1/i(vcsc)
let cs_extresist_ohm = -0.1/i(vcsr)
let cs_finger_ideal_ohm = -0.1/i(vcfi)
let cs_finger_full_ohm = -0.1/i(vcff)
let cs_finger_half_ohm = -0.1/i(vcfh)
let cg_model_ohm = -0.1/i(vcgm)
let cg_conly_ohm = -0.1/i(vcgc)
let cg_extresist_ohm = -0.1/i(vcgr)
let cg22_model_ohm = -0.1/i(vcgm2)
let cg22_conly_ohm = -0.1/i(vcgc2)
let cg22_extresist_ohm = -0.1/i(vcgr2)
let cg22_finger_ideal_ohm = -0.1/i(vgfi)
let cg22_finger_full_ohm = -0.1/i(vgff)
let cg22_finger_half_ohm = -0.1/i(vgfh)
print sw_ohm
print cs_model_ohm cs_conly_ohm cs_extresist_ohm cs_finger_ideal_ohm cs_finger_full_ohm cs_finger_half_ohm
print cg_model_ohm cg_conly_ohm cg_extresist_ohm cg22_model_ohm cg22_conly_ohm cg22_extresist_ohm
print cg22_finger_ideal_ohm cg22_finger_full_ohm cg22_finger_half_ohm
ac lin 1 2.4g 2.4g
let zg = v(gac)/(-i(vgac))
let cs_gate_ohm = real(zg)
let cs_gate_pf = -1e12/(2*pi*2.4e9*imag(zg))
print cs_gate_ohm cs_gate_pf
.endc
.end

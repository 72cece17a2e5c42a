* radlet_cgbias: gate bias vcg of the cascode's common-gate device.
* vcg must sit at 2.2 to 2.6 V in operation over 1.62 to 1.98 V, which a rectifier whose output
* is proportional to the drain peak cannot do (the peak spans 22% over the supply range, the
* budget 16%). So a rectified sample of d pumps vcg up, and a pfet clamps it at a reference
* that tracks vdd plus one pfet threshold. With no RF the res_high_po floor holds vcg near
* vdd (start-up >= 0.9 vdd), and the decap between vcg and vdd lifts vcg with the supply ramp.
* The pump is a voltage doubler on a sample of d: C1 couples d to s, the restore device clamps
* s's low end near vdd - Vt (the DC path through which the pump's charge comes), the rectifier
* passes s's peak into vcg. No kit junction diode is used: their models hang the operating
* point here in reverse bias. No gate here sees more than about 4 V; a diode-connected
* g5v0d10v5 straight on d would see 5.8 V gate-to-source at ff_hot.
* Ports: vcg (out), d (switch drain), vdd, vss.
.subckt radlet_cgbias vcg d vdd vss
* Pump capacitor C1: 5.0 pF (50 x 50 um). s sees only the two devices' own C (about 0.3 pF)
* besides, so it swings about 0.9 of d's swing. C1 sets the pump's strength: with 1.0 pF vcg took
* over 60 ns to reach its clamp at tt. Its linear C on d (C1 in series with s's C while the pump
* is idle, about 0.3 pF) is counted into the Class-E shunt C.
xc1 d s sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Restore: nfet_g5v0d10v5, gate and drain on vdd, source on s: holds s's low end near vdd - Vt;
* |Vgs| at most about 4 V when s peaks. W 100 um (nf 10), L 0.5: 20 um was too resistive to
* carry the pump's current within a half period.
xmre vdd vdd s vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96
* Rectifier: nfet_g5v0d10v5, gate and drain on s, source on vcg; drop about 1.3 V with the body
* at vss. W 100 um (nf 10), L 0.5.
xmrc s s vcg vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96
* Clamp: pfet_01v8 from vcg to vdd (source and n-well on vcg, drain on vdd), its gate on a
* reference at 0.64 vdd: conducts once vcg passes the reference plus |Vtp| (about 1.0 V), so
* vcg is about 2.4 V at 1.8 V (|Vtp| of pfet_01v8 is near 1 V: a diode-connected pfet to vdd
* clamps only at vdd + 1 V). No oxide or channel here sees more than about 1.1 V.
* W 600 um (nf 60), L 0.5: sinks the pump's surplus back into vdd with little overdrive; at
* 200 um the pump overpowered it at ff_hot (vcg 2.56 V, CS drain 2.12 V after the drive stopped).
xmcp vdd ref vcg vcg sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
* Reference: res_high_po divider, w 0.35, l 72 and 128 um (about 66 and 118 kohm): 0.64 vdd,
* 11 uA; a 2 pF MIM (31.5 x 31.5 um) from ref to vdd makes it follow the supply ramp and hold
* against the clamp's gate coupling.
xrr1 vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=72
xrr2 ref vss vss sky130_fd_pr__res_high_po w=0.35 l=128
xcr ref vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* Floor: Rf about 20 kohm (w 0.35, l 19.5 um) from vdd, against Rb about 600 kohm (w 0.35,
* l 600 um) to vss: vcg = 0.97 vdd with no RF; under RF they draw about 35 uA from vcg.
xrf vdd vcg vss sky130_fd_pr__res_high_po w=0.35 l=19.5
xrb vcg vss vss sky130_fd_pr__res_high_po w=0.35 l=600
* Decap vcg to vdd against the CG's gate charge drawn and returned each period: linear MIM,
* 2 x 87 x 87 um, 2 x 15.2 pF = 30 pF (15 pF let the ripple cost 0.3 dB of output power).
* A thin-oxide pfet between vcg and vdd is no decap here: vcg starts below vdd, where the pfet
* is depleted, and 1 V of ripple was seen with one.
xcd1 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xcd2 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* estimated wire load
cw_s s vss 5f
.ends radlet_cgbias

* radlet_cgbias: gate bias vcg of the cascode's common-gate device.
* A MIM divider samples d (C1 over C2), a kit n+/p-well junction diode clamps the sample's low
* end at about -0.5 V (DC restore), and a kit p+/n-well junction diode rectifies the sample's peak
* into the hold MIM at the ladder's top. The res_high_po ladder hold - Rt - vcg - Rb - vss, with
* the floor Rf from vdd into vcg, gives vcg = vdd*Rb/(Rf+Rb) = 0.92 vdd with no RF; the decap
* sits between vcg and vdd so that vcg rises with the supply ramp at once.
* No g5v0d10v5 device here: no junction or gate in this cell sees more than about 3.5 V (the
* second review's case 2: a diode-connected g5v0d10v5 from d would see 5.8 V gate-to-source).
* Ports: vcg (out), d (switch drain), vdd, vss.
.subckt radlet_cgbias vcg d vdd vss
* Divider: C1 = 1.0 pF (22 x 22 um), C2 = 0.6 pF (17 x 17 um) plus the two diodes' junction C;
* the sample swings about 0.55 of d's 0 to 6.5 V. Load on d: about 0.45 pF, linear, counted
* into the Class-E shunt C. C1 also sets how fast the hold charges (about C1*f per volt short).
xc1 d s sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 s vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* Clamp: n+ in p-well, anode on vss; reverse at most the sample's peak (about 3.5 V < 5.5 V)
xdcl vss s sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
* Rectifier: p+ in n-well, sample to hold; reverse at most hold minus the sample's low end
* (about 3 V < 5.5 V)
xdrc s hold sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80
* Hold MIM: 5 pF (49 x 49 um), to vdd like the decap so that the supply ramp lifts it too
xch hold vdd sky130_fd_pr__cap_mim_m3_1 w=49 l=49
* Ladder. Rt, a short wide res_high_po (w 5.73, l 3 um, a few hundred ohm by hand estimate,
* not simulated alone), with the decap filters the rectifier's pulses.
xrt hold vcg vss sky130_fd_pr__res_high_po w=5.73 l=3
* Rb about 240 kohm (w 0.35, l 235 um): 10 uA at vcg = 2.4 V
xrb vcg vss vss sky130_fd_pr__res_high_po w=0.35 l=235
* Floor Rf about 20 kohm (w 0.35, l 19.5 um): vcg = 0.92 vdd with no RF; 30 uA back into vdd
* at vcg = 2.4 V, so 40 uA in all from the rectifier (<= 50 uA)
xrf vdd vcg vss sky130_fd_pr__res_high_po w=0.35 l=19.5
* Decap vcg to vdd: 40 pF (139 x 139 um). The CG draws and returns about 10 pC of gate-channel
* charge and its overlap charge each period (hand estimate 10 pC + 8 pC); the cgbias bench
* measures 0.65 V peak-to-peak at tt with this 40 pF, over the 0.3 V budget (first cut).
xcd vcg vdd sky130_fd_pr__cap_mim_m3_1 w=139 l=139
* estimated wire load
cw_s s vss 5f
cw_hold hold vss 5f
.ends radlet_cgbias

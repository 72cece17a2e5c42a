* radlet_sw: cascode switch of the Radlet Class-E stage.
* Two equal common-source nfet_01v8 halves (a, b) share the inner node mid; one common-gate
* nfet_g5v0d10v5 stands over them, gate vcg, drain d. Bulks at vss. Half a is split into a
* segment (gate gs, 600 um) and the rest (gate ga, 400 um), so that a range can drive the segment
* alone (Radlet architecture, the radlet_sw row); in both ranges today gs and ga follow the same
* input of the last stage.
* Ports: d (drain, to the load network), gs ga gb (gates of the segment, the rest of half a and
* half b, rail to rail from the last driver stage), vcg (cascode gate bias from radlet_cgbias),
* vss.
* Finger rule (the kit's, for W total in nf fingers of W/nf, 0.29 um contacted diffusion):
* ad = int((nf+1)/2)*W/nf*0.29, as = int((nf+2)/2)*W/nf*0.29, pd = 2*int((nf+1)/2)*(W/nf+0.29),
* ps = 2*int((nf+2)/2)*(W/nf+0.29). CS fingers 4 um, CG fingers 25 um (layout/radlet_sw.tcl).
.subckt radlet_sw d gs ga gb vcg vss
* CS halves: W = 1000 um each (nf 250 x 4 um), L 0.15. About 0.41 ohm for both at 1.8 V gate
* (tt, kit model at Vd 0.1 V); each half is about 1.45 pF of gate C, the load the last driver
* stage is sized for, and the drawn gate buses and bars add 349 fF on gb, 263 fF on gs and 222 fF
* on ga (extraction).
* Half a: the segment, 600 um (nf 150), whose knee must stay above the cascode's limit current in
* a current-limited range (a 400 um segment saturated near 0.13 A at ss_hot: low-range study),
* and the rest, 400 um (nf 100).
xcss mid gs vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150
+ ad=87 as=88.16 pd=643.5 ps=652.08
xcsa mid ga vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=100
+ ad=58 as=59.16 pd=429 ps=437.58
xcsb mid gb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1000 nf=250
+ ad=145 as=146.16 pd=1072.5 ps=1081.08
* CG: W = 6000 um (nf 240 x 25 um), L 0.5 (the kit's least for g5v0d10v5). Chosen where the
* switch's off-state drain C at d = 4 V stayed about 2.2 pF on the schematic (the drawn switch,
* with full-height source and drain metal: 3.67 pF at 1.8 V and 3.30 pF at 4 V, sw_cd bench, tt);
* a wider CG lowers the stack drop at the peak current but adds about 0.37 fF/um at d (4 V) and
* about 1.15 fF/um of gate-channel C while d is below ~1.7 V. 25 um fingers: the drawn switch's
* C at d is lowest with few, long fingers (layout/radlet_sw.tcl).
xcg d vcg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6000 nf=240
+ ad=870 as=877.25 pd=6069.6 ps=6120.18
* Bleeder from mid to vss: res_high_po, w 0.35, l 19.5 um, about 20 kohm (85 uA at 1.7 V, under
* 0.2 mW). After the drive stops, the CG's subthreshold current would otherwise lift mid toward
* vcg minus a threshold, over the CS's 2.0 V limit at ff_hot.
xrbl mid vss vss sky130_fd_pr__res_high_po w=0.35 l=19.5
* mid's wiring is drawn (layout/radlet_sw.tcl): its capacitance comes from the extracted layout.
.ends radlet_sw

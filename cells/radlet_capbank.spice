* radlet_capbank: the range bank of the output L-match, at rfout.
* High range (lo = 0): the g5v0d10v5 switches are on and the MIMs load rfout, so that 50 ohm is
* transformed down to R_high at the switch. Low range (lo = 1): the switches are off, only their
* residual C (off C in series with the MIM) stays, and the load at the switch rises.
* The off switch nodes are held at vdd through res_high_po, so that the rfout swing in the low
* range (about 1.6 V peak) keeps every drain junction reverse-biased.
* A weak res_high_po pull-down on lo makes an open pin the high range.
.subckt radlet_capbank rfout lo vdd vss
* Bank MIMs: 4 x 15.7 x 15.7 um, 4 x 0.505 pF = 2.02 pF at typical: the design script's bank as
* drawn, its trimmed 2.25 pF (R_high = 15.4 ohm) / 1.115 for the MIMs' corner spread, so that the
* slow corners, whose MIMs are 11.5% high, see the trim (an earlier network at 16.6 um: ss_hot
* 28.13%, tt 35.37%; at 15.6 um about 29.6% and 35.4%, pa bench).
xcb1 rfout n1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcb2 rfout n1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcb3 rfout n2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcb4 rfout n2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* Bank switches: g5v0d10v5 (rfout swings about 3.2 V peak in the high range, and the off drain
* sits at vdd plus the coupled swing). 2 x 3500 um, L 0.5: 4 kohm*um at Vgs 1.8 V gives about
* 0.57 ohm in all at tt. With 2 x 1500 um (1.3 ohm) the bank cost about 1 point of PAE at tt and
* pae_high missed 28% (26.75%); at 2 x 3500 um it is 28.2%. The price is the off C, 0.4 fF/um
* (2.8 pF), which leaves about 53% of the bank's C in the low range: the range step falls from
* 2.7 to 2.3 dB, a step that this network cannot bring to 5 dB in any case (design script).
* 350 fingers of 10 um each: ad = 175*10*0.29, as = 176*10*0.29, pd = 2*175*10.29, ps = 2*176*10.29
xsw1 n1 gbank vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3500 l=0.5 nf=350 ad=507.5 as=510.4 pd=3601.5 ps=3622.08
xsw2 n2 gbank vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3500 l=0.5 nf=350 ad=507.5 as=510.4 pd=3601.5 ps=3622.08
* Off-state hold of the switch nodes at vdd: res_high_po, w 0.35, l 5.5 um, about 5 kohm each:
* with the off switch's C and the MIM (about 2.7 pF per node) the nodes settle in about 13 ns.
* At 55 kohm (150 ns) the low range's supply power still drifted 0.53% in 30 ns at ff_hot (range
* bench). In the high range they draw about 0.36 mA each from vdd through the on switches.
xrh1 vdd n1 vss sky130_fd_pr__res_high_po w=0.35 l=5.5
xrh2 vdd n2 vss sky130_fd_pr__res_high_po w=0.35 l=5.5
* Gate drive: gbank = not lo, a thin-oxide inverter on vdd. The two gates (about 16 pF of thick
* oxide) charge in about 2 ns through the pfet (W 24 um, about 100 ohm); lo is static.
xip gbank lo vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xin gbank lo vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* lo pull-down: res_high_po, w 0.35, l 200 um, about 180 kohm (10 uA from a driven-high pin).
xrpd lo vss vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends radlet_capbank

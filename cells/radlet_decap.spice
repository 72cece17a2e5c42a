* radlet_decap: supply decoupling at the top of the feed coil and at the drivers.
* The finite DC feed draws 0.1 to 0.2 A of 2.4 GHz current from vdd, and the bench's supply lead
* is 1 nH (15 ohm at 2.4 GHz); the ripple at vdd must stay under 50 mV peak, so the decap must be
* well under 0.25 ohm at 2.4 GHz: about 200 pF or more with a small series resistance.
.subckt radlet_decap vdd vss
* Thin-oxide MOS capacitor, 8.2 fF/um2 (gate to vdd; source, drain and body to vss):
* W 24000 um, L 1 um, 2400 fingers of 10 um: about 196 pF; short fingers keep the channel's
* series resistance near 1 mohm.
* ad = 1200*10*0.29, as = 1201*10*0.29, pd = 2*1200*10.29, ps = 2*1201*10.29
xmc vss vdd vss vss sky130_fd_pr__nfet_01v8 w=24000 l=1 nf=2400 ad=3480 as=3482.9 pd=24696 ps=24716.58
* MIM decap in parallel, linear and with no channel resistance: 4 x 40 x 40 um, about 13 pF.
xcm1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcm2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcm3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcm4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends radlet_decap

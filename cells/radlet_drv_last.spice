* radlet_drv_last: Radlet's last driver stage, two equal inverter halves a and b, each driving one
* half of the common-source switch (W = 1000 um, about 1.45 pF of gate, plus 30 fF of wire).
* Ports: ina, inb (from radlet_drv_pre), ga, gb (switch gates), vdd, vss.
.subckt radlet_drv_last ina inb ga gb vdd vss
* Each half: pfet 320 um, nfet 100 um (fingers of 10 um). The pfet is 3.2 times the nfet so the
* rising and falling 20-80% edges into 1.48 pF are nearly equal (about 42 and 43 ps at tt); the
* size is the compromise between edge time and the supply power of buffer and drivers (35 mW in
* high range at tt): 35 ps edges would need about 1.4 times these widths and about 40 mW.
xan ga ina vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xap ga ina vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=320.0 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
xbn gb inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xbp gb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=320.0 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
.ends radlet_drv_last

* radlet_drv_last: Radlet's last driver stage, two equal inverter halves a and b, each driving one
* half of the common-source switch (W = 1000 um, about 1.45 pF of gate, plus 30 fF of wire).
* Half a is split as the switch's is: a segment inverter (input ins, output gs) scaled to the
* switch's 600 um segment, and the rest (ina, ga) to its 400 um; the two together are half b's
* sizes, so that in a range that drives both their edges are half b's.
* Ports: ins, ina, inb (from radlet_drv_pre), gs, ga, gb (switch gates), vdd, vss.
.subckt radlet_drv_last ins ina inb gs ga gb vdd vss
* Each half: pfet 320 um, nfet 100 um (fingers of 10 um). The pfet is 3.2 times the nfet so the
* rising and falling 20-80% edges into 1.48 pF are nearly equal (about 42 and 43 ps at tt on the
* schematic switch); the size is the compromise between edge time and the supply power of buffer
* and drivers (35 mW in high range at tt) that was made for the schematic switch's gates: on the
* drawn switch's gates, with their wiring, the edges are about 61 ps at tt (drv_last_edge) and
* the drivers take 48 mW (drive bench), and a stage about 1.3 times larger would be the trade.
* Fingers of 10 um as drawn (layout/radlet_drv_last.tcl), every gate finger contacted at both
* ends: gate R (poly and its contacts) 13.9 ohm (s), 20.5 ohm (a), 8.3 ohm (b), about 4.8 ps on
* each input's switching C (drv_last_cur bench, tt); ad/as/pd/ps by the kit's finger rule.
* Segment (600 um of switch): nfet 60 um, pfet 190 um (19 fingers; 0.6 x 320 = 192 um).
xsn gs ins vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsp gs ins vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=190 nf=19 ad=29 as=29 pd=205.8 ps=205.8
* Rest of half a (400 um of switch): nfet 40 um, pfet 130 um.
xan ga ina vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xap ga ina vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06
xbn gb inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xbp gb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=320 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
.ends radlet_drv_last

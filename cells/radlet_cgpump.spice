* radlet_cgpump: the high range's voltage doubler that lifts the cascode gate bias vcg above vdd.
* A cross-coupled doubler clocked by ck (from the driver chain's own inverter taper), so it pumps
* from the first drive period whatever the drain does. Its input is its clock: the comparator in
* radlet_cgref gives en, and ca = NAND(ck, en) stops every node of the pump once vcg reaches
* V_tap + V_GS(replica).
* Low range (lo = 1): parked with both output switches off. The phase drivers' pull-downs share one
* footer nfet gated by lob (= not lo), and a small pfet on each phase, gated by lob, holds p1 and p2
* at vdd: each output switch then has its gate at vdd and both its ends at or below vdd, so it is
* off (the comparator's en is also held low by lo, so the clock tree rests). Stopped without this,
* ck left one phase low: one output switch tied its flying node to vcg and that node's input switch
* fed vcg from vdd, several mA at ff_hot (Radlet design review, E2).
* Ports: vcg (out), ck (pump clock, from radlet_drv_pre), en (1 = pump, from radlet_cgref),
* lo (0 = high range, 1 = low range, static), vdd, vss.
.subckt radlet_cgpump vcg ck en lo vdd vss
* --- lob = not lo for the footer's 3000 um of gate (about 4 pF; 10/25 um, a few ns, static)
xlbn lob lo vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbp lob lo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=25 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933
* --- Clock gate and phases: ca = NAND(ck, en); with en low, ca rests high and nothing in the pump
* toggles. cq = not ca; p1 = not cpa with cpa = not cq; p2 = not cpb with cpb = not ca; a
* cross-coupled inverter pair (10/25 um) holds cpa and cpb in antiphase. With one phase a
* transmission gate slower, or one inverter behind the other, the phases overlapped, both
* flying nodes fell together and the pump barely lifted vcg (pa bench, tt and ss_cold).
* Fanout about 3 to 4 a stage; the NAND passes ck's low pulse, so ck must reach it with about
* half duty (radlet_drv_pre).
xcan1 ca ck cg vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcan2 cg en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcap1 ca ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=55 nf=6 ad=7.975 as=10.6333 pd=56.74 ps=75.6533
xcap2 ca en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcqn cq ca vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=55 nf=6 ad=7.975 as=10.6333 pd=56.74 ps=75.6533
xcqp cq ca vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=140 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xcan cpa cq vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=55 nf=6 ad=7.975 as=10.6333 pd=56.74 ps=75.6533
xcap cpa cq vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=140 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xcbn cpb ca vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=55 nf=6 ad=7.975 as=10.6333 pd=56.74 ps=75.6533
xcbp cpb ca vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=140 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xkan cpa cpb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkap cpa cpb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=25 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933
xkbn cpb cpa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkbp cpb cpa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=25 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933
* Flying capacitors' drivers p1, p2: 150/375 um, for the 5 pF flying capacitors at start-up.
* Their nfets' sources on pg, one footer nfet_01v8 3000 um gated by lob to vss: in the high range
* it adds about a twentieth of a driver nfet's resistance to each pull-down, the same on both
* phases (the phases must not overlap; pa bench at tt with it: 20.227 dBm, 34.73%, vcg_early
* 2.423 V, as without it); in the low range it opens, and the 4 um pfets gated by lob hold p1 and
* p2 at vdd (the pump parked, both output switches off): vcg with the pump parked is within
* 0.001 mV of its value with the pump removed at every corner (cgbias_lo bench).
xi1n p1 cpa pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xi1p p1 cpa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=375 nf=38 ad=54.375 as=57.2368 pd=386.02 ps=406.3368
xi2n p2 cpb pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xi2p p2 cpb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=375 nf=38 ad=54.375 as=57.2368 pd=386.02 ps=406.3368
xft pg lob vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3000 nf=300 ad=435 as=437.9 pd=3087 ps=3107.58
xh1 p1 lob vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2 p2 lob vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- Flying capacitors: MIM 50 x 50 um, about 5 pF each, top plate on t1, t2. Sized for start-up
* at ss_hot, the slowest corner: vcg must reach 2.2 V within 20 ns of the drive's start
* (vcg_early); 4 pF gave 2.07 V at 20 ns there (pa bench).
xcf1 t1 p1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf2 t2 p2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* --- Input switches: cross-coupled nfet_01v8 130/0.15 um from vdd, each body on its own source
* (vdd; an isolated p-well in layout). Each sees at most vdd between any two terminals (gate
* and drain swing vdd to 2 vdd, source and body at vdd). As g5v0d10v5 devices (Vt about 0.9 V at
* ss_hot) they could not restore the flying nodes to vdd from a 1.2 V swing at 1.62 V: both
* flying nodes sagged to 1.0 to 1.2 V and vcg rose about 28 mV/ns at ss_hot; thin-oxide, 45 mV/ns
* (pa bench, probe deck).
xmn1 t1 t2 vdd vdd sky130_fd_pr__nfet_01v8 l=0.15 w=130 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06
xmn2 t2 t1 vdd vdd sky130_fd_pr__nfet_01v8 l=0.15 w=130 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06
* --- Output switches: pfet_g5v0d10v5 150/0.5 um from the flying nodes to vcg, gates on the
* opposite clock phase: a conducting switch has about 2 vdd of V_SG (gate at 0 V, flying node at
* 2 vdd), an idle one vcg - vdd (0.3 to 0.7 V, off; |Vt| 1.1 to 1.2 V at ss_cold). With gates on
* the other flying node (the usual cross-coupled pair) V_SG was only the node's 1.3 to 1.5 V
* swing, and vcg rose 1 to 2 mV/ns at 1.62 V. Gate to drain at most 2 vdd (about 4 V).
xmp1 t1 p2 vcg w1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xmp2 t2 p1 vcg w2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
* --- Wells of the output switches: w1 (w2) follows the higher of t1 (t2) and vcg through two
* cross-gated pfet_g5v0d10v5 (5/0.5 um). With the wells on vcg, each flying node rose up to 1 V
* above its switch's well at ff_hot start-up; the forward drain junction made one pa run take
* minutes (pa deck with more nodes saved, ff_hot: 301 s), with the wells switched 16 s.
xmw1a w1 vcg t1 w1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw1b w1 t1 vcg w1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw2a w2 vcg t2 w2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw2b w2 t2 vcg w2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* estimated wire loads
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
.ends radlet_cgpump

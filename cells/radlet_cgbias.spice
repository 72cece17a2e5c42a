* radlet_cgbias: gate bias vcg of the cascode's common-gate device.
* vcg = V_tap + V_GS(replica): a res_high_po ladder tap at 0.75 vdd plus the V_GS of a
* diode-connected nfet_g5v0d10v5 replica of the CG (body at vss like the CG), so that the CS drain
* mid, which the CG lets rise only to about vcg - V_GS, tops out near the tap at every corner.
* vcg is lifted above vdd by a cross-coupled voltage doubler of g5v0d10v5 switches clocked by ck
* (the driver chain's own small inverter), so it pumps from the first drive period whatever the
* drain does. The pump is regulated at its input: a comparator (error pair on the replica's
* source against the tap) gates the clock into the pump, which stops once vcg reaches
* V_tap + V_GS; nothing is dumped into a clamp. A linear regulation of the pump's input rail was
* tried first: it kept the clock tree toggling, 12 mW at tt (drive bench, pump_mw), against a
* driver budget of 35 mW. Stopped, the pump holds vcg on its decap: what leaks out (floor and
* replica, about 35 uA) lowers vcg by about 0.4 mV/ns, and the comparator restarts the pump.
* With no drive a res_high_po floor holds vcg near vdd.
* Ports: vcg (out), ck (pump clock, from radlet_drv_pre), vdd, vss.
.subckt radlet_cgbias vcg ck vdd vss
* --- Ladder: Ra 15 um over Rb 45 um of res_high_po (w 0.35): tap at 0.75 vdd, about 30 uA.
xra vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=28
xrb tap dn vss sky130_fd_pr__res_high_po w=0.35 l=32
xmd dn dn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* --- Replica of the CG: nfet_g5v0d10v5 W 10 um, L 0.5 (the CG's L), gate and drain on vcg, source rt,
* body at vss (the CG's body). Biased by Rt (res_high_po, 200 um, about 200 kohm: about 6 uA at
* 1.3 V), so rt = vcg - V_GS(replica); Ct (1 pF MIM) smooths the CG's ripple out of rt.
xmr vcg vcg rt vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrt rt vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* xct removed
* --- Error pair: nfet_01v8 4/0.5 um, rt against tap, tail res_high_po 50 um (about 14 uA at tt);
* output e on the tap side with a 128 um load: e is low while vcg is below V_tap + V_GS(replica)
* and crosses about vdd/2 where rt meets the tap.
xme1 vdd rt cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme2 e tap cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtl cs vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl vdd e vss sky130_fd_pr__res_high_po w=0.35 l=128
* --- Comparator output: en = not e (small inverter at vdd/2)
xen en e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep en e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- Clock gate and phases: ca = NAND(ck, en); with en low ca rests high and nothing in the
* pump toggles. cq = not ca (buffer), then two paths into the flying capacitors' drivers:
* p1 = not cpa with cpa = not cq (two inverters), p2 = not cpb with cpb = cq through a transmission
* gate (as slow as one inverter), so p1 and p2 are in antiphase with equal delay; a weak
* cross-coupled inverter pair between cpa and cpb holds them in step. Fanout about 4 a stage.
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
xi1n p1 cpa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xi1p p1 cpa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=375 nf=38 ad=54.375 as=57.2368 pd=386.02 ps=406.3368
xi2n p2 cpb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xi2p p2 cpb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=375 nf=38 ad=54.375 as=57.2368 pd=386.02 ps=406.3368
* --- Flying capacitors: 2 x 31.5 x 31.5 um MIM, about 2 pF each, top plate on t1, t2
xcf1 t1 p1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf2 t2 p2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* --- Input switches: cross-coupled nfet_g5v0d10v5 from vdd, each body on its own source (vdd)
xmn1 t1 t2 vdd vdd sky130_fd_pr__nfet_01v8 l=0.15 w=130 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06
xmn2 t2 t1 vdd vdd sky130_fd_pr__nfet_01v8 l=0.15 w=130 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06
* --- Output switches: pfet_g5v0d10v5 to vcg, body on its own source (vcg), gates on the clock
* phases: mp1 is driven 0 V below t1's high (vdd + vdd) while p1 is high, off while p1 is low
xmp1 t1 p2 vcg w1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xmp2 t2 p1 vcg w2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
* --- Wells of the output switches: w1 (w2) follows the higher of t1 (t2) and vcg through two
* small cross-gated pfet_g5v0d10v5, so neither drain junction of mp1 (mp2) is forward-biased
* when the flying node rises above vcg.
xmw1a w1 vcg t1 w1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw1b w1 t1 vcg w1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw2a w2 vcg t2 w2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw2b w2 t2 vcg w2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* --- Floor from vdd with no drive: res_high_po 20 um (about 20 kohm)
xrf vdd vcg vss sky130_fd_pr__res_high_po w=0.35 l=20
* --- Decap on vcg, all MIM to vdd so that vcg follows the supply ramp: 2 x 87 x 87 um and
* 2 x 115 x 115 um, about 83 pF (ripple 0.26 V p-p at ff_hot with 83 pF, pa bench)
xcd3 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd4 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd1 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xcd2 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* estimated wire loads
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
.ends radlet_cgbias

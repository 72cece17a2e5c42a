* radlet_cgbias: gate bias vcg of the cascode's common-gate (CG) device.
* vcg = V_tap + V_GS(replica): a res_high_po ladder tap plus the V_GS of a diode-connected
* nfet_g5v0d10v5 replica of the CG (L 0.5, body at vss like the CG), so that the CS drain mid,
* which the CG lets rise only to about vcg - V_GS, tops out near the tap at every corner.
* vcg is lifted above vdd by a cross-coupled voltage doubler clocked by ck (from the driver
* chain's own inverter taper), so it pumps from the first drive period whatever the drain does.
* The pump is regulated at its input, its clock: a comparator (the replica's source against the
* tap) gates ck, and the pump stops once vcg reaches V_tap + V_GS; nothing is dumped into a
* clamp. Regulating the pump's input rail instead (a pass pfet under an error pair) worked but
* kept the whole clock tree toggling: 12 mW at tt (drive bench, pump_mw). Stopped, the pump
* holds vcg on its decap; the floor and the replica draw about 40 uA, so vcg falls about
* 0.4 mV/ns until the comparator restarts the pump.
* With no drive the res_high_po floor holds vcg near vdd, and the decap, all to vdd, makes vcg
* follow the supply ramp (vcg_start, idle bench).
* Ports: vcg (out), ck (pump clock, from radlet_drv_pre), vdd, vss.
.subckt radlet_cgbias vcg ck vdd vss
* --- Ladder: Ra (res_high_po w 0.35, l 28 um) from vdd to the tap, Rb (l 32 um) to a
* diode-connected nfet_g5v0d10v5 (5/0.5 um): tap = V_D + 0.53 (vdd - V_D), about 15 uA. The diode
* halves the tap's supply slope: with a plain 0.75 ladder the regulated vcg spanned 2.19 V
* (ss_hot) to 2.50 V (ff_hot), almost all of it the tap following vdd (pa bench, probe deck).
xra vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=28
xrb tap dn vss sky130_fd_pr__res_high_po w=0.35 l=32
xmd dn dn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* --- Replica of the CG: 10/0.5 um, gate and drain on vcg, source rt, body at vss. Rt
* (res_high_po w 0.35, l 200 um, about 200 kohm) biases it at about 6 uA: rt = vcg - V_GS.
* rt is not filtered: with 1 pF on rt the comparator answered late and vcg overshot to 2.85 V
* at ff_hot (pa bench, probe deck); unfiltered, the CG's ripple on rt lets the comparator act
* on the dips of vcg, near the end of start-up.
xmr vcg vcg rt vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrt rt vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* --- Error pair: nfet_01v8 4/0.5 um, rt against the tap, tail res_high_po l 31 um (about 20 uA
* at tt); output e on the tap side with an 80 um load: e is low while vcg is below
* V_tap + V_GS(replica) and crosses about vdd/2 where rt meets the tap. The comparator's delay sets
* the overshoot at the end of start-up, largest at ff_hot where the pump lifts vcg about
* 100 mV/ns: with a 128 um load and a 50 um tail the CS drain reached 2.011 V at ff_hot at the
* end of a packet (range bench), with 64/25 um vcg at ss_hot dipped to 2.198 V after 20 ns
* (vcg_early, pa bench); 80/31 um: 1.971 V and 2.214 V.
xme1 vdd rt cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme2 e tap cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtl cs vss vss sky130_fd_pr__res_high_po w=0.35 l=31
xrl vdd e vss sky130_fd_pr__res_high_po w=0.35 l=80
* --- Comparator output: en = not e (1/2 um inverter)
xen en e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep en e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xi1n p1 cpa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xi1p p1 cpa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=375 nf=38 ad=54.375 as=57.2368 pd=386.02 ps=406.3368
xi2n p2 cpb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xi2p p2 cpb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=375 nf=38 ad=54.375 as=57.2368 pd=386.02 ps=406.3368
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
* --- Floor from vdd with no drive: res_high_po w 0.35, l 20 um (about 20 kohm).
xrf vdd vcg vss sky130_fd_pr__res_high_po w=0.35 l=20
* --- Decap on vcg, all MIM to vdd (2 x 87 x 87 um, 2 x 120 x 120 um, about 88 pF), against the
* CG's gate charge drawn and returned each period (ripple 0.3 V p-p at ff_hot, pa bench). With
* part of it a g5v0d10v5 MOS capacitor to vss, vcg lagged the supply ramp by the floor's 2 us
* (idle bench, ss_cold: vcg_start 1.01 V).
xcd3 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd4 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd1 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xcd2 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* estimated wire loads
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
.ends radlet_cgbias

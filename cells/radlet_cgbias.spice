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
* 0.3 mV/ns until the comparator restarts the pump.
* With no drive the res_high_po floor holds vcg near vdd, and the decap, all to vdd, makes vcg
* follow the supply ramp (vcg_start, idle bench).
* Ports: vcg (out), ck (pump clock, from radlet_drv_pre), vdd, vss.
.subckt radlet_cgbias vcg ck vdd vss
* --- Ladder: Ra (res_high_po w 0.35, l 27 um) from vdd to the tap, Rb (l 33 um) to a
* diode-connected nfet_g5v0d10v5 (5/0.5 um): tap = V_D + 0.55 (vdd - V_D), about 15 uA. The diode
* halves the tap's supply slope: with a plain 0.75 ladder the regulated vcg spanned 2.19 V
* (ss_hot) to 2.50 V (ff_hot), almost all of it the tap following vdd (pa bench, probe deck).
* 27/33 rather than 28/32: with the faster comparator below vcg settles about 50 mV lower at
* ff_hot, and the tap's 15 to 20 mV more gives vcg_early margin at ss_hot (2.256 V against 2.238 V
* at 28/32, pa bench probe deck).
xra vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=27
xrb tap dn vss sky130_fd_pr__res_high_po w=0.35 l=33
xmd dn dn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* --- Replica of the CG: 10/0.5 um, gate and drain on vcg, source rt, body at vss. Rt
* (res_high_po w 0.35, l 200 um, about 200 kohm) biases it at about 6 uA: rt = vcg - V_GS.
* rt is not filtered: with 1 pF on rt the comparator answered late and vcg overshot to 2.85 V
* at ff_hot (pa bench, probe deck); unfiltered, the CG's ripple on rt lets the comparator act
* on the dips of vcg, near the end of start-up.
xmr vcg vcg rt vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrt rt vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* --- Error pair: nfet_01v8 4/0.5 um, rt against the tap, tail res_high_po l 12 um (about 55 uA
* at tt); output e on the tap side with a 31 um load: e is low while vcg is below
* V_tap + V_GS(replica) and crosses about vdd/2 where rt meets the tap. The comparator's delay sets
* the overshoot at the end of start-up, largest at ff_hot where the pump lifts vcg about
* 200 mV/ns. With an 80 um load and a 31 um tail (about 20 uA) e took about 1 ns to fall
* (its load times the 80 um resistor): vcg overshot to 2.80 V at ff_hot and was still at 2.55 V at
* 80 ns (pa bench probe deck), the CS drain 1.978 V (range bench). 31/12 um: 2.61 V and 2.44 V,
* CS drain 1.867 V (at the ladder's 28/32). Earlier, with the weaker pump: 128/50 um, CS drain
* 2.011 V; 64/25 um, vcg_early 2.198 V at ss_hot; 80/31 um, 1.971 V and 2.214 V.
xme1 vdd rt cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme2 e tap cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtl cs vss vss sky130_fd_pr__res_high_po w=0.35 l=12
xrl vdd e vss sky130_fd_pr__res_high_po w=0.35 l=31
* --- Comparator output: en = not e, through three inverters (1/2, 3/6, 10/20 um) so that en
* drives the NAND's 40 um input with a short edge; with one 1/2 um inverter en took about 1 ns.
xe1n e1 e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1p e1 e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xen en e2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xep en e2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=2.9 as=4.35 pd=20.58 ps=30.87
* --- Clock gate and phases: ca = NAND(ck, en); with en low, ca rests high and nothing in the pump
* toggles. cq = not ca; p1 = not cpa (through the taper below) with cpa = not cq; p2 = not cpb with cpb = not ca; a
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
* Flying capacitors' drivers p1, p2: a taper from cpa (cpb) of two inverters, 80/200 and 160/400 um,
* into 300/750 um, for the 9.2 pF flying capacitors at start-up. With the 150/375 um drivers on
* cpa and cpb directly, ck's short high pulse at ss_hot (about 140 ps of 417 ps) left p2 low for
* too short a time: t2 rose only to 2.46 V against t1's 2.84 V; with 300/750 um drivers there,
* cpb could not swing at all and the pump stopped (vcg 1.6 V, pa bench probe deck, ss_hot). The
* taper alone (same 150/375 um drivers) brought vcg to 2.2 V at ss_hot 4.5 ns sooner (14.25 ns
* against 18.75 ns); a 3x output switch or a 2x flying capacitor without it changed nothing.
xa1n a1 cpa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61
xa1p a1 cpa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=200 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=16 ad=23.2 as=24.65 pd=164.64 ps=174.93
xa2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=40 ad=58 as=59.45 pd=411.6 ps=421.89
xb1n b1 cpb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61
xb1p b1 cpb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=200 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=16 ad=23.2 as=24.65 pd=164.64 ps=174.93
xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=40 ad=58 as=59.45 pd=411.6 ps=421.89
xi1n p1 a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=30 ad=46.4 as=46.4 pd=329.28 ps=329.28
xi1p p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=750 nf=76 ad=108.75 as=114.4736 pd=772.04 ps=812.6736
xi2n p2 b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=30 ad=46.4 as=46.4 pd=329.28 ps=329.28
xi2p p2 b2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=750 nf=76 ad=108.75 as=114.4736 pd=772.04 ps=812.6736
* --- Flying capacitors: MIM 50 x 50 um (cap_mim_m3_1) with a 46 x 46 um cap_mim_m3_2 stacked over
* it, about 9.2 pF each, top plates on t1, t2; no more area than the 5 pF of one layer. Sized for
* start-up at ss_hot, the slowest corner, with the larger decap: vcg must reach 2.2 V within 20 ns
* of the drive's start (vcg_early); it does from 11.75 ns (pa bench probe deck). One layer of
* 5 pF with 88 pF of decap: 18.75 ns; 4 pF gave 2.07 V at 20 ns (pa bench).
xcf1 t1 p1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf2 t2 p2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* --- Input switches: cross-coupled nfet_01v8 260/0.15 um from vdd (twice the 130 um that served
* the 5 pF flying capacitors), each body on its own source
* (vdd; an isolated p-well in layout). Each sees at most vdd between any two terminals (gate
* and drain swing vdd to 2 vdd, source and body at vdd). As g5v0d10v5 devices (Vt about 0.9 V at
* ss_hot) they could not restore the flying nodes to vdd from a 1.2 V swing at 1.62 V: both
* flying nodes sagged to 1.0 to 1.2 V and vcg rose about 28 mV/ns at ss_hot; thin-oxide, 45 mV/ns
* (pa bench, probe deck).
xmn1 t1 t2 vdd vdd sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=26 ad=40.6 as=40.6 pd=288.12 ps=288.12
xmn2 t2 t1 vdd vdd sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=26 ad=40.6 as=40.6 pd=288.12 ps=288.12
* --- Output switches: pfet_g5v0d10v5 300/0.5 um from the flying nodes to vcg (twice the 150 um
* that served 5 pF), gates on the
* opposite clock phase: a conducting switch has about 2 vdd of V_SG (gate at 0 V, flying node at
* 2 vdd), an idle one vcg - vdd (0.3 to 0.7 V, off; |Vt| 1.1 to 1.2 V at ss_cold). With gates on
* the other flying node (the usual cross-coupled pair) V_SG was only the node's 1.3 to 1.5 V
* swing, and vcg rose 1 to 2 mV/ns at 1.62 V. Gate to drain at most 2 vdd (about 4 V).
xmp1 t1 p2 vcg w1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=46.4 as=46.4 pd=329.28 ps=329.28
xmp2 t2 p1 vcg w2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=46.4 as=46.4 pd=329.28 ps=329.28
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
* --- Decap on vcg, all MIM to vdd, about 144 pF: cap_mim_m3_1 plates 2 x 87 x 87 um and
* 2 x 120 x 120 um (88 pF), with cap_mim_m3_2 plates of 120 x 116 um stacked over the two larger
* ones (56 pF), each 4 um short of the plate below so that the lower plate's via3 contacts stay
* outside it (cap2m.8): no more area than the 88 pF of one layer, about 44000 um^2. The ripple is
* the CG's gate charge drawn and returned each period at 2.4 GHz (its channel charge as mid swings
* 0.1 to 1.8 V, and the d-to-gate overlap), with vdd's own ripple on the decap's other plate: with
* 88 pF 0.32 V p-p at ff_hot with the pump stopped the whole last 20 ns (pa bench); with 176 pF
* (both pairs stacked) 0.19 V but vcg reached 2.2 V at ss_hot only at 31.75 ns with the 5 pF pump;
* 144 pF with the 9.2 pF pump: 0.22 V at ff_hot. With part of it a g5v0d10v5 MOS capacitor to
* vss, vcg lagged the supply ramp by the floor's 2 us (idle bench, ss_cold: vcg_start 1.01 V).
xcd3 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd4 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd1 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xcd2 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xcd5 vcg vdd sky130_fd_pr__cap_mim_m3_2 w=120 l=116
xcd6 vcg vdd sky130_fd_pr__cap_mim_m3_2 w=120 l=116
xcf3 t1 p1 sky130_fd_pr__cap_mim_m3_2 w=46 l=46
xcf4 t2 p2 sky130_fd_pr__cap_mim_m3_2 w=46 l=46
* estimated wire loads
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
* estimated wire loads of the comparator's output buffer (without them the range deck stopped at
* ff_hot, 2.89 ns: "Timestep too small ... node xdut.xcgb.e2")
cw_e1 e1 vss 2f
cw_e2 e2 vss 2f
.ends radlet_cgbias

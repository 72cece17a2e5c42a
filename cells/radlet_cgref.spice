* radlet_cgref: reference side of the cascode gate bias vcg (the CG's gate), both ranges.
* High range (lo = 0): vcg = V_tap + V_GS(replica): a res_high_po ladder tap plus the V_GS of a
* diode-connected nfet_g5v0d10v5 replica of the CG (L 0.5, body at vss like the CG), so that the CS
* drain mid, which the CG lets rise only to about vcg - V_GS, tops out near the tap at every corner.
* A comparator (the replica's source against the tap) gives en to radlet_cgpump, the doubler that
* lifts vcg above vdd; the pump stops once vcg reaches V_tap + V_GS. The floor and the replica draw
* about 40 uA, so vcg falls about 0.4 mV/ns until the comparator restarts the pump. With no drive
* the res_high_po floor holds vcg near vdd, and the decap, all on vdd in the high range, makes vcg
* follow the supply ramp (vcg_start, idle bench).
* Low range (lo = 1): the CG is a current limit. An amplifier drives vcg so that a second replica of
* the CG (10/0.5 um), its drain rd held at 0.6 of the switched supply vr (not diode-connected),
* carries I_ref = 0.4 vr / Rref from one res_high_po, close to vdd-proportional, with at least
* 0.6 V across the branch at 1.62 V: 736 uA at tt, 586 uA ss_cold, 543 uA ss_hot, 922 uA ff_hot
* (cgbias_lo probe deck); vcg 1.612, 1.534, 1.563 and 1.731 V. The CG then limits the switch current to about (W_CG / W_replica) I_ref.
* At 750 uA and 1 V of drain the replica needs V_GS 1.66 V at tt, 1.68 V ss_cold, 1.77 V ss_hot,
* 1.70 V ff_hot (kit model, DC probe): at 1.62 V there is little room, and at ss_hot vcg rests at
* 1.563 V, where the pull-up runs out of headroom and I_ref falls about 7% short of 0.4 vr / Rref. The reference, its tap and
* the amplifier hang from vr, a pfet switch off in the high range. en is held low, so the pump
* rests parked.
* Ports: vcg (out), en (pump enable, to radlet_cgpump), lo (0 = high range, 1 = low range,
* static), vdd, vss.
.subckt radlet_cgref vcg en lo vdd vss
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
* --- Comparator output: en = NOR(e, lo) (1/4 um): e low (vcg below V_tap + V_GS) lets the pump
* run in the high range; lo = 1 holds en low, so the pump's clock gate rests.
xen en e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenl en lo vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep en e ep vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xepl ep lo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- lob = not lo (2/5 um): static gates of the reference's switch, the amplifier's clamp and the
* pull-up.
xl1n lob lo vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1p lob lo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* --- Low range's supply vr: pfet_01v8 100/0.15 um from vdd, on with lo = 1 (gate lob); in the
* high range it is off and the reference, its tap and the amplifier draw nothing. About 20 mV
* dropped at I_ref.
xsr vr lob vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* --- Reference: Rref (res_high_po w 2.85 um) from vr to rd, the one resistor that sets I_ref;
* the replica (nfet_g5v0d10v5 10/0.5 um as the CG, body at vss) from rd to vss, gate on vcg.
* Rref l 6 um gave 860 uA at tt; 7 um, 736 uA (the merge sets it).
xrref vr rd vss sky130_fd_pr__res_high_po w=2.85 l=7
xmq rd vcg vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* --- rd's set point: ta = 0.6 vr, res_high_po 80 and 120 um (about 9 uA)
xrs1 vr ta vss sky130_fd_pr__res_high_po w=0.35 l=80
xrs2 ta vss vss sky130_fd_pr__res_high_po w=0.35 l=120
* --- Amplifier: nfet_01v8 pair 4/0.5 um (ta against rd), res_high_po tail (10 um, about 30 uA)
* and loads (60 um) on vr, output g on rd's side: g rises as rd falls below ta (the replica carries
* too much), which pulls vcg down. A resistor load keeps g's node fast (gain about 15) against
* vcg's decap, the loop's dominant pole, and puts g's balance near the 0.86 V that the pull-down
* needs at tt (rd 19 mV above ta there, I_ref 3% under 0.4 vr / Rref; cgbias_lo probe deck). With
* 30 um loads g fell only to 0.8 V, where the pull-down still sank 107 uA against the pull-up and
* rd sat 90 mV above ta; 120 um loads on a 20 um tail held rd on ta at tt, but with a 40/0.5 um
* pull-down vcg undershot about 70 mV after lo rose and the pull-up took it back slowly (range_change
* probe deck, tt: settled in 99 ns); 120 um loads on a 10 um tail left g's balance at the tail and rd well below ta
* (vcg 1.72 V at tt). With lo = 0, g is held at vss by a 1 um nfet.
xo1 oa ta ot vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2 g rd ot vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrot ot vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xroa vr oa vss sky130_fd_pr__res_high_po w=0.35 l=60
xrog vr g vss sky130_fd_pr__res_high_po w=0.35 l=60
xgz g lob vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- Output stage on vcg, both g5v0d10v5 (vcg reaches 2.6 V in the high range): a pull-down nfet
* 30/0.5 um from vcg to vss on g (lo rising, it takes vcg from the high range's 2.4 to 2.6 V down to
* the low range's in about 50 ns: range_change 37.8 ns at tt, 72.6 ns at ss_hot, probe deck; with
* 20/0.5 um 51.6 and 85.6 ns), against a pull-up pfet 5/0.5 um from vdd whose gate is lob: on
* in the low range (V_SG = vdd), off in the high range, where vcg sits above vdd and its V_SG is
* vcg - vdd, 0.3 to 0.7 V. The amplifier's output g sets how much of the pull-up the pull-down
* takes (about 60 uA at tt). The pull-up's well is on vcg: in the high range the higher node; in
* the low range vdd - vcg is 0.2 V or less (vcg 1.61 V at tt, 1.73 V at ff_hot), so its source
* junction stays off. The floor alone (20 kohm) could not lift vcg near vdd at the slow corners,
* and a pull-up gated by g as well (a push-pull stage) was too weak: g falls only to about the
* amplifier's tail, and vcg reached 1.53 V at tt against vdd 1.8 V (cgbias_lo probe deck).
* Cross-gated pfets switching its well to the higher of vdd and vcg left the well floating at
* 1.32 V, under its 1.8 V source, since vdd and vcg never differ by a threshold.
xmpd vcg g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmpu vcg lob vdd vcg sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Transient pull-up: pfets 40/0.5 um in series from vdd, gates lob and g (wells on vcg): off at
* balance (g about 0.86 V at tt, V_SG under a threshold); when vcg falls below its value g drops
* toward the amplifier's tail and they lift vcg. At the start of a low-range packet mid falls
* from its rest (0.85 V at tt) and the CG's gate-to-source C pulls vcg down about 75 mV; the
* static pull-up alone took it back at 0.5 mV/ns and the range bench's low range at ss_cold did
* not settle (P_DC +0.51% over 30 ns).
xmps us lob vdd vcg sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmpg vcg g us vcg sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* --- Floor from vdd with no drive: res_high_po w 0.35, l 20 um (about 20 kohm).
xrf vdd vcg vss sky130_fd_pr__res_high_po w=0.35 l=20
* --- Decap on vcg, all MIM to vdd (2 x 87 x 87 um, 2 x 120 x 120 um, about 88 pF), against the
* CG's gate charge drawn and returned each period (ripple 0.3 V p-p at ff_hot, pa bench). With
* part of it a g5v0d10v5 MOS capacitor to vss, vcg lagged the supply ramp by the floor's 2 us
* (idle bench, ss_cold: vcg_start 1.01 V). The two 120 um plates moved to vss in the low range by a
* static driver on lo did not steady vcg during conduction (range bench, tt, low range, 40 to
* 68 ns: vcg during the segment's on-time 39.1 mV below its mean with the plates switched, 35.3 mV
* with all on vdd; its spread over the periods 6.3 against 7.5 mV p-p): what moves vcg is the
* CG's own gate charge, the same each period, not vdd's ripple. The driver cost the high range
* 0.13 points of PAE at tt and 0.23 at ss_hot, and its 24000 um pfet (L 0.15) leaked 1 mA at
* ff_hot (pa and cgbias_lo benches).
xcd3 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd4 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xcd1 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xcd2 vcg vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* estimated wire loads
cw_rd rd vss 5f
cw_g g vss 5f
cw_us us vss 2f
.ends radlet_cgref

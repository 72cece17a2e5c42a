* radlet_cgref: reference side of the cascode gate bias vcg (the CG's gate), both ranges.
* High range (lo = 0): vcg = V_tap + V_GS(replica): a res_high_po ladder tap plus the V_GS of a
* diode-connected nfet_g5v0d10v5 replica of the CG (L 0.5, body at vss like the CG), so that the CS
* drain mid, which the CG lets rise only to about vcg - V_GS, tops out near the tap at every corner.
* A comparator (the replica's source against the tap) gives en to radlet_cgpump, the doubler that
* lifts vcg above vdd; the pump stops once vcg reaches V_tap + V_GS. The floor and the replica draw
* about 40 uA, so vcg falls about 0.4 mV/ns until the comparator restarts the pump. With no drive
* the res_high_po floor holds vcg near vdd, and the decap, all on vdd in the high range, makes vcg
* follow the supply ramp (vcg_start, idle bench).
* Low range (lo = 1): the CG is a current limit. An amplifier drives vcg so that a replica of the
* switch's stack, a CG replica (10/0.5 um) over a CS replica (nfet_01v8 1/0.15 um, gate on vr),
* its drain rd held at a set point ta (not diode-connected), carries I_ref = (vr - ta) / Rref from
* one res_high_po, with 0.6 to 0.8 V across the branch. ta = V_E + 0.6 (nx - V_E), nx = vr - V_x:
* V_x the V_SG of a diode-connected low-threshold pfet, V_E the V_EB of a vertical pnp, so that
* Rref sees 0.4 (vr - V_E) + 0.6 V_x. The pfet's threshold puts more current at the slow corners
* and less at the fast ones; the pnp's V_EB, which rises as the temperature falls as V_x does,
* cancels V_x's temperature slope, so that I_ref moves less than 9% from -40 to 85 C (see the
* reference below). The CG then limits the switch current to about (W_CG / W_replica) I_ref: the
* CS replica puts the replica's source where the CS segment puts mid, so that the limit follows
* the segment's strength over process, temperature and supply. The reference, its set point and
* the amplifier hang from vr, a pfet switch off in the high range. en is held low, so the pump
* rests parked.
* Ports: vcg (out), en (pump enable, to radlet_cgpump), lo (0 = high range, 1 = low range,
* static), vdd, vss.
.subckt radlet_cgref vcg en lo vdd vss
* --- Ladder: Ra (res_high_po w 0.35, l 28 um) from vdd to the tap, Rb (l 32 um) to a
* diode-connected nfet_g5v0d10v5 (5/0.5 um): tap = V_D + 0.53 (vdd - V_D), about 15 uA. The diode
* halves the tap's supply slope: with a plain 0.75 ladder the regulated vcg spanned 2.19 V
* (ss_hot) to 2.50 V (ff_hot), almost all of it the tap following vdd (pa bench, probe deck). A
* low-threshold nfet_01v8 1/1 um diode, near its zero-temperature-coefficient point, lowered the
* tap at -40 C but raised it at ff_hot, 1.98 V (its larger slope against its current): mid
* reached 1.992 V there and 2.005 V through a range change (design notes).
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
* --- Error pair: nfet_01v8 4/0.5 um, rt against the tap, tail res_high_po l 20 um (about 30 uA
* at tt); output e on the tap side with a 52 um load: e is low while vcg is below
* V_tap + V_GS(replica) and crosses about vdd/2 where rt meets the tap. The comparator's delay sets
* the overshoot at a packet's start, largest at the fast and cold corners, where the pump lifts vcg
* about 100 mV/ns, and with it mid's peak: 80/31 um let vcg reach 3.01 V at ff, -40 C, 1.98 V
* (2.73 V settled) and mid 2.039 V (range bench); 64/25 um 2.034 V; 52/20 um 1.996 V, with
* vcg_early at ss_hot 2.254 V (pa bench; 2.287 V at 80/31 um). With a 128 um load and a 50 um tail
* mid reached 2.011 V at ff_hot at the end of a packet.
xme1 vdd rt cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme2 e tap cs vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtl cs vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xrl vdd e vss sky130_fd_pr__res_high_po w=0.35 l=52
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
* the CG replica (nfet_g5v0d10v5 10/0.5 um as the CG, body at vss) from rd to qs, gate on vcg, and
* the CS replica (nfet_01v8 1/0.15 um, 1/600 of the 600 um segment as the CG replica is 1/600 of
* the CG) from qs to vss, gate on vr as the segment's gate is on vdd. l 31.9 um: I_ref about
* 190 uA at tt, the switch's current with the segment on and d at 1.5 V 126 mA (cgbias_lo
* bench). Without the CS replica the limit rose 9% against I_ref at ff, -40 C, where the segment
* is strongest, and fell at ss, 1.62 V, where its knee shares the limit (range bench and probe
* decks, design notes).
xrref vr rd vss sky130_fd_pr__res_high_po w=2.85 l=31.9
xmq rd vcg qs vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqs qs vr vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- rd's set point: a low-threshold pfet_01v8 diode 10/0.5 um from vr to nx (V_x), a res_high_po
* divider 80 + 120 um from nx through ta to pe, and a vertical pnp (W 3.4, L 3.4 um, base and
* collector on vss) from pe: V_E 0.84 V at -40 C, 0.62 V at 85 C at 6 uA, at every process (DC
* probe). ta = V_E + 0.6 (nx - V_E): 0.93 to 1.25 V over the corners and crossings. With ta =
* 0.8 nx (no pnp) I_ref rose 25% from 85 to -40 C, with V_x, and the step fell to 3.6 dB at ff,
* -40 C. The 0.6 share of V_x keeps the threshold's compensation of Rref's corner: with 0.5 the
* step reached 7.45 dB at ss_cold (range bench).
xdx nx nx vr vr sky130_fd_pr__pfet_01v8_lvt l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs1 nx ta vss sky130_fd_pr__res_high_po w=0.35 l=80
xrs2 ta pe vss sky130_fd_pr__res_high_po w=0.35 l=120
xqe vss vss pe sky130_fd_pr__pnp_05v5_W3p40L3p40
* --- Amplifier: low-threshold nfet_01v8 pair 20/0.5 um (ta against rd; a 4/0.5 um nfet_01v8 pair
* starved its res_high_po tail with ta near 0.74 V), tail res_high_po 3.3 um, one load (20 um) on
* g, the other drain on vr: g falls as rd rises above ta (the replica carries too little), which
* eases the pull-down and lets vcg rise. With loads on both sides the ta side's device went into
* triode and the pair stopped steering (cgbias_lo bench). The loop's second pole is g's node
* (about 170 fF) on its load: with 60 um on a 10 um tail the loop broken at the replica's gate had
* 34 deg of phase margin at tt and 22 deg at ff, -40 C, 1.98 V (probe deck, cgbias_lo fixture);
* 20 um on 3.3 um keeps g's balance (0.93 to 1.21 V) and gives 56 and 37 deg, at least 37 deg at
* every crossing, and the low range settles at every crossing (range bench). With lo = 0, g is
* held at vss by a 1 um nfet.
xo1 vr ta ot vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xo2 g rd ot vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrot ot vss vss sky130_fd_pr__res_high_po w=0.35 l=3.3
xrog vr g vss sky130_fd_pr__res_high_po w=0.35 l=20
xgz g lob vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- Output stage on vcg, all g5v0d10v5 (vcg reaches 2.6 V in the high range): a pull-down nfet
* 30/0.5 um from vcg to vss on g (lo rising, it takes vcg from the high range's 2.4 to 2.6 V down to
* the low range's; with 20/0.5 um the change took longer), against a pull-up pfet 20/0.5 um from
* vdd whose gate is lob: on in the low range, off in the high range, where vcg sits above vdd and
* its V_SG is vcg - vdd, 0.3 to 0.7 V. The amplifier's output g sets how much of the pull-up the
* pull-down takes. With a 5/0.5 um pull-up vcg rose only about 0.4 mV/ns after a low-range
* packet's start moved it (the CG's gate charge), and the range bench's low range did not settle
* at ss_cold and ss_hot (P_DC +0.55 to +0.74% over 30 ns); at 20/0.5 um it settles at every
* corner. The floor alone (20 kohm) could not lift vcg near vdd at the slow corners.
xmpd vcg g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmpu vcg lob vdd wu sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* Transient pull-up: pfets 40/0.5 um in series from vdd, gates lob and g (wells on wu): about off
* at balance (g 0.93 to 1.21 V, V_SG under a threshold); when vcg falls below its value g drops
* and they lift vcg. At the start of a low-range packet mid falls from its rest and the CG's
* gate-to-source C pulls vcg down. At 10/0.5 um the low range did not settle at ss_hot (range
* bench, P_DC +0.74% over 30 ns, with the 5/0.5 um static pull-up).
xmps us lob vdd wu sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmpg vcg g us wu sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* Well wu of the three pull-up pfets, switched by lo to the higher of vdd and vcg: in the low range
* (lob = 0) a pfet 5/0.5 um from vdd, V_SG = vdd; in the high range (lo = 0) a pfet 5/0.5 um from vcg,
* V_SG = vcg, while the first sees V_SG = vcg - vdd (0.3 to 0.7 V, off). With the wells on vcg the
* sources' junctions were forward by vdd - vcg in the low range (0.4 to 0.6 V once vcg sits near
* 1.4 V); with cross-gated pfets the well floated, since vdd and vcg never differ by a threshold.
xwua wu lob vdd wu sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwub wu lo vcg wu sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
cw_qs qs vss 2f
cw_pe pe vss 2f
cw_g g vss 5f
cw_us us vss 2f
.ends radlet_cgref

* radlet_drv_pre: Radlet driver chain ahead of the last stage. AC-coupled, offset first stage s1,
* then three paths: the segment's (s2s, s3s -> outs), which switches in both ranges, and half a's
* rest and half b (s2ab, a NOR with lo, then s3a -> outa and s3b -> outb), which switch in the high
* range only. lo = 1 holds n2ab low, so outa and outb rest high, which holds ga and gb low through
* radlet_drv_last; s3a, s3b and the last stage's a and b inverters then do not toggle, and the low
* range's drive power is the segment's path alone.
* Ports: in (buffer output), lo (static, 1 = vdd = low range), outs (the last stage's segment
* inverter, ins), outa (the rest of half a, ina), outb (half b, inb), ck (the vcg pump's clock,
* from its own inverter taper on in, stopped by lo), vdd, vss.
* Polarity: in -> s1 -> n1 -> s2 -> n2 -> s3 -> out -> last stage -> gate: three inversions after
* s1, so s1's output parked high means the switch gates parked low.
.subckt radlet_drv_pre in lo outs outa outb ck vdd vss
* s1 input: the buffer's output is AC-coupled (Cc2, 1 pF MIM, 22 x 22 um, about 14 times s1's
* gate C) onto in1, whose DC level a res_high_po divider sets at 0.40 vdd (w 0.35, l 15 and
* 10 um: about 15 and 10 kohm, 70 uA, 6 ns with Cc2). s1 trips at 0.44 to 0.49 vdd (DC sweep,
* four corners): with no drive in1 rests below it whatever the buffer does. The buffer rests at its
* own trip point with high gain, and when s1 took the buffer's output directly (with a skewed s1
* giving 0.1 to 0.2 V of margin) supply ripple after a packet's end moved the buffer's output
* across s1's trip, and the whole PA oscillated through the supply lead with the gates on
* (range bench, tt). Under drive in1 swings about +-0.8 V around 0.40 vdd, so s1 toggles
* with an on-duty a little under half.
xcc2 in in1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb1 vdd in1 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrb2 in1 vss vss sky130_fd_pr__res_high_po w=0.35 l=10
* s1: pfet 40 um against an nfet of 16 um (L 0.15). With the nfet at L = 0.3 and 8 um (the first
* cut) n1's low pulse was so short at ss_cold that the taper swallowed it and the switch gates
* never rose there. At 11 um n1's falling edge into s2 (52 um of gate) was the chain's one
* corner-sensitive delay: it came late at ss only, so the gates' on-duty was 46 to 48% at ss and
* 52.6 to 53.5% at tt and ff_hot, and PAE at ss paid for the short on-time (pa bench: 27.07%
* ss_cold, 24.92% ss_hot). At 16 um the on-duty spreads 51.8 to 53.3% over the four corners.
xs1n n1 in1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xs1p n1 in1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* s2 is split by the load it drives. The old single s2 (nfet 12 um, pfet 40 um) drove both s3
* halves (208 um of gate); its strong pfet makes n2's rising edge early, which widens the gates'
* high pulse, and both new s2s keep about its pfet-to-nfet ratio. Together they put 53 um of gate
* on n1, as the old s2 did: at 58 um n1's rising edge came later and every gate's on-duty rose
* by about 1 point (drive bench, tt: 55.5% against 54.7%).
* s2s: inverter into s3s (62 um of gate), about 0.3 of the old s2. Its two widths set gs's two
* edges against ga's (drive bench, tt: 1 um on the pfet moves gs's rise by about 5 ps, 0.25 um on
* the nfet its fall by about 10 ps); at 3.6/11.35 um gs's edges sit within 3 ps of ga's at tt.
xs2sn n2s n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xs2sp n2s n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.35 nf=2 ad=1.64575 as=3.2915 pd=11.93 ps=23.86
* s2ab: NOR(n1, lo) into s3a and s3b (143.5 um of gate). Its pull-up is the signal pfet (33 um)
* under a 200 um header on lo: the header's gate is static, so its width costs no drive power.
* The stacked pull-up sets ga's and gb's rise and is slowest at ss_cold: at 30 um the on-duty was
* 49.1% at ss_cold against 53.8% at tt, and the high range fell to 18.08 dBm / 32.70% there (pa
* bench, ss_cold; 18.45 dBm / 33.73% before the split); 38 um gave 57.4 / 57.0 / 60.3% (tt,
* ss_cold, ss_hot); 33 um gives 55.4 / 52.7 / 56.3 / 55.4% over the four corners with gs within
* 3 ps of ga, and the pa bench 20.27 dBm / 34.61% tt, 18.54 / 33.96% ss_cold, 18.31 / 30.28%
* ss_hot (drive and pa benches). lo = 1 turns the header off and the 1 um nfet
* holds n2ab at vss (static, so the small device is enough). The 8.4 um nfet sets ga's and gb's
* fall, so the on-duty: 1 um more moved it by about 2 points (53.1% at 9 um, 55.5% at 8 um,
* drive bench, tt, the other sizes as first cut).
xs2hp nh lo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xs2ap n2ab n1 nh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=33 nf=4 ad=4.785 as=7.1775 pd=34.16 ps=51.24
xs2an n2ab n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xs2ln n2ab lo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* s3: each an inverter scaled from the old s3a (pfet 64 um, nfet 36 um into 420 um of gate, a
* fanout of about 4.2) to its own last-stage inverter, then trimmed so that the three gates switch
* within a few ps of each other in the high range (drive bench, tt and ss_hot).
* s3s: into the segment's inverter (ins: nfet 60 um, pfet 190 um): about 0.6 of the old s3a, its
* nfet 24 um for gs's rise. In the low range it is the largest part of the chain's own power (2.8
* of 4.2 mW at tt, the rest s1 and s2s): ins's 250 um of gate.
xs3sn outs n2s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xs3sp outs n2s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=38.4 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34
* s3a: into the rest of half a (ina: nfet 40 um, pfet 130 um): 0.45 of the old s3a. ga is the
* slowest gate (its last-stage inverter carries the drawn switch's ga bus, 222 fF against 263 fF
* on gs for 1.5 times the gate): at 0.4 (14.4/25.6 um) ga's edge was 63.8 ps at tt, at 16.5/28 um
* 62.8 ps.
xs3an outa n2ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=2 ad=2.3925 as=4.785 pd=17.08 ps=34.16
xs3ap outa n2ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28 nf=3 ad=5.41333 as=5.41333 pd=38.4933 ps=38.4933
* s3b: into half b (inb: nfet 100 um, pfet 320 um): the old s3a's size, the pfet 63 um so that gb
* falls with ga. It was a NAND with lob, which held outb high in the low range while its input
* n2 still toggled; n2ab now rests low there instead, so a plain inverter holds outb high.
xs3bn outb n2ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xs3bp outb n2ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=63 nf=8 ad=9.135 as=11.4187 pd=65.32 ps=81.65
* ck: the vcg pump's clock, off the path to the switch gates: a taper of four inverters from the
* buffer's output `in`, a square wave of about half duty in the high range; lo stops it. The first is small
* (14 um of gate, about 10 fF on `in`): a 10/25 um first stage moved the buffer's mean so that at
* the end of a packet the first stage's input stayed above its trip for 2 ns (range bench, tt: the
* drain kicked to 8.4 V). From n2 (the chain's own node) ck's low pulse was about 30% long at
* ss_cold, and an odd count of inverters hands the pump's clock gate the same narrow pulse: the
* pump's phases then did not toggle at ss_cold (pa bench).
* The first stage is 8/6 um (the same 14 um of gate on `in`): at 4/10 um its trip sat above the
* buffer's output's mid level and ck was high for only 36% of the period at ss_hot, which slowed
* the pump's start (pa bench, ss_hot: vcg_early 2.20 V against the 2.2 V row); at 8/6 um ck is
* high for 48 to 50% at every corner and vcg_early is 2.27 V there. The later stages, 6/15,
* 10/25 and 16/40 um into the pump's clock gate (95 um of gate), take about 2 mW less at tt than
* 10/25, 25/60 and 40/100 um did.
* ck's first stage is NOR(in, lo), so that lo = 1 holds ck0 low and the whole taper, ck high,
* rests (the pump is parked by lo in the low range): its in-side devices keep the 8/6 um stage's
* trip, with the in pfet at 7 um under a 24 um header on lo (static gate) pulling up as the 6 um
* pfet did; the 1 um nfet on lo holds ck0 low (static).
xck0n ck0 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck0l ck0 lo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck0h nk lo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xck0p ck0 in nk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xck1n ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xck2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck2p ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=25 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933
xckn ck ck2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xckp ck ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends radlet_drv_pre


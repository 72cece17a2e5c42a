* radlet_drv_pre: Radlet driver chain ahead of the last stage. AC-coupled, offset first stage s1, taper s2,
* split into halves a (s3a) and b (s3b, a NAND with lob so that lo = 1 holds outb high, which
* holds gb low through radlet_drv_last and keeps CS half b off; its drive power is saved).
* Low range (lo = 1): half a's gate pulse is cut short. s3a is a NAND of n2 and ea, where ea is
* n2 inverted and delayed by three stages (sp1 to sp3), so outa's low pulse (ga's high pulse)
* starts on n2's rising edge and ends a chain delay later. With lo = 0, sp1's output rests
* high, ea rests high and the chain is still: the high range's path is the one before.
* Ports: in (buffer output), lo (static, 1 = vdd = low range), outa, outb, vdd, vss.
* Polarity: in -> s1 -> n1 -> s2 -> n2 -> s3 -> out -> last stage -> gate: three inversions after
* s1, so s1's output parked high means the switch gates parked low.
.subckt radlet_drv_pre in lo outa outb ck vdd vss
* lob: static inverse of lo; minimum devices, it only holds the gates of s3b's lo pair.
xl1n lob lo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1p lob lo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* s1 input: the buffer's output is AC-coupled (Cc2, 1 pF MIM, 22 x 22 um, about 14 times s1's
* gate C) onto in1, whose DC level a res_high_po divider sets at 0.40 vdd (w 0.35, l 15 and
* 10 um: about 15 and 10 kohm, 70 uA, 6 ns with Cc2). s1 trips near 0.5 vdd, so with no drive
* in1 rests about 0.1 vdd below its trip whatever the buffer does: the buffer rests at its own
* trip point with high gain, and when s1 took the buffer's output directly (with a skewed s1
* giving 0.1 to 0.2 V of margin) supply ripple after a packet's end moved the buffer's output
* across s1's trip, and the whole PA oscillated through the supply lead with the gates on
* (range bench, tt). Under drive in1 swings about +-0.8 V around 0.40 vdd, so s1 toggles
* with an on-duty a little under half.
xcc2 in in1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb1 vdd in1 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrb2 in1 vss vss sky130_fd_pr__res_high_po w=0.35 l=10
* s1: pfet 40 um against an nfet of 11 um (L 0.15). Its skew is now mild: with the nfet at
* L = 0.3 and 8 um (the first cut) n1's low pulse was so short at ss_cold that the taper
* swallowed it and the switch gates never rose there.
xs1n n1 in1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xs1p n1 in1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* s2: fanout about 4 into both s3 halves. The strong pfet (40 um) makes n2's rising edge early,
* which widens the gates' high pulse back toward 45% after s1's slow falling edge narrowed it.
xs2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12.0 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xs2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* s3a: the same NAND as s3b, its second input ea (high in the high range, so both halves have equal
* delay). Stacked nfets of 64 um each act as one of about 32 um; pfet 64 um. Fanout about 4 into
* the last stage's half (440 um of gate). xs3ax ends the low range's pulse: 64 um, since outa must
* rise fast enough for ga's pulse to reach the rail (with 24 um the ga pulse ended only at n2's
* own fall, drive deck at tt).
xs3an outa n2 na vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3am na ea vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3ap outa n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* s3b: NAND(n2, lob). lo = 1: lob = 0 opens the stack and xs3bh holds outb at vdd. xs3bh is
* 64 um, as xs3ax in s3a, only so that outa and outb carry the same drain C in the high range.
xs3bn outb n2 nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3bm nb lob vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3bp outb n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3bh outb lob vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* ck: the vcg pump's clock, off the path to the switch gates: a taper of four inverters from the
* buffer's output `in`, a square wave of about half duty in both ranges. Its load is the pump's
* clock NAND (95 um of gate), so the later stages are 6/15, 12/30 and 20/50 um (fanout 2 to 3);
* at 10/25, 25/60 and 40/100 um the taper drew 5.1 mW at tt in the low range (drive deck, pfet
* currents), about a fifth of the low range's driver power. The first is small
* (4/10 um, about 10 fF on `in`): a 10/25 um first stage moved the buffer's mean enough that at the
* end of a packet the first stage's input stayed above its trip for 2 ns (range bench, tt: the
* drain kicked to 8.4 V). From n2 (the chain's own node) ck's low pulse was about 30% long at
* ss_cold, and an odd count of inverters hands the pump's clock gate the same narrow pulse: the
* pump's phases then did not toggle at ss_cold (pa bench).
xck0n ck0 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck0p ck0 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck1n ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xck2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck2p ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xckn ck ck2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xckp ck ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
* Pulse chain, low range only. sp1 = NAND(n2, lo), then two inverters: ea falls about 95 ps
* after n2 rises at tt, and outa rises about 60 ps later through xs3ax. Each stage is sized for
* its falling or rising edge on the pulse's path (sp1's stack, sp2's pfet, sp3's nfet) with a
* recovery device strong enough that ea is back high before n2's next rising edge: with 4 to 6 um
* recovery devices ea never returned high within a period and no pulse passed (drive deck, tt).
* The pulse's width is set mostly by sp3's pfet, which loads sp2's rising edge: with sp2's nfet
* and sp3's pfet at 10/40 um ga was high for 19% at tt, 12/52 um 23%, 16/64 um 26.5% (drive deck,
* low range; the two smaller only partly reach the rail, 1.27 and 1.45 V). A single NAND stage instead (6 to 16 um)
* moved from no pulse to a pulse not reaching 1.1 V over 10 um of width, too steep to hold.
xs3ax outa ea vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xsp1n p1 n2 pm vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsp1m pm lo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsp1p p1 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsp1h p1 lo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsp3n ea p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsp3p ea p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=6 ad=9.28 as=12.3733 pd=65.74 ps=87.6533
.ends radlet_drv_pre

* radlet_drv_pre: Radlet driver chain ahead of the last stage. AC-coupled, offset first stage s1, taper s2,
* split into halves a (s3a) and b (s3b, a NAND with lob so that lo = 1 holds outb high, which
* holds gb low through radlet_drv_last and keeps CS half b off; its drive power is saved).
* Ports: in (buffer output), lo (static, 1 = vdd = low range), outa, outb, ck (the vcg pump's
* clock, from its own inverter taper on in), vdd, vss.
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
* s3a: the same NAND as s3b with its second input tied to vdd, so both halves have equal delay.
* Stacked nfets of 64 um each act as one of about 32 um; pfet 64 um. Fanout about 4 into the
* last stage's half (440 um of gate).
xs3an outa n2 na vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3am na vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3ap outa n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* s3b: NAND(n2, lob). lo = 1: lob = 0 opens the stack and the 1 um pfet holds outb at vdd
* (static, so the small pfet is enough).
xs3bn outb n2 nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3bm nb lob vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3bp outb n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3bh outb lob vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ck: the vcg pump's clock, off the path to the switch gates: a taper of four inverters from the
* buffer's output `in`, a square wave of about half duty in both ranges. The first is small
* (4/10 um, about 10 fF on `in`): a 10/25 um first stage moved the buffer's mean enough that at the
* end of a packet the first stage's input stayed above its trip for 2 ns (range bench, tt: the
* drain kicked to 8.4 V). From n2 (the chain's own node) ck's low pulse was about 30% long at
* ss_cold, and an odd count of inverters hands the pump's clock gate the same narrow pulse: the
* pump's phases then did not toggle at ss_cold (pa bench).
xck0n ck0 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck0p ck0 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck1n ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=25 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933
xck2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933
xck2p ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xckn ck ck2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xckp ck ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends radlet_drv_pre

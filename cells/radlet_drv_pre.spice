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
* s2: fanout about 4 into both s3 halves. The strong pfet (40 um) makes n2's rising edge early,
* which widens the gates' high pulse.
xs2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12.0 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xs2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* s3a: an inverter, pfet 64 um, nfet 36 um; fanout about 4 into the last stage's half (420 um of
* gate). It was the NAND of s3b with its second input at vdd (two stacked 64 um nfets, about
* 32 um): the single 36 um nfet pulls down about as hard with 56% of the gate and drain C, which
* takes 0.6 mW less at tt (1.1 mW at ff_hot) and, with s1's 16 um nfet, holds the on-duty at
* 52 to 53% at tt and ff_hot as well as at ss (drive deck outside the project, high range).
xs3an outa n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xs3ap outa n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* s3b: NAND(n2, lob). lo = 1: lob = 0 opens the stack and the 1 um pfet holds outb at vdd
* (static, so the small pfet is enough). The input nfet is 44 um over a 96 um footer on lob
* (static, so its gate C costs no power): a pull-down near s3a's 36 um, so both halves switch
* within 1 point of on-duty of each other, with less of n2's load than two 64 um nfets.
xs3bn outb n2 nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=5 ad=7.656 as=7.656 pd=54.54 ps=54.54
xs3bm nb lob vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=10 ad=13.92 as=16.704 pd=98.9 ps=118.68
xs3bp outb n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3bh outb lob vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ck: the vcg pump's clock, off the path to the switch gates: a taper of four inverters from the
* buffer's output `in`, a square wave of about half duty in both ranges. The first is small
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
xck0n ck0 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck0p ck0 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck1n ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xck2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck2p ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=25 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933
xckn ck ck2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xckp ck ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends radlet_drv_pre

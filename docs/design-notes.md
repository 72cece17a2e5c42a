# Radlet design notes

Each design failure met so far, with its cause and fix. "Block run" means a `signoff sim` of one
bench at one corner, or an ngspice run of a block outside the project (named as such);
"signoff run" means `signoff run signoff/radlet.toml` on the schematics.

## Input buffer and driver chain

1. **Switch gates did not toggle.** The first stage's 1 um nfet (against a 6 um pfet, for skew)
   could not pull n1 down within half a carrier period. Fix: nfet 8 um against a 40 um pfet.
2. **The buffer pulled its own bias the wrong way.** A weak-pfet buffer left its output's rising
   edge slow, so the output's mean (which Rf copies to the gate) fell below the trip, and at drive
   stop the output rose toward the first stage's trip. Fix: skew the buffer with a stronger nfet
   (24/16 um).
3. **Pulses died in the taper.** The NAND split doubled s3's nfets, giving s2 a fanout of about
   12. Fix: s2 resized (12/40 um) for a fanout of about 4.
4. **ibuf_start settled in 34 ns.** The bench's undamped stand-in decoupling rang with the 1 nH
   lead. Fix at the time: a damped stand-in; now the benches use radlet_decap itself.
5. **The ibuf_loop deck could not find the last stage.** Fix: radlet_drv_last and radlet_decap
   are cells of the bench, so signoff supplies them.
6. **The whole PA oscillated with no drive (idle bench, tt: 270 mA, gates toggling every 1.6 ns).**
   The self-biased buffer rests at its own trip point with high gain; the supply lead (1 nH) and
   decap ring when the switch draws current, the buffer's output follows its supply's trip shift,
   and the chain closes a loop through vdd. Fix: the buffer's inverter runs on its own RC-filtered
   supply (30 ohm res_high_po into a 100 pF MOS capacitor, 3 ns).
7. **No drive at the slow corners (signoff run: pout -44 dBm at ss_cold and ss_hot).** The first
   stage's heavy skew (nfet at L = 0.3) made n1's low pulse so short at 1.62 V that the taper
   swallowed it; the gates reached 0.33 V. Fix attempt: nfet at L = 0.15.
8. **End of a packet left the switch on (range bench, tt, with fix 7: gates at 1.6 V 8 ns after the
   drive stopped; vdd swinging 0.8 to 2.7 V).** After the drive stops, the buffer settles to its own
   trip point within 1 ns and then wanders with the remaining supply ripple across the first
   stage's trip, which fix 7 had brought within about 0.1 V: the supply loop of note 6 again,
   through the first stage. Filtering the first stage's supply too did not cure it (block run).
   Fix: the first stage takes the buffer's output through a 1 pF MIM onto a res_high_po bias at
   0.40 vdd, below its trip, so that whatever the buffer does at rest, s1 sits below its trip; its
   skew is milder (nfet 11 um, L = 0.15). Tried in block runs: bias 0.28 vdd (no drive at ss_cold,
   duty 42% at tt), 0.44 vdd (drive at ss_cold, 18.1 dBm, but the gates stayed on after the drive
   stopped at tt), 0.36 and 0.40 vdd (safe at tt and ff_hot). 0.40 vdd was kept.

24. **The vcg pump's clock inherited the chain's narrow pulses (pa bench, ss_cold, scratch deck with
    ck and the pump's nodes saved).** With ck taken from n2, ck was low for only about 30% of the
    period at ss_cold (n2's high pulse about 35%), the pump's gate and phase stages could not pass
    it, and vcg stayed at 1.55 V. Fix: ck from a small inverter on the buffer's output `in` (a
    square wave of about half duty in both ranges) and a buffer; vcg then reached its regulation
    level at every corner.
25. **The pump costs the driver budget if it runs all the time (drive bench, tt: pump_mw 11.9 mW,
    with the pump's input rail regulated and its clock running).** See note 29: the pump's clock is
    gated. ck's own inverter and buffer still toggle and count in drive_mw.
26. **Open: the high range's on-duty and the low range's 20% duty are not reached.** The pa bench's
    waveforms (tt and ss_cold) show that the buffer's output is a near rail-to-rail square wave and
    the first stage's input in1 follows it (0.02 to 1.65 V at tt): the first stage's duty is the
    square wave's, so moving its AC-coupled bias to a second tap shifts the crossing by only the
    square wave's edge (about 0.1 of a period for 0.5 V). A second tap places a 20% duty only on a
    slow input, a sine or a triangle (a low-pass in front of s1, or s1 fed from the buffer's gate),
    and its spread then follows the first stage's trip (a tracking reference). Not built yet; the
    gates' on-duty in the high range is 53 to 55% at tt (pa bench).

## Cascode switch and its gate bias

9. **sw_stack bench read -0.42 V, then 1.04 V, then 258 V.** The bench's current source pulled
   0.4 A out of d; then vcg (held through 1 kohm) sagged when the CG drew its gate charge; then the
   gate pulse ended before the current step. Fixes: `ipk 0 d`, vcg through 20 ohm onto 50 pF, a
   20 ns gate pulse.
10. **A rectifier proportional to the drain peak cannot hold vcg in 2.2 to 2.6 V** over 1.62 to
    1.98 V (the peak spans 22%, the range 16%). Fix: pump vcg up against a clamp that tracks vdd.
11. **The kit's junction diodes hang the operating point.** A reverse-biased pd2nw_05v5 with a
    resistor alone failed to converge in ngspice here, and the bias cell made every PA run take
    over 4 minutes for 5 ns (160000 time points in 1 ns). Fix: no kit diode in the cell; the pump is
    a MOS voltage doubler (restore and rectifier both g5v0d10v5) and the sample node has a DC path.
12. **A diode-connected pfet to vdd does not clamp near vdd + 0.6 V.** |Vtp| of pfet_01v8 is near
    1 V, so vcg rose to 2.6 to 2.7 V and the CS drain toward 1.9 V. Fix: the clamp pfet's gate on a
    res_high_po reference (now 0.66 vdd), its drain on vdd.
13. **A thin-oxide pfet decap between vcg and vdd was no decap.** vcg starts below vdd, where that
    pfet is depleted: 1 V of ripple. Fix: linear MIM (30 pF).
14. **The pump did not start from a small swing.** With a 0.6 divider ratio and 20 um devices vcg
    stayed at 1.53 V and the stage at 10.7 dBm (block run, tt). Fix: the sample capacitor alone
    (5 pF) against only the devices' own C (ratio about 0.9), restore and rectifier at 100 um.
15. **CS drain over 2.0 V at ff_hot (2.12 V, range bench).** The pump overpowered a 200 um clamp and
    vcg reached 2.56 V; after the drive stops mid drifts to vcg minus a threshold. Fix: 600 um clamp,
    reference 0.64 vdd: 1.97 V (signoff run).
16. **Slow start at the slow corners (open).** With vcg at its floor (about vdd) the CG starves the
    stage (about 10 to 12 dBm at ss_cold and ss_hot), the drain swing is small, and the pump, which
    needs the swing to exceed two thresholds, lifts vcg slowly: at ss_hot Pout is still rising at
    140 ns (11.3 to 12.5 dBm, block run). Tried: a larger pump capacitor, wider pump devices, a
    thin-oxide pfet rectifier (no body effect; pumps more but costs 3 points of PAE at tt), a 15 pF
    decap (almost settles, but 0.85 V of ripple and less PAE), a 1.5 times larger last driver stage
    (no cure), 140 ns runs (not settled either). Not fixed: the bias needs a start-up that does not
    depend on the drain swing.

27. **The drain-fed pump starves at ss (first circuit, pa bench at ss_hot, scratch deck).** vcg
    stayed at 1.47 to 1.66 V (mean 1.55 V) for the whole 80 ns; d swung only 0.65 to 3.08 V, the
    CG saturated. Fix: radlet_cgbias is a cross-coupled doubler clocked by ck, independent of d.
28. **A cross-coupled pfet output pair does not switch at 1.62 V (pa bench, tt and ss_cold, scratch
    deck).** With each output pfet's gate on the other flying node, its V_SG is only the flying
    node's swing (about 1.3 to 1.5 V after the node's parasitic C), against |Vt| of the
    g5v0d10v5 pfet of 1.1 to 1.2 V at ss_cold (kit model, 10/0.5 um at 0.3 V: 0.08 uA at
    V_SG = 1.0 V, 43 uA at 1.4 V): vcg rose 1 to 2 mV/ns. Fix: the output pfets' gates on the
    opposite clock phase, so a conducting pfet sees about 2 vdd of V_SG and an idle one
    vcg - vdd (0.3 to 0.7 V, off).
29. **A pump regulated by its input rail keeps its clock tree toggling (drive bench, tt: 12 mW).**
    The input rail (a pass pfet under an error pair) worked, but the flying capacitors' drivers
    and the switches' gate C still swung every period. Fix: the comparator (the replica's source
    against the tap) gates the pump's clock instead; once vcg reaches V_tap + V_GS the pump stops
    and nothing toggles past ck's own buffer. The stopped pump holds vcg on its decap; the floor
    and the replica draw about 45 uA, so vcg falls about 0.4 mV/ns until the pump restarts.
30. **Node names are case-blind (pa bench, tt).** Two clock nodes named cA and ca were one node, and
    the clock gate could not swing. Fix: cpa and cpb.
31. **Phases p1 and p2 overlapped (pa bench, tt, scratch deck: both flying nodes low together,
    each pulled 0.5 to 0.8 V below vdd).** One phase came through one more inverter than the other,
    and a transmission gate in its place was too slow at ss_cold. Fix: both phases from the gated
    clock through one and two inverters, held in antiphase by a cross-coupled inverter pair.
32. **Open: vcg_early at ss_hot (pa bench, ss_hot: 1.97 V against 2.2 V).** The pump lifts vcg
    about 30 mV/ns at ss and 70 mV/ns at tt (scratch deck): at ss_hot vcg is about 2.07 V at 20 ns.
    The regulated vcg spans 2.28 V (ss_hot) to 2.53 V (tt), the tap's vdd ratio and the replica's
    V_GS at 85 C both lowering ss_hot. Tried: flying capacitors of 1, 2, 3 and 4 pF with switches
    up to 200/120 um (each step faster, with more overshoot at ff_hot). With part of the decap a
    g5v0d10v5 MOS capacitor to vss, vcg lagged the supply ramp (idle bench, ss_cold: vcg_start
    1.01 V) and the pa run at ss_cold drifted (P_DC -0.52% in 30 ns); all-MIM to vdd fixed both
    (1.62 V; ss_cold settles).
33. **Open: the pa run at ff_hot runs for minutes (pa bench, ff_hot, stopped after 200 s; the same
    deck took about 10 s before the pump's last enlargement and the smaller rt filter).**
    Suspected: the comparator toggling the pump every period at ff_hot, where the ripple is
    largest; not yet looked at.

## Output network

17. **The low range is 2.3 to 2.8 dB down, not 6.5 dB (design script and range bench).** Even with
    no residual bank C and an ideal switch the network gives 4.3 dB; the off g5v0d10v5 switches
    leave their off C in series with the MIMs. The bank switch trades the step against high-range
    PAE (range and pa benches, tt): 2 x 1500 um, 2.69 dB and 26.75%; 2 x 2500 um, 2.47 dB and
    27.79%; 2 x 3500 um, 2.31 dB and 28.24%; 2 x 5000 um, 2.17 dB and 28.58%. 2 x 3500 um is kept:
    pae_high is met, and no size brings the step near 5 dB. Open; the plan's bank alone cannot
    place the step.
18. **The low range's supply power drifted (range bench, ff_hot: +0.53% in 30 ns).** The bank's
    off-state nodes were held at vdd through 55 kohm against about 2.7 pF (150 ns). Fix: 5 kohm.
19. **Drain efficiency 33% at tt with an ideal gate drive (block run).** The losses are mostly the
    Q = 10 coils: 46% with Q = 30 coils in the same run; an ideal bank capacitor gives 36.6%. The
    network's tuning is not the limit (feed coil, series coil, bank and duty swept by +-10 to 30%:
    31 to 35%).

20. **No zero-voltage turn-on at tt (pa bench waveform, signoff run's deck with d and ga saved).**
    The switch gate rises while d is still at 1.2 to 1.5 V, and the gate's on-duty above vdd/2 is
    about 55% where the network was designed for 45%. A network redesigned for 55% does not exist
    here: at that duty the Class-E solution wants B R of about 0.45 (2.1 pF at 14.5 ohm, less than
    the switch's own C) and an ideal peak of 4.03 VDD. Narrowing the drive's duty lowered PAE in the
    whole PA (first-stage bias 0.36 vdd: duty 48.8%, PAE 27.7%; 0.40 vdd: 54.6%, 28.1%; block
    runs): with 43 ps edges the switch is fully on for less time than the gate is above vdd/2.
    Open: faster edges at the same driver power, or a switch with less C, would let both meet.

## Measurement

21. A deck that names `time` in wrdata gets a second time column; the reader keeps a repeated
    column only if its values are identical.
22. Figures printed with `%.6g` can carry an exponent that reads as a missing unit prefix; the
    measurement prints plain decimals.
23. ngspice's three-argument `min()` stops the deck with "bad node type"; the range source nests
    two-argument ones.

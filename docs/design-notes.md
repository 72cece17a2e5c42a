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

9. **The vcg pump's clock inherited the chain's narrow pulses (pa bench, ss_cold, a scratch deck
    with ck and the pump's nodes saved).** With ck from n2, ck was low for about 30% of the period
    at ss_cold, and the pump's clock gate and phase stages could not pass it: vcg stayed at
    1.55 V. Fix: ck from its own taper on the buffer's output `in`, a square wave of about half
    duty in both ranges.
10. **The taper's first stage moved the end of a packet (range bench, tt: the drain kicked to
    8.4 V after the drive stopped, CS drain 2.68 V, g5v0d10v5 gate-to-drain 5.61 V).** A 10/25 um
    first stage on `in` shifted the buffer's mean enough that, when the drive stopped, in1 stayed
    above s1's trip and the gates stayed on for 2 ns; vdd sagged to 1.2 V and rang to 3 V. Fix:
    a 4/10 um first stage (drain 5.45 V, CS drain 1.87 V at tt).
11. **An odd count of inverters handed the pump the narrow pulse (pa bench, ss_cold).** The pump's
    clock gate (a NAND) passes ck's low pulse; with three inverters from `in` that pulse was 30%
    long at ss_cold and the pump's phases did not toggle (vcg 1.6 to 2.0 V over 80 ns). Fix: four
    inverters.
12. **The end of a packet at ss_hot (range bench, ss_hot: CS drain 2.16 V, drain 6.4 V after the
    drive stops).** At ss_hot the buffer's output averaged 0.60 to 0.65 V under drive, below its
    own trip (0.72 V, ibuf_start bias_v), so when the drive stopped its input sat below the trip
    and its output rose, to 0.95 to 1.1 V for several ns (range deck with the chain's nodes
    saved). in1 followed it through Cc2 to 0.93 to 0.98 V, above s1's trip: the gates stayed on
    for 2.3 ns, vdd sagged and then rang to 2.5 V, and vcg, whose decap is to vdd, followed to
    3.3 V; mid then reached 2.16 V. Tried: s1's bias at 0.36 vdd (the high-range run at ss_cold
    did not settle, -0.087 dB in 30 ns; CS drain still 2.16 V at ss_hot); s1 as a Schmitt trigger
    with 4/8 um feedback devices (drive bench: on-duty 45.8% at tt and 45.0% at ff_hot, but at
    ss_hot the pulses vanished and the gates stayed on after the packet) and with 2/4 um (no
    drive at ss_hot, an 8.9 V kick at tt); a more nmos-heavy buffer, 32/12 um (an 8.5 V kick at
    tt). Fix: a 100 kohm res_high_po from the buffer's quiet supply to its gate holds the gate
    about 0.09 V above the output's mean, so that the output falls when the drive stops (range
    bench: CS drain 1.56 V at ss_hot, 1.61 V at ss_cold, 1.86 V at tt). 58 kohm also cleared it
    but cost 0.6 dB at ss_cold (pa bench: 16.46 against 17.05 dBm).
13. **Open: the high range's on-duty and the low range's 20% duty.** The buffer's output is a near
    rail-to-rail square wave and in1 follows it (0.02 to 1.65 V at tt, pa bench): the first
    stage's on-duty is the square wave's, and moving its bias to a second tap shifts the crossing
    only by the square wave's edge. A 20% duty needs a slow waveform at in1. Tried: in the low range
    a 2.5 kohm res_high_po in series (shorted by a transmission gate in the high range), 0.1 pF at
    in1 and a second tap through 20 kohm to vss (drive bench: low-range duty 0% at tt and ff_hot,
    no pulse crossed the trip; high-range duty 41.5% at tt, 44.9% at ff_hot from the 0.1 pF).
    The same with 0.05 pF and the second tap through 60 kohm: low-range duty 0% at tt, ff_hot
    and ss_hot; high-range duty 45.7% at tt, 48.2% at ff_hot and no pulse at ss_hot (the
    transmission gate and the 0.05 pF slowed in1). Both were taken out. The on-duty in the high
    range is 46.4% (ss_cold), 47.9% (ss_hot), 52.4% (tt) and 53.3% (ff_hot) (drive bench), the
    step 1.7 to 2.4 dB (range bench).
14. **Open: edges at ss and driver power (drive bench).** The 20-80% edges are 56 ps at ss_cold
    and 56.0 ps at ss_hot (row 50 ps), 43.6 ps at tt (budget 35 ps); the buffer and drivers take
    40.0 mW at tt (35.84 mW before ck's taper; row 35 mW) and 24.3 mW in the low range (row
    20 mW). Note 43's
    estimate stands: 35 ps edges need about 1.4 times the last stage and about 40 mW. The last
    stage's sizes are unchanged.
15. **The low range's short pulse: a delay chain too slow (drive deck, low range only, run
    outside the project, tt).** Tried: s3a as a NAND of n2 and ea, where ea = NAND(n2, lo) through
    two inverters (4 to 12 um stages, a 24 to 32 um pfet on outa to end the pulse, a matching pfet
    on lob in s3b); with lo = 0 ea rests high and the chain is still. ga was high for 42% of the
    period: ea fell 115 ps after n2 rose, and outa, through the small pfet, rose only at n2's own
    fall. Larger stages (to 16, 24/48, 48/96 um) and a 64 um pfet on outa gave 31 to 35%: n2's own
    rise takes about 60 ps and each stage 30 to 40 ps.
16. **A single NAND stage for ea was too steep (same deck, tt).** ea = NAND(n2, lo) driving 128 um
    of gate: with a 4 um pull-up ea never rose past 0.9 V and no pulse passed; with a 20 um pull-up
    and the stack at 6, 10 and 16 um, ga was high for 45% (ea's slow ramp did not end the pulse),
    11.7% peaking at 1.03 V, and 0% (the pulse swallowed). A chain with 4 to 6 um recovery devices
    (fast falling path only) left ea low for most of each period: no pulse.
17. **Three stages sized per edge: the step met at tt and ff_hot, not at ss (range and drive
    benches).** sp1 = NAND(n2, lo) 16/12 um, sp2 16/40 um, sp3 40/64 um, 64 um pfet on outa and
    on lob in s3b, and the pump-clock taper's later stages at 6/15, 12/30, 20/50 um. Drive bench,
    low-range on-duty at ga (duty_lo_pct): 26.5% tt, 23.9% ss_cold, 25.5% ss_hot, 20.5% ff_hot;
    the pulse's peak at ga (same deck outside the project): 1.62 V tt, 1.26 V ss_cold and 1.36 V
    ss_hot (of 1.62 V), 1.68 V ff_hot. Range bench: tt 6.16 dB, pae_low 22.98% (vdrain_peak
    4.70 V, vgd_hv 3.07 V, vd_cs 1.82 V, packet_end_gate 0.6 mV); ff_hot 6.97 dB, 20.66% (5.37 V,
    3.36 V, 1.96 V, 1.2 mV); ss_hot 8.97 dB, pae_low 8.7% (missed); ss_cold: the low range did not
    settle (Pout +0.109 dB over 30 ns), no figure. A narrower pulse (sp2 10/40, sp3 40/40 um: 18.7%
    at tt, peaking at 1.27 V) gave 13.3 dB and 7.0% at tt. Cause: ga's pulse leaves s3a and the
    last stage with 45 to 60 ps edges, so a pulse under about 110 ps at tt does not reach the rail,
    and at ss it peaks 0.3 to 0.4 V short: the step then follows the pulse's height as much as its
    width, and the height falls at ss where the width does not grow. The on-duty alone spreads only
    20.5 to 26.5%.
18. **The chain's load on n2 moved the high range at ss (drive bench).** With sp1's 28 um of gate
    on n2: ss_cold on-duty 41.2% (was 46.3%), edge 72.4 ps (was 60.1 ps); ss_hot 45.4% and 61.3 ps
    (was 47.6% and 59.4 ps); tt 52.41%, 46.1 ps, 40.05 mW (was 52.65%, 45.5 ps, 41.51 mW). High-range
    runs at ss_cold outside the project: sp1 at 4/3 um with the 64 um pfets kept 45.7%, sp1 at
    28 um without them 42.1%, so the n2 load is the cause. With sp1 at 6/4 um and sp3's pfet at
    24 um (26.7% at tt) ea did not recover within a period at ss_cold and ss_hot: no pulse. Some of
    these chains stalled ngspice's time step near 9 ns at ss_cold (tiny steps, no progress in
    240 s). The cell was put back as before; the figures of notes 13 and 14 stand.
19. **Low-range driver power (drive deck outside the project, tt, pfet currents).** Of 25.05 mW
    (drive bench, tt, with the drawn last stage):
    last stage half a 11.6, s3a 4.9, s2 2.4, s1 0.8, the pump-clock taper 5.1, buffer 0.9 mW.
    The taper's later stages are about three times the pump's clock NAND (95 um of gate); at
    6/15, 12/30 and 20/50 um the high range drew 1.5 mW less at tt (with the chain in place;
    pump start-up at ss_cold not run). Without the taper the rest is about 20 mW, so the 20 mW row
    needs the taper near 1 mW and nothing added; the chain of note 17 drew 25.65 mW at tt.
20. **Open: the low range's pulse.** Note 17's chain places the step at tt and ff_hot; what fails
    is the pulse's height at ss. A pulse that reaches the rail at every corner needs about 110 ps
    at tt through s3a and the last stage, which is already 26% of the period, or faster edges
    there (note 14), or a width that grows with the edge time at ss, and a chain input that adds
    no load to n2 (note 18).

## Cascode switch and its gate bias

21. **sw_stack bench read -0.42 V, then 1.04 V, then 258 V.** The bench's current source pulled
   0.4 A out of d; then vcg (held through 1 kohm) sagged when the CG drew its gate charge; then the
   gate pulse ended before the current step. Fixes: `ipk 0 d`, vcg through 20 ohm onto 50 pF, a
   20 ns gate pulse.
22. **A rectifier proportional to the drain peak cannot hold vcg in 2.2 to 2.6 V** over 1.62 to
    1.98 V (the peak spans 22%, the range 16%). Fix: pump vcg up against a clamp that tracks vdd.
23. **The kit's junction diodes hang the operating point.** A reverse-biased pd2nw_05v5 with a
    resistor alone failed to converge in ngspice here, and the bias cell made every PA run take
    over 4 minutes for 5 ns (160000 time points in 1 ns). Fix: no kit diode in the cell; the pump is
    a MOS voltage doubler (restore and rectifier both g5v0d10v5) and the sample node has a DC path.
24. **A diode-connected pfet to vdd does not clamp near vdd + 0.6 V.** |Vtp| of pfet_01v8 is near
    1 V, so vcg rose to 2.6 to 2.7 V and the CS drain toward 1.9 V. Fix: the clamp pfet's gate on a
    res_high_po reference (now 0.66 vdd), its drain on vdd.
25. **A thin-oxide pfet decap between vcg and vdd was no decap.** vcg starts below vdd, where that
    pfet is depleted: 1 V of ripple. Fix: linear MIM (30 pF).
26. **The pump did not start from a small swing.** With a 0.6 divider ratio and 20 um devices vcg
    stayed at 1.53 V and the stage at 10.7 dBm (block run, tt). Fix: the sample capacitor alone
    (5 pF) against only the devices' own C (ratio about 0.9), restore and rectifier at 100 um.
27. **CS drain over 2.0 V at ff_hot (2.12 V, range bench).** The pump overpowered a 200 um clamp and
    vcg reached 2.56 V; after the drive stops mid drifts to vcg minus a threshold. Fix: 600 um clamp,
    reference 0.64 vdd: 1.97 V (signoff run).
28. **Slow start at the slow corners (open).** With vcg at its floor (about vdd) the CG starves the
    stage (about 10 to 12 dBm at ss_cold and ss_hot), the drain swing is small, and the pump, which
    needs the swing to exceed two thresholds, lifts vcg slowly: at ss_hot Pout is still rising at
    140 ns (11.3 to 12.5 dBm, block run). Tried: a larger pump capacitor, wider pump devices, a
    thin-oxide pfet rectifier (no body effect; pumps more but costs 3 points of PAE at tt), a 15 pF
    decap (almost settles, but 0.85 V of ripple and less PAE), a 1.5 times larger last driver stage
    (no cure), 140 ns runs (not settled either). Not fixed: the bias needs a start-up that does not
    depend on the drain swing.

29. **The drain-fed pump starves at ss (first circuit, pa bench at ss_hot, scratch deck with d,
    mid, ga and vcg saved).** vcg stayed at 1.47 to 1.66 V (mean 1.55 V) for the whole 80 ns; d
    swung only 0.65 to 3.08 V, the CG saturated. Fix: radlet_cgbias is a cross-coupled doubler
    clocked by ck, independent of d.
30. **A cross-coupled pfet output pair does not switch at 1.62 V (pa bench, tt and ss_cold).** With
    each output pfet's gate on the other flying node, its V_SG is only the node's swing (1.3 to
    1.5 V after the node's parasitic C), against |Vt| of the g5v0d10v5 pfet of 1.1 to 1.2 V at
    ss_cold (kit model, 10/0.5 um at 0.3 V: 0.08 uA at V_SG = 1.0 V, 43 uA at 1.4 V): vcg rose
    1 to 2 mV/ns. Fix: the output pfets' gates on the opposite clock phase (about 2 vdd of V_SG
    when on, vcg - vdd when off).
31. **A pump regulated by its input rail keeps its clock tree toggling (drive bench, tt: pump_mw
    11.9 mW).** Fix: the comparator gates the pump's clock; once vcg reaches V_tap + V_GS the pump
    stops (pump_mw 0.06 mW at tt once settled, drive bench).
32. **Node names are case-blind.** Clock nodes named cA and ca were one node and the clock gate
    could not swing (pa bench, tt). Fix: cpa and cpb.
33. **Phases p1 and p2 overlapped (pa bench, tt and ss_cold: both flying nodes low together, each
    0.5 to 0.8 V below vdd).** One phase came through one more inverter than the other, and a
    transmission gate in its place was too slow at ss_cold. Fix: a cross-coupled inverter pair
    holds the two phase paths in antiphase.
34. **g5v0d10v5 input switches could not restore the flying nodes at 1.62 V (pa bench, ss_hot: both
    nodes sagged to 1.0 to 1.2 V, vdd 1.62 V; vcg rose 28 mV/ns).** Their gate drive is the other
    node's swing, about 1.2 V, against a threshold near 0.9 V. Fix: thin-oxide nfet_01v8 input
    switches (each sees at most vdd across any two terminals; body on source): 45 mV/ns.
35. **A forward-biased drain junction made the pa run at ff_hot take minutes (pa deck, ff_hot: 301 s
    against 16 s at tt).** At ff_hot start-up each flying node rose up to 1 V above vcg, where the
    output pfets' wells sat, and the time step fell to 1e-15 s at each phase edge. Fix: each output
    pfet's well on the higher of its flying node and vcg, by two cross-gated 5 um pfets (16 s).
36. **vcg overshot at ff_hot (pa bench: 2.85 V at the end of start-up, mean 2.635 V against 2.6 V).**
    A 1 pF filter on the replica's source delayed the comparator while the pump lifted vcg about
    100 mV/ns. Fix: no filter; the comparator then acts on vcg's dips (mean 2.55 V at ff_hot).
37. **The regulated vcg spanned 2.19 V (ss_hot) to 2.50 V (ff_hot) with a plain 0.75 vdd ladder (pa
    bench).** Almost all of it was the tap following vdd. Fix: the ladder's bottom leg on a
    diode-connected g5v0d10v5 (tap = V_D + 0.53 (vdd - V_D)): 2.34 V (ss_hot) to 2.55 V (tt, ff_hot).
38. **vcg lagged the supply ramp with part of the decap to vss (idle bench, ss_cold: vcg_start
    1.01 V against 1.46 V).** A g5v0d10v5 MOS capacitor to vss took 60 pF of the decap; vcg then
    rose only through the floor's 20 kohm (about 2 us). Fix: all 88 pF MIM to vdd (1.56 to 1.91 V
    over the corners).
39. **The CS drain at ff_hot (range bench, ff_hot: 2.011 V against 2.0 V, at 72.8 ns as the drive
    ramps down; 1.89 V before 70 ns).** vcg there was 2.54 V, set by the pump's overshoot at the
    end of start-up rather than by the regulation point (the pump lifts vcg about 100 mV/ns at
    ff_hot); at the CS's turn-off mid rises about 0.4 V above the tap, so "mid's ceiling is about
    V_tap" holds only at rest. Tried: the ladder at 29/31 um (2.0065 V at ff_hot; vcg_early
    2.223 V at ss_hot); a faster comparator, load 64 um and tail 25 um (1.970 V, but vcg_early
    2.198 V at ss_hot, pa bench). Fix: load 80 um, tail 31 um: 1.971 V at ff_hot, vcg_early
    2.214 V at ss_hot. Both margins are small.

## Output network

40. **The low range is 2.3 to 2.8 dB down, not 6.5 dB (design script and range bench).** Even with
    no residual bank C and an ideal switch the network gives 4.3 dB; the off g5v0d10v5 switches
    leave their off C in series with the MIMs. The bank switch trades the step against high-range
    PAE (range and pa benches, tt): 2 x 1500 um, 2.69 dB and 26.75%; 2 x 2500 um, 2.47 dB and
    27.79%; 2 x 3500 um, 2.31 dB and 28.24%; 2 x 5000 um, 2.17 dB and 28.58%. 2 x 3500 um is kept:
    pae_high is met, and no size brings the step near 5 dB. Open; the plan's bank alone cannot
    place the step.
41. **The low range's supply power drifted (range bench, ff_hot: +0.53% in 30 ns).** The bank's
    off-state nodes were held at vdd through 55 kohm against about 2.7 pF (150 ns). Fix: 5 kohm.
42. **Drain efficiency 33% at tt with an ideal gate drive (block run).** The losses are mostly the
    Q = 10 coils: 46% with Q = 30 coils in the same run; an ideal bank capacitor gives 36.6%. The
    network's tuning is not the limit (feed coil, series coil, bank and duty swept by +-10 to 30%:
    31 to 35%).

43. **No zero-voltage turn-on at tt (pa bench waveform, signoff run's deck with d and ga saved).**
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

## Output network, second cut

44. **The switch, not the coils, took most of the power (pa bench with the loss figures, tt, first
    cut).** Of 338 mW from the supply: Pout 96.5 mW, switch stack 113 mW (CS 47, CG 66), feed
    coil 49 mW, drivers, bias and decap on vdd 41 mW, series coil 31 mW, bank 3.9 mW, supply lead
    3.5 mW. The drain fell to 1.17 V and mid sat at 1.39 V when the CS turned on (ga at vdd/2).
    C0 raised from 8 to 20 pF (less series coil): 28.84% (block run).
45. **The Class-E (zero-voltage) network was not the PAE optimum with Q = 10 coils.** The design
    script's Class-E point at 45% (k 0.75, R_high 14.5 ohm) gave 28.84% with the present drive
    and, with an ideal 45% gate drive of 35 ps edges in its place (an ngspice run of the pa deck
    outside the project, the drivers' 41 mW counted), about 28.2%, still turning on at 1.34 V.
    Hand trims at tt (Lfeed, Ls, C_sh, bank, ngspice runs outside the project) showed that less
    current through coils and switch pays more than the turn-on charge costs. Fix: the script
    now trims its Class-E start point for the highest PAE of its own steady state (network Pout
    at least 20.2 dBm, k and R_high in range): R_high 16.7 ohm, Lfeed 0.83 nH, Ls 1.67 nH,
    C_bank 2.11 pF, C_sh 0.52 pF. pa, tt: 32.05%, 20.03 dBm, 311 mW; ff_hot: 30.26%, 20.63 dBm,
    drain peak 5.49 V (range bench); both block runs.
46. **No zero-voltage turn-on at any on-duty (open).** With the trimmed network the drain's
    valley before turn-on is about 1.6 V: with an ideal gate drive (runs outside the project)
    d at turn-on is 1.63 V at 45% and 50% duty, 1.86 V at 40%, 1.97 V at 55%; PAE (drivers'
    41 mW counted) 31.7% at 45%, 32.6% at 50%, 32.3% at 55%; 20-80% edges of 20, 35 and 50 ps
    at 45% give 32.2, 31.7 and 31.1%. mid sits at 1.4 V at turn-on whatever the network does
    (the CG's source follows vcg). With vcg held at 2.0, 2.2, 2.36 and 2.6 V (45% ideal drive),
    d at turn-on is 1.47, 1.46, 1.50 and 1.64 V and mid 1.07, 1.23, 1.36 and 1.56 V; no C_sh, or
    Ls 10% longer, or Lfeed 20% shorter bring d to 1.28 to 1.48 V and each costs 0.7 to 2.3
    points of PAE. The valley is the switch's: below about 1.7 V the CG's gate-channel C (about
    1.15 fF/um) joins d to mid, and the linear-C Class-E solution does not swing that C to zero.
    The 0.3 V turn-on budget is not met.
47. **The low range's duty holds on the transistor switch, its efficiency does not (open).** The
    script puts the low range 6.5 dB down at 18.7% on-duty (ideal switch: 44% drain efficiency).
    In the pa deck with the bank off, gb low, an ideal 35 ps drive on ga and vcg held at 2.36 V
    (runs outside the project): 18.7% gives 6.9 dB, 22% 6.0 dB, 25% 5.4 dB, so about 19.5% places
    6.5 dB; drain efficiency is only 22 to 26%: d is at 1.6 V and mid at 1.4 V at each turn-on,
    and that charge is the same each period in both ranges while the output is 7 dB lower (CS
    figure 35 mW of 88 mW at 18.7%). With the drivers' 20 mW the low range's PAE is about 17%
    at tt, under its 18% row. With the present bias, vcg sags to 2.06 to 2.19 V in the low range
    and the steps grow by about 1 dB (runs outside the project, not settled).
48. **The slow corners do not settle (pa bench, ss_cold and ss_hot, open; the cascode bias).**
    ss_cold: Pout +1.11 dB and P_DC +12.1% over 30 ns; ss_hot: +0.34 dB and +2.9%. ss_hot's last
    window, unsettled: 14.7 dBm, PAE 17.8%, of 160 mW the CG takes 63.7 mW and the CS 15.0 mW:
    the CG, with vcg still low, limits the current.

## Measurement of the losses

49. **ngspice's .probe reaches only the deck's own top-level instances (open: the pa bench's
    drivers and bias are one figure).** `.probe p(xo.xi)` on a nested instance stops with "Could
    not find the instance line" (ngspice-45, a two-level test deck), and device currents inside a
    drawn cell change names after extraction, so the pa bench gives what the drivers, the bias,
    the decap and the bank's hold resistors take from vdd as one figure, loss_vdd_cells_mw.
    Tried: the pa deck with radlet_pa's instance lines at its own top level and `.probe i(x...)`
    (0 V sources on every port of each leaf cell), each cell's power summed at its ports. It ran
    at tt (pa deck outside CI, drawn blocks extracted with fingers merged: 20.27 dBm, 32.55%,
    323.7 mW; drivers 46.53 mW, bias 0.20, bank 4.76, decap 0.01, C0 and C_sh 0.00, switch gates
    1.25, CS 59.45, CG 34.94, feed coil 43.71, series coil 22.75, input coil 0.40, supply lead
    3.23 mW; balance -0.20%), but at ff_hot the run stopped at its first step ("Timestep too
    small ... trouble with node xpre.ck1"; with method=gear at "xpre.n2"); `.probe p(x...)`
    stopped the same way at ff_hot ("trouble with node xibuf:power"), and probes on named ports
    (`.probe i(xpre,vdd)`) were ignored after the first cells ("Node vdd is not available"). The
    pa bench therefore keeps radlet_pa as xdut and the one figure. Earlier, per-finger extracted
    blocks made that flattened deck take about 10 minutes a run (tt: drivers 42.34 mW, bias
    2.96 mW, with the drain-fed bias of the time).
50. **The balance is exact by construction.** Each figure is the power at a part's ports, and
    the parts tile the circuit, so their sum with Pout equals P_DC + P_in (Tellegen's theorem);
    what the balance shows is the energy stored in the window's reactances and the load's
    harmonics (-0.35% at tt, -0.67% at ff_hot, first network). It catches a part left out or a
    sign reversed, not a wrong split between parts.

## Layout

51. **The last stage's nfets lost their body (drv_last LVS: bodies on an untied substrate).** The
    via1 that ties each tap ring's metal 1 to the vss plate was drawn 0.24 um tall, under via1's
    least size; Magic wrote no cut for it and said nothing. Fix: ring vias 0.28 um tall.
52. **A switch group's gate floated (radlet_sw LVS: an extra nfet_01v8 with its gate on no net;
    DRC m2 spacing).** The last CS group's gate strap landed 0.2 um past the end of the gate bus.
    Fix: the buses run past the last group's strap.
53. **The drawn switch doubled the drain's extra C (sw_cd block run, tt: 3.82 pF at d = 4 V against
    2.19 pF on the schematic; d to mid 1.14 pF).** The kit's generator puts metal 1 over the whole
    height of every contact column, so each d finger's metal ran beside two mid fingers' for 10 um.
    Fix: the generator's metal 1 only over the half where that net's strap runs (viadrn +45,
    viasrc -45), straps 1 um apart (d to mid 0.60 pF); d on metal 4 stripes, which cross the mid
    straps from farther up, and narrower mid stripes (0.48 pF). Now 3.11 pF at 4 V and 3.47 pF at
    1.8 V (sw_cd, tt), still 0.92 pF over the schematic: d to vcg is 0.30 pF and d to mid 0.48 pF.
    About 500 fF of these are the generator's own fingers (an extraction of one 20-finger CG row
    with the least straps: 0.45 fF of drain to source and 0.38 fF of drain to gate a finger, from
    the contacts' local interconnect and metal beside the poly), which the kit's transistor model
    does not hold. Open: the design script takes --cd 2.9 pF; the drawn switch wants about 3.8 pF,
    which leaves no room for C_sh (0.53 pF) and about 0.4 pF over the finite-feed shunt C.
54. **The same cure for the last stage (drv_last_edge, tt: 45.3 ps extracted against 41.9 ps on
    the schematic; ga to vdd 68 fF).** Fix: half-height metal 1 on the contact columns: ga to vdd
    30 fF, 44.1 ps at tt; 59.7 ps at ss_cold (56.7 ps on the schematic: the stage's sizes miss the
    50 ps row at the slow corners before any wiring). With the outputs taken up on metal 4 to the
    top edge: 44.2 ps tt, 59.9 ps ss_cold, 56.7 ps ss_hot, 43.2 ps ff_hot (schematic 41.9, 56.7,
    54.0 and 41.1 ps).
55. **The drawn bank kept too much C when off (bank_rc block run, tt: residual 55.1% against 45.8%
    on the schematic; n1 to vss 0.40 pF).** Fix: vss stripes on metal 4 (none beside an n1 stripe
    on one layer), three stripes a net a half instead of nine (still 89 mA rms of metal 3 against
    43 mA): n1 to vss 0.26 pF, residual 52.8% at tt, 50.7% at ss_cold and ss_hot, but 54.9% at
    ff_hot (47.8% on the schematic) against the design script's 53%: open. Magic also puts 28 fF
    between a MIM's plates beside the MIM device (a bare 17.6 um MIM, extracted alone), which the
    kit's MIM model already counts as its perimeter C (cperim): 56 fF at each bank node.
56. **The lo pull-down failed LVS as one snaked resistor (L 196.23 um extracted for 200 um).** Fix:
    four straight 50 um segments in series, jumpered on metal 1 (series resistors are merged).
57. **drv_last_edge read a negative fall time at the slow corners.** Its trigger and target both
    searched from one time, which fell inside an edge there. Fix: each edge's second crossing is
    searched from its first.
58. **The switch extracted with wire resistance did not simulate (sw_stack block run with
    parasitics "rc", tt: ngspice had not finished after 5 minutes).** The drawn blocks are
    extracted with capacitance only, so sw_stack reads the schematic's 0.45 V at tt. From the kit's
    sheet resistance the stripes add about 0.1 ohm in the stack (d 21 metal 4 stripes of 2 x 45 um,
    mid 21 metal 3 stripes of 1.2 x 45 um, vss 21 of 2 x 20 um, each fed along its length): about
    40 mV more at 0.4 A, not simulated.
59. **With the three drawn blocks the PA moved (pa and range block runs, tt, extracted drv_last,
    sw and capbank).** pa: 20.05 dBm, 31.83% PAE, 315 mW from the supply (the same bench on the
    schematics: 19.82 dBm, 28.08%, 338 mW). range: step 1.55 dB (2.32 dB on the schematics), low
    range 18.51 dBm at 35.5% PAE, drain peak 4.79 V. Over the last period of the pa deck, rerun
    outside signoff with d, ga and mid saved: d peaks at 4.79 V (4.96 V on the schematics) and
    the CS turns on with d at 1.35 V and mid at 1.37 V (1.17 and 1.43 V). The network was sized
    by the design script for 2.9 pF of switch drain C and a 53% bank residual; the extracted
    blocks hold about 0.9 pF more at d (note 53) and 50.7 to 54.9% (note 55). Open: the design
    script rerun with the extracted figures, and the network (C_sh, bank, coils) sized from it.
60. **One device a finger made a whole-PA run take 12 minutes (pa bench, tt, the three drawn
    blocks as signoff extracts them: 800 transistors in the switch, 700 in the bank).** A
    schematic run takes 17 s. Fix: `make extract` merges the fingers that share all four nets,
    the model and L into one device (W, nf and junction areas summed; every extracted capacitor
    kept) and the models configuration simulates that netlist (extracted key): 30 s. Open: the
    merged netlist gives 20.27 dBm and 32.54% at tt, signoff's per-finger one 20.50 dBm and
    35.37% (pa block runs, same circuit), and 24.92% against 28.13% PAE at ss_hot; the cause
    was found later (note 64).
61. **The network resized for the drawn switch moved the bank's residual (bank_rc, radlet_capbank
    configuration).** The design script rerun with the drawn switch's 3.3 pF, no bias sample at
    d and the measured 40 mW of drivers trimmed R_high to 15.7 ohm and C_bank to 2.21 pF (bank
    MIMs 4 x 16.6 um): pa at tt 20.27 dBm and 32.54% (signoff run), but the smaller MIMs leave
    the off switches' C a larger share: 53.5 to 57.8% against the 53% row (open).

## Crossings

62. **The short block benches at the crossings (make crossings, 2026-12-23; every figure in
    docs/crossings.md, 42 runs, none failed to run).** The buffer (ibuf_start, ibuf_loop), the
    idle PA (idle) and the drawn bank (bank_rc) meet their rows at all six crossings. The drive
    rows miss there as at the locked corners, and more: drive_edge 51.9 ps at ff with 1.62 V and
    60.4 ps at ss with low passives; drive_duty 52.5 to 54.5% at the fast crossings;
    drive_power_high 54 to 55 mW and drive_power_low 33 mW at 1.98 V (rows at tt only, printed).
    sw_stack misses at every crossing (0.33 V sf_cold to 0.62 V fs_hot). pa, range and
    range_change, and the stress rows with the feed coil's DC resistance at zero, were not run at
    the crossings (listed in signoff/pending).
63. **The whole PA at the crossings (python3 tools/crossings.py pa range range_change,
    2026-12-23; every figure in docs/crossings_pa.md, 22 runs).** pout_high, pae_high, pae_low
    and the stress rows hold at the five crossings that settled: pae_high 29.3% at ss with low
    passives, 33.2% sf_cold, 30.5% ff at 1.62 V, 31.2% ff with high passives, 34.3% ss at
    1.98 V; drain peak at most 5.37 V, CG gate-to-drain at most 3.39 V. range_change settles in
    11.9 to 18.7 ns at all six. Missed there: vd_cs 2.022 V at ss, -40 C, 1.98 V (range bench);
    vcg 2.83 V at ss, -40 C, 1.98 V (vcg_range_hi 2.6 V); vcg 2.19 V and vcg_early 2.08 V at ff,
    85 C, 1.62 V (2.2 V); and at fs, 85 C, 1.98 V neither pa nor range settled (P_DC -0.54% and
    -0.59% over 30 ns, limit 0.5%). A rerun of the fs_hot pa deck to 120 ns with vcg and mid
    saved (outside the project) shows why: the pump lifts vcg to 2.75 V in the first 10 ns and
    only the floor's and the replica's ~40 uA bring it down, about 1 mV/ns (2.64 V at 110 ns);
    mid's peak follows (1.89 V falling to 1.78 V) and the supply current with it. So the bias's
    regulated value moves with the supply more than its tap should allow, and the pump
    overshoots at the high supply. The stress rows with the feed coil's DC resistance at zero
    (range bench, the four locked corners): drain peak 5.87 V at ff_hot (row 7.3 V), vgd_hv
    3.47 V, vd_cs 1.96 V: met.

## Corners, second pass

64. **The merged fingers lost about 3 points of PAE (pa bench, tt: 32.54% merged, 35.37% one
    device a finger; ss_hot 24.92% against 28.13%).** Short benches at tt, merged against
    per-finger: sw_stack equal (0.4521 V), sw_cd 3.403 against 3.473 pF, drv_last_edge 44.40
    against 44.16 ps, bank_rc residual 54.98 against 55.66%: DC agreed and capacitance did not.
    On a deck of the 600 CG fingers alone (2.4 GHz, switch off at 1.8 V, outside the project)
    the merged device (w 6000, nf 600) had 2.17 mS of conductance at d against 17.8 uS for the
    fingers, with the same on-current. Cause: the kit's models (BSIM4, rbodyMod = 1) give every
    instance 50 ohm body resistors (rbpb, rbpd, rbps, rbdb, rbsb) that do not scale with nf; one
    merged device put 50 ohm in series with the junction C of all its fingers (with those
    resistors set to 50/600 ohm it matched the fingers). Binning (W/nf is 10 um either way), the
    wrapper's nf terms and the junction areas were not the cause. Fix: tools/merge_fingers.py
    writes each group of identical fingers (nets, model, W, L, junction areas and perimeters) as
    one kit instance of one finger with m = mult = N; ngspice multiplies every conductance by m.
    The short benches then equal the per-finger ones; pa: tt 20.495 dBm, 35.37%; ss_cold
    17.51 dBm, 30.03%; ss_hot 17.53 dBm, 28.13% (the per-finger run, 9 min 56 s, printed the
    same figures); ff_hot 21.20 dBm, 34.03%; about 31 s a run. Copies share one mismatch draw
    with the sigma of their whole area (mult): the CS half's Id sigma 1.08% against 0.87% one
    device a finger over 20 seeds (9.0% without mult); pae_high_mismatch 35.23 to 35.41% and
    idle_current_mismatch 1.204 to 1.239 mA (pa and idle benches, tt, 10 samples). The
    schematic cells' devices with nf > 1 keep one set of body resistors each, as the kit's finger
    rule gives them.
65. **vcg ripple over the row at ff_hot (pa bench, ff_hot: 0.321 V; the cell of notes 65 to 67 was
    taken out again, note 77).** The pa deck rerun outside
    signoff with vcg, the comparator's output, rt and the tap saved: the pump was stopped for the
    whole last 20 ns; the ripple is at 2.4 GHz, vcg peaking while d is high and the CG off and
    dipping while the CG conducts: the CG's channel charge as mid swings 0.1 to 1.8 V, plus the
    overlap charge from d, about 25 pC against 88 pF; vdd's ripple on the decap's other plate
    adds about 0.04 V. Tried: 176 pF gave 0.188 V but vcg reached 2.2 V at ss_hot only at
    31.75 ns. Fix: 144 pF in the same area (cap_mim_m3_2 plates stacked over the two
    cap_mim_m3_1 plates, 4 um shorter so that the lower plates' via3 contacts stay open; the cell
    is not drawn, so the stack has not been through DRC), with the stronger pump of note 66:
    0.221 V at ff_hot, 0.168 V at tt.
66. **The pump's clock chain, not its devices, limited start-up (pa deck with more nodes saved,
    ss_hot).** ck's high pulse was about 140 ps of 417 ps at ss_hot; driven straight from the
    clock gate, p2 was low too briefly (t2 peaked at 2.46 V against t1's 2.84 V). Alone, 3x output
    switches, 2x flying capacitors or 2x input switches gained nothing; 2x drivers without a
    taper stopped the clock. Fix: a taper of two inverters (80/200, 160/400 um) ahead of 300/750
    um drivers, 260 um input and 300 um output switches, 9.2 pF flying capacitors (m3_2 over m3_1):
    vcg reaches 2.2 V at 11.75 ns on 144 pF (18.75 ns before).
67. **The stronger pump overshot at ff_hot (vcg 2.80 V at 5.4 ns, still 2.55 V at 80 ns; CS drain
    1.978 V, range bench).** The comparator's output took about 1 ns to fall (its 80 um load
    resistor on a 20 uA tail): at about 200 mV/ns that is 0.2 V of overshoot, which the floor
    removes at only 0.3 mV/ns. A three-inverter buffer on its output alone changed nothing. Fix:
    tail resistor 12 um (about 55 uA), load 31 um, and the buffer: vcg peak 2.61 V, CS drain
    1.867 V at ff_hot; the ladder then 27/33 um for vcg_early at ss_hot (2.256 V against 2.238 V
    at 28/32): CS drain 1.919 V at ff_hot (range bench).
68. **The range deck stopped at ff_hot ("Timestep too small" at the bias's new buffer node,
    2.89 ns).** The buffer's inner nodes had no capacitance. Fix: 2 fF estimated wire loads there.
69. **The on-duty moved with the corner and cost PAE at ss (pa and drive benches).** On-duty was
    46.3% ss_cold, 47.6% ss_hot, 52.6% tt and 53.5% ff_hot. A drive deck outside the project,
    timing each stage's crossings, found why: s1's 11 um nfet driving s2's 52 um of gate was the
    one delay whose share grew at ss, so the switch turned on late at ss only, and PAE at ss
    follows the on-time. Narrowing the duty toward 45% made it worse (attempt 3 below). Fix: s1's
    nfet 16 um; s3a a plain inverter (64 um pfet, one 36 um nfet) in place of the stacked NAND;
    s3b 44 um over a 96 um footer (ga and gb within 1 point). Duty 51.8 to 53.3% at every corner
    (the spread was 8 points), drivers 39.3 mW high and 22.9 mW low at tt (41.5 and 25.0 before):
    pae_high 31.18% ss_cold, 26.82% ss_hot, 32.68% tt, 31.95% ff_hot with the old merged netlist.
    drive_duty now misses at every corner: the 45 +- 2% budget and PAE at ss conflict on this
    network (no zero-voltage turn-on at any duty, note 46). Attempts (pa bench, old merged
    netlist; duty from the drive deck outside the project): (1) taper shrunk to 6/15, 10/25,
    16/40 um alone: 1.83 mW less at tt, ss_hot 25.07%; (2) s1 nfet 16 um with it: ss_cold 31.41%,
    ss_hot 27.09% but vcg_early 2.120 V (13 um: 2.190 V; 14 um: 2.168 V, both failing); (3) with
    s3's pfets 80 um (duty 51.25% tt, 47.05% ss_hot): ss_cold 25.80%, ss_hot 25.28%; (4) with the
    8/6 um ck stage of note 70: s1 nfet 13 um gave psupply 403.4 mW at ff_hot, 16 um 414.1 mW
    (both over 400 mW with the NAND s3a), 20 um 26.98% at ss_hot; s2's nfet 10 um 26.90%, 8 um a
    67% duty; (5) s1's bias at 0.38 or 0.36 vdd narrowed the duty more at ss than at ff_hot.
70. **The pump's clock was high 36% of the period at ss_hot (drive deck outside the project).**
    The ck taper's 4/10 um first stage tripped above the buffer output's mean, and the pump
    started slowly (vcg_early 2.2004 V at ss_hot; 2.13 to 2.19 V once the duty was widened). Fix:
    first stage 8/6 um (the same gate area on the buffer), then 6/15, 10/25, 16/40 um: ck high 48
    to 50% at every corner, vcg_early 2.27 V at ss_hot.
71. **The slow corners' MIMs detuned the bank (pa bench, ss_hot, fingers as note 64).** ss_hot
    with the MIMs at the kit's cap low instead of high (a configuration outside the project):
    30.58% against 28.13%; with the resistors low instead: 28.135%, no change. C_sh 11.5%
    smaller: 28.08%; the bank's MIMs 11.5% smaller (4 x 15.62 um): 29.63% at ss_hot, 31.36%
    ss_cold, 35.41% tt (35.37% before, 20.28 dBm against 20.50), 33.61% ff_hot; 18% smaller:
    30.38% ss_hot but tt 35.19% and 20.11 dBm. The kit's MIM corners are +-11.5% in C per area
    and the slow corners carry the high one, so the network trimmed at typical sat off its trim
    exactly where the switch is weakest. Fix: the design script draws the bank at its trimmed
    C / (1 + 0.115) (--mim-spread; 4 x 15.6 um MIMs, 1.98 pF): tt 35.39%, ss_cold 31.44%, ss_hot
    29.71%, ff_hot 33.57% (pa bench). The price is in the low range: bank_residual 56.6 to 60.7%
    (radlet_capbank configuration) and range_step 1.95 dB at tt (2.05 dB before).
72. **The whole PA with notes 64 to 71 together (pa bench, the four locked corners; the bias as
    notes 65 to 67 had it, taken out again by note 77).** tt 20.30
    dBm, 35.61%, 298.3 mW; ss_cold 18.93 dBm, 35.59%; ss_hot 18.43 dBm, 31.50%; ff_hot 20.91 dBm,
    34.10%, 359.0 mW; vcg ripple at most 0.20 V (ff_hot), vcg_early at least 2.28 V (ss_hot).
73. **ngspice gives a pfet's `[id]` as a magnitude (pa bench loss split, tt).** ngspice-45 gives a
    BSIM4 device only its conduction current `[id]` (`.option savecurrents` leaves `[is]`, `[ig]`
    and `[ib]` empty), and a pfet's `[id]` loses its sign when it conducts in reverse: a pfet with
    its drain at vdd, charging and discharging its node as vdd ripples, read +|i| on both
    half-cycles, and the bias counted 1.65 mA against 0.057 mA on an ammeter (scratch copy); the
    parts summed to 28.45 mA against the whole 26.16 mA. Fix: each device counts |`[id]`| times
    the sign of its drain-source voltage. The parts then sum to 26.1546 mA against 26.1565 mA, and
    drv_last summed directly by Magic's names (30.110 mW) matches it as the remainder (30.117 mW).
    Ammeters on every leaf cell's vdd port stalled the pa run near 3.67 ns at tt (one ammeter ran),
    as in note 49: the bench uses saves only. pa bench, tt: drivers 45.74 mW (buffer 1.11, drv_pre
    14.51, drv_last 30.12), bias 0.045 mW, decap and bank holds 0.99 mW, balance -0.40%; ss_hot:
    drivers 34.00, bias 0.19 mW; ff_hot: drivers 59.41, bias 0.11 mW, balance -0.82%. The bias and
    the rest are direct sums over named elements, so a device added to radlet_cgbias or a renamed
    bank element must be added to the bench (a renamed one fails the run; an added one would land
    in drv_last's remainder). A pa run at ff_hot takes about 130 s of ngspice (tt and ss_hot about
    25 s): not explained.
74. **The bias's inner nodes had no capacitance (drive, pa and range benches at the crossing ff,
    85 C, 1.98 V with high passives, and range at tt with the feed coil's DC resistance at zero:
    "Timestep too small" at 1.3 to 3.7 ns on the pump's clock, driver and well nodes).** The
    stronger pump of notes 66 and 67 added nodes with no estimated wire load, as the rest of the
    schematics have. Fix: 2 to 20 fF estimated wire loads on every inner node of radlet_cgbias: the
    drive, pa (34.21%, 21.38 dBm, 398.7 mW) and range runs at that crossing then ran (block runs),
    but the drive bench at ss_cold, a locked corner, then stalled at a timestep near 1e-24 and did
    not finish in 20 minutes (signoff run, 2026-12-23; the same deck without those loads ran in
    about 90 s). The loads were taken out again, and the crossing's failures stand (pending,
    crossings); the drive bench at sf_cold (sf, -40 C, 1.62 V) stalls the same way with or without
    them. The crossings runner had read those ngspice errors, which hold an '=', as figures: it now takes
    only a line of NAME=NUMBER items (tests/test_crossings.py).
75. **The bias did not settle at fs, 85 C, 1.98 V (pa and range benches at that crossing: P_DC
    -0.52% and -0.57% over 30 ns against the 0.5% limit; open).** The pa deck rerun to 100 ns
    with the bias nodes saved: the large pump's 40 to 80 mV steps, stopped 2 to 3 steps late, put
    vcg's mean at 2.79 V by 6 ns; the pump then stayed stopped while the floor and the replica
    (about 40 uA) brought vcg down at about 1 mV/ns; the resistor-loaded comparator (gain about 3)
    tripped about 0.1 V of rt below the tap. Tried, in a copy of radlet_cgbias (block runs, not
    kept in this circuit): the large pump stopping at a lower tap (0.15 to 0.27 V below) and a pump
    a sixteenth its size on its own clock gate finishing at the tap, both comparators on 4/0.15 um
    pfet mirrors. The pa bench at fs_hot then settled (drift 0.003%, vcg 2.639 V), the locked
    corners held (pa: tt 20.31 dBm, 35.95%; ss_cold 18.92 dBm, 35.47%; ss_hot 18.43 dBm, 31.54%;
    ff_hot 20.92 dBm, 34.84%; range at ff_hot: vd_cs 1.797 V), but each restart of the small
    pump draws about 2 mA for 4 to 8 ns, and the range bench's low range at fs_hot caught one
    (P_DC -2.17%); an earlier form on the large pump's phases drew +10 mA a restart (range at
    ss_cold +6.5%). Its new g5v0d10v5 devices are not in the range bench's gate-oxide columns,
    and idle, range_change and the drive bench were not run on it. Next: a small pump that runs
    all the time under proportional control, so that its supply current stays constant.
76. **vcg cannot stay in 2.2 to 2.6 V at the supply crossings (pa bench: 2.83 V at ss, -40 C,
    1.98 V; 2.17 V and vcg_early 2.10 V at ff, 85 C, 1.62 V).** A DC deck of the ladder and the
    replica alone (outside the project), solved for rt at the tap: the static vcg is 2.771 V at
    ss_cold with 1.98 V and 2.172 V at ff_hot with 1.62 V; the static supply slope is 0.69 V/V
    (the tap 0.58, the replica's V_GS 0.10; the rest of the 0.85 V/V seen on the benches is the
    pump's overshoot). At 1.8 V the replica's V_GS spans 0.943 V (ff_hot) to 1.210 V (ss_cold)
    and the tap's diode adds 0.086 V: 0.352 V of the 0.4 V window, which leaves at most 0.13 V/V
    of supply slope with nothing for offset or ripple. While vcg = V_tap + V_GS (which holds the
    CS drain's ceiling at the tap, note 37) the window holds at the locked corners, where process
    and supply cancel, and not at the crossings, where they add. The stress rows hold there:
    vd_cs 1.968 V and vgd_hv 3.41 V at ss, -40 C, 1.98 V (range bench at that crossing, with
    notes 64 to 72; rows 2.0 and 5.5 V).
77. **With the stronger pump of notes 65 to 67 the drive bench stalled (signoff runs of
    radlet.toml, 2026-12-23: at ss_cold with the wire loads of note 74, at tt and one more corner
    without them; ngspice's timestep collapsed near 1e-24 s at 4.4 ns and the run crept on until
    its 20-minute limit).** Tried on the tt deck (outside signoff): trapezoidal integration,
    rshunt 1e12, reltol 0.002, half the largest step, 2 fF on the wells: all stalled; gmin 1e-11
    ran at tt, ss_hot and ff_hot but stalled at ss_cold, as did gmin 1e-10, 3e-12 and an abstol of
    1e-11. Not solved: the cascode bias is back to its form before note 65 (88 pF, the single pump
    with the 150/375 um drivers), with which the drive bench runs at every corner, and the pa
    bench's bias loss sums that cell's elements. vcg_ripple and vcg_early are as the signoff run
    of 2026-12-23 (README) gives them; the faster comparator and the stacked decap stand as
    attempts for the next pass, with a numerically robust pump (note 75).
78. **The whole PA at tt after notes 64 to 77 (signoff run of 2026-12-23, the pa bench's pa.txt,
    last period).** The drain peaks at 4.43 V and falls to 0.10 V; ga swings -0.03 to 1.83 V
    (rail to rail) with a 53.3% on-duty above vdd/2; the CS turns on with d at 2.85 V and mid at
    1.55 V (2.38 V before notes 69 and 71: the wider duty and the smaller bank move the valley
    later), so there is still no zero-voltage turn-on (note 46); rfout's envelope is settled
    (6.608 V peak-to-peak over the four periods to 50 ns, 6.610 V to 80 ns). Also met on the way:
    `make extract` did not rebuild the merged netlists when only tools/merge_fingers.py changed
    (its rule named the GDS alone); the rule now names the merger too.
79. **The datasheet's waveform curve found no vcg in pa.txt (`make curves`, 2026-12-23:
    "pa.txt: missing column v(xdut.vcg)").** The pa deck saved vcg for its .meas lines but did not
    write it with wrdata. Fix: the deck writes it too; the pa figures at tt are unchanged (20.282
    dBm, 35.469%, 298.04 mW before and after).

## Behavioural model

80. **OpenVAF refused the driver's parameter `edge` (model/radlet_pa.va), and its first fix came
    out as `edg`.** `edge` is a Verilog-AMS keyword, so it must be an escaped identifier; OpenVAF
    names an escaped identifier by its text less its first and last character, so the standard
    `\edge ` reached ngspice as `edg`, and ngspice only warns of an unknown model parameter and
    ignores it. Fix: the parameter is spelled `\edge\ ` (ngspice sees `edge`); the unit tests set
    edge away from its default and measure it, and fail on ngspice's "unrecognized parameter".
81. **The bank's switch node had no DC solution in the low range (model PA deck, tt, lo = vdd:
    singular matrix at the node, gmin stepping failed).** With the switch off, the node between
    the MIM and the switch sees capacitors only. Fix: 1 nS from that node to vss (the drawn bank
    holds its switch nodes at vdd through hold resistors), 1e-7 of the off C's admittance at
    2.4 GHz.
82. **The model PA rests with its switch on (model PA deck, tt, hand parameters: 0.78 A from the
    supply at the operating point, the drain at 9.49 V when the drive starts).** The limiter puts
    the gates at about 60% of vdd with gin at 0 V (x = 0 is above the threshold cos(pi d) for an
    on-duty d over 0.5), where the drawn drivers rest low (idle bench). The settled figures are
    not touched (Pout moved 0.0000 dB over the settle rule's 30 ns), but the model's peak drain
    voltage over a whole run is the start-up's, not the circuit's: read it over the settled
    window (4.90 V). Open: the model does not stand in for the idle and start-up benches.
83. **The model's drain C, cfix + cj0/(1 + V/vj)^mj, missed the cascode's step (fit at tt: worst
    point 49% off, charge from 0 to 2 V 17.2 pC against 22.4 pC).** Cause: with the gates off and
    d below about vcg - V_GS the CG conducts and d also sees mid and the CG's channel, so C falls
    from 14 to 16 pF (0 to 1.2 V) to 3.4 pF by 1.8 V, and 13 points 0.5 V apart hardly resolved
    it. Fix: a step term cstep/2 (1 - tanh((V - vstep)/vsw)) and 33 points (every 0.1 V to
    2.4 V). At tt: cstep 11.19 pF, vstep 1.313 V, vsw 0.213 V; worst point 10.9% (at 1.5 V, a
    shoulder of the real curve a tanh cannot follow), charge from 0 to 2 V -0.22%, 0 to 5 V -0.06%.
84. **model_agreement, five forms of the switch (model bench, `signoff sim signoff/radlet.toml
    model` at each corner, 2026-12-23; |Pout_model - Pout_transistor| against 0.7 dB).**
    (1) One chord a half to the 0.4 A peak, tanh gate state: 5.73 dB at ss_cold and 5.51 dB at
    ss_hot (half a alone saturates at 0.36 A at ss_cold, so its chord read 15 ohm). (2) The CS
    halves in parallel behind a shared common-gate resistance ron_cg (each half's chord at 0.2 A,
    both at 0.4 A): tt 0.09, ss_cold 0.86, ss_hot 0.11, ff_hot 0.60 dB, but the model's PAE at tt
    was 24.5% against 35.5%: the tanh state put 3.5% of the full conductance at 0.5 V of gate.
    (3) A soft-plus gate state (linear in the overdrive above vth): PAE 30.7% at tt, but Pout
    0.33 dB over at tt and 0.95 dB at ss_cold. Read over two settled periods, the model's drain
    pulse was narrower and 0.5 to 0.7 V higher than the transistors' (4.13 against 3.62 V at
    ss_cold): the real CS limits its current as its gate falls, so its drain rises before the gate
    is low. (4) That limit added, each half's saturated current with d at 2 V, I_sat = isat
    s^alpha (0.44 A, 1.74 at tt), I = I_lin / sqrt(1 + (I_lin/I_sat)^2): tt 0.05, ss_cold 0.27,
    ss_hot 0.02, ff_hot 0.03 dB; PAE 35.7 against 35.5% at tt. (5) As (4) with the chords below
    the knee (one half at 0.1 A, both at 0.2 A): with the chords at the peak the fit failed on a
    switch whose cascode limits under 0.4 A (the planted bias fault below: "no shared resistance
    fits R_a 2.107, R_b 2.107, R_ab 8.77 ohm"), and the limit already carries the bend toward
    the peak. Kept: tt 0.171, ss_cold 0.411, ss_hot 0.352, ff_hot 0.087 dB; the model's PAE 36.2,
    37.5, 34.0, 33.9% against the transistors' 35.5, 35.6, 31.3, 33.8%; its step 2.0, 2.2, 2.1,
    1.8 dB against the range bench's 1.94, 2.08, 1.93, 1.77 dB.
85. **The planted fault that moves the model (tests/faults/cgbias_ladder_digit.patch: the
    ladder's lower resistor 3.2 um long for 32 um).** vcg regulates at 1.67 V at tt (pa bench;
    vcg_range_lo 2.2 V catches it); the transistor PA gives 19.65 dBm against 20.28 dBm. In the
    model bench at tt on the patched copy the fitted ron_cg rises from 0.49 to 1.08 ohm, isat falls
    from 0.44 to 0.28 A, the drain C's step moves from 1.42 to 0.67 V, and the model's Pout falls
    from 20.45 to 20.04 dBm (its agreement stays at 0.39 dB). Two slips tried before it: the input
    match's MIM 26 um for 16 um moved vin_pk from 1.09 to 0.40 V and failed ibuf_swing (0.38 V),
    but moved the model's Pout by only 0.01 dB (the limiter's threshold scales with vin_pk); the
    ladder slip with the chords at the peak broke the fit instead of moving it (note 84).

## Crossings, on the present circuit

86. **Each block's short bench at the crossings, on the circuit of notes 64 to 78 (docs/crossings.md,
    `python3 tools/crossings.py --jobs 3` of 2026-12-23 at 798db52; the drive bench at ss, -40 C,
    1.98 V again by hand, `signoff sim signoff/radlet.toml drive --corner ss_cold --at vdd=1.98`).**
    Met at every crossing: the buffer's start-up (11.4 to 28.5 ns, sf_cold) and loop (84.7 to
    95.5 deg); idle (0.65 to 2.87 mA, vcg_start 1.545 V least); the stress rows (vdrain_peak
    5.49 V, vgd_hv 3.42 V, vd_cs 1.996 V at ss, -40 C, 1.98 V: 4 mV under its 2.0 V row), and with
    the feed coil's DC resistance at zero (vd_cs 1.972 V, vdrain_peak 6.12 V at ff_hot);
    range_change 14.0 to 18.7 ns; pout_high 18.48 dBm least (ss_rc_low), pae_high 33.07% least
    (ff, 85 C, 1.62 V), pae_low 32.2% least. Missed as at the locked corners: range_step (1.80 to
    2.30 dB), sw_stack (0.32 to 0.62 V), drive_edge (56.8 and 57.8 ps at ss_rc_low and sf_cold),
    drive_duty (50.2 to 54.0%). Missed only here: vcg_range_hi 2.836 V at ss, -40 C, 1.98 V and
    vcg_range_lo 2.190 V with vcg_early 2.092 V at ff, 85 C, 1.62 V (note 76: out of this bias's
    reach); the drive power rows, which the architecture budgets at tt alone, read 51.7 and 50.7
    mW at the 1.98 V crossings. Could not run: the pa and range benches at fs, 85 C, 1.98 V (not
    settled, P_DC -0.66% and -0.72% over 30 ns: the bias's overshoot, note 75); the range bench's
    low range at ss_rc_low (P_DC -0.52%, limit 0.5%); the drive bench at ss, -40 C, 1.98 V, which
    stalled until signoff's 20-minute limit (as in note 77, without the stronger pump). The
    crossings runner took signoff's shortened figures line ("... and 2 more") for a run that
    could not run, so the first pass recorded no drive figure at all; it now keeps the shown
    figures and says how many more the run printed, and names a run that timed out as such.
    These stand in signoff/pending (crossings).

## The drawn core made real: source, drain and gate resistance, straps, the input match

Figures here are block runs (`signoff sim ... --corner C`) or the drawn blocks' own configurations
(`signoff run signoff/radlet_sw.toml`, `radlet_drv_last.toml`, `radlet_capbank.toml`) of
2026-12-24, unless a note names another run.

87. **The pa bench read the bank's supply current by Magic's instance names (design review D8: the
    bench stopped with --schematic).** Fix: the top level feeds each block's vdd through its own
    estimated wire resistance (rv_ibuf, rv_pre, rv_last, rv_bias, rv_bank, 20 mohm), and the bench
    reads each block's current there, at its port: the pa bench runs on the schematics (tt: 20.04
    dBm, 32.98%) and on the extraction alike, and the long per-device sums of note 73 are gone.
    The kit's metal-5 resistor model was tried for these first: ngspice ignores its tnom with an
    'unrecognized parameter (tref)' warning, which the project's ngspice runner counts as a
    failure (model bench, tt), so they are plain resistors marked as estimates, like the wire
    loads. The bias cell's port power now holds what its decap to vdd passes between vcg and vdd,
    and can read slightly negative (-0.03 mW at tt, pa bench), where the old sum left the decap out.
88. **Full-height metal cost 0.41 pF at the switch's drain (sw_cd, tt, three rows of 10 um CG
    fingers: 3.42 pF at 4 V against 2.98 pF with half-height metal).** Cause: the sidewall C between
    the full-length metal-1 columns of d and mid (d to mid 362 to 772 fF), which scales with the
    total width, not with the finger. 5 um CG fingers made it worse (3.71 pF: twice the finger ends,
    the same sidewall); 30 um fingers failed DRC LU.2 (diffusion more than 15 um from a tap). Fix:
    one CG row of 240 fingers of 25 um: 3.67 pF at 1.8 V and 3.30 pF at 4 V (d to mid 694 fF,
    d to vcg 276 fF), taken as 3.5 pF by the design script (note 99).
89. **25 um CG columns with one strap a net broke metal 1's mean current limit (3.7 against
    2.8 mA/um).** Five straps (mid, d, mid, d, mid) cost 0.13 pF at d. Fix: four 1.6 um straps
    (mid, d, mid, d) with narrower stripes between them: 2.15 mA/um, 3.30 pF at 4 V.
90. **DRC and LVS on the way (radlet_sw configuration).** met3.3d: metal-3 stripes of 3.4 um are
    over 3 um wide and need 0.4 um spacing; fix: 2.9 um. The outer CS groups' columns floated
    once the groups were spread over the CG row's width, since the straps were sized from the
    stripes; fix: straps sized from the groups. m1.5 and met1.4 after the both-end gate contacts:
    finger 0's new contact fell outside the top gate bar; fix: the bar reaches the first finger.
91. **5 um CS fingers sit on a kit-model bin edge (sw_stack ss_hot 0.747 V, ff_hot 0.544 V).**
    Fix: 4 um fingers, inside the 3 to 5 um bin; each gate contacted at both ends by a poly bar with
    a contact on every finger (the kit's generator alternates one-end contacts at L under 0.26 um
    whatever its options say, so the bars are drawn by the script). Gate resistance (sheet values,
    distributed): gb 2.0 ohm, gs 2.6 ohm, ga 3.4 ohm; RC on the gate and its wiring 3.6, 2.9 and
    2.7 ps. The switch's gate wiring, now extracted as the drive's load, is 349, 263 and 222 fF
    on gb, gs and ga.
92. **The switch's resistance study (make rext, tt, Vg 1.8 V, Vd 0.1 V; the CG also at 2.2 V).** A
    CS group of 10 x 4 um: kit model 20.53 ohm, capacitance-only extraction 20.53 ohm, Magic's
    extresist 29.23 ohm (x1.42). A CG group of 10 x 25 um: 16.73, 16.73 and 19.46 ohm (x1.16) at
    1.8 V; 12.85, 12.85 and 15.59 ohm (x1.21) at 2.2 V. One finger sliced into kit-model pieces
    with its contact columns' ladders: CS 260.4 ohm ideal, 328.4 ohm full-height (x1.26), 403.5 ohm
    half-height (x1.55); CG at 2.2 V 133.5, 146.6 (x1.10) and 495.3 ohm (x3.71). Most of what
    remains is the diffusion contacts (185 ohm a cut in the kit's extraction rules), which the
    kit's transistor model may partly hold already. Open: the capacitance-only extraction reads the
    stack's drop low; with these ratios it is near 0.6 V at tt against the 0.46 V that sw_stack
    prints. Magic 8.3's extresist stopped ("Cannot open file ...ext") until ext2sim ran first;
    flattening kept the labels' creation order as port order, so the labels are made in d, g, s,
    b order.
93. **sw_stack after the redraw (radlet_sw configuration): 0.459 V tt, 0.423 V ss_cold, 0.760 V
    ss_hot, 0.493 V ff_hot, against 0.452, 0.413, 0.730 and 0.508 V.** The capacitance-only
    extraction adds no resistance, so the change is the kit model's width bins: on the schematic
    at ss_hot, 4 um CS fingers cost 16.6 mV and 25 um CG fingers 12.1 mV; at ff_hot the 4 um CS
    saves 24 mV. Open (the row was missed before: pending).
94. **The straps' current density (radlet_sw, 0.17 A mean and 0.2 A rms through d, the kit's limits
    at Tj 90 C from its technology LEF).** d strap (metal 3 + 4) 4.25 mA/um mean (63% of the
    limit), 5.0 mA/um rms (34%); d stripes 4.05 (60%); mid and vss stripes below the CG row 2.79
    (41%; was 6.75 mA/um, at the limit: design review D5), over the gate buses 2.25 (33%); vss
    strap metal 2 1.12 (40%), metal 3 + 4 2.98 (44%); CS straps 1.19 (43%); CG straps 1.57 (56%);
    CG column metal 1 2.15 (77%); CS column metal 1 1.63 (58%). Vias, mean a cut: via1 0.17 mA on
    the CS columns (59%), 0.22 mA on the CG columns (77%); via2 and via3 at the crossings up to
    0.34 mA (70%). d is fed at the d strap (top edge), vss at the vss strap's metal 4 outside the
    gate tabs, gs, ga and gb at metal-4 tabs at x = -9, 0 and +9 um on the bottom edge.
95. **The full-height last stage missed its edge at tt (drv_last_edge with the schematic switch as
    the load: first cut with 5 um fingers 51.6 ps at tt, 70.3 ps at ss_hot, no figure at
    ss_cold).** Cause: wiring C, not the stage: with its wiring C removed the stage gives the
    schematic's 47.6 ps. At ss_hot, output to supply cost 4.1 ps, input to supply 3.8 ps and
    Miller 3.6 ps; full-height metal puts drain and source columns side by side along each finger
    (gb to vdd 72 fF), and 5 um fingers doubled the gate bars' and column ends' C. Fix: 10 um
    fingers contacted at both ends (gate R 13.9, 20.5 and 8.3 ohm for s, a and b; RC on their
    inputs about 4.8 ps; 29 ohm and 17 ps for b at one end), straps at the outer ends of each
    half, metal 3 alone over the inner gate bars: 50.0 ps tt, 68.5 ps ss_cold, 65.3 ps ss_hot,
    48.8 ps ff_hot on the schematic switch. Open: see note 100 for the drawn switch as the load.
96. **DRC via.5a and via.4a at 720 places in the last stage.** The column vias were drawn 0.26 um
    wide without their metals grown; Magic places via1 cuts on its own grid, so some cuts lost
    their metal-1 enclosure. Fix: metals grown 0.06 um around each via. (The switch's 0.26 um
    column vias carry the same trap and pass only because of where their columns fall.)
97. **Full-height metal raised the bank's off-state residual (bank_rc, tt: 58.7 to 63.1%; n1 to vss
    256 to 546 fF).** Each strap lay over the other net's columns, and every drain column runs
    beside its sources along the whole finger: one switch row extracted alone gives drain to
    source 42 fF half-height, 103 fF full-height with centre straps, 81 fF with outer straps. Fix:
    straps over the outer 1 um of each half. A 2 kohm gate resistor did not move the residual
    (61.70 against 61.75%, scratch netlist). Open: the switch's devices alone give about 51.7% at
    tt, and the contacts beside the poly (n1 to gbank 173 fF) and the columns' sidewall add to it:
    59.5 to 63.8% over the corners with the network of note 99 (radlet_capbank configuration),
    against 56.6 to 60.7% before and the row's 53%.
98. **The bank's switch rows had no metal tie to vss.** The tap ring's via3 areas were 0.28 um tall,
    under via3's 0.32 um; Magic wrote no cut and said nothing, as in note 51. LVS had passed
    because extraction joins the substrate through the gate inverter's tied ring; a row cut out
    alone (make rx) extracted its body as a net of its own. Fix: 0.32 um.
99. **The network resized for the redrawn switch.** The design script rerun with the drawn switch's
    3.5 pF (sw_cd) and the drivers' 48.3 and 27.7 mW (drive bench at tt on the drawn switch):
    R_high 15.4 ohm, Lfeed 0.765 nH, Ls 1.640 nH, C_sh 16.6 um, bank 4 x 15.7 um. pa bench: tt
    20.22 dBm and 34.75% (20.17 dBm and 34.36% on the redrawn core with the earlier network), ss_hot
    18.10 dBm and 30.04% (30.10%), ff_hot 20.94 dBm and 33.17%.
100. **The drawn switch as the drive's load slowed every edge (design review D3).** drv_last_edge
    with the switch's extraction as its load: 61.4 ps tt, 60.5 ps ff_hot, and at ss_cold and
    ss_hot no figure: the outputs do not fall back below 20% of vdd within the period (radlet_drv_last
    configuration). The whole chain (drive bench): 63.5 ps tt, 79.0 ps ss_cold, 82.1 ps ss_hot,
    against 45.0, 56.6 and 57.9 ps on the schematic halves; the drivers take 48.3 mW at tt (39.3 mW
    before). Cause: the switch's gate wiring (note 91) and the full-height last stage (note 95);
    the stage's sizes were the compromise for the schematic load. Open: a last stage about 1.3
    times larger for the real load, or less gate-bus C, against drive power that already misses its
    row.
101. **The last stage's and the bank's resistance study (make rx, tt, DC, gate fully on, |Vds|
    0.1 V; kit model, capacitance-only extraction, extresist, a finger sliced into kit-model
    pieces with full-height, half-height and no contact ladders).** Last stage b nfet 10 x 10 um:
    8.154, 8.154, 11.66, 11.23, 29.25 and 8.762 ohm; b pfet 32 x 10 um: 10.73, 10.74, 13.89, 13.49,
    19.41 and 11.00 ohm; a bank row of 70 x 10 um at L 0.5: 5.896, 5.896, 6.911, 6.417, 9.068 and
    6.065 ohm. With full-height metal most of what remains is the diffusion contacts (185 ohm an
    n-diffusion cut and 585 ohm a p-diffusion cut in the extraction rules). The bank's series R
    with it and the stripes: about 0.520 x 1.088 + 0.063 = 0.63 ohm at tt (bank_ron reads 0.520
    ohm on the capacitance-only netlist), against about 1.0 ohm with the earlier drawing. The
    straps: the last stage's rails (metal 2 + 3, 4 um) carry 17.3 mA mean of 38 mA and 37 mA rms
    of 84 mA at ff_hot (drv_last_cur bench); its tightest are the gate bars, 3.0 mA rms of 3.2 mA;
    the bank's rfout strap (metal 4 + 5, 8 um) takes 298 mA rms against about 81 mA.
102. **The input L-section only resonated the buffer (design review D7; pa bench: S11 -3.33 dB tt,
    -3.67 ss_cold, -3.66 ss_hot, -2.83 ff_hot).** The buffer's input under drive is 39 to 53 fF
    with 3.9 to 5.0 kohm (pa bench, fundamental of v(gin) / i(lin) with Cm taken off); the 6 nH
    coil and the 0.52 pF Cm turned that real part into about 3 ohm at rfin beside the coil's own
    9 ohm: rfin read 12.1 - j25.8 ohm at tt. With an 11 nH coil (16.6 ohm in series at Q 10) rfin
    reads 50 ohm when the shunt arm is 858 ohm in parallel with 384 fF; matching the buffer alone
    would need a 19 to 21 nH coil of Q 14 to 16 and about 1.9 V at the gate. Fix: an 11 nH input
    coil, Cm a 12.7 um MIM (332 fF typical, 378 fF cap high, 288 fF cap low) and Rsh, a res_high_po
    w 2 l 7 um from gin to vss (1337 ohm tt, 1474 ss_cold, 1556 ss_hot, 1183 ff_hot), sized from
    the L-section's equations swept over the corners' buffer input and the MIM's and resistor's
    corners (predicted worst -14.2 dB). pa bench on the circuit before the core's redraw: S11
    -23.9 dB tt, -14.8 ss_cold, -14.1 ss_hot, -14.25 ff_hot; Pout and PAE moved by at most 0.1
    point; gate swing 1.05 to 1.09 V (drive bench; 1.04 V before); the power taken from rfin rose
    from 0.54 to 1.0 mW at tt (0.36 mW in the coil, 0.63 mW into gin). At the crossing ss, -40 C,
    1.98 V vd_cs read 1.998 V (range bench; 1.996 V before): the bias's margin there (note 76).
103. **The stretch PAE, attempt 1: the load network's coils (pa bench at tt on the circuit before
    the core's redraw, with the input match; not adopted).** Lfeed / Ls in nH against PAE:
    0.782 / 1.602 (then present) 35.45%; 1.0 / 1.602 31.12%; 0.9 / 1.602 33.11%; 0.7 / 1.602
    36.76%; 0.6 / 1.602 37.32%; 0.6 / 1.45 37.40%; 0.5 / 1.602 36.40%; 0.4 / 1.8 31.05%;
    0.782 / 1.8 35.69%. A lower Lfeed brings the drain down before turn-on (d at turn-on 2.85 V
    to 1.4 to 1.9 V) until the CG's loss takes over. The design script with --pout-floor-dbm 21.0
    (Lfeed 0.640, Ls 1.508 nH): 37.28% tt (+1.83), 35.66% ss_cold, 31.52% ss_hot, 35.90% ff_hot,
    with vdrain_peak 6.21 V at ff_hot (5.66 V), model_agreement 0.690 dB at ss_cold, and vd_cs
    2.010 V against the 2.0 V row at the crossing ss, -40 C, 1.98 V (range bench: the peak comes
    at the packet's end, 1.82 V in steady state); floor 20.8 dBm (0.692 / 1.570 nH) 2.007 V there;
    floor 21.2 dBm (0.598 / 1.524 nH) 37.41% at tt but 31.07% at ss_hot. Not adopted: the stress
    row at that crossing, whose margin is the bias's (note 76).
104. **The stretch PAE, attempt 2: a narrower on-duty (same circuit; not adopted).** drv_pre's s2
    pfet 32 um for 40 um: duty 48.5% at tt, edge 45.0 ps, 38.76 mW (drive bench; 24 um gives
    40.4%); pa bench 35.92% at tt (+0.47) but 17.06 dBm and 28.49% at ss_hot, 16.05 dBm and 26.80%
    at ss_cold: pout_high and pae_high missed at ss_cold, since the duty shrinks most at ss (note
    69). With attempt 1's network: 36.97% at tt.
105. **The stretch PAE, attempt 3: smaller s3 halves (same circuit; not adopted).** s3a 48/28 um
    and s3b 48/34 um (pfet/nfet): the drivers 0.93 mW less at tt, but the duty widened to 55.0%
    and the edge to 49.2 ps (drive bench), and pa gave 34.95% at tt (-0.50). On the redrawn core
    pae_high_stretch reads 34.73% at tt (signoff run of 2026-12-24); the row gates nothing.
106. **The whole PA at tt on the redrawn core (signoff run of 2026-12-24, the pa bench's pa.txt and
    the range bench's range_lo.txt, last period).** High range: the drain peaks at 4.34 V and falls
    to 0.12 V; ga swings -0.03 to 1.81 V with a 53.4% on-duty above vdd/2; the CS turns on with d
    at 2.74 V and mid at 1.52 V, so there is still no zero-voltage turn-on (note 46); vcg 2.42 to
    2.65 V; rfout 6.538 V peak-to-peak over the four periods to 50 ns and 6.540 V to 80 ns: the
    envelope is settled. Low range (lo = 1): gb held at -0.05 to 0.03 V, gs and ga rail to rail
    (-0.03 to 1.80 V), the drain at 0.15 to 4.34 V, mid at most 1.64 V: with half a driven and vcg
    at its high-range value nothing limits the switch's current, and the step is what the bank's off
    state gives, 1.89 dB.

## The low range as a current limit

Block runs below are `signoff sim signoff/radlet.toml BENCH --corner C --samples 0` on the
project's configuration (the switch, last stage and bank extracted, the rest schematic); "probe
deck" is a copy of a bench with more nodes saved or an ideal element, outside the project.

107. **The low range's drive power (design review E4; drive bench).** drv_pre drove the segment's
    inverter and the rest of half a from one s3a, s3b's input toggled in both ranges and ck's taper
    ran: drive_lo_mw 27.6 mW at tt. Fix: the segment's own path (s2s 3.6/11.35 um, s3s 24/38.4 um
    into `outs`), s2ab a NOR with lo (ga and gb's path rests with lo = 1, so s3a, s3b and the last
    stage's a and b inverters do not toggle), ck's first stage a NOR with lo. drive_lo_mw 15.15 mW
    at tt and 10.94 mW at ss_hot. At tt in the low range: buffer 0.93, drv_pre 4.21 (s1 0.74, s2s
    0.66, s3s 2.82), last stage 9.77 mW; the a/b branch and ck under 1 uW. What is left is the
    segment's gate: about 0.87 pF of gate, the drawn gs bus's 263 fF and 18 fF of wire, about
    9 mW at tt for the segment's inverter alone; the study's 13.2 mW had no gs bus.
108. **The split moved the on-duty (drive bench).** n1's load went from 52 to 58 um and its rising
    edge came later: 55.5% at tt. s2's widths were trimmed back to 53 um on n1 and s2ab's nfet to
    8.4 um (8 um gave 55.5%, 9 um 53.1%). With s2ab's stacked pull-up at 30 um the duty then fell
    to 49.1% at ss_cold (53.8% tt), and the high range at ss_cold with it: 18.08 dBm / 32.70% (pa
    bench) against 18.45 dBm / 33.73% before. 38 um gave 57.4 / 57.0 / 60.3% (tt / ss_cold /
    ss_hot). Fix: 33 um, 55.4 / 52.7 / 56.3 / 55.4% over the four corners, gs within 3 ps of ga;
    pa bench 20.27 dBm / 34.61% tt, 18.54 / 33.96% ss_cold, 18.31 / 30.28% ss_hot.
109. **The segment's knee at ss_hot (probe deck of the range bench, low range, vcg from an ideal
    source, ck at rest).** tt: vcg 1.45 V 4.73 dB, 1.55 V 3.82 dB (0.9 dB a 0.1 V); ss_hot: 1.53 V
    5.26 dB, 1.63 V 4.59 dB, 1.73 V 4.20 dB, 2.00 V 3.88 dB. At ss_hot the output follows vcg at
    about half the rate of tt: the 600 um segment alone caps the low range there 1.4 dB above the
    operating point, and gs reaches 1.589 of 1.62 V. The cascode still sets the current (the
    output moves with vcg), but the knee shares it at ss_hot. Not changed: a wider segment costs
    drive power against a budget that is already missed (note 107).
110. **A parked pump leaked into vcg (design review E2).** With ck stopped one phase driver rests
    low and its output switch ties a flying node to vcg. Fix (radlet_cgpump): the two phase
    drivers' pull-downs share one 3000 um footer on lob, and a 4 um pfet on each phase holds p1
    and p2 at vdd with lo = 1, so both output switches are off; the comparator's enable is
    NOR(e, lo). vcg_park (cgbias_lo bench: the bias against its reference side alone, each loading
    a switch) is under 0.001 mV at every corner. pa at tt with and without the footer: 20.227 dBm,
    34.73%, vcg_early 2.423 V.
111. **The first reference was vdd-proportional and 750 uA (cgbias_lo bench and probe deck).** A
    10/0.5 um replica at 750 uA with 1 V of drain needs V_GS 1.66 V tt, 1.68 ss_cold, 1.77 ss_hot,
    1.70 ff_hot (the plan's 1.4 V is the diode-connected replica at 500 uA). With I_ref =
    0.4 vr / Rref (rd held at 0.6 vr): 737, 586, 545 and 939 uA; vcg 1.613, 1.534, 1.566 (the
    pull-up out of headroom) and 1.747 V; range bench (with the driver cut merged): 3.60 dB tt,
    5.20 dB ss_hot, 2.82 dB ff_hot, ss_cold not settled. With Rref doubled (about 370 uA at tt):
    6.67 dB tt, 8.59 ss_cold, 5.39 ff_hot: Rref's corner (+10% ss_cold, +17% ss_hot, -12% ff_hot,
    res_high_po w 2.85 um, DC probe) and the supply both take current from the slow corners,
    while the step needs about constant current (the kit replica's current at the vcg each corner
    needed: 496 uA tt, 519 ss_cold, 439 ss_hot, 555 ff_hot, DC probe).
112. **The reference's set point against a threshold (range bench, low range).** Fix: rd held at
    ta = alpha (vr - V_x), V_x the V_SG of a low-threshold pfet diode 10/0.5 um (0.49 V tt, 0.68
    ss_cold, 0.47 ss_hot, 0.33 ff_hot), so that Rref sees (1 - alpha) vr + alpha V_x. alpha 0.7:
    5.54 dB tt, 6.68 ss_cold, 6.75 ss_hot (18.2% PAE_low), 5.28 ff_hot. alpha 0.8, Rref 12 um:
    5.12, 6.10, 6.41 (19.2%), 5.14 dB. alpha 0.8, Rref 12.3 um (adopted): 5.24, 6.20, 6.52
    (18.87%), 5.27 dB, spread 1.28 dB (range bench, folders r8_*). ss_hot keeps the largest step:
    at 85 C the pfet's threshold falls while Rref rises. No simple voltage found here rises at
    ss_hot by the 40% that would centre it (a strongly inverted diode and the normal pfet were
    run on a DC probe: flat or falling).
113. **The amplifier stopped steering (cgbias_lo bench, probe deck).** With ta at 0.39 to 0.74 V
    at ss_cold a 4/0.5 um nfet_01v8 pair starved its resistor tail and g stayed near 0.97 V, rd
    0.14 V above ta. A low-threshold pair with 120 um loads on both sides: the ta side's device
    went into triode (oa 10 mV above the tail) and rd sat 77 mV (tt) to 400 mV (ff_hot) below ta.
    Fix: the ta side's drain on vr, one 60 um load on g; with 120 um there the g node (about
    170 fF) was slow enough that vcg rang at tt (1.40 to 1.45 V over 40 ns) and crept at ss_cold.
114. **The low range did not settle at ss (range bench: P_DC +0.55 to +0.74% over 30 ns).** A
    low-range packet's start moves vcg (the CG's gate charge) and the 5/0.5 um static pull-up
    brought it back at about 0.4 mV/ns; with the transient pull-up shrunk to 10/0.5 um it was
    slower still. Fix: the static pull-up 20/0.5 um, the transient pair 40/0.5 um: every corner
    settles. Its well: on vcg, the pull-ups' sources were forward by vdd - vcg (0.4 to 0.6 V once
    vcg sits near 1.4 V); cross-gated well switches floated (vdd and vcg never differ by a
    threshold). Fix: the well wu switched by lo (a pfet from vdd on lob, one from vcg on lo).
115. **A decap plate on vss in the low range did not steady vcg (design review E3; range bench,
    tt, low range; not adopted).** With the two 120 um plates moved to vss by a static driver on
    lo, vcg during the segment's on-time sat 39.1 mV below its mean against 35.3 mV with all
    plates on vdd, and its spread over the periods was 6.3 against 7.5 mV: what moves vcg is the
    CG's own gate charge, the same each period, not vdd. The driver cost 0.13 points of PAE at tt
    and 0.23 at ss_hot; its 24000 um pfet leaked 1 mA at ff_hot. The row vcg_low_ripple judges
    the excursion of vcg's one-period mean: 0.5 to 1.6 mV (range bench, r8_*); its raw
    peak-to-peak within a period, the CG's gate charge, is 40 to 90 mV.
116. **The model's low range (model bench).** The model fitted the switch at the high range's vcg
    only and drove half a in the low range. Fix: the transistor PA also runs in the low range, the
    switch deck again at the low range's vcg with only gs driven (current sweep to 0.1 A: the
    limit is 0.12 to 0.26 A), and the model's low range takes that set. In development the current
    sweep's scale (1 A/V on a 0 to 1 V sweep) ended at 1 A; the table's current column and a check
    on where the sweep ends now catch it.
117. **I_ref and vcg in the low range at each corner (cgbias_lo bench, folders clf_*, and its probe
    copy with a 0 V source in series with Rref).** I_ref 508 uA tt, 493 ss_cold, 399 ss_hot,
    531 ff_hot; vcg 1.433, 1.481, 1.429, 1.389 V (the range bench's low range reads 1.433, 1.481,
    1.428, 1.389 V); the reference branch's headroom vr - rd 0.784, 0.839, 0.720, 0.725 V (at least
    0.6 V at 1.62 V: design review E1); rd 0.998, 0.760, 0.882, 1.238 V against ta 1.028, 0.737,
    0.909, 1.296 V; the switch's current with gs on and d held at 1.5 V, 142, 130, 103, 152 mA;
    the bias's supply current 0.98, 0.67, 0.62, 1.37 mA.
118. **The whole PA at tt with the low range as a current limit (signoff run of 2026-12-24, the
    range bench's range_hi.txt and range_lo.txt, the period from 65 ns).** High range: gs, ga and
    gb swing -0.03 to 1.82 V together; the drain 0.11 to 4.38 V; the CS turns on with d at 2.87 V
    and mid at 1.54 V (no zero-voltage turn-on, note 46); vcg 2.42 to 2.65 V. Low range: ga and gb
    rest within 10 mV of vss, gs swings -0.04 to 1.84 V; the drain falls from 3.40 V to 0.46 V in
    the middle of the on-time and climbs again to 1.17 V before gs falls (the cascode at its
    limit); mid 0.16 to 0.59 V; the CS turns on with d at 1.54 V and mid at 0.51 V; vcg 1.406 to
    1.467 V within the period, lowest while the switch conducts (its one-period mean moves 1.4 mV
    over the settled packet). Near the drain's minimum the cascode's drain-to-source is about
    0.3 V, out of saturation: the current there is under the flat limit that the design script's
    current-limited model assumes, one reason why that model puts the low range 1.6 dB above the
    transistors (README, design script's report). gs is above vdd/2 for 53.5% of the period in the
    high range and 53.1% in the low; rfout's peak-to-peak over 40 to 44 ns against 64 to 68 ns:
    6.579 against 6.580 V (high), 3.642 against 3.635 V (low): both envelopes are settled.
119. **The crossings on this circuit (`make crossings`, docs/crossings.md of 2026-12-24: 92 runs,
    6 that printed no figure).** The step: 5.24 dB at ss, -40 C, 1.98 V; 5.20 dB at ff, 85 C,
    1.62 V; 4.92 dB at ss, -40 C, 1.62 V with res and cap low (under the 5 dB row: Rref low puts
    I_ref up); 5.66 dB sf_cold; 6.20 dB sf_hot (PAE_low 21.0%); with the feed coil's DC resistance
    at zero 5.91 tt, 6.70 ss_cold, 7.09 ss_hot (19.4%), 5.93 ff_hot, the drain there at 6.05 V.
    The CS drain reaches 2.023 V (range) and 2.034 V (range_change) at ss, -40 C, 1.98 V (1.998 V
    on the earlier circuit), 2.006 V at ff, 85 C, 1.98 V with res and cap high and 2.009 V at fs,
    -40 C, 1.98 V: the high range's vcg is 2.863 V at ss, -40 C, 1.98 V, and mid follows it.
    The high range's vcg is 2.128 V at sf, 85 C, 1.62 V, and vcg_early 2.11 V at ff, 85 C, 1.62 V
    and 2.06 V at sf_hot (2.09 and 2.04 V after a low-range packet): the bias still leaves its
    2.2 to 2.6 V band at the supply and process crossings (design review D10). The pa and range
    benches do not settle at fs (85 C and -40 C, 1.98 V; P_DC 0.65 to 0.91% over 30 ns, as on the
    earlier circuit at fs_hot), nor the low range at ff, 85 C, 1.98 V with res and cap high.
    Range changes settle in 52 to 85 ns up and 16 to 26 ns down at every crossing. The low
    range's vcg spans 1.26 V (sf_hot) to 1.61 V (fs_cold) (cgbias_lo). All in signoff/pending
    (crossings). (Rows limited to one corner, such as overhead_low_tt, are judged at every
    crossing by the crossing runs; their misses there are not misses of their rows.)
120. **The low range over mismatch (range bench, 8 fixed-seed mismatch samples each, block runs
    rmm_tt and rmm_ss_hot; not a row).** tt: step 5.19 to 5.34 dB (sigma 0.05 dB), PAE_low 25.4
    to 26.2%, vcg 1.425 to 1.438 V: one sample falls 0.01 dB under the 5.2 dB aim, none under the
    5 dB row. ss_hot: step 6.46 to 6.60 dB (sigma 0.05 dB), PAE_low 18.51 to 19.06%: every sample
    holds the 18.5% aim. The reference's mismatch moves the step about as much as 10 mV of vcg.

## The low range at the crossings of supply and temperature

Block runs below are `signoff sim signoff/radlet.toml BENCH --samples 0` at the corners named,
with `at` over -40 and 85 C and 1.62 and 1.98 V (the project rows range_step_crossings,
pae_low_crossings and vd_cs_crossings); "probe deck" is a copy of a bench outside the project with
a part changed or more nodes saved. "Loop probe" is a deck outside the project: the low range's
amplifier loop broken at the reference replica's gate by a series voltage source (the gate draws
no current), in the cgbias_lo fixture (radlet_cgbias with lo and its supply at vdd, a radlet_sw
with the segment on and d at 1.5 V), an .ac from 1 kHz to 10 GHz, the phase margin read by
radlet/loop.py's phase_margin.

121. **The step fell under 5 dB at -40 C with tt and ff transistors (range bench with the new
    crossing rows, on the circuit of note 112).** ff, -40 C: 3.57 dB at 1.62 V and 3.63 dB at
    1.98 V; tt, -40 C: 4.85 and 4.61 dB; at 85 C tt 5.86 and 5.95 dB, ss 6.52 and 6.55 dB, ff 5.20
    and 5.27 dB; ss, -40 C, 1.98 V 5.24 dB; PAE_low 18.87% least (ss_hot). Cause: I_ref =
    (0.2 vr + 0.8 V_x) / Rref rose 25% from 85 to -40 C with V_x, the low-threshold pfet's V_SG
    (ff, 1.98 V: 531 against 663 uA; cgbias_lo probe copy with a 0 V source in series with Rref),
    and the switch's limit rose with it by 35% (152 against 204 mA): the set point had been
    chosen at ss_cold, the only cold corner among the locked ones. The loop probe gave 34 deg of
    phase margin at tt, 33 deg at ff_hot and 22 deg at ff, -40 C, 1.98 V.
122. **Two resistors with a temperature coefficient that the kit models but ngspice does not keep
    (probe decks, not adopted).** res_xhigh_po's body carries tc1 = -2.5e-3/K in the kit, which
    would lower I_ref at cold as Rref; its body is a resistor with a voltage-dependent value, and
    ngspice drops the model's tc1 there: 3615, 3618 and 3611 ohm at -40, 27 and 85 C. res_iso_pw
    (tc about +3.5e-3/K, written into its expression) on top of ta's divider gave the step the
    right temperature slope on paper, but ngspice's time step collapsed on its deep-nwell diodes
    in the cgbias_lo bench's supply ramp and in a two-resistor deck ramped to 1.8 V ("timestep too
    small", at 12 to 52 ns).
123. **A temperature-flat I_ref alone does not close the window (probe deck of the range bench,
    low range, Rref scaled at each cold crossing to give I_ref its 85 C value).** ff, -40 C:
    4.68 dB at 1.62 V and 4.78 dB at 1.98 V; tt, -40 C: 6.01 and 5.87 dB; ss_cold 7.19 dB. At
    -40 C the step spread 2.5 dB from ff to ss: the limit rose 9% against I_ref at ff, -40 C,
    where the segment is strongest, and the segment's knee shares the limit at ss, 1.62 V (the
    switch's current over I_ref at d 1.5 V: 308 at ff, -40 C, 1.98 V, 263 at ss_cold, 285 at
    ff_hot; cgbias_lo bench). With 5% less I_ref at cold ff, -40 C, 1.62 V reached only 4.95 dB
    while ss_cold went to 7.44 dB, over the 7.5 dB window's margin.
124. **Fix, the reference (radlet_cgref).** (1) A CS replica under the reference replica: an
    nfet_01v8 1/0.15 um, gate on vr, 1/600 of the 600 um segment as the CG replica is 1/600 of
    the CG, so that the replica's source sits where the segment puts mid: the switch's limit over
    I_ref then holds within about 4% over process, temperature and supply (cgbias_lo probe).
    (2) A vertical pnp (W 3.4, L 3.4 um) at the bottom of ta's divider: ta = V_E + 0.6 (nx - V_E),
    so that Rref sees 0.4 (vr - V_E) + 0.6 V_x; V_E (0.84 V at -40 C, 0.62 V at 85 C, flat over
    process) cancels V_x's slope, I_ref moves 8 to 9% from 85 to -40 C (178 against 164 uA at tt,
    1.62 V). (3) Rref 31.9 um for about 190 uA at tt. Steps before the amplifier was changed (probe
    deck, divider 100 + 100 um, Rref 35.8 um): 5.55 dB ff, -40 C, 1.62 V, 7.68 dB ss_cold; the
    low range did not settle at ss and ff, -40 C, 1.98 V (vcg's one-period mean rang by 20 to
    35 mV with a period of 10 to 15 ns) and the loop probe gave 15 deg at ff, -40 C, 1.98 V and
    31 deg at tt: the larger Rref had raised the loop's gain. (4) The amplifier's load 20 um and
    tail 3.3 um (were 60 and 10 um): g's pole rises and the gain falls; phase margin 56 deg at tt,
    53 deg at ff_hot, 37 deg at ff, -40 C, 1.98 V, 37 deg least over the 27 points of the loop
    probe (tt, ss, ff at -40, 27, 85 C and 1.62, 1.8, 1.98 V), above the old loop's figure at every
    point; every crossing settles and vcg's one-period mean moves 0.01 to 0.41 mV.
125. **The divider's share of V_x (range bench, low range, probe deck).** 0.5 (100 + 100 um, Rref
    33.9 um): 5.18 dB ff, -40 C, 1.98 V and 7.45 dB ss_cold; 0.6 (80 + 120 um), Rref 31.0 um:
    5.01 dB ff, -40 C, 1.62 V and 7.04 dB ss_cold; 0.6 with Rref 31.9 um (adopted): 5.20 dB
    ff, -40 C, 1.62 V, 7.23 dB ss_cold, 5.71 dB ff_hot, 6.18 dB tt, 6.41 dB ss_hot (PAE_low
    19.32%). Without the CS replica (0.6, Rref 11.3 um): 4.26 dB ff, -40 C, 1.62 V against 6.97 dB
    ss_cold, a spread the window cannot hold. With a 0.8 um CS replica (Rref 38.6 um): 5.43 to
    7.23 dB, the same ss_cold.
126. **The model's step at ss_cold (model bench, model_step_agreement).** On the new reference the
    model's step lies 0.707 dB from the transistors' at ss_cold (row 0.7 dB; 0.519 before), 0.55
    at tt, 0.16 at ss_hot and 0.66 at ff_hot. The model's high range lies 0.41 dB over the
    transistors' at ss_cold, as before, and its low range 0.30 dB under them there (0.70 and
    0.72 dB over them at tt and ff_hot). Three circuit points were run: the 0.8 um CS replica
    with Rref 38.6 um gave 0.707 dB, with Rref 36.7 um 0.727 dB, and the 1 um one with Rref
    33.5 um 0.686 dB at ss_cold but 0.712 dB at ff_hot and a 7.55 dB step at ss_cold, over the
    window. The switch's DC current at the low range's vcg against V(d) (0.3 to 2.5 V, gs on) is
    within 4% of the model's at tt and at ss_cold alike, so the miss lies in the model's dynamics
    of the low range (the drive and vcg within a period), not in its DC limit. Stands in
    signoff/pending.
127. **The CS drain over 2.0 V at a high-range packet's start at -40 C and 1.98 V (range bench with
    the vd_cs_crossings row).** mid 2.039 V at ff, -40 C, 1.98 V (res and cap low) and 2.023 V at
    ss, -40 C, 1.98 V, both at the start of the high-range run, with vcg at 3.01 V there against
    2.73 V settled; after the drive stops vcg rose to 3.11 V and mid to 1.987 V. Cause: the
    comparator stops the pump late while the pump lifts vcg about 100 mV/ns, and at -40 C vcg
    settles high (the tap's diode and the replica's V_GS rise as the temperature falls).
128. **Three repairs of the high range's vcg (pa, range and range_change benches at the four
    corners, range at the crossings).** (1) The ladder's diode as a low-threshold nfet_01v8 1/1 um
    near its zero-temperature-coefficient point (V_D 0.85 V at -40 C and 0.86 V at 85 C at tt,
    against 0.97 and 0.86 V for the nfet_g5v0d10v5 5/0.5 um; DC probe): mid 1.996 V at ff,
    -40 C, 1.98 V, but its steeper slope against its current raised the tap at ff_hot: vcg 2.569 V
    (2.528 before), mid 1.992 V and 2.005 V through a range change (row 2.0 V), vcg_early at
    ss_hot 2.259 V; not adopted. (2) The comparator's tail 25 um and load 64 um (were 31 and
    80 um): mid 2.034 V at ff, -40 C, 1.98 V; not adopted. (3) Tail 20 um and load 52 um
    (adopted): mid 1.996 V at ff, -40 C, 1.98 V and 1.995 V at ss, -40 C, 1.98 V, 1.950 V at
    ff_hot, 1.961 V through a range change at ff_hot; vcg_early 2.254 V at ss_hot (2.287 V
    before) and 2.238 V after a low-range packet (2.261 V before); vcg_ripple 0.3025 V at ff_hot
    (0.3037 V before); pout_high and pae_high within 0.1 dB and 0.15 points of before at every
    corner. The margin at the two cold 1.98 V crossings is 4 to 5 mV.
129. **The drive's ramp (probe copies of the range bench at ff_hot and ss_hot, high range, on this
    circuit; not a row).** Every bench ramps the drive on and off over 2 ns. With the stop within
    one carrier period (0.4 ns) mid peaks at 1.982 V at ff_hot (1.950 V with the 2 ns stop) and the
    drain at 3.81 V at ss_hot (3.60 V); with the start within one period the drain peaks at
    5.62 V at ff_hot (5.60 V) and 3.59 V at ss_hot. The datasheet asks the integrator for a ramp
    of at least 2 ns.
130. **The crossings on this circuit (`make crossings`, docs/crossings.md of 2026-12-24: 92 runs, 5
    that printed no figure; the range bench at each crossing also runs at -40 and 85 C with 1.62
    and 1.98 V, the project's crossing rows).** Met where the earlier circuit missed: the step at
    ss, -40 C, 1.62 V with res and cap low is 5.23 dB (4.92 dB before), and the range bench's CS
    drain at ss, -40 C, 1.98 V 1.995 V (2.023 V). Missed: with ff transistors and res and cap high
    the step is 8.43 dB and PAE_low 15.2% (7.86 to 8.43 dB, 14.8 to 19.0% over its -40 and 85 C,
    1.62 and 1.98 V; the switch's limit 106 mA against 143 mA at ff_hot, cgbias_lo), and with ss
    and res and cap low 4.18 dB at 85 C, 1.98 V: Rref moves with the passives and V_x with the
    transistors, and these crossings pair them the other way. The CS drain reaches 2.005 V through
    a range change at ss, -40 C, 1.98 V (the next high-range packet's pump starts from the low
    range's vcg), 2.011 V with ff and res and cap high at -40 C, 1.98 V, and 2.025 and 2.035 V at
    ss and ff, -40 C, 1.98 V with the feed coil's DC resistance at zero. The high range's vcg is
    2.828 V at ss, -40 C, 1.98 V, 2.18 V at ff, 85 C, 1.62 V and 2.10 V at sf, 85 C, 1.62 V;
    vcg_early 2.09 and 2.03 V there, 2.01 to 2.20 V after a low-range packet at ff, 85 C, 1.62 V
    and sf. Supply power 410 mW with ff and res and cap high (413 mW on the earlier circuit, not
    listed before). The pa and range benches do not settle at fs (P_DC 0.56 to 0.79% over 30 ns).
    All in signoff/pending (crossings).

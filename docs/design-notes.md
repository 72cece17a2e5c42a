# Design notes: cascode switch and its gate bias (radlet_sw, radlet_cgbias)

Figures are from `signoff sim signoff/radlet.toml BENCH --corner C`, schematic, first cut.

## Failures met, with cause and fix

- sw_stack printed -0.42 V: the bench's current source pulled 0.4 A out of d instead of into it.
  Fix: source written `ipk 0 d` (current pushed into d).
- sw_stack printed 1.04 V at tt: vcg, held through 1 kohm onto 10 pF, sagged to 1.76 V when the
  CG's gate-channel charge (about 10 pC) was drawn at turn-on. Fix: 20 ohm onto 50 pF (the bias
  decap's size), current step 5 ns after the gates rise.
- sw_stack printed 258 V: the gate pulse width was 5 ns, so the gates fell before the current
  step. Fix: 20 ns pulse width.
- cgbias: vdd rang at 160 MHz (1 nH lead into an undamped 1 nF stand-in), d peaked at 10.2 V.
  Fix: the stand-in decap carries 1 ohm in series (critical damping is 2 ohm).
- cgbias: vcg started at 0.44 vdd, then 0.8 vdd: the floor (Rf against Rb, 18 kohm into 45 pF)
  is microseconds slow, and the hold MIM to vss divided the supply step. Fix: decap and hold MIM
  both between vcg/hold and vdd, so vcg follows the supply ramp; vcg_start = 0.90 vdd at tt.
- cgbias: the rectifier's 25 um2 junction diodes could not carry the peak current (sample clamped
  at -0.83 V). Fix: 400 um2 each.

## Open (not met in this first cut)

- sw_stack (<= 0.3 V): 0.45 V tt, 0.41 V ss_cold, 0.51 V ff_hot. The CS halves alone drop
  0.17 to 0.19 V at 0.4 A; the CG (6000 um) drops the rest. About 11000 um of CG would meet
  0.3 V at ss_cold, but its drain C at 4 V would be near 4 pF against the 2.5 pF share. The two
  budgets conflict at W(CS) = 2 x 1000 um and vcg = 2.2 V.
- C_d at d (sw_cd, tt, vcg 2.4 V): 3.60 pF at 1.8 V, 2.19 pF at 4 V. Below about 1.6 V the CG is
  on and d sees its gate-channel C and the CS drains: about 11 pF at 0.1 V (from a C(V) sweep
  of the same cell, W(CG) = 5000 um). The charge-equivalent C over 0 to 6.5 V is well above 3 pF.
- cgbias: vcg_v 1.66 V tt (1.49 ss_cold, 1.79 ff_hot) against 2.2 to 2.6 V; ripple 0.65 V tt
  (0.47, 0.79) against 0.3 V. The CG draws and returns its gate charge each period through the
  vcg node, and the 1 pF sampling MIM does not pump the hold above the supply ramp's start value.
  hv_stress_v 4.58 V tt, 5.02 V ff_hot (<= 5.5); vcg_start 1.62 V tt, 1.47 V ss_cold (>= 1.46);
  vmid_max 1.17 V tt, 1.45 V ff_hot (<= 1.8).
- A plain proportional rectifier cannot hold 2.2 to 2.6 V over 1.62 to 1.98 V alone: the drain
  peak spans 5.8 to 7.1 V (22%) while the range allows 16%, and junction drops move the wrong way
  with temperature.
# Design notes: input buffer and driver chain

Each failure met while sizing radlet_ibuf, radlet_drv_pre and radlet_drv_last, with its cause and
fix. Figures are from `signoff sim signoff/radlet.toml BENCH --corner C` on the schematics.

1. **Switch gates did not toggle (first stage, first cut).** s1's nfet was 1 um (L 0.15) against a
   6 um pfet to raise its trip; it could not pull n1 down within half a carrier period.
   Fix: nfet 8 um at L 0.3 against a 40 um pfet: same skew (trip about 0.97 V at tt), 8 times the pull-down.
2. **Buffer output pulled its own bias the wrong way.** Skewing the buffer by a weak pfet
   (3 um, L 0.3) left its output's rising edge slow, so the output's mean (which Rf copies to the
   gate) fell below the trip; at drive stop the output rose toward s1's trip. Fix: skew by a
   stronger nfet and keep the pfet strong (Wn/Wp 24/16).
3. **Pulses died in the taper.** The NAND split doubled s3's nfets, so s2 saw a fanout of about 12
   and n2 never rose past 0.9 V. Fix: s2 resized (12/40) for a fanout of about 4.
4. **End of packet at ss_cold: switch gates high for 8 ns.** With a 12/8 buffer, its output
   reached only 1.46 V of 1.62 V at ss_cold, so its mean under drive sat 80 mV below its trip; at
   drive stop the output rose past s1's trip and ga, gb went to 1.6 V from 25.5 to 33.5 ns.
   Fix: buffer doubled to 24/16; now at ss_cold the gates stay below 1 uV after the stop.
5. **ibuf_start settled in 34 ns, not 10.** The bench's undamped 200 pF decoupling with the 1 nH
   lead rang (Q about 22, 20 ns decay) and the buffer's output followed vdd.
   Fix: the decoupling stand-in is 100 pF plus 200 pF behind a 2.9 ohm res_high_po; settle 5.8 ns at tt.
6. **ibuf_loop deck did not run.** The bench's cells are radlet_ibuf and radlet_drv_pre only, so
   radlet_drv_last was unknown. Fix: the script includes cells/radlet_drv_last.spice as the load.

## Open

- **ss_cold under drive: the chain does not pass the pulses.** ga never crosses vdd/2 in the
  15-20 ns window (n1's low pulses are too short after s1's slow L = 0.3 pull-down at 1.62 V,
  -40 C), so drive_edge and drive_duty have no value at ss_cold. The end-of-packet case still
  holds there (gates < 1 uV after the stop). Not yet mended; candidates: less skew in s1 with
  more margin taken from the buffer's trip, or a five-inversion chain with smaller fanout.
- **Edges:** 43 ps at tt against the 35 ps budget (the 50 ps row holds at tt and ff_hot); 35 ps
  needs about 1.4 times the last stage and about 40 mW, above the 35 mW budget.
- **Input match:** the L-section is a series resonance with almost no resistive load at the gate,
  so pa.s11_db (stretch) will read poor (about -3 dB estimated; not simulated, the pa bench is not
  in this worktree).

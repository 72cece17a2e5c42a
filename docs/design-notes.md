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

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

# Radlet

Radlet is a 2.4 GHz Class-E power amplifier hard IP on SKY130 (sky130A) for a low-power radio SoC
that sends constant-envelope packets. Its aim is at least 17 dBm into 50 ohm from a 1.8 V rail, and
a second range 5 to 8 dB lower selected by the static pin `lo`, over 1.62 to 1.98 V and -40 to 85 C,
with no trim and no logic. The technique is a Class-E load network with a finite DC-feed inductance,
solved numerically by the design script `radlet/classe.py`, whose shunt capacitance absorbs the
switch's own drain capacitance.

This is the third whole circuit, with its core drawn as it will stand: the cascode switch, the
last driver stage and the range bank are drawn in Magic Tcl (layout/) with source and drain metal
over every contact column and every switch and driver gate contacted at both ends, and simulated
from their extracted netlists (capacitance only; the resistance that the drawing adds is measured
apart, `make rext` and `make rx`); the other blocks are hand-written schematics. Every row of the
specification is met at every locked corner: output power and PAE in both ranges, the low range's
step (5.71 to 7.23 dB against 5 to 8 dB), the stress rows and the input match (S11 under -14 dB);
the step, PAE_low and the CS drain are also met at the twelve crossings of -40 and 85 C with 1.62
and 1.98 V at tt, ss and ff (project rows on the range bench: step 5.20 to 7.23 dB, CS drain
1.996 V at most). The low range is a current limit: with `lo` high an amplifier pulls the
cascode's gate down to where a replica of the switch's stack carries a reference current, and only a 600 um segment of the
switch is driven (Low range, below). The switch stack's drop, the cascode bias's ripple at ff_hot
in the high range, the bank's off-state residual, the driver rows, the low range's overhead
budget and the model's step at ss_cold are not met. The figures are in the table below (Results), each with its run. The
behavioural model (model/radlet_pa.va, compiled by OpenVAF) takes its parameters from block
benches at each corner, each range's switch at that range's own cascode bias, and stands within
0.7 dB of the transistor PA's output power at every corner and of its step at tt, ss_hot and
ff_hot (the model bench; 0.71 dB at ss_cold, pending); it
carries the supply (AM-AM) and frequency sweeps (`make amam`, `make freq`). The datasheet is
docs/datasheet.md. `signoff/pending` lists each miss with its figure and reason.

## Block diagram

```
          coil lin 11 nH    radlet_ibuf           radlet_drv_pre           radlet_drv_last        radlet_sw
 rfin ─────[L, Q=10]──┬─ Cc ─►[inv on RC-filtered ──Cc2─►[s1 on a 0.40 vdd ─┬─►[seg s]── gs ─►│ CS s ┐
 0 dBm, 50 ohm        │         supply, Rf]              bias, taper, split] ├─►[rest a]─ ga ─►│ CS a ┤
                   Cm, Rsh                                                   └─►[half b]─ gb ─►│ CS b ┴ mid ─ CG ─┐ d
                                                  lo rests a and b, stops ck;              vcg ▲  (20 k bleeder) │
                                                          ck from its own taper ──► radlet_cgbias (lo):          │
                          high range: doubler clocked by ck, gated by a comparator at tap + V_GS(CG replica);   │
                          low range: pump parked, amplifier sets vcg so that a CS+CG replica carries I_ref      │
 vdd pin ─┬─ radlet_decap ─────────────────────────────[Lfeed 0.765 nH, Q=10] (finite DC feed) ────────────────┤ d
          │  (each other block fed through its own 20 mohm)         radlet_series_cap: C_sh 0.56 pF (MIM) ─────┤
          │                                  rfout ◄──[Ls 1.64 nH, Q=10]──[C0 20 pF MIM]──────────────────────┘
                                               └─ radlet_capbank: 2.02 pF of MIM through g5v0d10v5 switches,
                                                  on in the high range; lo pull-down                50 ohm load
```

The segment s (600 um of the switch's half a, gate gs) is driven in both ranges; the rest of half
a (ga) and half b (gb) in the high range only.

| Cell (cells/) | Ports | Contents | Drawn |
|---|---|---|---|
| radlet_pa (top level, not a listed cell) | rfin rfout lo vdd vss | wires the leaf cells, holds the three coils (cells/coil.spice, Q = 10, same R at DC), each block's 20 mohm vdd feed and the estimated wire loads between cells | no |
| radlet_ibuf | in out vdd vss | Cc, inverter on an RC-filtered supply, res_high_po Rf, the input L-section's shunt arm: Cm (12.7 um MIM) and Rsh (1.35 kohm res_high_po) | no |
| radlet_drv_pre | in lo outs outa outb ck vdd vss | AC-coupled first stage on a 0.40 vdd bias, taper, split into the segment's path (outs) and the a/b path (a NOR with lo); ck taper for the pump, its first stage a NOR with lo: with lo = 1 only outs switches | no |
| radlet_drv_last | ins ina inb gs ga gb vdd vss | last stage: three inverters side by side, the segment's (ins to gs), the rest of half a's (ina to ga) and half b's (inb to gb) | layout/radlet_drv_last.tcl |
| radlet_sw | d gs ga gb vcg vss | CS nfet_01v8 (L 0.15) of 600 um (gs), 400 um (ga) and 1000 um (gb) in 4 um fingers, interleaved in two rows, under one CG nfet_g5v0d10v5 row of 240 fingers of 25 um (6000 um, L 0.5); 20 kohm bleeder at mid | layout/radlet_sw.tcl |
| radlet_cgbias | vcg ck lo vdd vss | wires radlet_cgpump and radlet_cgref | no |
| radlet_cgpump | vcg ck en lo vdd vss | cross-coupled doubler clocked by ck and gated by en; parked by lo (both output switches off) | no |
| radlet_cgref | vcg en lo vdd vss | high range: ladder tap + V_GS of a CG replica, comparator (en); low range: a second CG replica over a CS replica at I_ref = (vr - ta) / Rref, ta = V_E + 0.6 (vr - V_x - V_E) (a low-threshold pfet diode and a vertical pnp), an amplifier driving a pull-down against lo-switched pull-ups; res_high_po floor, 88 pF MIM decap to vdd | no |
| radlet_series_cap | d x vss | C0 (20 pF) and the linear shunt MIM C_sh | no |
| radlet_capbank | rfout lo vdd vss | bank MIMs (4 x 15.7 um) through g5v0d10v5 switches in mirrored halves, hold resistors, gate inverter, lo pull-down | layout/radlet_capbank.tcl |
| radlet_decap | vdd vss | 196 pF MOS and 13 pF MIM decoupling | no |

Layout pictures: docs/layout_radlet_sw.png, docs/layout_radlet_drv_last.png,
docs/layout_radlet_capbank.png.

## Use

Two commands do all the set-up on a fresh machine. They make a Python virtual environment under
build/venv (`python3 -m venv`, so that a distribution's externally managed python3 serves too) and
install requirements.txt into it; its bin/ comes first on PATH for every recipe and for the
benches' post scripts. ngspice, magic, openvaf and signoff must be on PATH and $PDK_ROOT set; the
drawn blocks are built from layout/*.tcl into build/ by `make layout` and `make extract`, the
behavioural model from model/radlet_pa.va by `make model`:

    make run     # the design script's report, then the pa bench at the typical corner
    make test    # the unit tests, signoff run on each configuration in signoff/, the pending list

Outside CI: `make amam` and `make freq` (the model's supply and frequency sweeps at tt in both
ranges with transistor points beside them; docs/amam.csv, .png and docs/freq.csv, .png),
`make curves` (the datasheet's waveform curves), `make crossings` (each block's short bench at
the crossings of the specification's ranges, docs/crossings.md), `make pictures` (the drawn
cells' pictures), `make rext` and `make rx` (the resistance that the drawing adds: one finger
group of each drawn device type extracted with Magic's extresist, and one finger sliced into
kit-model pieces, against the kit model; design notes 92 and 101).

The project needs the command **signoff**, the sign-off tool that judges each bench against the
specification's locked rows (`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that fails is on the pending list; it is not a
sign-off.

## Results

Generated by `python3 tools/results_table.py` from the signoff run of 2026-12-24
(`signoff run signoff/radlet.toml` through `make signoff`, at the commit that adds this table;
fixed-seed mismatch only in the rows with samples). "From" says
which netlists the row's bench simulates: the drawn switch, last stage and bank as Magic's
extraction (capacitance only), with each group of identical parallel fingers written as one kit
instance with m copies (tools/merge_fingers.py; the same figures as signoff's one-device-a-finger
netlist, design notes 64), the rest as schematics with estimated wire loads. The verdict is
signoff's. The model_agreement row compares the behavioural model with the transistors; every
other figure comes from transistors.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Verdict | From |
|---|---|---|---|---|---|---|---|
| function_tt | >= 17 dBm | 20.28 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| pout_high | >= 17 dBm | 20.28 | 18.53 | 18.3 | 20.97 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high | >= 28 % | 34.94 | 33.97 | 30.39 | 33.05 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high_mismatch | >= 28 % | 34.67541 % (at least 28) at tt sample 7 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| psupply_high | <= 400 mW | 302.3 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step | >= 5 <= 8 dB | 6.188 | 7.23 | 6.414 | 5.714 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_low | >= 18 % | 22.37 | 19.95 | 19.31 | 21.86 | pass | extracted drv_last, sw, capbank; rest schematic |
| vdrain_peak | <= 7.3 V | 4.741 | 3.703 | 3.596 | 5.602 | pass | extracted drv_last, sw, capbank; rest schematic |
| vgd_hv | <= 5.5 V | 3.031 | 2.831 | 2.752 | 3.363 | pass | extracted drv_last, sw, capbank; rest schematic |
| vd_cs | <= 2.0 V | 1.728 | 1.586 | 1.55 | 1.95 | pass | extracted drv_last, sw, capbank; rest schematic |
| ibuf_stability | >= 45 deg | 88.98 | 85.39 | 85.8 | 94.54 | pass | extracted drv_last; rest schematic |
| ibuf_startup | <= 100 ns | 14.45 | 31.01 | 19.14 | 11.32 | pass | extracted drv_last; rest schematic |
| model_agreement | <= 0.7 dB | 0.1575 | 0.4156 | 0.3141 | 0.06322 | pass | model (Verilog-A) against transistors: extracted drv_last, sw, capbank; rest schematic |
| pae_high_stretch (stretch) | >= 40 % | 34.94 |  |  |  | not judged | extracted drv_last, sw, capbank; rest schematic |
| s11_stretch (stretch) | <= -10 dB | -23.88 | -14.83 | -14.11 | -14.24 | not judged | extracted drv_last, sw, capbank; rest schematic |
| idle_current | <= 5 mA | 1.34 | 0.6236 | 0.828 | 3.141 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate | <= 0.1 V | 2.912e-07 | 5.568e-08 | 5.553e-07 | 0.0001198 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_current_mismatch | <= 5 mA | 1.36564 mA (at most 5) at tt sample 5 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate_mismatch | <= 0.1 V | 3.06072e-07 V (at most 0.1) at tt sample 1 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| sw_stack | <= 0.3 V | 0.4593 | 0.4233 | 0.76 | 0.4932 | fail | extracted |
| vdd_ripple | <= 50 mV | 17.74 | 11.88 | 8.053 | 28.46 | pass | extracted drv_last, sw, capbank; rest schematic |
| model_step_agreement | <= 0.7 dB | 0.5473 | 0.7096 | 0.1564 | 0.6622 | fail | model (Verilog-A) against transistors: extracted drv_last, sw, capbank; rest schematic |
| vcg_range_lo | >= 2.2 V | 2.48 | 2.517 | 2.326 | 2.518 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_range_hi | <= 2.6 V | 2.48 | 2.517 | 2.326 | 2.518 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_ripple | <= 0.3 V | 0.2256 | 0.161 | 0.1511 | 0.3025 | fail | extracted drv_last, sw, capbank; rest schematic |
| vcg_start | >= 1.46 V | 1.732 | 1.56 | 1.665 | 1.902 | pass | extracted drv_last, sw, capbank; rest schematic |
| drive_edge | <= 50 ps | 62.65 | 77 | 80.45 | 61.47 | fail | extracted drv_last, sw; rest schematic |
| drive_duty | >= 43 <= 47 % | 55.37 | 52.67 | 56.31 | 55.43 | fail | extracted drv_last, sw; rest schematic |
| drive_power_high | <= 35 mW | 48.33 |  |  |  | fail | extracted drv_last, sw; rest schematic |
| drive_power_low | <= 20 mW | 15.23 |  |  |  | pass | extracted drv_last, sw; rest schematic |
| drive_stop_gate | <= 0.1 V | 0.0001563 | 0.0001153 | 0.0001943 | 0.0003099 | pass | extracted drv_last, sw; rest schematic |
| ibuf_swing | >= 0.6 V | 1.086 | 1.067 | 1.075 | 1.05 | pass | extracted drv_last, sw; rest schematic |
| packet_end_gate | <= 0.1 V | 0.000875 | 0.000404 | 0.000658 | 0.001303 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_early | >= 2.2 V | 2.379 | 2.436 | 2.254 | 2.387 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_change | <= 100 ns | 46.96 | 58.04 | 56.58 | 39.41 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_change_down | <= 100 ns | 17.62 | 29.84 | 23.93 | 15.4 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_early_after_low | >= 2.2 V | 2.369 | 2.364 | 2.238 | 2.35 | pass | extracted drv_last, sw, capbank; rest schematic |
| change_vdrain_peak | <= 7.3 V | 4.741 | 3.703 | 3.6 | 5.602 | pass | extracted drv_last, sw, capbank; rest schematic |
| change_vd_cs | <= 2.0 V | 1.738 | 1.598 | 1.559 | 1.96 | pass | extracted drv_last, sw, capbank; rest schematic |
| change_vgd_hv | <= 5.5 V | 3.059 | 2.831 | 2.755 | 3.363 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step_window | >= 5.2 <= 7.5 dB | 6.188 | 7.23 | 6.414 | 5.714 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_low_aim | >= 18.5 % | 22.37 | 19.95 | 19.31 | 21.86 | pass | extracted drv_last, sw, capbank; rest schematic |
| overhead_low_tt | <= 15 mW | 16.71 |  |  |  | fail | extracted drv_last, sw, capbank; rest schematic |
| overhead_low_ss_hot | <= 11.5 mW |  |  | 12.03 |  | fail | extracted drv_last, sw, capbank; rest schematic |
| vcg_low_ripple | <= 15 mV | 0.04626 | 0.07529 | 0.4078 | 0.03352 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step_crossings | >= 5 <= 8 dB | 6.086 to 6.34 (4 runs) |  | 6.414 to 7.23 (4 runs) | 5.205 to 5.714 (4 runs) | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_low_crossings | >= 18 % | 20.61 to 23.81 (4 runs) |  | 19.31 to 23.14 (4 runs) | 21.51 to 26.43 (4 runs) | pass | extracted drv_last, sw, capbank; rest schematic |
| vd_cs_crossings | <= 2.0 V | 1.575 to 1.946 (4 runs) |  | 1.55 to 1.995 (4 runs) | 1.561 to 1.996 (4 runs) | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_park | <= 10 mV | 2.846e-06 | 1.849e-07 | 3.5e-06 | 2.726e-06 | pass | extracted sw; rest schematic |

The model bench's own figures in the same run (`signoff run signoff/radlet.toml`, 2026-12-24,
bench model, each corner's command.log): the Verilog-A model fitted at that corner against the
transistor PA on the netlists above, its switch fitted once at the high range's vcg and once at
the low range's (the segment alone driven). The model's low range lies 0.70 and 0.72 dB over the
transistors' at tt and ff_hot and 0.30 dB under them at ss_cold, where its high range lies
0.42 dB over them: its step misses the 0.7 dB row there by 0.01 dB (pending; design note 126).
Its PAE_low lies 0.03 to 5.1 points above the transistors'.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| model_agreement: abs(model - transistor Pout), high range, dB | 0.1575 | 0.4156 | 0.3141 | 0.06322 |
| model_step_agreement: abs(model - transistor step), dB | 0.5473 | 0.7096 | 0.1564 | 0.6622 |
| model Pout, high range, dBm | 20.44 | 18.95 | 18.62 | 21.03 |
| transistor Pout, high range, dBm | 20.28 | 18.53 | 18.3 | 20.97 |
| model PAE, high range, % | 35.55 | 34.99 | 32.82 | 33.05 |
| transistor PAE, high range, % | 34.94 | 33.97 | 30.39 | 33.05 |
| model step (high - low), dB | 5.641 | 7.942 | 6.57 | 5.052 |
| transistor step, dB | 6.188 | 7.232 | 6.414 | 5.714 |
| model Pout, low range, dBm | 14.8 | 11.01 | 12.05 | 15.98 |
| transistor Pout, low range, dBm | 14.09 | 11.3 | 11.89 | 15.25 |
| model PAE, low range, % | 26.94 | 19.98 | 21.33 | 26.97 |
| transistor PAE, low range, % | 22.37 | 19.95 | 19.31 | 21.86 |
| vcg of the transistor PA, high range (held in the fit), V | 2.48 | 2.517 | 2.326 | 2.518 |
| vcg of the transistor PA, low range (held in the low range's fit), V | 1.368 | 1.407 | 1.436 | 1.355 |
| fitted isat (a half), high range, A | 0.4358 | 0.3557 | 0.2936 | 0.5059 |
| fitted isat, low range (the segment under the low range's vcg), A | 0.1301 | 0.1149 | 0.1082 | 0.1489 |
| fitted ron_cg, high / low range, ohm | 0.5089 / 1.305 | 0.4095 / 1.176 | 0.7521 / 1.578 | 0.5762 / 1.329 |
| fitted on-duty, high / low range, % | 54.74 / 53.69 | 52.03 / 49.84 | 56.03 / 54.78 | 54.26 / 53.73 |
| fitted gate edge, ps | 59.88 | 66.75 | 71.74 | 56.26 |

The supply power, PAE and S11 figures are at 0 dBm available drive from 50 ohm. The stretch rows
gate nothing. The drawn blocks' own configurations (signoff/radlet_sw.toml, radlet_drv_last.toml,
radlet_capbank.toml, signoff's own extraction, run of 2026-12-24 on this circuit): DRC, LVS and
extraction pass; sw_stack 0.459 V tt, 0.423 ss_cold, 0.760 ss_hot, 0.493 ff_hot (missed, pending;
the capacitance-only extraction reads it low, design note 92); drv_last_edge on the drawn switch's
gates 60.7 ps tt, 84.0 ps ss_hot and 59.8 ps ff_hot, no figure at ss_cold (the outputs do not
fall back below 20% of vdd within the period; missed, pending, design note 100); bank_residual
61.7% tt, 59.5 ss_cold, 59.5 ss_hot, 63.8 ff_hot (missed, pending, design note 97); bank_ron
0.520 ohm at tt (met; about 0.63 ohm with the contacts that `make rx` extracts). The planted
layout fault (tests/faults/sw_gate_via_on_ga.patch) is caught by LVS, the planted circuit faults
(tests/faults/drv_bias_divider_swapped.patch, cgbias_ladder_digit.patch) by drive_stop_gate and
vcg_range_lo.

## Low range

With `lo` high (design review D6, E1 to E4; Radlet architecture, Range switching):
- the bank is off (its off switches keep about 60% of its C, about 2 dB of step);
- drv_pre drives only the segment's path: ga and gb rest low with their stages' inputs quiet, and
  ck's taper stops;
- the vcg pump is parked (both output switches off), and an amplifier in radlet_cgref pulls vcg
  down to where a replica of the switch's stack, a 10/0.5 um g5v0d10v5 replica of the cascode over
  a 1/0.15 um nfet_01v8 replica of the segment (gate on vr), its drain held at ta, carries
  I_ref = (vr - ta) / Rref (vr: vdd through a switch on in the low range only;
  ta = V_E + 0.6 (vr - V_x - V_E), V_x the V_SG of a low-threshold pfet diode, V_E the V_EB of a
  vertical pnp, whose temperature slopes cancel in I_ref). The 6000 um cascode then limits the
  switch's current during the on-time, and the step is the ratio of the high range's Class-E
  power to the current-limited low range's.

| Figure | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| step, dB (row 5 to 8; aim 5.2 to 7.5) | 6.19 | 7.23 | 6.41 | 5.71 | signoff run, range bench |
| step at -40 and 85 C, 1.62 and 1.98 V, dB (range_step_crossings, 5 to 8) | 6.09 to 6.34 | | 6.41 to 7.23 | 5.20 to 5.71 | signoff run, range bench |
| PAE_low, % (row 18; aim 18.5) | 22.4 | 19.9 | 19.3 | 21.9 | signoff run, range bench |
| PAE_low at the crossings, % (pae_low_crossings, 18) | 20.6 to 23.8 | | 19.3 to 23.1 | 21.5 to 26.4 | signoff run, range bench |
| Pout low, dBm | 14.09 | 11.30 | 11.89 | 15.25 | signoff run, range bench |
| vcg in the low range, V (mean over the settled packet) | 1.369 | 1.407 | 1.437 | 1.355 | signoff run, range bench |
| vcg's one-period mean, largest excursion, mV (row 15) | 0.05 | 0.08 | 0.41 | 0.03 | signoff run, range bench |
| I_ref, uA | 193 | 165 | 152 | 231 | cgbias_lo bench, probe copy with a 0 V source in series with Rref (design note 124) |
| reference branch's headroom vdd - rd, V (aim >= 0.6 at 1.62 V) | 0.74 | 0.70 | 0.68 | 0.78 | the loop probe's operating point (design note 124; 0.62 V least, ff, 85 C, 1.62 V) |
| amplifier loop's phase margin, broken at the replica's gate, deg | 56 | 62 | 80 | 53 | loop probe (design note 124; 37 deg least, ff and tt, -40 C, 1.98 V) |
| switch current with the segment on, d at 1.5 V, mA | 126 | 111 | 105 | 143 | signoff run, cgbias_lo bench |
| vcg with the pump against without it, mV (row 10) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | signoff run, cgbias_lo bench |
| overhead: buffer + drivers + bias, mW (budget 15 tt, 11.5 ss_hot) | 16.7 | 11.1 | 12.0 | 22.4 | signoff run, range bench |
| range change, high to low / low to high, ns (row 100) | 47 / 18 | 58 / 30 | 57 / 24 | 39 / 15 | signoff run, range_change bench |
| vcg_early after a low-range packet, V (row 2.2) | 2.37 | 2.36 | 2.24 | 2.35 | signoff run, range_change bench |

The step's spread over the four corners is 1.52 dB (aim 1.5) and over the twelve crossings of
-40 and 85 C with 1.62 and 1.98 V at tt, ss and ff 2.03 dB (5.20 dB at ff, -40 C, 1.62 V to
7.23 dB at ss_cold). ss_cold keeps the largest step (0.27 dB under the 7.5 dB aim), ff, -40 C,
1.62 V the least (0.20 dB over the row); ss_hot keeps the least PAE_low (0.81 points over the
18.5% aim). I_ref moves 8 to 9% from 85 to -40 C, against 25% with the earlier set point
(design notes 121 to 125). The overhead misses its budget at tt and ss_hot (pending): the
segment's gate with the drawn gs bus takes more than the budget assumed (design note 107). The
low range over mismatch has not been rerun on this reference (design note 120 gives the earlier
one). Through both range changes the drain peaks at 5.60 V, mid at 1.96 V and the g5v0d10v5
devices' gate-to-drain at 3.36 V (range_change bench, ff_hot).

## The design script's report

`python3 -m radlet.classe` with the arguments in the Makefile (`CLASSE_ARGS`) writes
`cells/classe_values.spice` and prints (run of 2026-12-24, pasted here from its output):

```
Class-E, finite DC feed, on-duty 0.450; fits in ln k over k = 0.7 to 40:
  B R    = +0.00139 -0.02245 +0.14033 -0.41850 +0.73821
  X / R  = -0.00230 +0.02515 -0.15065 +0.57411 +0.42074
  Po R / VDD^2 = -0.00106 -0.00300 +0.09780 -0.43172 +1.05378
R_high grid (network with the switch of 1.10 ohm, drivers 48.3 mW): ohm, k, dBm, PAE %:
  12.0, 0.91, 20.86, 40.1; 12.5, 0.84, 20.91, 40.5; 13.0, 0.79, 20.93, 40.9
  refused: R = 13.5 ohm: no k in 0.75 to 1.2 gives a shunt C above 1.15 x 3.75 pF (and 13 more R)
Class-E start point: R_high = 13.00 ohm (L-match 10.28 ohm plus the series coil's 2.72 ohm), match Q = 1.965, k = 0.790: B R = 0.8462, X / R = 0.2795, Po R / VDD^2 = 1.1636, ideal drain peak = 3.313 VDD, switch peak current = 3.584 VDD/R
  Lfeed 0.681 nH, Ls 1.801 nH, C at d 4.316 pF, C_bank 2.606 pF: 20.93 dBm, PAE 40.9%, d at turn-on 0.75 V
trimmed for the highest PAE (network Pout at least 20.2 dBm, k and R_high in their ranges): R_high = 15.37 ohm, k = X_feed / R = 0.750
shunt C at d: 4.313 pF = switch 3.500 + wiring 0.250 + linear MIM C_sh 0.563 pF (15% over the fixed C)
Lfeed = 0.765 nH, Ls = 1.640 nH, C0 = 20.00 pF, C_bank = 2.249 pF trimmed; drawn at 2.017 pF = trimmed / (1 + MIM spread 0.115), so that the MIM-high corners see the trimmed value: at typical 20.11 dBm, PAE 43.6%
square cap_mim_m3_1 sides (typical): C_sh 16.6 um, C0 99.8 um (or 4 x 49.8 um), C_bank 31.6 um (or 4 x 15.7 um)
high range, VDD = 1.80 V (switch 1.10 ohm, coils Q = 10, same R at DC): 20.40 dBm from 203 mW, drain efficiency 54.1%, PAE 43.3% with the drivers, drain peak 4.30 V
  losses: feed coil 32.4 mW, series coil 21.4 mW, switch 39.2 mW, drivers 48.3 mW; d at turn-on 1.47 V
  the same network at the drive's present on-duty 0.530: 20.92 dBm from 241 mW, drain efficiency 51.3%, d at turn-on 1.77 V, switch loss 51.4 mW (with the turn-on charge), drain peak 4.53 V
low range as built: bank off (58% residual), the CS segment's 2.00 ohm under the cascode as a current limit of 126 mA (a constant sink above its knee) over the on-duty 0.530:
  15.98 dBm from 110 mW, 4.65 dB below the high range at the same on-duty (20.63 dBm), drain efficiency 36.0%, at the limit over 75% of the on-time, drain peak 3.57 V
  PAE 30.4% at 1.80 V with the low range's overhead 16.7 mW
low range by a short on-duty (a mechanism the design does not use, kept as the network's reference): bank off (2.80 pF of off switch C in series with the MIM: 58% residual), switch 2.00 ohm (the low range's stack), on-duty 0.185 for 6.50 dB down (target 6.5 dB)
  13.61 dBm from 54 mW, drain efficiency 42.8%, drain peak 3.46 V, d at turn-on 1.57 V
  PAE 28.2% at 1.80 V with half the drivers' high-range power; 29.2% at 1.62 V with the drivers' low-range 16.7 mW
```

The low range as built is modelled as the network with a switch that sinks at most the cascode's
limit current (126 mA at tt, from the cgbias_lo bench) over the on-time: 15.98 dBm, 4.65 dB below
the high range. The transistors give 14.09 dBm and 6.19 dB at tt (range bench, signoff run): the
script's estimate lies 1.9 dB high: in the transistors the cascode leaves saturation near the
drain's minimum in the middle of the on-time (design note 118, on the earlier reference) and
carries less than the flat limit that the script assumes, which was itself taken with d held at
1.5 V. It serves as a first estimate; the reference is set on the range bench.

## Bench and CI times

The whole `signoff run signoff/radlet.toml` (every bench at every corner, the model bench at
every corner in both ranges, 20 mismatch runs, two circuit faults) took 387 s for its rows and
93 s for its faults in the CI run below (8 cores); on the development machine it took 7 min 55 s
of wall time (2026-12-24). A pa run at tt takes about 30 s (about 130 s at ff_hot), the range
bench about 1.5 minutes a corner, the range_change bench (two passes of 200 ns) about 2 to 4
minutes a corner, the model bench about 2 minutes a corner (the transistor PA in both ranges, the
block decks, the switch deck again at the low range's vcg, and two model runs of about 2 s). Each
drawn block's own configuration takes under a minute. `make amam` and `make freq` take about 4
minutes each, `make rx` about 2 minutes, `make crossings` about 52 minutes with 8 workers.
`.ci/run` on a clean clone beside ../shared with an empty HOME and the distribution's externally
managed python3 first on PATH (`PATH=/usr/bin:$PATH`, design review D9; 2026-12-24, at d1f90c5):
exit 0, every configuration SIGNOFF OPEN, faults 2 of 2 and 1 of 1 caught, `make test` 879 s, of
which the set-up of the virtual environment and the unit tests (234, 294 s) took about 6 minutes;
14 min 39 s in all.

## Layout of the repository

`cells/` netlists (one block a file) · `layout/` Magic Tcl of the drawn blocks and of the
resistance studies' cut-outs · `benches/` ngspice decks · `radlet/` Python: the design script
(`classe.py`), the RF measurement (`measure.py`), the loop-gain bench (`loop.py`), the
range-change measurement (`change.py`), the model bench (`model.py`), the model's parameter fit
(`model_fit.py`), the sweeps (`sweep.py`), the one ngspice runner of the project's own decks
(`spice.py`) ·
`model/` the behavioural model (Verilog-A for OpenVAF), the model PA and its deck, the fit's block
decks, the transistor PA at one point ·
`signoff/` configuration, copies of the locked rows and corners, `pending` · `tests/` unit tests ·
`tools/` the results-table generator, the crossings runner, the finger merger, the layout pictures (`make pictures`), the curves (`make curves`), the sweeps' plots, the resistance studies (`rx_table.py`, `rext_slices.py`) · `docs/` datasheet, design-review table, design notes, crossings, sweeps, curves ·
`.ci/run` CI.

Documents: `docs/design-review.md` (each finding of the reviews of the plan, with the test that
shows it), `docs/design-notes.md` (each design failure met, with its cause and fix).

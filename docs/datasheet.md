# Radlet datasheet

Radlet: a 2.4 GHz Class-E power amplifier hard IP on SKY130 (sky130A). This sheet is for the SoC
integrator. Every figure names the run that made it. The figures of the corner table come from the
signoff run of 2026-12-24 (`signoff run signoff/radlet.toml` through `make signoff`, as the
Radlet README, sections Results and Low range, give them); the curves and the tt waveform, current and loss
figures come from the two bench runs of `make curves` of 2026-12-24 (`signoff sim
signoff/radlet.toml pa --corner tt --samples 0` and `signoff sim signoff/radlet.toml range_change
--corner tt --samples 0`), which printed the same tt figures as the signoff run (pa: 20.279 dBm,
34.938%, 302.34 mW; range_change: 46.96 ns and 17.62 ns). The figures of the two "Behavioural model" sections
come from the model (their runs are named there); every other figure comes from transistors.

## Status: not signed off

The project's sign-off is the command `signoff`, which judges each bench against the
specification's locked rows. Only its verdict **SIGNOFF PASS** is a sign-off. Today every
configuration ends **SIGNOFF OPEN** (the run of 2026-12-24): everything that fails is on the
pending list (signoff/pending), which is not a sign-off. The rows that are not met are listed
below under "What is not met", each with its figure.
## What the IP is

- A 2.4 GHz Class-E power amplifier for constant-envelope packets (no amplitude modulation), from
  one 1.8 V rail, into a 50 ohm load, at least 17 dBm in the high range (the specification's row).
- Two output ranges on a static pin `lo`: lo = 0 the high range, lo = 1 the low range, 5.71 to
  7.23 dB lower over the four locked corners and 5.20 to 7.23 dB over the twelve crossings of
  -40 and 85 C with 1.62 and 1.98 V at tt, ss and ff that the range bench runs (the
  specification's 5 to 8 dB, met at the locked corners and at those crossings; Low range, below).
  In the low range the cascode is a current limit set by a replica's reference current, and only
  a 600 um segment of the switch is driven.
- No trim and no logic: no enable pin, no register, no calibration. Between packets (no drive at
  rfin) the switch rests off and the IP draws its idle current.
- Hard IP on SKY130: the cascode switch (radlet_sw), the last driver stage (radlet_drv_last) and
  the range bank (radlet_capbank) are drawn in Magic, with source and drain metal over every
  contact column and the switch's and drivers' gates contacted at both ends, and simulated from
  their extracted netlists (capacitance only; the resistance that the drawing adds, mostly the
  diffusion contacts, reads 1.16 to 1.43 times the kit model's channel resistance on one finger
  group of each device type with Magic's extresist: Radlet design notes 92 and 101). The input buffer, the driver chain ahead of the last stage, the cascode
  bias, the network's capacitors and the decap are hand-written schematics with estimated wire
  loads; they and the wiring between the cells (cells/radlet_pa.spice, a netlist) are not drawn
  yet. The three coils are off the core: the integrator supplies them.

## Pins

Ports of the top level cells/radlet_pa.spice, levels from its cells. "tt run" is the pa bench run
of `make curves` (2026-12-24), the last 8 carrier periods of pa.txt.

| Pin | Direction | Level and load |
|---|---|---|
| rfin | RF input | 0 dBm available at 2.4 GHz from a 50 ohm source. AC-coupled: the off-core 11 nH series coil runs from rfin to the core's node gin, where a 0.33 pF MIM (Cm) and a 1.35 kohm res_high_po (Rsh) to vss and a 1 pF MIM (Cc) into the self-biased inverter buffer make the shunt arm of an L-section match; no DC path to vss through the buffer (Cc), Rsh carries no DC current. S11 -23.9 dB tt, -14.8 ss_cold, -14.1 ss_hot, -14.3 ff_hot (the stretch row's -10 dB is met; signoff run of 2026-12-24). tt run: rfin 0.30 V peak, gin -1.15 to +1.14 V; the drive power taken from rfin is about 1.0 mW at tt (0.36 mW in the input coil). |
| rfout | RF output | into a 50 ohm load to vss. No DC path inside (C0 and the bank's MIMs block it); the load sets its DC level. High range at tt: 20.28 dBm; tt run: -3.10 to +3.48 V (harmonics included). Low range at tt: 14.09 dBm (range_change run of `make curves`, its final level). |
| lo | static digital input | CMOS 0 or vdd, static (changed between packets only: the range_change bench, both ways). Loads: static gates in radlet_drv_pre (a 200 um pfet header, 1 um pull-downs, a 24 um header), radlet_cgbias (two lob inverters, nfet/pfet 2/5 and 10/25 um, a 1 um nfet, a 4 um pfet and a 5 um g5v0d10v5 well switch) and radlet_capbank (8/24 um inverter), and a res_high_po pull-down of about 180 kohm to vss (about 10 uA from a pin at vdd): an open pin is the high range. The benches drive it through 1 kohm. |
| vdd | supply | 1.62 to 1.98 V. tt run: 168.0 mA mean from a 1.8 V source (302.34 mW), through the benches' 1 nH, 0.1 ohm lead. Inside, the decap and the feed coil sit on the pin's node and every other block is fed through its own 20 mohm (an estimate of its wiring, cells/radlet_pa.spice). |
| vss | ground | the switch's source, the decap, the 50 ohm load's return. |

The core's coil nodes (where the off-core coils connect, as cells/radlet_pa.spice wires them):
gin (input coil, from rfin), d (feed coil, from vdd; the switch drain), x (series coil, to rfout).
## Block diagram

```
         *coil lin 11 nH    radlet_ibuf           radlet_drv_pre           radlet_drv_last        radlet_sw
 rfin ────*[L, Q=10]──┬─ Cc ─►[inv on RC-filtered ──Cc2─►[s1 on a 0.40 vdd ─┬─►[seg s]── gs ─►│ CS s ┐
 0 dBm, 50 ohm        │         supply, Rf]              bias, taper, split] ├─►[rest a]─ ga ─►│ CS a ┤
                   Cm, Rsh                                                   └─►[half b]─ gb ─►│ CS b ┴ mid ─ CG ─┐ d
                                                  lo rests a and b, stops ck;              vcg ▲  (20 k bleeder) │
                                                          ck from its own taper ──► radlet_cgbias (lo):          │
                          high range: doubler clocked by ck, gated by a comparator at tap + V_GS(CG replica);   │
                          low range: pump parked, amplifier sets vcg so that a CG replica carries I_ref         │
 vdd pin ─┬─ radlet_decap ────────────────────────────*[Lfeed 0.765 nH, Q=10] (finite DC feed) ────────────────┤ d
          │                                                        radlet_series_cap: C_sh 0.56 pF (MIM) ─────┤
          │                                 rfout ◄─*[Ls 1.64 nH, Q=10]──[C0 20 pF MIM]──────────────────────┘
                                              └─ radlet_capbank: 2.02 pF of MIM through g5v0d10v5 switches,
                                                 on in the high range; lo pull-down                 50 ohm load
 lo pin ──► radlet_drv_pre, radlet_cgbias and radlet_capbank (lo = 1: segment only, bias as a current limit, bank off); 180 kohm pull-down
 * off the core: the integrator supplies the three coils (Q >= 10 at 2.4 GHz)
```

The switch's half a is drawn as a 600 um segment (gate gs) and a 400 um rest (ga), with their own
inverters in the last stage. The segment is driven in both ranges; the rest of half a and half b
in the high range only.

| Cell (cells/) | Ports | Contents | Drawn |
|---|---|---|---|
| radlet_ibuf | in out vdd vss | Cc 1 pF, inverter on an RC-filtered supply (30 ohm, about 100 pF), feedback res_high_po Rf, the L-section's shunt arm: Cm 0.33 pF and Rsh 1.35 kohm | no |
| radlet_drv_pre | in lo outs outa outb ck vdd vss | AC-coupled first stage on a 0.40 vdd bias, taper, split into the segment's path (outs) and a NOR with lo for a and b; ck for the bias's pump, its first stage a NOR with lo: lo = 1 drives outs alone | no |
| radlet_drv_last | ins ina inb gs ga gb vdd vss | three inverters, the segment's, the rest of half a's and half b's, rail to rail onto the switch gates | yes (42.7 x 35.4 um) |
| radlet_sw | d gs ga gb vcg vss | CS nfet_01v8 (L 0.15) of 600 um (gs), 400 um (ga) and 1000 um (gb) under one CG nfet_g5v0d10v5 of 6000 um (L 0.5); 20 kohm bleeder at mid | yes (211.4 x 79.2 um) |
| radlet_cgbias | vcg ck lo vdd vss | radlet_cgpump (doubler clocked by ck, gated by the comparator, parked by lo) and radlet_cgref (high range: comparator at a ladder tap plus the V_GS of a CG replica; low range: an amplifier that holds a second CG replica at I_ref; about 88 pF of MIM from vcg to vdd) | no |
| radlet_series_cap | d x vss | C0 20 pF and C_sh 0.56 pF (MIM) | no |
| radlet_capbank | rfout lo vdd vss | 2.02 pF of MIM through g5v0d10v5 switches, hold resistors to vdd, gate inverter, lo pull-down | yes (139.3 x 101.0 um) |
| radlet_decap | vdd vss | 196 pF thin-oxide MOS and 13 pF MIM | no |

The drawn blocks' sizes are the bounding boxes of the GDS that `make layout` wrote on 2026-12-24.
The whole IP's area is not known yet: five cells and the wiring between the cells are not drawn.
## Operating conditions

| Condition | Range | Where it was simulated |
|---|---|---|
| Supply vdd | 1.62 to 1.98 V | at the four locked corners and the crossings run (below) |
| Temperature | -40 to 85 C | at the four locked corners and the crossings run (below) |
| Drive at rfin | 0 dBm available at 2.4 GHz from 50 ohm, constant envelope, ramped on and off over at least 2 ns | at that level, frequency and 2 ns ramp only; no sweep of level or frequency has been run; a stop within one carrier period takes the CS drain to 1.982 V at ff_hot (What the integrator must supply) |
| Load at rfout | 50 ohm | 50 ohm only |
| lo | static, 0 or vdd | both ranges; the change between packets (range_change) |
| Supply connection | the benches' 1 nH and 0.1 ohm from an ideal source | that lead only |

The locked corners (the specification's corners): tt (tt, 1.8 V, 27 C); ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high); ss_hot (ss, 1.62 V, 85 C, high); ff_hot (ff, 1.98 V,
85 C, low). The range bench also runs in every signoff run at tt, ss (passives high) and ff
(passives low) at -40 and 85 C with 1.62 and 1.98 V (rows range_step_crossings,
pae_low_crossings, vd_cs_crossings): the step lies within 5.20 to 7.23 dB, PAE_low at least
19.3% and the CS drain at most 1.996 V there.

The crossings run once on this circuit, each block's short bench (docs/crossings.md,
`python3 tools/crossings.py` of 2026-12-24; Radlet design note 130), are these, and no others:
ss at -40 C and 1.98 V; ff at 85 C and 1.62 V; ss at -40 C and 1.62 V with the passives low; ff
at 85 C and 1.98 V with the passives high; sf at -40 C and at 85 C with 1.62 V; fs at 85 C and at
-40 C with 1.98 V; and the feed coil's DC resistance at zero at the four locked corners (the
range bench there also at -40 and 85 C with 1.62 and 1.98 V). tt at either end of supply and
temperature, ff at -40 C and ss at 85 C with 1.98 V ran on the range bench only (above). Where the
pa bench settled, output power (18.20 dBm least) and PAE (32.31% least) hold. Misses there, all
in signoff/pending (crossings): with ff transistors and the passives high the low range's step
is 8.43 dB and PAE_low 15.2% (7.86 to 8.43 dB and 14.8 to 19.0% at -40 and 85 C, 1.62 and
1.98 V), and with ss transistors and the passives low 5.23 dB, down to 4.18 dB at 85 C, 1.98 V:
the reference's resistor moves with the passives, its threshold compensation with the
transistors; the CS drain reaches 2.005 V through a range change at ss, -40 C, 1.98 V, 2.011 V
with ff and the passives high at -40 C, 1.98 V, and 2.025 and 2.035 V at ss and ff, -40 C, 1.98 V
with the feed coil's DC resistance at zero (row 2.0 V); the high range's vcg leaves its 2.2 to
2.6 V window (2.828 V at ss, -40 C, 1.98 V; 2.18 V at ff, 85 C, 1.62 V; 2.10 V at sf, 85 C,
1.62 V), vcg_early falls to 2.09 and 2.03 V there and to 2.01 to 2.20 V after a low-range packet
at ff, 85 C, 1.62 V and sf at both temperatures; the supply power reaches 410 mW with ff and the
passives high (row 400 mW at tt); the pa and range benches do not settle at fs (P_DC drifts
0.56 to 0.79% over 30 ns).

## Performance at the corners

The signoff run of 2026-12-24 (`signoff run signoff/radlet.toml`; fixed-seed mismatch only in the
rows with samples), as the Radlet README (Results) gives it. "Bench" is the bench whose run made
the figure (benches/BENCH.sp at each corner). "Netlists (from)" says which netlists the bench
simulates: "extracted" is Magic's extraction of the drawn block (capacitance only), with each
group of identical parallel fingers as one kit instance with m copies; "schematic" is the
hand-written cell with estimated wire loads. The verdict is signoff's. Supply power, PAE and S11
are at 0 dBm available drive from 50 ohm. Stretch rows gate nothing. Empty cells: rows that the
specification sets at tt only.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot | Verdict | Netlists (from) |
|---|---|---|---|---|---|---|---|---|
| function_tt | pa | >= 17 dBm | 20.28 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| pout_high | pa | >= 17 dBm | 20.28 | 18.53 | 18.3 | 20.97 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high | pa | >= 28 % | 34.94 | 33.97 | 30.39 | 33.05 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high_mismatch | pa | >= 28 % | 34.67541 % (at least 28) at tt sample 7 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| psupply_high | pa | <= 400 mW | 302.3 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step | range | >= 5 <= 8 dB | 6.188 | 7.23 | 6.414 | 5.714 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_low | range | >= 18 % | 22.37 | 19.95 | 19.31 | 21.86 | pass | extracted drv_last, sw, capbank; rest schematic |
| vdrain_peak | range | <= 7.3 V | 4.741 | 3.703 | 3.596 | 5.602 | pass | extracted drv_last, sw, capbank; rest schematic |
| vgd_hv | range | <= 5.5 V | 3.031 | 2.831 | 2.752 | 3.363 | pass | extracted drv_last, sw, capbank; rest schematic |
| vd_cs | range | <= 2.0 V | 1.728 | 1.586 | 1.55 | 1.95 | pass | extracted drv_last, sw, capbank; rest schematic |
| ibuf_stability | ibuf_loop | >= 45 deg | 88.98 | 85.39 | 85.8 | 94.54 | pass | extracted drv_last; rest schematic |
| ibuf_startup | ibuf_start | <= 100 ns | 14.45 | 31.01 | 19.14 | 11.32 | pass | extracted drv_last; rest schematic |
| model_agreement | model | <= 0.7 dB | 0.1575 | 0.4156 | 0.3141 | 0.06322 | pass | model (Verilog-A) against transistors: extracted drv_last, sw, capbank; rest schematic |
| pae_high_stretch (stretch) | pa | >= 40 % | 34.94 |  |  |  | not judged | extracted drv_last, sw, capbank; rest schematic |
| s11_stretch (stretch) | pa | <= -10 dB | -23.88 | -14.83 | -14.11 | -14.24 | not judged | extracted drv_last, sw, capbank; rest schematic |
| idle_current | idle | <= 5 mA | 1.34 | 0.6236 | 0.828 | 3.141 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate | idle | <= 0.1 V | 2.912e-07 | 5.568e-08 | 5.553e-07 | 0.0001198 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_current_mismatch | idle | <= 5 mA | 1.36564 mA (at most 5) at tt sample 5 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate_mismatch | idle | <= 0.1 V | 3.06072e-07 V (at most 0.1) at tt sample 1 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| sw_stack | sw_stack | <= 0.3 V | 0.4593 | 0.4233 | 0.76 | 0.4932 | fail | extracted |
| vdd_ripple | pa | <= 50 mV | 17.74 | 11.88 | 8.053 | 28.46 | pass | extracted drv_last, sw, capbank; rest schematic |
| model_step_agreement | model | <= 0.7 dB | 0.5473 | 0.7096 | 0.1564 | 0.6622 | fail | model (Verilog-A) against transistors: extracted drv_last, sw, capbank; rest schematic |
| vcg_range_lo | pa | >= 2.2 V | 2.48 | 2.517 | 2.326 | 2.518 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_range_hi | pa | <= 2.6 V | 2.48 | 2.517 | 2.326 | 2.518 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_ripple | pa | <= 0.3 V | 0.2256 | 0.161 | 0.1511 | 0.3025 | fail | extracted drv_last, sw, capbank; rest schematic |
| vcg_start | idle | >= 1.46 V | 1.732 | 1.56 | 1.665 | 1.902 | pass | extracted drv_last, sw, capbank; rest schematic |
| drive_edge | drive | <= 50 ps | 62.65 | 77 | 80.45 | 61.47 | fail | extracted drv_last, sw; rest schematic |
| drive_duty | drive | >= 43 <= 47 % | 55.37 | 52.67 | 56.31 | 55.43 | fail | extracted drv_last, sw; rest schematic |
| drive_power_high | drive | <= 35 mW | 48.33 |  |  |  | fail | extracted drv_last, sw; rest schematic |
| drive_power_low | drive | <= 20 mW | 15.23 |  |  |  | pass | extracted drv_last, sw; rest schematic |
| drive_stop_gate | drive | <= 0.1 V | 0.0001563 | 0.0001153 | 0.0001943 | 0.0003099 | pass | extracted drv_last, sw; rest schematic |
| ibuf_swing | drive | >= 0.6 V | 1.086 | 1.067 | 1.075 | 1.05 | pass | extracted drv_last, sw; rest schematic |
| packet_end_gate | range | <= 0.1 V | 0.000875 | 0.000404 | 0.000658 | 0.001303 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_early | pa | >= 2.2 V | 2.379 | 2.436 | 2.254 | 2.387 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_change | range_change | <= 100 ns | 46.96 | 58.04 | 56.58 | 39.41 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_change_down | range_change | <= 100 ns | 17.62 | 29.84 | 23.93 | 15.4 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_early_after_low | range_change | >= 2.2 V | 2.369 | 2.364 | 2.238 | 2.35 | pass | extracted drv_last, sw, capbank; rest schematic |
| change_vdrain_peak | range_change | <= 7.3 V | 4.741 | 3.703 | 3.6 | 5.602 | pass | extracted drv_last, sw, capbank; rest schematic |
| change_vd_cs | range_change | <= 2.0 V | 1.738 | 1.598 | 1.559 | 1.96 | pass | extracted drv_last, sw, capbank; rest schematic |
| change_vgd_hv | range_change | <= 5.5 V | 3.059 | 2.831 | 2.755 | 3.363 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step_window | range | >= 5.2 <= 7.5 dB | 6.188 | 7.23 | 6.414 | 5.714 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_low_aim | range | >= 18.5 % | 22.37 | 19.95 | 19.31 | 21.86 | pass | extracted drv_last, sw, capbank; rest schematic |
| overhead_low_tt | range | <= 15 mW | 16.71 |  |  |  | fail | extracted drv_last, sw, capbank; rest schematic |
| overhead_low_ss_hot | range | <= 11.5 mW |  |  | 12.03 |  | fail | extracted drv_last, sw, capbank; rest schematic |
| vcg_low_ripple | range | <= 15 mV | 0.04626 | 0.07529 | 0.4078 | 0.03352 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step_crossings | range | >= 5 <= 8 dB | 6.086 to 6.34 (4 runs) |  | 6.414 to 7.23 (4 runs) | 5.205 to 5.714 (4 runs) | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_low_crossings | range | >= 18 % | 20.61 to 23.81 (4 runs) |  | 19.31 to 23.14 (4 runs) | 21.51 to 26.43 (4 runs) | pass | extracted drv_last, sw, capbank; rest schematic |
| vd_cs_crossings | range | <= 2.0 V | 1.575 to 1.946 (4 runs) |  | 1.55 to 1.995 (4 runs) | 1.561 to 1.996 (4 runs) | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_park | cgbias_lo | <= 10 mV | 2.846e-06 | 1.849e-07 | 3.5e-06 | 2.726e-06 | pass | extracted sw; rest schematic |

The drawn blocks' own configurations (signoff/radlet_sw.toml, radlet_drv_last.toml,
radlet_capbank.toml, signoff's own extraction, the run of 2026-12-24): DRC, LVS and extraction
pass; sw_stack 0.42 to 0.76 V (row 0.3 V, missed; the capacitance-only extraction reads it low);
drv_last_edge on the drawn switch's gates 61.4 ps tt and 60.5 ps ff_hot, no figure at ss_cold and
ss_hot (row 50 ps, missed); bank_residual 59.5 to 63.8% (row 53%, missed); bank_ron 0.520 ohm at
tt (row 0.57 ohm, met; about 0.63 ohm with the contacts that `make rx` extracts).

## Main curves

![Switch nodes at tt](wave_tt.png)

docs/wave_tt.png: the drain d, the CS drain mid, the CS gate ga and the cascode gate bias vcg
over the last two carrier periods of the pa bench at tt (high range, the run settled: Pout moved
0.002 dB and P_DC -0.20% over 30 ns). Made from pa.txt of the `make curves` run of 2026-12-24
(`signoff sim signoff/radlet.toml pa --corner tt --samples 0`). In that run's last 8 periods d
peaks at 4.38 V and falls to 0.11 V; vcg stays within 2.38 to 2.61 V. The CS turns on with d at
2.84 V and mid at 1.52 V (vd_turnon_v, vmid_turnon_v of the pa bench): the switch does not turn
on at zero voltage, and that charge is lost each period (Radlet design notes 46 and 106).

![Range change at tt](range_change.png)

docs/range_change.png: the range_change bench at tt: a high-range packet (lo = 0, drive ramped on
over 2 ns from 0 ns and off over 2 ns at 40 ns), lo rising to vdd over 1 ns at 45 ns through
1 kohm, a low-range packet from 50 ns to 200 ns (the bench's first pass). Upper panel: rfout's
one-period envelope as a peak voltage, and the pin lo. Lower panel: the same envelope in dBm
around the low range's final level, with the 0.1 dB band and the settle time of the range_change
row (the definition of radlet/change.py). Made from change.txt of the `make curves` run of
2026-12-24 (`signoff sim signoff/radlet.toml range_change --corner tt --samples 0`): lo crosses
half its final value at 45.83 ns, the output stays within 0.1 dB of 14.09 dBm from 46.96 ns
later. The low-range packet starts about 4 dB above its final level while vcg is still coming
down from the high range's value (pulled by the low range's amplifier against the 88 pF decap)
and falls to it without an undershoot of more than 0.1 dB. The second pass (low range, lo
falling, high range) is not drawn: 17.62 ns at tt.

Both PNGs are generated by tools/curves.py (`make curves`) and committed; each carries its run in
its caption.

The drawn blocks (pictures made by `make pictures` from the GDS of `make layout`):

| Block | Picture |
|---|---|
| radlet_sw, cascode switch | ![radlet_sw](layout_radlet_sw.png) |
| radlet_drv_last, last driver stage | ![radlet_drv_last](layout_radlet_drv_last.png) |
| radlet_capbank, range bank | ![radlet_capbank](layout_radlet_capbank.png) |

## Supply: power, idle current and where the power goes

High-range supply power: 302.3 mW at tt (psupply_high, row 400 mW at tt; signoff run of
2026-12-24), 168.0 mA mean at 1.8 V (pa run of `make curves`, 2026-12-24). The other corners'
supply power is not a row and is not given here. In the low range the input buffer, the drivers
and the bias take 16.7 mW at tt (Low range, above).

Idle current (no drive at rfin, supply up; idle bench, signoff run of 2026-12-24), row 5 mA:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| idle_current (mA) | 1.34 | 0.6236 | 0.828 | 3.141 |
| margin to 5 mA (mA) | 3.66 | 4.376 | 4.172 | 1.859 |
| idle_gate, highest switch gate (V; row 0.1 V) | 2.912e-07 | 5.568e-08 | 5.553e-07 | 0.0001198 |

Over 10 fixed-seed mismatch samples at tt the signoff run reports 1.36564 mA (sample 5) and
3.06072e-07 V (sample 1). The idle bench ramps the supply from 0 to vdd in 100 ns and reads the
current over 250 to 300 ns; lo is low there (the high range's idle).

Where the power goes in the high range at tt (the pa run of `make curves`, 2026-12-24; the loss
figures of radlet/measure.py over the last 8 periods; P_DC 302.34 mW, balance -0.32%). Each
block's supply power is read at its vdd port (the top level's feed resistor of each); the last
stage's is the remainder of the drivers' after the buffer's and drv_pre's:

| Part | mW |
|---|---|
| output at the fundamental (20.28 dBm) | 106.6 |
| CS devices (nfet_01v8) | 49.0 |
| CG device (g5v0d10v5) | 27.3 |
| feed coil (Q = 10, same R at DC) | 41.1 |
| series coil (Q = 10) | 20.2 |
| input coil | 0.4 |
| range bank (on) | 3.1 |
| input buffer (with the power that it takes from rfin), driver chain ahead of the last stage, last stage | 1.6, 14.7, 34.5 (50.8 in all) |
| cascode bias | 0.05 |
| the bank's hold resistors and gate inverter | 1.0 |
| the benches' supply lead (outside the IP) | 2.8 |

## Stress and margins

The range bench, both ranges, each run from its start through the drive's stop and 10 ns beyond
(turn-on and the packet's end included), worst of both ranges; signoff run of 2026-12-24.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| vdrain_peak: switch drain d peak (V) | 7.3 | 4.741 | 3.703 | 3.596 | 5.602 |
| margin (V) | | 2.559 | 3.597 | 3.704 | 1.698 |
| vgd_hv: largest gate-to-drain or gate-to-source magnitude of any g5v0d10v5 device, the CG, the bank's switches, the pump's switches and the low range's replica, pull-down and pull-ups among them (V) | 5.5 | 3.031 | 2.831 | 2.752 | 3.363 |
| margin (V) | | 2.469 | 2.669 | 2.748 | 2.137 |
| vd_cs: CS drain (mid) peak, the nfet_01v8's drain (V) | 2.0 | 1.728 | 1.586 | 1.55 | 1.95 |
| margin (V) | | 0.272 | 0.414 | 0.45 | 0.05 |

Through both range changes (range_change bench, both passes, whole runs; signoff run of
2026-12-24): the drain peaks at 4.741 / 3.703 / 3.600 / 5.602 V, mid at 1.738 / 1.598 / 1.559 /
1.960 V, and the g5v0d10v5 devices at 3.059 / 2.831 / 2.755 / 3.363 V (change_vdrain_peak,
change_vd_cs, change_vgd_hv, met).

The CS drain's margin at ff_hot is 50 mV; at -40 C and 1.98 V it is 4 to 5 mV (1.996 V at ff and
1.995 V at ss, range bench, vd_cs_crossings), and through a range change at ss, -40 C, 1.98 V the
CS drain reaches 2.005 V, over the row (crossings run of 2026-12-24, docs/crossings.md; the high
range's vcg is 2.83 V there). The stress rows assume the coils of cells/coil.spice (Q = 10, the
same series R at DC); with the feed coil's DC resistance at zero the range bench gives 6.05 V at d
and 1.94 V at mid at ff_hot, and mid reaches 2.025 V and 2.035 V at ss and ff, -40 C, 1.98 V
(the same run). The packet_end_gate row
(switch gates gs, ga and gb over the last 2 ns of each range run, 10 ns after the drive stops)
holds at every corner (0.0004 to 0.0013 V, row 0.1 V).

## What the integrator must supply

**Three coils, off the core**, each with Q of at least 10 at 2.4 GHz, connected as
cells/radlet_pa.spice wires them. The figures above were simulated with the lumped coil of
cells/coil.spice: L in series with R = 2 pi 2.4 GHz L / 10 (Q = 10), the same R at DC. A coil of
lower Q loses more than the tables show; no other Q has been simulated.

| Coil | From - to | L | R of the model (2.4 GHz and DC) | tt run of `make curves`: current; voltage at the core's node |
|---|---|---|---|---|
| input coil (lin) | rfin - gin | 11 nH (cells/radlet_pa.spice) | 16.59 ohm | 4.7 mA rms; gin within -1.15 to +1.14 V |
| feed coil (lfeed) | vdd - d | 0.7646 nH (cells/classe_values.spice) | 1.15 ohm | 139 mA mean, 189 mA rms, -60 to 316 mA; d up to 4.741 V tt and 5.602 V ff_hot (vdrain_peak) |
| series coil (ls) | x - rfout | 1.6400 nH (cells/classe_values.spice) | 2.47 ohm | 90 mA rms, -132 to 132 mA; x within -1.90 to +2.80 V |

The feed and series coils are values of the Class-E load network solved by the design script
(radlet/classe.py; its run of 2026-12-24 in the Radlet README, The design script's report); the
network's capacitors (C0, C_sh, the bank) on the core were sized for these coils, so other values
move the network. The input coil and the core's Cm and Rsh make the input's L-section match.

**Supply and decoupling.** Every whole-PA bench feeds vdd from an ideal source through 1 nH and
0.1 ohm. On the core: radlet_decap (196 pF of thin-oxide MOS capacitor and 13 pF of MIM, vdd to
vss), the input buffer's own RC filter (about 30 ohm into about 100 pF) and the cascode bias's
88 pF of MIM from vcg to vdd. With that lead the ripple at the core's vdd is 17.74 mV tt, 11.88
ss_cold, 8.053 ss_hot and 28.46 ff_hot in the high range (vdd_ripple, row 50 mV; signoff run of
2026-12-24); the range bench of the same run gives 17.82 mV at tt over both ranges. A
longer or more resistive supply connection has not been simulated.

**The load:** 50 ohm at rfout, to vss. No other load impedance has been simulated.

**The drive:** 0 dBm available at 2.4 GHz from 50 ohm at rfin, constant envelope; the input is
matched by the L-section (S11 -14.1 dB or better at the four corners, Pins). The drive must ramp
on and off over at least 2 ns, as every bench ramps it: the stress figures (Stress and margins,
turn-on and the packet's end included) hold for that ramp only. With the drive stopped within one
carrier period the CS drain reaches 1.982 V at ff_hot (1.950 V with the 2 ns ramp; row 2.0 V) and
the drain 3.81 V at ss_hot (3.60 V); started within one period, the drain peaks at 5.62 V at
ff_hot (5.60 V) (probe copies of the range bench, high range; Radlet design note 129).

**The range pin:** a static CMOS level, 0 or vdd, changed between packets, at least about 80 ns
before the low range's packet is to be at its level (Range change).

## Low range

With lo = 1 the bank is off, drv_pre drives only the 600 um segment's path (ga and gb rest low,
ck stops), the vcg pump is parked, and an amplifier pulls the cascode's gate vcg down to where a
replica of the switch's stack (a 10/0.5 um g5v0d10v5 replica of the cascode over a 1/0.15 um
nfet_01v8 replica of the segment, gate on vr), its drain held at a set point ta, carries
I_ref = (vr - ta) / Rref (ta = V_E + 0.6 (vr - V_x - V_E), V_x the V_SG of a low-threshold pfet
diode, V_E the V_EB of a vertical pnp; vr is vdd through a switch on in the low range only). The
6000 um cascode then limits the switch's current during the on-time.

| Figure | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| step, dB (row 5 to 8; aim 5.2 to 7.5) | 6.19 | 7.23 | 6.41 | 5.71 | signoff run of 2026-12-24, range bench |
| step at -40 and 85 C, 1.62 and 1.98 V, dB (range_step_crossings, 5 to 8) | 6.09 to 6.34 | | 6.41 to 7.23 | 5.20 to 5.71 | signoff run of 2026-12-24, range bench |
| PAE_low, % (row 18; aim 18.5) | 22.4 | 19.9 | 19.3 | 21.9 | signoff run of 2026-12-24, range bench |
| PAE_low at the crossings, % (pae_low_crossings, 18) | 20.6 to 23.8 | | 19.3 to 23.1 | 21.5 to 26.4 | signoff run of 2026-12-24, range bench |
| Pout low, dBm | 14.09 | 11.30 | 11.89 | 15.25 | signoff run of 2026-12-24, range bench |
| vcg in the low range, V (mean over the settled packet) | 1.369 | 1.407 | 1.437 | 1.355 | signoff run of 2026-12-24, range bench |
| vcg's one-period mean, largest excursion, mV (row 15) | 0.05 | 0.08 | 0.41 | 0.03 | signoff run of 2026-12-24, range bench |
| I_ref, uA | 193 | 165 | 152 | 231 | cgbias_lo bench, probe copy with a 0 V source in series with Rref (Radlet design note 124) |
| reference branch's headroom vdd - rd, V (aim >= 0.6 at 1.62 V) | 0.74 | 0.70 | 0.68 | 0.78 | the loop probe's operating point (Radlet design note 124; 0.62 V least, ff, 85 C, 1.62 V) |
| amplifier loop's phase margin, broken at the replica's gate, deg | 56 | 62 | 80 | 53 | loop probe (Radlet design note 124; 37 deg least, ff and tt, -40 C, 1.98 V) |
| switch current with the segment on, d at 1.5 V, mA | 126 | 111 | 105 | 143 | signoff run of 2026-12-24, cgbias_lo bench |
| vcg with the pump against without it, mV (row 10) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | signoff run of 2026-12-24, cgbias_lo bench |
| overhead: buffer + drivers + bias, mW (budget 15 tt, 11.5 ss_hot) | 16.7 | 11.1 | 12.0 | 22.4 | signoff run of 2026-12-24, range bench |
| range change, high to low / low to high, ns (row 100) | 47 / 18 | 58 / 30 | 57 / 24 | 39 / 15 | signoff run of 2026-12-24, range_change bench |
| vcg_early after a low-range packet, V (row 2.2) | 2.37 | 2.36 | 2.24 | 2.35 | signoff run of 2026-12-24, range_change bench |

The step's spread over the four corners is 1.52 dB, over the twelve crossings of -40 and 85 C
with 1.62 and 1.98 V at tt, ss and ff 2.03 dB: ss_cold has the largest step (0.77 dB under the
8 dB row), ff, -40 C, 1.62 V the smallest (0.20 dB over the 5 dB row), ss_hot the least PAE_low
(1.31 points over the 18% row). vcg's raw peak-to-peak within a period, the cascode's own gate
charge, is 41 to 81 mV (not judged). The low range over mismatch has not been run on this
reference; no row judges it.

## Range change

Both ways, between packets with no drive (range_change bench; signoff run of 2026-12-24):

| Figure (row) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lo rising: until the low range's output stays within 0.1 dB of its final level, ns (range_change, 100) | 46.96 | 58.04 | 56.58 | 39.41 |
| lo falling: until the high range's output stays within 0.1 dB, ns (range_change_down, 100) | 17.62 | 29.84 | 23.93 | 15.4 |
| lowest vcg from 20 ns after the start of a high-range packet that follows a low-range one, V (vcg_early_after_low, 2.2) | 2.369 | 2.364 | 2.238 | 2.35 |

Going to the low range, vcg comes down from about 2.5 V to 1.4 V, pulled by the low range's
amplifier; going back, the next packet's pump starts from the low range's vcg. A change of lo
during a packet has not been simulated. Curve: docs/range_change.png above.

## What is not met

Each row below is still run and printed by `signoff run`, and stands in signoff/pending. Figures
from the signoff run of 2026-12-24 and the drawn blocks' own configurations of the same day.

| Row | Limit | Figure | Why (signoff/pending) |
|---|---|---|---|
| sw_stack | <= 0.3 V | 0.4593 V tt, 0.4233 ss_cold, 0.76 ss_hot, 0.4932 ff_hot | a CG wide enough (about 11000 um) would add about 2 pF at the drain, over the shunt C the network can take; the capacitance-only extraction reads it low |
| vcg_ripple | <= 0.3 V | 0.3025 V ff_hot (0.2256 tt, 0.161 ss_cold, 0.1511 ss_hot), high range | the CG's gate charge each period against the 88 pF decap |
| drive_edge | <= 50 ps | 62.65 ps tt, 77.0 ss_cold, 80.45 ss_hot, 61.47 ff_hot | the last stage is sized for the schematic switch; the drawn switch's gate wiring is its load now |
| drive_duty | 43 to 47 % | 55.37 tt, 52.67 ss_cold, 56.31 ss_hot, 55.43 ff_hot | the on-duty is held above 50% for PAE at ss |
| drive_power_high | <= 35 mW at tt | 48.33 mW | the last stage on the drawn switch's gates |
| model_step_agreement (project row) | <= 0.7 dB | 0.7096 dB ss_cold (0.5473 tt, 0.1564 ss_hot, 0.6622 ff_hot) | the model's low range lies 0.30 dB under the transistors' at ss_cold while its high range lies 0.42 dB over them (Behavioural model, below) |
| overhead_low_tt (project budget) | <= 15 mW at tt | 16.71 mW | the segment's gate with its drawn bus (about 1.15 pF) takes about 9 mW at tt |
| overhead_low_ss_hot (project budget) | <= 11.5 mW at ss_hot | 12.03 mW | as at tt |
| radlet_sw: sw_stack | <= 0.3 V | 0.42 to 0.76 V | the drawn switch alone, as the schematic |
| radlet_drv_last: drv_last_edge | <= 50 ps | 60.7 ps tt, 84.0 ss_hot, 59.8 ff_hot; no figure at ss_cold | the stage is sized for the schematic load |
| radlet_capbank: bank_residual | <= 53 % | 59.5 to 63.8 % | the full-height metal's drain-to-source C and the contacts beside the poly on top of the switches' own 51.7% |

Stretch rows, which gate nothing: pae_high_stretch 34.94% at tt (stretch 40%; three attempts in
Radlet design notes 103 to 105); s11_stretch -23.88 dB tt to -14.11 dB ss_hot (stretch -10 dB,
met).

At the crossings that were run (signoff/pending, crossings; make crossings of 2026-12-24 on this
circuit, Operating conditions): the low range's step 8.43 dB and PAE_low 15.2% with ff transistors
and the passives high, 4.18 dB with ss transistors and the passives low at 85 C, 1.98 V; the CS
drain 2.005 V through a range change at ss, -40 C, 1.98 V and up to 2.035 V with the feed coil's
DC resistance at zero; the high range's vcg outside 2.2 to 2.6 V at ss, -40 C, 1.98 V, ff, 85 C,
1.62 V and sf, 85 C, 1.62 V, vcg_early down to 2.01 V; 410 mW of supply with ff and the passives
high; the pa and range benches unsettled at fs (1.98 V, both temperatures).

## Behavioural model: agreement at each corner

model/radlet_pa.va (compiled by OpenVAF; continuous-time only) holds three devices, which the model
PA (model/radlet_pa_model.spice) wires with the same coils, C0, C_sh and decap cells as the circuit:

- **the switch**: the CS halves' on-resistances ron_a, ron_b in parallel behind the common-gate
  device's ron_cg, each half's gate state a soft-plus of its overdrive (linear above vth, 1 at the
  gate level vgon of the on-resistances), each half's current limited to isat * state^alpha, and
  the drain C, C(V) = cfix + cj0/(1 + V/vj)^mj + cstep/2 (1 - tanh((V - vstep)/vsw)) (the step is
  mid's C, seen at d while the common-gate device conducts);
- **the driver chain** as a memoryless limiter: the gates' on-duty in each range, their 20-80%
  edge and swing from the input sine's phase; the input admittance rin, cin; the supply power as
  cdrv V^2 f0 in each range (buffer, chain and the bias pump);
- **the bank**: its MIM, the switch's on-resistance and off C, on in the high range.

Its parameters are fitted at each corner from block benches on the same netlists (model/fit_*.sp,
radlet/model_fit.py: the switch alone, the driver chain into the switch, the bank alone), with
the cascode gate bias held at the transistor PA's own vcg in each range: the switch is fitted
twice, at the high range's vcg with all three CS parts driven and at the low range's vcg with the
segment alone, and the model PA takes each range's set. The model bench (`model`, run by signoff
at every corner) then runs the transistor PA and the model PA in both ranges and prints the
difference in high-range output power (model_agreement, row 0.7 dB) and in the step
(model_step_agreement, project row 0.7 dB), with the model's own Pout, PAE and step.
Figures of the signoff run of 2026-12-24 (`signoff run signoff/radlet.toml`, bench model at each
corner):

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

The model's step stands within 0.7 dB of the transistors' at tt, ss_hot and ff_hot and 0.71 dB
from it at ss_cold (model_step_agreement, missed there; What is not met): its low range lies 0.70
and 0.72 dB over the transistors' at tt and ff_hot and 0.30 dB under them at ss_cold, where its
high range lies 0.42 dB over them. Its PAE_low lies up to 5.1 points above theirs: read the
model's low-range PAE as optimistic.

What the model does not stand in for: the idle and start-up benches (its limiter rests with the
gates part on at no drive, so its drain peak is read over the settled window only), the cascode
bias (vcg is not modelled; the fit holds it at the corner's value), the stress rows of the
start of a packet, and any load but 50 ohm.

## Behavioural model: supply (AM-AM) and frequency sweeps, both ranges

`make amam` and `make freq` (outside CI) fit the model at tt and sweep it, with transistor points
beside it: docs/amam.csv and docs/freq.csv hold every point, failed ones too, and name the run
(`signoff sim signoff/sweeps/radlet_sweeps.toml amam|freq --corner tt`, 2026-12-24, commit
da53388, the circuit of the corner table above). The model keeps the tt fit of each range over
the sweep, while the transistors' low-range vcg follows its reference at each supply.

![Pout, PAE and drain peak against supply, both ranges](amam.png)

Supply from 1.2 to 2.0 V at 2.4 GHz: the model gives 14.6 to 21.6 dBm in the high range (PAE
23.4 to 36.9%) and 7.8 to 16.3 dBm in the low range (15.4 to 28.9%); the drain peaks at 5.26 V at
2.0 V. Transistor points: 18.89, 20.28 and 21.47 dBm high and 12.70, 14.09 and 15.18 dBm low at
1.62, 1.8 and 2.0 V. At 1.4 V the transistor PA's high range did not settle within its 80 ns run
(the cascode bias's pump is slow at that supply), and its low range gave 4.43 dBm at 6.4% PAE:
there the low range's reference has no headroom; 1.4 V is outside the specification's range and
the model is not checked below 1.62 V. From 1.62 to 2.0 V the model stands 0.14 to 0.29 dB over
the transistors in the high range and 0.48 to 1.11 dB over them in the low range (the largest at
2.0 V), the model's points interpolated to the transistors' supplies.

![Pout, PAE and S11 against carrier frequency, both ranges](freq.png)

Carrier from 2.3 to 2.5 GHz at 1.8 V: the high range stays within 20.40 to 20.44 dBm on the model
(transistors 20.21, 20.28, 20.29 dBm at 2.3, 2.4, 2.5 GHz), the low range within 14.46 to 14.94
dBm (transistors 13.71, 14.09, 14.33 dBm); the high range's PAE falls with frequency (model 36.30
to 34.77%, transistors 35.55 to 33.96%), the low range's rises (model 24.6 to 28.2%, transistors
20.2 to 23.9%); S11 is -14.9 dB at 2.3 GHz, -24.0 dB at 2.4 GHz and -18.2 dB at 2.5 GHz on the
model (transistors -14.8 to -14.9, -23.9 to -24.0, -18.2 to -18.3 dB): the input's match holds
over the band. Largest model-minus-transistor difference in Pout: 0.75 dB (low range, 2.3 GHz).

# Radlet datasheet

Radlet: a 2.4 GHz Class-E power amplifier hard IP on SKY130 (sky130A). This sheet is for the SoC
integrator. Every figure names the run that made it. The figures of the corner table come from the
signoff run of 2026-12-23 (`signoff run signoff/radlet.toml`, as the Radlet README, section
Results, gives them); the curves and the tt waveform, current and loss figures come from the two
bench runs of `make curves` of 2026-12-23 (`signoff sim signoff/radlet.toml pa --corner tt
--samples 0` and `signoff sim signoff/radlet.toml range_change --corner tt --samples 0`), which
printed the same tt figures as the signoff run (pa: 20.282 dBm, 35.469%, 298.04 mW; range_change:
14.477 ns). The figures of the two "Behavioural model" sections come from the model (their runs
are named there); every other figure comes from transistors.

## Status: not signed off

The project's sign-off is the command `signoff`, which judges each bench against the
specification's locked rows. Only its verdict **SIGNOFF PASS** is a sign-off. Today every
configuration ends **SIGNOFF OPEN** (the run of 2026-12-23, Radlet README, Bench and CI times):
everything that fails is on the pending list (signoff/pending), which is not a sign-off. The rows
that are not met are listed below under "What is not met", each with its figure.

## What the IP is

- A 2.4 GHz Class-E power amplifier for constant-envelope packets (no amplitude modulation), from
  one 1.8 V rail, into a 50 ohm load, at least 17 dBm in the high range (the specification's row).
- Two output ranges on a static pin `lo`: lo = 0 the high range, lo = 1 the low range, which the
  specification places 5 to 8 dB lower. Today the low range is only about 2 dB lower (range_step,
  not met, below).
- No trim and no logic: no enable pin, no register, no calibration. Between packets (no drive at
  rfin) the switch rests off and the IP draws its idle current.
- Hard IP on SKY130: the cascode switch (radlet_sw), the last driver stage (radlet_drv_last) and
  the range bank (radlet_capbank) are drawn in Magic and simulated from their extracted netlists
  (capacitance only). The input buffer, the driver chain ahead of the last stage, the cascode
  bias, the network's capacitors and the decap are hand-written schematics with estimated wire
  loads; they and the wiring between the cells (cells/radlet_pa.spice, a netlist) are not drawn
  yet. The three coils are off the core: the integrator supplies them.

## Pins

Ports of the top level cells/radlet_pa.spice, levels from its cells. "tt run" is the pa bench run
of `make curves` (2026-12-23), the last 8 carrier periods of pa.txt.

| Pin | Direction | Level and load |
|---|---|---|
| rfin | RF input | 0 dBm available at 2.4 GHz from a 50 ohm source. AC-coupled: the off-core 6 nH series coil runs from rfin to the core's node gin, where a 0.52 pF MIM (Cm) to vss and a 1 pF MIM (Cc) into the self-biased inverter buffer make the shunt arm of an L-section; no DC path to vss inside. Not matched to 50 ohm: S11 -3.33 dB tt, -3.67 ss_cold, -3.66 ss_hot, -2.83 ff_hot (the stretch row's -10 dB is not met; signoff run of 2026-12-23). tt run: rfin 0.27 V peak, gin 1.09 V peak. |
| rfout | RF output | into a 50 ohm load to vss. No DC path inside (C0 and the bank's MIMs block it); the load sets its DC level. High range at tt: 20.28 dBm; tt run: -3.12 to +3.49 V (harmonics included). Low range at tt: 18.36 dBm (range_change run of `make curves`, its final level). |
| lo | static digital input | CMOS 0 or vdd, static (changed between packets only: the range_change bench). Loads: the gates of two inverters (nfet/pfet W: radlet_drv_pre 0.42/0.84 um, radlet_capbank 8/24 um) and a res_high_po pull-down of about 180 kohm to vss (about 10 uA from a pin at vdd): an open pin is the high range. The benches drive it through 1 kohm; in the range_change run (tt) it sat at 1.791 V mean and carried 1.750 to 1.823 V of the carrier in the low range. |
| vdd | supply | 1.62 to 1.98 V. tt run: 165.6 mA mean from a 1.8 V source (298.04 mW), through the benches' 1 nH, 0.1 ohm lead. |
| vss | ground | the switch's source, the decap, the 50 ohm load's return. |

The core's coil nodes (where the off-core coils connect, as cells/radlet_pa.spice wires them):
gin (input coil, from rfin), d (feed coil, from vdd; the switch drain), x (series coil, to rfout).

## Block diagram

```
          *coil lin 6 nH    radlet_ibuf           radlet_drv_pre             radlet_drv_last      radlet_sw
 rfin ────*[L, Q=10]──┬─ Cc ─►[inv on RC-filtered ──Cc2─►[s1 on a 0.40 vdd ─┬─►[half a]── ga ─►│ CS a ┐
 0 dBm, 50 ohm        │         supply, Rf]              bias, taper, split] └─►[half b]── gb ─►│ CS b ┴ mid ─ CG ─┐ d
                     Cm                                   lo holds b low;                   vcg ▲  (20 k bleeder) │
                                                          ck from its own taper ──► radlet_cgbias:                │
                                            doubler clocked by ck, gated by a comparator at tap + V_GS(CG replica)│
 vdd pin ─┬─ radlet_decap ─────────────────────────────*[Lfeed 0.78 nH, Q=10] (finite DC feed) ─────────────────┤ d
          │                                                       radlet_series_cap: C_sh 0.53 pF (MIM) ───────┤
          │                                   rfout ◄─*[Ls 1.60 nH, Q=10]──[C0 20 pF MIM]──────────────────────┘
                                                └─ radlet_capbank: 1.98 pF of MIM through g5v0d10v5 switches,
                                                   on in the high range; lo pull-down               50 ohm load
 lo pin ──► radlet_drv_pre (lo = 1 holds half b low) and radlet_capbank (lo = 1: bank off); 180 kohm pull-down to vss
 * off the core: the integrator supplies the three coils (Q >= 10 at 2.4 GHz)
```

| Cell (cells/) | Ports | Contents | Drawn |
|---|---|---|---|
| radlet_ibuf | in out vdd vss | Cc 1 pF, inverter on an RC-filtered supply (30 ohm, about 100 pF), feedback res_high_po Rf, Cm 0.52 pF of the input L-section | no |
| radlet_drv_pre | in lo outa outb ck vdd vss | AC-coupled first stage on a 0.40 vdd bias, taper, split into halves a and b; lo = 1 holds b low; ck for the bias's pump | no |
| radlet_drv_last | ina inb ga gb vdd vss | last inverter stage in two halves, rail to rail onto the switch gates | yes (41.1 x 37.5 um) |
| radlet_sw | d ga gb vcg vss | CS nfet_01v8 2 x 1000 um (L 0.15) under one CG nfet_g5v0d10v5 6000 um (L 0.5); 20 kohm bleeder at mid | yes (140.3 x 98.8 um) |
| radlet_cgbias | vcg ck vdd vss | doubler clocked by ck, gated by a comparator at a ladder tap plus the V_GS of a CG replica; about 88 pF of MIM from vcg to vdd | no |
| radlet_series_cap | d x vss | C0 20 pF and C_sh 0.53 pF (MIM) | no |
| radlet_capbank | rfout lo vdd vss | 1.98 pF of MIM through g5v0d10v5 switches, hold resistors to vdd, gate inverter, lo pull-down | yes (139.3 x 96.9 um) |
| radlet_decap | vdd vss | 196 pF thin-oxide MOS and 13 pF MIM | no |

The drawn blocks' sizes are the bounding boxes of the GDS that `make layout` wrote on 2026-12-23.
The whole IP's area is not known yet: five cells and the wiring between the cells are not drawn.

## Operating conditions

| Condition | Range | Where it was simulated |
|---|---|---|
| Supply vdd | 1.62 to 1.98 V | at the four locked corners (below) |
| Temperature | -40 to 85 C | at the four locked corners |
| Drive at rfin | 0 dBm available at 2.4 GHz from 50 ohm, constant envelope | at that level and frequency only; no sweep of either has been run |
| Load at rfout | 50 ohm | 50 ohm only |
| lo | static, 0 or vdd | both ranges; the change between packets (range_change) |
| Supply connection | the benches' 1 nH and 0.1 ohm from an ideal source | that lead only |

The locked corners (the specification's corners): tt (tt, 1.8 V, 27 C); ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high); ss_hot (ss, 1.62 V, 85 C, high); ff_hot (ff, 1.98 V,
85 C, low). The other combinations that the ranges allow (the crossings: ss at -40 C and 1.98 V,
ff at 85 C and 1.62 V, the passives at the other extreme, sf and fs) were run on the present
circuit, each block's short bench once (docs/crossings.md, `python3 tools/crossings.py` of
2026-12-23; Radlet design notes, note 86): output power (18.48 dBm least), PAE (33.07% least),
pae_low and the stress rows (vd_cs 1.996 V at ss, -40 C, 1.98 V against 2.0 V) hold where the
benches ran; vcg leaves its 2.2 to 2.6 V window (2.836 V at ss, -40 C, 1.98 V; 2.190 V at ff,
85 C, 1.62 V); the pa and range benches do not settle at fs, 85 C, 1.98 V, nor the low range at
ss with the passives low; the drive bench stalls at ss, -40 C, 1.98 V. These stand in
signoff/pending (crossings).

## Performance at the corners

The signoff run of 2026-12-23 (`signoff run signoff/radlet.toml`; fixed-seed mismatch only in the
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
| pout_high | pa | >= 17 dBm | 20.28 | 18.9 | 18.4 | 20.9 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high | pa | >= 28 % | 35.47 | 35.61 | 31.32 | 33.83 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high_mismatch | pa | >= 28 % | 35.37445 % (at least 28) at tt sample 5 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| psupply_high | pa | <= 400 mW | 298 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step | range | >= 5 <= 8 dB | 1.939 | 2.083 | 1.927 | 1.768 | fail | extracted drv_last, sw, capbank; rest schematic |
| pae_low | range | >= 18 % | 34.6 | 34.24 | 31.12 | 33.52 | pass | extracted drv_last, sw, capbank; rest schematic |
| vdrain_peak | range | <= 7.3 V | 4.876 | 3.921 | 3.706 | 5.663 | pass | extracted drv_last, sw, capbank; rest schematic |
| vgd_hv | range | <= 5.5 V | 3.069 | 2.837 | 2.79 | 3.393 | pass | extracted drv_last, sw, capbank; rest schematic |
| vd_cs | range | <= 2.0 V | 1.758 | 1.586 | 1.589 | 1.955 | pass | extracted drv_last, sw, capbank; rest schematic |
| ibuf_stability | ibuf_loop | >= 45 deg | 88.91 | 85.38 | 85.74 | 94.51 | pass | extracted drv_last; rest schematic |
| ibuf_startup | ibuf_start | <= 100 ns | 14.37 | 29.46 | 19.27 | 11.36 | pass | extracted drv_last; rest schematic |
| model_agreement | model | <= 0.7 dB | 0.1711 | 0.4111 | 0.3518 | 0.08732 | pass | model (Verilog-A) against transistors: extracted drv_last, sw, capbank; rest schematic |
| pae_high_stretch (stretch) | pa | >= 40 % | 35.47 |  |  |  | not judged | extracted drv_last, sw, capbank; rest schematic |
| s11_stretch (stretch) | pa | <= -10 dB | -3.333 | -3.669 | -3.664 | -2.83 | not judged | extracted drv_last, sw, capbank; rest schematic |
| idle_current | idle | <= 5 mA | 1.332 | 0.6175 | 0.8221 | 3.125 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate | idle | <= 0.1 V | 3.057e-07 | 6.697e-08 | 5.076e-07 | 0.0001179 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_current_mismatch | idle | <= 5 mA | 1.34709 mA (at most 5) at tt sample 10 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate_mismatch | idle | <= 0.1 V | 3.1551e-07 V (at most 0.1) at tt sample 8 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| sw_stack | sw_stack | <= 0.3 V | 0.4521 | 0.4131 | 0.7302 | 0.5082 | fail | extracted |
| vdd_ripple | pa | <= 50 mV | 19.87 | 11.94 | 9.432 | 28.28 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_range_lo | pa | >= 2.2 V | 2.525 | 2.509 | 2.35 | 2.532 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_range_hi | pa | <= 2.6 V | 2.525 | 2.509 | 2.35 | 2.532 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_ripple | pa | <= 0.3 V | 0.233 | 0.1665 | 0.1568 | 0.303 | fail | extracted drv_last, sw, capbank; rest schematic |
| vcg_start | idle | >= 1.46 V | 1.731 | 1.559 | 1.666 | 1.901 | pass | extracted drv_last, sw, capbank; rest schematic |
| drive_edge | drive | <= 50 ps | 44.95 | 56.57 | 57.88 | 44.07 | fail | extracted drv_last; rest schematic |
| drive_duty | drive | >= 43 <= 47 % | 52.71 | 51.71 | 53.19 | 52.83 | fail | extracted drv_last; rest schematic |
| drive_power_high | drive | <= 35 mW | 39.31 |  |  |  | fail | extracted drv_last; rest schematic |
| drive_power_low | drive | <= 20 mW | 22.9 |  |  |  | fail | extracted drv_last; rest schematic |
| drive_stop_gate | drive | <= 0.1 V | 9.914e-05 | 7.549e-05 | 0.0001213 | 0.0002368 | pass | extracted drv_last; rest schematic |
| ibuf_swing | drive | >= 0.6 V | 1.041 | 1.008 | 1.006 | 1.04 | pass | extracted drv_last; rest schematic |
| packet_end_gate | range | <= 0.1 V | 0.0007 | 0.000405 | 0.000396 | 0.001075 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_early | pa | >= 2.2 V | 2.422 | 2.427 | 2.276 | 2.4 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_change | range_change | <= 100 ns | 14.48 | 16.23 | 15.4 | 14.02 | pass | extracted drv_last, sw, capbank; rest schematic |

The drawn blocks' own configurations (signoff/radlet_sw.toml, radlet_drv_last.toml,
radlet_capbank.toml, signoff's own extraction, the run of 2026-12-23): DRC, LVS and extraction
pass; sw_stack 0.41 to 0.73 V (row 0.3 V, missed), drv_last_edge 43.2 to 59.9 ps (row 50 ps,
missed at ss), bank_residual 56.6 to 60.7% (row 53%, missed), bank_ron 0.53 ohm at tt (row
0.57 ohm, met).

## Main curves

![Switch nodes at tt](wave_tt.png)

docs/wave_tt.png: the drain d, the CS drain mid, the CS gate ga and the cascode gate bias vcg
over the last two carrier periods of the pa bench at tt (high range, the run settled: Pout moved
0.003 dB and P_DC -0.22% over 30 ns). Made from pa.txt of the `make curves` run of 2026-12-23
(`signoff sim signoff/radlet.toml pa --corner tt --samples 0`). In that run's last 8 periods d
peaks at 4.42 V and falls to 0.11 V; vcg stays within 2.42 to 2.65 V. The CS turns on with d at
2.84 V and mid at 1.55 V (vd_turnon_v, vmid_turnon_v of the pa bench): the switch does not turn
on at zero voltage, and that charge is lost each period (Radlet design notes 46 and 78).

![Range change at tt](range_change.png)

docs/range_change.png: the range_change bench at tt: a high-range packet (lo = 0, drive ramped on
over 2 ns from 0 ns and off over 2 ns at 40 ns), lo rising to vdd over 1 ns at 45 ns through
1 kohm, a low-range packet from 50 ns to 200 ns. Upper panel: rfout's one-period envelope as a
peak voltage, and the pin lo. Lower panel: the same envelope in dBm around the low range's final
level, with the 0.1 dB band and the settle time of the range_change row (the definition of
radlet/change.py). Made from change.txt of the `make curves` run of 2026-12-23
(`signoff sim signoff/radlet.toml range_change --corner tt --samples 0`): lo crosses half its
final value at 45.56 ns, the output stays within 0.1 dB of 18.36 dBm from 14.48 ns later.

Both PNGs are generated by tools/curves.py (`make curves`) and committed; each carries its run in
its caption.

The drawn blocks (pictures made by `make pictures` from the GDS of `make layout`):

| Block | Picture |
|---|---|
| radlet_sw, cascode switch | ![radlet_sw](layout_radlet_sw.png) |
| radlet_drv_last, last driver stage | ![radlet_drv_last](layout_radlet_drv_last.png) |
| radlet_capbank, range bank | ![radlet_capbank](layout_radlet_capbank.png) |

## Supply: power, idle current and where the power goes

High-range supply power: 298 mW at tt (psupply_high, row 400 mW at tt; signoff run of
2026-12-23), 165.6 mA mean at 1.8 V (pa run of `make curves`, 2026-12-23). The other corners' supply
power is not a row and is not given here.

Idle current (no drive at rfin, supply up; idle bench, signoff run of 2026-12-23), row 5 mA:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| idle_current (mA) | 1.332 | 0.6175 | 0.8221 | 3.125 |
| margin to 5 mA (mA) | 3.668 | 4.383 | 4.178 | 1.875 |
| idle_gate, highest switch gate (V; row 0.1 V) | 3.057e-07 | 6.697e-08 | 5.076e-07 | 0.0001179 |

Over 10 fixed-seed mismatch samples at tt the signoff run reports 1.34709 mA (sample 10) and
3.1551e-07 V (sample 8). The idle bench ramps the supply from 0 to vdd in 100 ns and reads the
current over 250 to 300 ns.

Where the power goes in the high range at tt (the pa run of `make curves`, 2026-12-23; the loss
figures of radlet/measure.py over the last 8 periods; P_DC 298.04 mW, balance -0.39%):

| Part | mW |
|---|---|
| output at the fundamental (20.28 dBm) | 106.7 |
| CS devices (nfet_01v8) | 50.2 |
| CG device (g5v0d10v5) | 26.6 |
| feed coil (Q = 10, same R at DC) | 41.5 |
| series coil (Q = 10) | 19.3 |
| input coil | 0.4 |
| range bank (on) | 3.0 |
| input buffer, driver chain ahead of the last stage, last stage | 1.1, 14.5, 30.2 (45.9 in all) |
| cascode bias | 0.04 |
| decap and the bank's hold resistors | 1.0 |
| the benches' supply lead (outside the IP) | 2.7 |

## Stress and margins

The range bench, both ranges, each run from its start through the drive's stop and 10 ns beyond
(turn-on and the packet's end included), worst of both ranges; signoff run of 2026-12-23.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| vdrain_peak: switch drain d peak (V) | 7.3 | 4.876 | 3.921 | 3.706 | 5.663 |
| margin (V) | | 2.424 | 3.379 | 3.594 | 1.637 |
| vgd_hv: largest gate-to-drain magnitude of any g5v0d10v5 device, the CG among them (V) | 5.5 | 3.069 | 2.837 | 2.79 | 3.393 |
| margin (V) | | 2.431 | 2.663 | 2.71 | 2.107 |
| vd_cs: CS drain (mid) peak, the nfet_01v8's drain (V) | 2.0 | 1.758 | 1.586 | 1.589 | 1.955 |
| margin (V) | | 0.242 | 0.414 | 0.411 | 0.045 |

The CS drain's margin at ff_hot is 45 mV. The stress rows assume the coils of cells/coil.spice
(Q = 10, the same series R at DC); the range bench with the feed coil's DC resistance at zero
(crossings run of 2026-12-23, docs/crossings.md) gave 6.12 V at d, 3.67 V and 1.97 V at ff_hot;
at the crossing ss, -40 C, 1.98 V the CS drain reached 1.996 V (4 mV of margin). The packet_end_gate row (switch gates over the last 2 ns of each range run,
10 ns after the drive stops) holds at every corner (0.0004 to 0.0011 V, row 0.1 V).

## What the integrator must supply

**Three coils, off the core**, each with Q of at least 10 at 2.4 GHz, connected as
cells/radlet_pa.spice wires them. The figures above were simulated with the lumped coil of
cells/coil.spice: L in series with R = 2 pi 2.4 GHz L / 10 (Q = 10), the same R at DC. A coil of
lower Q loses more than the tables show; no other Q has been simulated.

| Coil | From - to | L | R of the model (2.4 GHz and DC) | tt run of `make curves`: current; voltage at the core's node |
|---|---|---|---|---|
| input coil (lin) | rfin - gin | 6 nH (cells/radlet_pa.spice) | 9.05 ohm | 6.6 mA rms; gin within -1.10 to +1.09 V |
| feed coil (lfeed) | vdd - d | 0.7823 nH (cells/classe_values.spice) | 1.18 ohm | 139 mA mean, 188 mA rms, -58 to 313 mA; d up to 4.876 V tt and 5.663 V ff_hot (vdrain_peak) |
| series coil (ls) | x - rfout | 1.6021 nH (cells/classe_values.spice) | 2.42 ohm | 89 mA rms, -133 to 130 mA; x within -1.90 to +2.83 V |

The feed and series coils are values of the Class-E load network solved by the design script
(radlet/classe.py; its run of 2026-12-23 in the Radlet README, The design script's report); the
network's capacitors (C0, C_sh, the bank) on the core were sized for these coils, so other values
move the network.

**Supply and decoupling.** Every whole-PA bench feeds vdd from an ideal source through 1 nH and
0.1 ohm. On the core: radlet_decap (196 pF of thin-oxide MOS capacitor and 13 pF of MIM, vdd to
vss), the input buffer's own RC filter (about 30 ohm into about 100 pF) and the cascode bias's
88 pF of MIM from vcg to vdd. With that lead the ripple at the core's vdd is 19.87 mV tt, 11.94
ss_cold, 9.432 ss_hot and 28.28 ff_hot (vdd_ripple, row 50 mV; signoff run of 2026-12-23). A
longer or more resistive supply connection has not been simulated.

**The load:** 50 ohm at rfout, to vss. No other load impedance has been simulated.

**The drive:** 0 dBm available at 2.4 GHz from 50 ohm at rfin, constant envelope; the input is
not matched (S11 about -3 dB, Pins).

**The range pin:** a static CMOS level, 0 or vdd, changed between packets.

## Range change

The range_change row: the time from lo rising (between a high-range and a low-range packet) until
the low range's output stays within 0.1 dB of its final level; row 100 ns. Signoff run of
2026-12-23: 14.48 ns tt, 16.23 ns ss_cold, 15.4 ns ss_hot, 14.02 ns ff_hot (met). The bench
changes lo between packets, with no drive; a change of lo during a packet has not been simulated.
Curve: docs/range_change.png above.

## What is not met

Each row below is still run and printed by `signoff run`, and stands in signoff/pending. Figures
from the signoff run of 2026-12-23 and the drawn blocks' own configurations of the same day.

| Row | Limit | Figure | Why (signoff/pending) |
|---|---|---|---|
| range_step | 5 to 8 dB | 1.939 dB tt, 2.083 ss_cold, 1.927 ss_hot, 1.768 ff_hot | the low range's short on-duty is not built; six attempts in the design notes |
| sw_stack | <= 0.3 V | 0.4521 V tt, 0.4131 ss_cold, 0.7302 ss_hot, 0.5082 ff_hot | a CG wide enough (about 11000 um) would add about 2 pF at the drain, over the shunt C the network can take |
| vcg_ripple | <= 0.3 V | 0.303 V ff_hot (0.233 tt, 0.1665 ss_cold, 0.1568 ss_hot) | the CG's gate charge each period against the 88 pF decap |
| drive_edge | <= 50 ps | 56.57 ps ss_cold, 57.88 ss_hot (44.95 tt, 44.07 ff_hot) | the last stage's sizes |
| drive_duty | 43 to 47 % | 52.71 tt, 51.71 ss_cold, 53.19 ss_hot, 52.83 ff_hot | the on-duty is held near 52% for PAE at ss |
| drive_power_high | <= 35 mW at tt | 39.31 mW | the last stage's 30 mW |
| drive_power_low | <= 20 mW at tt | 22.9 mW | the last stage's half and the pump clock's taper |
| radlet_sw: sw_stack | <= 0.3 V | 0.41 to 0.73 V | the drawn switch alone, as the schematic |
| radlet_drv_last: drv_last_edge | <= 50 ps | 59.9 ps ss_cold, 56.7 ps ss_hot, 44.2 ps tt | the stage's sizes miss at ss on the schematic too |
| radlet_capbank: bank_residual | <= 53 % | 56.6 to 60.7 % | the bank's MIMs drawn 11.5% under the trimmed C, so the off switches' C is a larger share |

Stretch rows, which gate nothing: pae_high_stretch 35.47% at tt (stretch 40%); s11_stretch -3.333
dB tt to -2.83 dB ff_hot (stretch -10 dB).

At the crossings (signoff/pending, crossings): vcg outside 2.2 to 2.6 V at ss, -40 C, 1.98 V
(2.836 V) and ff, 85 C, 1.62 V (2.190 V); the pa and range benches unsettled at fs, 85 C, 1.98 V
and the low range at ss with the passives low; the drive bench stalled at ss, -40 C, 1.98 V.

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
the cascode gate bias held at the transistor PA's own vcg. The model bench (`model`, run by signoff
at every corner) then runs the transistor PA and the model PA and prints the difference in
high-range output power (model_agreement, row 0.7 dB), with the model's own Pout, PAE and step.
Figures of the signoff run of 2026-12-23 (`signoff run signoff/radlet.toml`, bench model at each
corner):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| model_agreement: abs(model - transistor Pout), dB | 0.1711 | 0.4111 | 0.3518 | 0.08732 |
| model Pout, high range, dBm | 20.45 | 19.31 | 18.75 | 20.98 |
| transistor Pout, high range, dBm | 20.28 | 18.9 | 18.4 | 20.9 |
| model PAE, high range, % | 36.23 | 37.48 | 33.95 | 33.87 |
| transistor PAE, high range, % | 35.47 | 35.61 | 31.32 | 33.83 |
| model step (high - low), dB | 1.997 | 2.169 | 2.101 | 1.815 |
| model Pout, low range, dBm | 18.46 | 17.14 | 16.65 | 19.17 |
| model drain peak (settled window), V | 4.644 | 3.824 | 3.758 | 5.413 |
| vcg of the transistor PA (held in the fit), V | 2.525 | 2.509 | 2.35 | 2.532 |
| fitted ron_cg, ohm | 0.4896 | 0.4073 | 0.7273 | 0.5614 |
| fitted isat (a half), A | 0.4415 | 0.3591 | 0.3038 | 0.4918 |
| fitted on-duty, high range, % | 53.83 | 52.28 | 54.4 | 53.87 |
| fitted gate edge, ps | 53.55 | 62.45 | 65.41 | 50.41 |


What the model does not stand in for: the idle and start-up benches (its limiter rests with the
gates part on at no drive, so its drain peak is read over the settled window only), the cascode
bias (vcg is not modelled; the fit holds it at the corner's value), the stress rows of the
start of a packet, and any load but 50 ohm.

## Behavioural model: supply (AM-AM) and frequency sweeps, both ranges

`make amam` and `make freq` (outside CI) fit the model at tt and sweep it, with transistor points
beside it: docs/amam.csv and docs/freq.csv hold every point, failed ones too, and name the run
(`signoff sim signoff/sweeps/radlet_sweeps.toml amam|freq --corner tt`, 2026-12-23, commit
0db3fb2).

![Pout, PAE and drain peak against supply, both ranges](amam.png)

Supply from 1.2 to 2.0 V at 2.4 GHz: the model gives 14.7 to 21.6 dBm in the high range (PAE
23.4 to 37.8%) and 9.9 to 19.7 dBm in the low range (11.4 to 37.7%); the drain peaks at 5.33 V at
2.0 V. Transistor points: 18.95, 20.28 and 21.45 dBm high and 16.99, 18.34 and 19.51 dBm low at
1.62, 1.8 and 2.0 V; at 1.4 V the transistor PA did not settle within its 80 ns run (the cascode
bias's pump is slow at that supply) in either range, so the model is shown against transistors
only from 1.62 to 2.0 V. Largest model-minus-transistor difference where both settled: 0.20 dB.
Below 1.62 V the supply is outside the specification's range and the model is not checked there.

![Pout, PAE and S11 against carrier frequency, both ranges](freq.png)

Carrier from 2.3 to 2.5 GHz at 1.8 V: the high range stays within 20.39 to 20.48 dBm on the model
(transistors 20.20, 20.28, 20.33 dBm at 2.3, 2.4, 2.5 GHz), the low range within 18.42 to 18.46
dBm (transistors 18.29, 18.34, 18.36 dBm); PAE falls with frequency (model 37.0 to 35.5% high,
transistors 36.2 to 34.7%); S11 is -2.9 dB at 2.3 GHz to -3.7 dB at 2.5 GHz on both (the input is
not matched). Largest model-minus-transistor difference in Pout: 0.19 dB.

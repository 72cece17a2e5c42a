# Radlet

Radlet is a 2.4 GHz Class-E power amplifier hard IP on SKY130 (sky130A) for a low-power radio SoC
that sends constant-envelope packets. Its aim is at least 17 dBm into 50 ohm from a 1.8 V rail, and
a second range 5 to 8 dB lower selected by the static pin `lo`, over 1.62 to 1.98 V and -40 to 85 C,
with no trim and no logic. The technique is a Class-E load network with a finite DC-feed inductance,
solved numerically by the design script `radlet/classe.py`, whose shunt capacitance absorbs the
switch's own drain capacitance.

This is the second whole circuit, with its core drawn as it will stand: the cascode switch, the
last driver stage and the range bank are drawn in Magic Tcl (layout/) with source and drain metal
over every contact column and every switch and driver gate contacted at both ends, and simulated
from their extracted netlists (capacitance only; the resistance that the drawing adds is measured
apart, `make rext` and `make rx`); the other blocks are hand-written schematics. Output power and
PAE are met at every corner, with the stress rows and the input match (S11 under -14 dB at every
corner); the low range's step (about 2 dB against 5 to 8 dB), the switch stack's drop, the cascode
bias's ripple at ff_hot, the bank's off-state residual and the driver rows are not met. The figures
are in the table below (Results), each with its run. The behavioural model (model/radlet_pa.va,
compiled by OpenVAF) takes its parameters from block benches at each corner and stands within
0.7 dB of the transistor PA's output power at every corner (the model bench); it carries the
supply (AM-AM) and frequency sweeps (`make amam`, `make freq`). The datasheet is
docs/datasheet.md. `signoff/pending` lists each miss with its figure and reason.

## Block diagram

```
          coil lin 11 nH    radlet_ibuf           radlet_drv_pre           radlet_drv_last        radlet_sw
 rfin ─────[L, Q=10]──┬─ Cc ─►[inv on RC-filtered ──Cc2─►[s1 on a 0.40 vdd ─┬─►[seg s]── gs ─►│ CS s ┐
 0 dBm, 50 ohm        │         supply, Rf]              bias, taper, split] ├─►[rest a]─ ga ─►│ CS a ┤
                   Cm, Rsh                                                   └─►[half b]─ gb ─►│ CS b ┴ mid ─ CG ─┐ d
                                                          lo holds b low;                  vcg ▲  (20 k bleeder) │
                                                          ck from its own taper ──► radlet_cgbias:               │
                                            doubler clocked by ck, gated by a comparator at tap + V_GS(CG replica)│
 vdd pin ─┬─ radlet_decap ─────────────────────────────[Lfeed 0.765 nH, Q=10] (finite DC feed) ────────────────┤ d
          │  (each other block fed through its own 20 mohm)         radlet_series_cap: C_sh 0.56 pF (MIM) ─────┤
          │                                  rfout ◄──[Ls 1.64 nH, Q=10]──[C0 20 pF MIM]──────────────────────┘
                                               └─ radlet_capbank: 2.02 pF of MIM through g5v0d10v5 switches,
                                                  on in the high range; lo pull-down                50 ohm load
```

The segment s (600 um of the switch's half a, gate gs) and the rest of half a (ga) are driven
together in both ranges: the segment is drawn for the low range's current limit, which is not
built yet (signoff/pending).

| Cell (cells/) | Ports | Contents | Drawn |
|---|---|---|---|
| radlet_pa (top level, not a listed cell) | rfin rfout lo vdd vss | wires the leaf cells, holds the three coils (cells/coil.spice, Q = 10, same R at DC), each block's 20 mohm vdd feed and the estimated wire loads between cells | no |
| radlet_ibuf | in out vdd vss | Cc, inverter on an RC-filtered supply, res_high_po Rf, the input L-section's shunt arm: Cm (12.7 um MIM) and Rsh (1.35 kohm res_high_po) | no |
| radlet_drv_pre | in lo outa outb ck vdd vss | AC-coupled first stage on a 0.40 vdd bias, taper, split into a and b; lo holds b low; ck taper for the pump | no |
| radlet_drv_last | ins ina inb gs ga gb vdd vss | last stage: three inverters side by side, the segment's (ins to gs), the rest of half a's (ina to ga) and half b's (inb to gb) | layout/radlet_drv_last.tcl |
| radlet_sw | d gs ga gb vcg vss | CS nfet_01v8 (L 0.15) of 600 um (gs), 400 um (ga) and 1000 um (gb) in 4 um fingers, interleaved in two rows, under one CG nfet_g5v0d10v5 row of 240 fingers of 25 um (6000 um, L 0.5); 20 kohm bleeder at mid | layout/radlet_sw.tcl |
| radlet_cgbias | vcg ck vdd vss | cross-coupled doubler clocked by ck, comparator-gated at ladder tap + V_GS of a CG replica, res_high_po floor, 88 pF MIM decap to vdd | no |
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
| function_tt | >= 17 dBm | 20.23 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| pout_high | >= 17 dBm | 20.23 | 18.45 | 18.13 | 20.94 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high | >= 28 % | 34.73 | 33.73 | 30.08 | 33.16 | pass | extracted drv_last, sw, capbank; rest schematic |
| pae_high_mismatch | >= 28 % | 34.62373 % (at least 28) at tt sample 6 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| psupply_high | <= 400 mW | 300.5 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| range_step | >= 5 <= 8 dB | 1.888 | 2.114 | 1.93 | 1.668 | fail | extracted drv_last, sw, capbank; rest schematic |
| pae_low | >= 18 % | 34.2 | 32.29 | 29.89 | 33.5 | pass | extracted drv_last, sw, capbank; rest schematic |
| vdrain_peak | <= 7.3 V | 4.746 | 3.725 | 3.562 | 5.589 | pass | extracted drv_last, sw, capbank; rest schematic |
| vgd_hv | <= 5.5 V | 3.066 | 2.833 | 2.792 | 3.386 | pass | extracted drv_last, sw, capbank; rest schematic |
| vd_cs | <= 2.0 V | 1.765 | 1.591 | 1.57 | 1.959 | pass | extracted drv_last, sw, capbank; rest schematic |
| ibuf_stability | >= 45 deg | 89.09 | 85.44 | 85.91 | 94.66 | pass | extracted drv_last; rest schematic |
| ibuf_startup | <= 100 ns | 14.37 | 29.47 | 19.28 | 11.35 | pass | extracted drv_last; rest schematic |
| model_agreement | <= 0.7 dB | 0.1636 | 0.3952 | 0.3364 | 0.07786 | pass | model (Verilog-A) against transistors: extracted drv_last, sw, capbank; rest schematic |
| pae_high_stretch (stretch) | >= 40 % | 34.73 |  |  |  | not judged | extracted drv_last, sw, capbank; rest schematic |
| s11_stretch (stretch) | <= -10 dB | -23.9 | -14.84 | -14.11 | -14.25 | not judged | extracted drv_last, sw, capbank; rest schematic |
| idle_current | <= 5 mA | 1.332 | 0.6174 | 0.8221 | 3.125 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate | <= 0.1 V | 3.185e-07 | 8.602e-08 | 5.012e-07 | 0.0001198 | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_current_mismatch | <= 5 mA | 1.38401 mA (at most 5) at tt sample 6 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| idle_gate_mismatch | <= 0.1 V | 3.28332e-07 V (at most 0.1) at tt sample 10 |  |  |  | pass | extracted drv_last, sw, capbank; rest schematic |
| sw_stack | <= 0.3 V | 0.4593 | 0.4233 | 0.76 | 0.4932 | fail | extracted |
| vdd_ripple | <= 50 mV | 17.67 | 12.23 | 9.407 | 27.72 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_range_lo | >= 2.2 V | 2.526 | 2.526 | 2.353 | 2.53 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_range_hi | <= 2.6 V | 2.526 | 2.526 | 2.353 | 2.53 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_ripple | <= 0.3 V | 0.2286 | 0.1611 | 0.1511 | 0.302 | fail | extracted drv_last, sw, capbank; rest schematic |
| vcg_start | >= 1.46 V | 1.734 | 1.561 | 1.668 | 1.904 | pass | extracted drv_last, sw, capbank; rest schematic |
| drive_edge | <= 50 ps | 63.48 | 78.83 | 82.03 | 62.28 | fail | extracted drv_last, sw; rest schematic |
| drive_duty | >= 43 <= 47 % | 54.67 | 52.19 | 55.21 | 54.77 | fail | extracted drv_last, sw; rest schematic |
| drive_power_high | <= 35 mW | 48.24 |  |  |  | fail | extracted drv_last, sw; rest schematic |
| drive_power_low | <= 20 mW | 27.59 |  |  |  | fail | extracted drv_last, sw; rest schematic |
| drive_stop_gate | <= 0.1 V | 0.0001559 | 0.0001151 | 0.0001932 | 0.0003099 | pass | extracted drv_last, sw; rest schematic |
| ibuf_swing | >= 0.6 V | 1.086 | 1.067 | 1.075 | 1.05 | pass | extracted drv_last, sw; rest schematic |
| packet_end_gate | <= 0.1 V | 0.000927 | 0.000459 | 0.000636 | 0.001368 | pass | extracted drv_last, sw, capbank; rest schematic |
| vcg_early | >= 2.2 V | 2.423 | 2.445 | 2.28 | 2.399 | pass | extracted drv_last, sw, capbank; rest schematic |
| range_change | <= 100 ns | 14.49 | 16.42 | 15.42 | 14.04 | pass | extracted drv_last, sw, capbank; rest schematic |

The model bench's own figures in the same run (`signoff run signoff/radlet.toml`, 2026-12-24,
bench model, each corner's command.log): the Verilog-A model fitted at that corner against the
transistor PA on the netlists above.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| model_agreement: abs(model - transistor Pout), dB | 0.1636 | 0.3952 | 0.3364 | 0.07786 |
| model Pout, high range, dBm | 20.39 | 18.85 | 18.47 | 21.02 |
| transistor Pout, high range, dBm | 20.23 | 18.45 | 18.13 | 20.94 |
| model PAE, high range, % | 35.16 | 35.56 | 32.56 | 32.58 |
| transistor PAE, high range, % | 34.73 | 33.73 | 30.08 | 33.16 |
| model step (high - low), dB | 1.959 | 2.318 | 2.208 | 1.734 |
| model Pout, low range, dBm | 18.43 | 16.53 | 16.26 | 19.29 |
| model drain peak (settled window), V | 4.552 | 3.673 | 3.661 | 5.363 |
| vcg of the transistor PA (held in the fit), V | 2.526 | 2.526 | 2.353 | 2.53 |
| fitted ron_cg, ohm | 0.4978 | 0.4078 | 0.7386 | 0.5731 |
| fitted isat (a half), A | 0.4389 | 0.3562 | 0.295 | 0.507 |
| fitted on-duty, high range, % | 54.59 | 52.1 | 55.17 | 54.72 |
| fitted gate edge, ps | 62.39 | 68.4 | 73.7 | 58.79 |

The supply power, PAE and S11 figures are at 0 dBm available drive from 50 ohm. The stretch rows
gate nothing. The drawn blocks' own configurations (signoff/radlet_sw.toml, radlet_drv_last.toml,
radlet_capbank.toml, signoff's own extraction, the same run): DRC, LVS and extraction pass;
sw_stack 0.459 V tt, 0.423 ss_cold, 0.760 ss_hot, 0.493 ff_hot (missed, pending; the
capacitance-only extraction reads it low, design note 92); drv_last_edge on the drawn switch's
gates 61.4 ps tt and 60.5 ps ff_hot, no figure at ss_cold and ss_hot (the outputs do not fall back
below 20% of vdd within the period; missed, pending, design note 100); bank_residual 61.7% tt,
59.5 ss_cold, 59.5 ss_hot, 63.8 ff_hot (missed, pending, design note 97); bank_ron 0.520 ohm at
tt (met; about 0.63 ohm with the contacts that `make rx` extracts). The planted layout fault
(tests/faults/sw_gate_via_on_ga.patch) is caught by LVS, the planted circuit faults
(tests/faults/drv_bias_divider_swapped.patch, cgbias_ladder_digit.patch) by drive_stop_gate and
vcg_range_lo.

What moved with the redrawn core (the signoff run of 2026-12-23 on the half-height core against
this one): full-height source and drain metal and both-end gate contacts add capacitance that the
extraction sees, while the resistance that they remove was never seen by any row. The switch's
drain C rose from 3.47 / 3.11 to 3.67 / 3.30 pF at 1.8 / 4 V, and the network was resized for it
(design note 99). The switch's gate wiring (349, 263 and 222 fF on gb, gs and ga), now the drive's
load in the drive bench (design review D3), slowed the gate edges to 62 to 82 ps and raised the
drivers' power from 39.3 to 48.2 mW at tt. pae_high fell 0.7 points at tt (35.47 to 34.73%),
1.9 at ss_cold, 1.2 at ss_hot and 0.7 at ff_hot, pout_high by 0.05 to 0.45 dB (ff_hot
+0.04 dB). The bank's residual rose by about 3 points, and the step moved by -0.10 to +0.03 dB. The input match
took S11 from -2.8 to -3.7 dB to -14.1 to -23.9 dB.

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
low range: bank off (2.80 pF of off switch C in series with the MIM: 58% residual), switch 1.55 ohm (half the CS), on-duty 0.174 for 6.50 dB down (target 6.5 dB)
  13.61 dBm from 53 mW, drain efficiency 43.1%, drain peak 3.48 V, d at turn-on 1.58 V
  PAE 28.4% at 1.80 V with half the drivers' high-range power; 24.8% at 1.62 V with the drivers' low-range 27.7 mW
```

## Bench and CI times

The whole `signoff run signoff/radlet.toml` (every bench at every corner, the model bench at
every corner, 20 mismatch runs, two circuit faults) took 190 s for its rows and 54 s for its
faults in the CI run below (8 cores); `make signoff` on all four configurations took 5 minutes of
wall time on the development machine (2026-12-24). A pa run at tt takes about 30 s (about 130 s
at ff_hot), the range bench about a minute a corner, the model bench 1.5 to 3 minutes a corner
(the transistor PA, three block decks and two model runs of about 2 s). Each drawn block's own
configuration takes under a minute. `make amam` and `make freq` take about 4 minutes each, `make
rx` about 2 minutes. `.ci/run` on a clean clone beside ../shared with an empty HOME and the
distribution's externally managed python3 first on PATH (`PATH=/usr/bin:$PATH`, design review
D9; 2026-12-24, at d241284): exit 0, every configuration SIGNOFF OPEN, faults 2 of 2 and 1 of 1
caught, `make test` 567 s, of which the set-up of the virtual environment and the unit tests
(222, 217 s) took about 4 minutes; 9 min 27 s in all. `make run` in a clone at 4b43dca, the same
way: exit 0 in 76 s.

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

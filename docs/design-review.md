# Radlet design review table

The findings of the design review of the plan (R1 to R8, by reading; described in the Radlet design
review of the plan), of the second review of the plan (S1, S2), of the review of the first
circuit (F1 to F8), of the review of the drawn core and the low range (D1 to D10, E1 to E4) and
of the faults found at the crossings of supply and temperature (C1 to C3),
each with the test or run of this project that shows it and where it stands. Figures name the run
that made them. In rows R1 to F8 "signoff run" is `signoff run signoff/radlet.toml` of 2026-12-23,
with the switch, last stage and bank drawn (half-height source and drain metal) and extracted
(identical fingers as m copies) and the rest schematic. In rows D1 to E4 it is the run of
2026-12-24 on the redrawn core (full-height metal, the network resized); in rows D6 and E1 to E4,
and where a row says so, the signoff run of 2026-12-24 with the low range built, whose figures
stand in the README's table. "Block run" is a single `signoff sim` or a scratch ngspice run named in the
design notes. Rows R1 to S2 kept their first-circuit text where the later circuit did not change
them.

| Finding | What the project does | Test or run that shows it | Where it stands |
|---|---|---|---|
| R1 The cascode gate cannot carry the Class-E peak current with vcg at vdd | vcg = ladder tap + V_GS of a CG replica, pumped above vdd by a cross-coupled doubler clocked by the driver's ck, regulated by a comparator that gates the clock, res_high_po floor from vdd (radlet_cgbias; F2) | rows sw_stack (sw_stack bench, every corner, and radlet_sw's own configuration), vcg_range_lo/hi, vcg_ripple, vcg_early (pa bench), vcg_start (idle bench); pa rows at ss_cold and ss_hot | vcg 2.35 to 2.53 V at every corner, vcg_early 2.28 V at ss_hot and up (signoff run). The stack still drops 0.41 to 0.73 V at 0.4 A against 0.3 V; vcg_ripple 0.303 V at ff_hot; at the supply crossings vcg leaves 2.2 to 2.6 V (design notes 76). Both in signoff/pending |
| R2 Removing the bank gives about 4 dB, not 6.5 dB | C_fix = 0; the design script computes the low range with the off switches' residual C (53% with the 2 x 3500 um switches) and searches R_high in 12 to 16 ohm for a 6.5 dB step | row range_step (range bench, every corner); design-script test `test_low_range_power_of_a_known_network` | Confirmed, open. The script finds at most 1.80 dB with the ideal switch (2.84 dB with 29% residual, 4.3 dB with none) and prints NOT MET; the transistors give 1.77 to 2.08 dB over the corners (signoff run); the bank switch trades this step against PAE (design notes 17). Listed in signoff/pending. Later: the low range is now a current limit (row D6): range_step 5.71 to 7.23 dB (signoff run of 2026-12-24 with the low range built); the bank still gives about 2 dB of it. |
| R3 Coil losses had no budget; required C equals drain C ties the feed coil's loss to the switch | k chosen in 0.75 to 1.2 for least coil and switch loss; shunt C = switch 2.9 pF + bias and wiring 0.55 pF + linear MIM 0.53 pF (15% over); the script prints its loss budget | `python3 -m radlet.classe` report (README); pa and range rows | Done in the script (k = 0.75, R_high = 15.7 ohm after its PAE trim). The pa bench's loss figures at tt: feed coil 43.7, series coil 22.7, CS and CG together about 80, drivers, bias, decap and holds 49 mW (signoff run); pae_high 32.54% tt, missed at ss (see F3) |
| R4 With no drive the switch rests half on | first driver stage AC-coupled onto a 0.40 vdd bias, below its trip (radlet_drv_pre); the input buffer and first stage cannot park the gates high | rows idle_current, idle_gate (idle bench, every corner), idle_current_mismatch, idle_gate_mismatch (10 samples at tt) | Met: at most 3.13 mA and 0.12 mV at ff_hot; over the samples at most 1.35 mA (signoff run). The first whole-PA idle run found the PA oscillating near 625 MHz through the supply lead (270 mA); fixed by the buffer's filtered supply (design notes) |
| R5 The drain-peak budget sat below the ideal peak; the coil's DC drop hides stress | the script solves at 45% on-duty and prints the ideal peak (3.31 VDD at k = 0.75) | rows vdrain_peak, vgd_hv, vd_cs (range bench, every corner, turn-on and drive stop included) | Met at every corner: vdrain_peak 3.71 to 5.66 V, vgd_hv 2.79 to 3.39 V, vd_cs 1.59 to 1.96 V (signoff run). With the feed coil's DC resistance at zero (range bench at the locked corners, the earlier circuit of design notes 63): drain peak 5.87 V at ff_hot, vgd_hv 3.47 V, vd_cs 1.96 V, met |
| R6 The finite feed puts 2.4 GHz current into vdd, hidden by an ideal supply | radlet_decap (196 pF MOS plus 13 pF MIM) at the top of Lfeed; every bench feeds vdd through 1 nH and 0.1 ohm | row vdd_ripple (pa bench) | Met at every corner: 9.4 to 28.3 mV (signoff run) |
| R7 The settle check could not see slow drifts | radlet/measure.py compares the last 8-period window with one 30 ns earlier, in Pout and P_DC, for each range's own run | `tests/test_measure.py` (a sine settling with a 50 ns time constant fails) | Done; every pa, range and range_change run now passes it |
| R8 CI time had no per-run budget | one PA transient is 80 ns; bias nodes fast; the drawn blocks simulated with their identical fingers as m copies (make extract) | bench times and CI time in the README | A PA transient takes about 30 s at tt (about 130 s at ff_hot) with identical fingers as m copies, which gives the same figures as signoff's one-device-a-finger netlists (12 minutes a run, over the 5 CPU-minute budget; design notes 64). The whole sign-off of radlet.toml, with the model bench at every corner (1.5 to 3 minutes each), took about 5 minutes on 8 cores; `.ci/run` on a clean clone 537 s for `make test` (2026-12-23) |
| S1 The end of a packet can leave the switch on, then overvolt the drain; no bench ended the drive | the range bench stops the drive at 70 ns and records until 80 ns; the measurement refuses a run whose gates are not at rest over the last 2 ns; the first driver stage is AC-coupled onto a bias below its trip | row packet_end_gate (range bench, every corner), drive_stop_gate (drive bench) | Fixed. The case held: with a milder first-stage skew the range bench at tt found the gates on (1.6 V) 8 ns after the drive stopped, the whole PA oscillating through the supply. With the AC-coupled first stage: at most 1.2 mV at every corner (signoff run) |
| S2 The gate-to-drain figure read zero on a diode-connected rectifier while its oxide was overstressed | the range bench writes both gate-to-drain and gate-to-source of every g5v0d10v5 device (CG, both bank switches, the pump's restore and rectifier); the bias no longer samples the drain | row vgd_hv (range bench) | Fixed: the new pump's g5v0d10v5 devices replace the old columns; the worst magnitude is 3.05 V at tt and 3.36 V at ff_hot (signoff run) |
| F1 The bank alone cannot place the step | the plan's fix is a low-range on-duty of about 20%; the design script finds it (19.2% for 6.5 dB with half the CS and the bank's residual) and prints the low range's PAE at 1.62 V | range_step (range bench, every corner); design-script test of the low range's duty against a time integration (tests/test_classe.py) | Open. The script's duty is built and tested; the driver's short duty is not: a second bias tap, a switched low-pass and a delayed-edge pulse were tried (design notes); range_step 1.77 to 2.08 dB (signoff run of 2026-12-23; 1.80 to 2.30 dB at the crossings). In signoff/pending. Later: the short on-duty was set aside for the current limit (row D6): range_step 5.71 to 7.23 dB, met (signoff run of 2026-12-24 with the low range built). The design script now also prints the current-limited low range (README, the design script's report) |
| F2 The slow corners never settle | cross-coupled doubler clocked by ck from its own taper, thin-oxide input switches, wells of the output switches on the higher node, comparator-gated clock | every pa and range run settles at every corner; row vcg_early | Fixed at the locked corners: every pa, range and range_change run settles; vcg_early 2.28 V at ss_hot, 2.42 V tt (signoff run). At the crossing fs, 85 C, 1.98 V pa and range do not settle (design notes 75; pending crossings) |
| F3 High-range PAE had 0.08 points of margin | loss figures by part (pa bench), C0 20 pF, R_high 15.7 ohm from the script's PAE trim, the network resized for the drawn switch's 3.3 pF | loss_*_mw and balance_pct (pa bench, every corner; measurement tests); pae_high at every corner | Met at every corner: PAE 35.47% tt, 35.61% ss_cold, 31.32% ss_hot, 33.83% ff_hot (was 28.08% at tt; signoff run), from the fingers' body resistors (design notes 64), the on-duty held near 52% (69) and the bank drawn for the MIM spread (71); no ZVS (46); the pa bench prints the buffer, drv_pre, drv_last, bias and the rest apart (73) |
| F4 vd_cs is closest at ff_hot | vcg = tap + replica V_GS; 20 kohm bleeder from mid (radlet_sw); the buffer's gate pulled toward its quiet supply so that its output falls at a packet's end | vd_cs (range bench, every corner, the drive's stop included) | Met: 1.96 V at ff_hot, 1.76 V tt (signoff run); 45 mV of margin at ff_hot, over the 1.8 V budget |
| F5 A lower cascode gate is a current limit | vcg is the same in both ranges | range_step at every corner | Taken: vcg is range-independent; the range bench at six crossings (design notes 63, the earlier drive and bank) gave 1.68 to 2.49 dB. Later: the low range now uses that current limit on purpose, through a replica (row D6) |
| F6 A range change must settle | vcg range-independent; bank nodes 5 kohm holds | row range_change (range_change bench: a high-range packet, lo rises, a low-range packet) | Met: 14.0 to 16.2 ns against 100 ns (signoff run of 2026-12-23; 14.0 to 18.7 ns at the crossings). Later, with the low range as a current limit: 56.6 to 77.2 ns from the high range to the low, and 15.4 to 29.5 ns the other way (range_change_down), vcg_early after a low-range packet 2.26 to 2.41 V (signoff run of 2026-12-24 with the low range built) |
| F7 Low-range PAE at ss_hot | half b's last stage idle in the low range; the script prints the low range's PAE with the drivers' low-range power | pae_low at every corner | Met: 31.12% at ss_hot, 34.60% tt (signoff run), with the low range at today's 2 dB step, not at the 6.5 dB one. Later, at the 5.7 to 7.2 dB step: 19.3% at ss_hot, 22.4% tt (signoff run of 2026-12-24 on the reference of design note 124) |
| F8 Stray files and a deck inside Python | os_q.sp, os_v.sp and q30/ removed; the loop bench's deck is benches/ibuf_loop.sp, which radlet/loop.py copies beside the broken buffer | the tree; tests/test_loop.py (the deck is a plain file) | Fixed |
| D1 The drawn devices left their source and drain current in li1 | full-height source and drain metal (viasrc/viadrn 100) on every device of the switch, the last stage and the bank; the switch's CG as one row of 25 um fingers, so that the metal's sidewall C at d costs least; the network resized for the drawn switch's 3.5 pF (design script --cd) | `make rext` (switch) and `make rx` (last stage, bank): one finger group of each device type extracted with Magic's extresist and one finger sliced into kit-model pieces, against the kit model; sw_cd; the pa and range rows | Done. No drawn device has half-height metal (layout scripts). A CS group reads x1.42 of the kit model with extresist, a CG group x1.21, the last stage x1.43 (nfet) and x1.29 (pfet), a bank row x1.17; a sliced CS finger x1.26 full-height against x1.55 half-height (design notes 92, 101); what remains is mostly the diffusion contacts. The drain C rose to 3.67 / 3.30 pF at 1.8 / 4 V (note 88); pae_high 34.73% tt, 30.08% ss_hot (signoff run; 35.47 and 31.32% on the half-height core) |
| D2 Each CS and driver gate finger was fed from one end | CS gates contacted at both ends by poly bars with a contact on every finger, 4 um fingers; the last stage's gates contacted at both ends | gate R and RC in design notes 91 and 95; drive_edge and drv_last_edge | Done: switch gates 2.0 (gb), 2.6 (gs), 3.4 ohm (ga), RC 2.7 to 3.6 ps; last stage 8.3 to 20.5 ohm, RC about 4.8 ps on its inputs (29 ohm and 17 ps for b at one end) |
| D3 The edge benches loaded the gates with the schematic switch | the drive bench's gates load the switch itself (its extraction in the project's configuration), drv_last_edge the drawn switch's extraction (build/merged/radlet_sw.spice); both judge gs, ga and gb | drive_edge (drive bench), drv_last_edge (radlet_drv_last configuration) | Confirmed, open: drive_edge 63.5 ps tt, 78.8 ss_cold, 82.0 ss_hot, 62.3 ff_hot (signoff run; 45.0 to 57.9 ps on the schematic halves); drv_last_edge 61.4 ps tt, 60.5 ff_hot, no figure at ss (design note 100). In signoff/pending |
| D4 The bank's on-resistance passed only because no resistance was extracted | full-height metal on the bank switches, 4 x 4 um stripes of each net a half, the rfout strap on metal 4 + 5 (8 um) | bank_ron (radlet_capbank configuration); `make rx` for the bank row's contacts | bank_ron 0.520 ohm at tt on the capacitance-only netlist (row 0.57); with the row's extracted contacts and the stripes about 0.63 ohm, against about 1.0 ohm for the earlier drawing (design note 101). The off-state residual rose to 59.5 to 63.8% (note 97, pending) |
| D5 The switch's mid and vss straps sat at metal's DC current-density limit | mid and vss stripes below the CG row widened to 2.9 um (21 of them); every strap's density against the kit's limit at 85 C in the scripts' comments | the table of design note 94 (switch) and note 101 (last stage, bank) | Done: 2.79 mA/um mean against 6.8 (41%, was 6.75 mA/um); the highest share is the CG columns' metal 1 at 77% and their via1 at 77% |
| D6 Past the bank's 2 dB every low-range mechanism dissipates | the low range as a replica-referenced CG current limit with its overhead cut: only the 600 um segment driven, ck and the pump stopped, vcg set by an amplifier at a CG replica's I_ref (radlet_drv_pre, radlet_cgref, radlet_cgpump) | range_step, pae_low, range_step_window, pae_low_aim (range bench, every corner, drawn blocks); range_change, range_change_down | Met: step 6.19 / 7.23 / 6.41 / 5.71 dB (tt / ss_cold / ss_hot / ff_hot), spread 1.52 dB; PAE_low 22.4 / 19.9 / 19.3 / 21.9%; range changes 39 to 58 ns and 15 to 30 ns (signoff run of 2026-12-24 on the reference of design note 124) |
| D7 The input L-section resonated the buffer instead of matching it | an 11 nH input coil (Q 10), Cm 12.7 um MIM, a 1.35 kohm res_high_po across gin (radlet_ibuf) | s11_stretch (pa bench, every corner); ibuf_stability, ibuf_startup, ibuf_swing | Met: S11 -23.9 dB tt, -14.8 ss_cold, -14.1 ss_hot, -14.3 ff_hot (signoff run; -2.8 to -3.7 dB before); ibuf_swing 1.05 to 1.09 V, ibuf_stability 85.4 to 94.7 deg, ibuf_startup 11.4 to 29.5 ns |
| D8 The pa bench ran only on the extracted bank | each block's vdd fed through its own estimated wire resistance in the top level; the pa bench reads each block's supply current there, at its port | `signoff sim signoff/radlet.toml pa --corner tt --schematic` | Fixed: the pa bench runs on the schematics and on the extraction (design note 87) |
| D9 Set-up needed a Python that lets pip install | the Makefile makes a virtual environment under build/venv (python3 -m venv) and installs requirements.txt there; its bin/ is first on PATH for every recipe and the benches' post scripts | `make setup` and `.ci/run` with the distribution's externally managed python3 first on PATH | Fixed: `PATH=/usr/bin:$PATH make setup` made the environment from the distribution's Python 3.13 (EXTERNALLY-MANAGED) in 20 s; the final CI run was made the same way (README) |
| D10 The cascode bias leaves its band at the sf and fs corners | the crossings rerun on the new bias, sf (85 C, 1.62 V) and fs (-40 C, 1.98 V) included, both ranges (tools/crossings.py) | docs/crossings.md | Run (make crossings of 2026-12-24, design note 130), not met: the high range's vcg 2.828 V at ss, -40 C, 1.98 V, 2.18 V at ff, 85 C, 1.62 V and 2.10 V at sf, 85 C, 1.62 V; vcg_early down to 2.01 V; the pa and range benches unsettled at fs; the CS drain 2.005 V through a range change at ss, -40 C, 1.98 V; the low range at ff with the passives high (8.43 dB, 15.2%). In signoff/pending (crossings) |
| E1 The replica's reference has no headroom at 1.62 V | an amplifier drives vcg so that a replica of the stack (10/0.5 um CG over 1/0.15 um CS), its drain held at ta = V_E + 0.6 (vr - V_x - V_E) (0.92 to 1.20 V), carries I_ref = (vr - ta) / Rref; I_ref exists with no drive | cgbias_lo bench (vcg_lo_v, ilim_ma) and its probe copy; range bench's vcg_low_v | I_ref 193 / 165 / 152 / 231 uA, vcg 1.369 / 1.407 / 1.437 / 1.355 V, headroom vdd - rd 0.74 / 0.70 / 0.68 / 0.78 V (0.62 V least at the crossings; design note 124) |
| E2 A parked pump leaks into vcg at ff_hot | the pump parked by lo: a footer on lob under both phase drivers' pull-downs and lob pfets holding both phases high, so both output switches are off; the comparator's enable NOR(e, lo) (radlet_cgpump, radlet_cgref) | row vcg_park (cgbias_lo bench: the bias against its reference side alone, every corner) | Met: under 0.001 mV at every corner (signoff run; design note 110) |
| E3 In the low range vcg follows the supply ripple | the amplifier holds vcg against the replica; a decap plate moved to vss in the low range was run and not adopted, since what moves vcg is the CG's own gate charge (design note 115) | row vcg_low_ripple (range bench: the largest excursion of vcg's one-period mean over the settled low-range packet, to vss, every corner) | Met: 1.4 / 0.5 / 1.6 / 1.0 mV against 15 mV (signoff run). vcg's raw peak-to-peak within a period is 40 to 90 mV, the CG's gate charge each period (not judged) |
| E4 The low range's overhead budget was not reachable with half a | only the 600 um segment (gs) driven in the low range, through its own drv_pre path; ga's and gb's stages rest; ck stopped (radlet_drv_pre) | drive_power_low (drive bench); overhead_low_tt, overhead_low_ss_hot (range bench); pae_low at ss_hot | drive_power_low 15.2 mW at tt (met; 27.6 before). The overhead of buffer, drivers and bias misses its budget: 16.7 mW at tt (15) and 12.0 mW at ss_hot (11.5): the segment's gate with its drawn bus (about 1.15 pF) takes about 9 mW at tt (design note 107). In signoff/pending. PAE_low 19.3% at ss_hot (met) |
| C1 The step fell under 5 dB at -40 C (tt, ff) | reference on a CS replica and a pnp-shifted set point; amplifier re-compensated | range_step_crossings, pae_low_crossings (range bench) | Met: 5.20 to 7.23 dB, PAE_low 19.3% least; model_step_agreement 0.71 dB at ss_cold, pending (design notes 121 to 126) |
| C2 The CS drain passed 2.0 V at a packet's start at -40 C, 1.98 V | a faster comparator stops the vcg pump sooner | vd_cs_crossings (range bench) | Met: 1.996 V at most; vcg_early 2.254 V at ss_hot (design notes 127, 128) |
| C3 The datasheet left out the drive's ramp and overstated the crossings | the drive's 2 ns ramp named; the crossings named as the ones run | Radlet datasheet, Operating conditions and What the integrator must supply | Done (design note 129) |

# Radlet design review table

The findings of the design review of the plan (R1 to R8, by reading; described in the Radlet design
review of the plan) and of the second review of the plan (S1, S2), each with the test or run of
this project that shows it and where it stands. Figures name the run that made them: "signoff run"
is `signoff run signoff/radlet.toml` on the schematics (2026-12-23), whose figures stand in the
README's table; "block run" is a single `signoff sim` or a scratch ngspice run named in the design
notes.

| Finding | What the project does | Test or run that shows it | Where it stands |
|---|---|---|---|
| R1 The cascode gate cannot carry the Class-E peak current with vcg at vdd | vcg from a rectified drain sample (MOS voltage doubler on a 5 pF sample capacitor) clamped at 0.64 vdd + one pfet threshold by a pfet clamp, with a res_high_po floor from vdd (radlet_cgbias) | rows sw_stack (sw_stack bench, every corner), vcg_range_lo/hi, vcg_ripple (pa bench), vcg_start (idle bench); pa rows at ss_cold and ss_hot | Open. vcg 2.36 V at tt and 2.41 V at ff_hot (in range). The stack drops 0.41 to 0.73 V at 0.4 A against 0.3 V (signoff run). At ss_cold and ss_hot the pump lifts vcg too slowly from a starved stage: no settled pa figure there. Listed in signoff/pending |
| R2 Removing the bank gives about 4 dB, not 6.5 dB | C_fix = 0; the design script computes the low range with the off switches' residual C (53% with the 2 x 3500 um switches) and searches R_high in 12 to 16 ohm for a 6.5 dB step | row range_step (range bench, every corner); design-script test `test_low_range_power_of_a_known_network` | Confirmed, open. The script finds at most 1.80 dB with the ideal switch (2.84 dB with 29% residual, 4.3 dB with none) and prints NOT MET; the transistors give 2.32 dB at tt, 2.39 dB at ff_hot (signoff run); the bank switch trades this step against PAE (design notes 17). Listed in signoff/pending |
| R3 Coil losses had no budget; required C equals drain C ties the feed coil's loss to the switch | k chosen in 0.75 to 1.2 for least coil and switch loss; shunt C = switch 2.9 pF + bias and wiring 0.55 pF + linear MIM 0.53 pF (15% over); the script prints its loss budget | `python3 -m radlet.classe` report (README); pa and range rows | Done in the script (k = 0.75, R_high = 14.5 ohm). The transistors show the coils as the largest loss: drain efficiency 33% with Q = 10 coils against 46% with Q = 30 in the same block run. pae_high is met at tt (28.08%) and ff_hot (28.30%), with 0.08 points of margin at tt |
| R4 With no drive the switch rests half on | first driver stage AC-coupled onto a 0.40 vdd bias, below its trip (radlet_drv_pre); the input buffer and first stage cannot park the gates high | rows idle_current, idle_gate (idle bench, every corner), idle_current_mismatch, idle_gate_mismatch (10 samples at tt) | Met: at most 2.43 mA and 0.12 mV at ff_hot; over the samples at most 1.16 mA (signoff run). The first whole-PA idle run found the PA oscillating near 625 MHz through the supply lead (270 mA); fixed by the buffer's filtered supply (design notes) |
| R5 The drain-peak budget sat below the ideal peak; the coil's DC drop hides stress | the script solves at 45% on-duty and prints the ideal peak (3.31 VDD at k = 0.75) | rows vdrain_peak, vgd_hv, vd_cs (range bench, every corner, turn-on and drive stop included) | vdrain_peak 4.96 V tt, 5.75 V ff_hot; vgd_hv 3.22 and 3.55 V; vd_cs 1.76 V tt, 1.97 V ff_hot (signoff run); no settled figure at ss_cold and ss_hot. The crossing with the feed coil's DC resistance at zero is not run yet (pending: crossings) |
| R6 The finite feed puts 2.4 GHz current into vdd, hidden by an ideal supply | radlet_decap (196 pF MOS plus 13 pF MIM) at the top of Lfeed; every bench feeds vdd through 1 nH and 0.1 ohm | row vdd_ripple (pa bench) | Met where measured: 21 mV tt, 23 mV ff_hot (signoff run); no settled figure at ss_cold and ss_hot |
| R7 The settle check could not see slow drifts | radlet/measure.py compares the last 8-period window with one 30 ns earlier, in Pout and P_DC, for each range's own run | `tests/test_measure.py` (a sine settling with a 50 ns time constant fails) | Done; the rule is what refuses the slow-corner runs today |
| R8 CI time had no per-run budget | one PA transient is 80 ns; bias nodes fast | bench times and CI time in the README | A PA transient takes about 15 to 30 s of CPU; the whole sign-off about 45 s on 8 cores (README). The 10 ns bias budget is missed by the cascode bias pump (about 30 ns at tt, over 140 ns at the slow corners) |
| S1 The end of a packet can leave the switch on, then overvolt the drain; no bench ended the drive | the range bench stops the drive at 70 ns and records until 80 ns; the measurement refuses a run whose gates are not at rest over the last 2 ns; the first driver stage is AC-coupled onto a bias below its trip | row packet_end_gate (range bench, every corner), drive_stop_gate (drive bench) | Fixed. The case held: with a milder first-stage skew the range bench at tt found the gates on (1.6 V) 8 ns after the drive stopped, the whole PA oscillating through the supply. With the AC-coupled first stage: 0.92 mV at tt, 1.2 mV at ff_hot (signoff run); no settled figure at ss_cold and ss_hot |
| S2 The gate-to-drain figure read zero on a diode-connected rectifier while its oxide was overstressed | the range bench writes both gate-to-drain and gate-to-source of every g5v0d10v5 device (CG, both bank switches, the pump's restore and rectifier); the rectifier works on a capacitive sample, so no gate sees the drain's 7 V | row vgd_hv (range bench) | Fixed: the worst magnitude over all of them is 3.22 V at tt and 3.55 V at ff_hot (signoff run); no settled figure at ss_cold and ss_hot |

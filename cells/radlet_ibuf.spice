* radlet_ibuf: input buffer of Radlet. AC-coupled CMOS inverter, self-biased at its own trip point
* by a res_high_po feedback resistor Rf from its output to its gate. It also holds the shunt arm of
* the input L-section (Cm and Rsh at `in`); the series coil is outside (top level, lin = 11 nH).
* Ports: in (from the input coil), out (to radlet_drv_pre), vdd, vss.
.subckt radlet_ibuf in out vdd vss
* Cc: 1 pF (22 x 22 um MIM) is about 20 times the buffer's input C (40 to 54 fF, below), so the
* gate keeps about 95% of the swing at `in` (pa bench, tt: 1.14 V at in; drive bench, tt: 1.09 V
* at the gate); with Rf it sets the loop's low pole, far below 2.4 GHz.
xcc in g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rf: about 10 kohm (w 1, l 30 um, 317 ohm/sq). Large against the gate's 2.4 GHz impedance, so the
* drive is not loaded; small enough that the closed loop settles in nanoseconds (Rf*C/(1+A)).
xrf out g vss sky130_fd_pr__res_high_po w=1 l=30
* Rp: res_high_po (w 0.35, l 100 um, about 100 kohm) from the quiet supply vq to g. With Rf it
* holds g about 0.09 V above the output's mean, so that under drive g's mean sits above the
* inverter's trip: when the drive stops the output falls toward its rest level instead of rising.
* Without it, at ss_hot the output averaged 0.60 to 0.65 V under drive against a 0.72 V trip and
* rose to 0.95 to 1.1 V when the drive stopped; through the first driver stage's AC coupling that
* held the switch gates on for 2.3 ns, and the CS drain reached 2.16 V (range bench, ss_hot).
* With 100 kohm: 1.56 V there. 58 kohm (0.15 V) also cleared it but cost 0.6 dB of output power
* at ss_cold (pa bench: 16.46 dBm against 17.05 dBm with 100 kohm).
xrp vq g vss sky130_fd_pr__res_high_po w=0.35 l=100
* Inverter: nmos-heavy (Wn/Wp = 24/16) so that its trip point (about 0.78 V at tt, 1.8 V) sits
* below vdd/2. Under drive Rf holds the gate's mean at the output's mean, which is then above the
* trip; when the drive stops the output first falls, away from the high trip of radlet_drv_pre's
* first stage, so the switch gates stay low. The size (twice the first cut's 12/8) keeps the
* output's edges sharp into that first stage (about 70 fF) at ss_cold: with 12/8 the output's
* mean fell below the trip there and the gates went high for 8 ns after the drive stopped.
xmn out g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24.0 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmp out g vq vq sky130_fd_pr__pfet_01v8 L=0.15 W=16.0 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* Quiet supply vq for the inverter: with no drive the inverter rests at its own trip point, where
* its output moves by its gain times any step of its supply's trip. On the bare vdd (1 nH lead,
* decap, switch current) that closed a loop through the whole chain: the PA oscillated near
* 625 MHz with no drive (idle bench, 270 mA). Rq about 30 ohm (res_high_po w 10.5, l 1 um) into
* Cq about 100 pF (thin-oxide nfet capacitor, W 12000 um, L 1, 1200 fingers of 10 um) filters
* vdd with a 3 ns time constant, about 20 times down at 625 MHz; the inverter's few mA drop
* under 0.1 V across Rq.
xrq vdd vq vss sky130_fd_pr__res_high_po w=10.5 l=1
xcq vss vq vss vss sky130_fd_pr__nfet_01v8 L=1 W=12000 nf=1200 ad=1740 as=1742.9 pd=12348 ps=12368.58
* Input L-section, shunt arm. The buffer's own input at `in` under 0 dBm drive, the fundamental of
* v(gin) / i(lin) with Cm taken off (pa bench with the former 6 nH coil and 16 um Cm): 46 fF with
* 4.4 kohm at tt, 39 fF with 4.9 kohm at ss_cold, 42 fF with 5.0 kohm at ss_hot, 53 fF with 3.9 kohm
* at ff_hot. With the 11 nH input coil (Q 10: 16.6 ohm in series, top level) rfin reads 50 ohm when
* the shunt arm is 33.4 - j166 ohm, i.e. 858 ohm in parallel with 384 fF: an L-section of Q 5.0 from
* the source's 50 ohm down to the coil's loss. Matched on the buffer alone (3.9 to 5.0 kohm, which
* moves 25% with the corner and with its own swing) the same equations ask for a 19 to 21 nH coil,
* a Q of 14 to 16 and 1.8 to 2.0 V at the gate; Rsh sets most of the real part instead, and the
* swing stays near the 1.04 V the chain was tuned with (drive bench, tt, 6 nH coil). Sizes from a
* sweep of the L-section's equations over the four corners' buffer input, the kit's MIM (2.0
* fF/um2 + 0.19 fF/um typical, 2.231 + 0.35 cap high, 1.778 + 0.03 cap low) and Rsh's value at
* each corner: 12.7 um and 1.35 kohm gave a worst S11 of -14.2 dB and 1.11 to 1.14 V at `in`;
* 1.0 kohm -15.1 dB with 1.02 V; 1.5 kohm -13.7 dB. S11, pa bench: -23.9 dB tt, -14.8 dB
* ss_cold, -14.1 dB ss_hot, -14.3 dB ff_hot (-3.3, -3.7, -3.7, -2.8 dB with the 6 nH coil, 16 um
* Cm and no Rsh); the gate's swing 1.05 to 1.09 V (drive bench, all four corners).
* Cm: 12.7 x 12.7 um MIM, 332 fF typical (378 fF cap high at ss, 288 fF cap low at ff_hot), with the
* buffer's 40 to 54 fF and Rsh's 2 fF (the kit's poly-to-substrate C at its `in` end) near the
* 384 fF above.
xcm in vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
* Rsh: res_high_po w 2, l 7 um: 1337 ohm at tt, 1474 ohm ss_cold, 1556 ohm ss_hot, 1183 ohm ff_hot
* (op deck of the resistor alone at each corner's kit header, outside the project). In parallel
* with the buffer's 4.4 kohm it gives 1.03 kohm at tt (pa bench, tt: in reads 1030 ohm with 379 fF).
* The corners move Rsh with the MIM (both high at ss, both low at ff_hot); S11 stays under -14 dB
* at each (pa bench). Cc blocks DC: Rsh carries no DC current and leaves the buffer's bias alone.
xrsh in vss vss sky130_fd_pr__res_high_po w=2 l=7
.ends radlet_ibuf

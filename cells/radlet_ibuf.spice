* radlet_ibuf: input buffer of Radlet. AC-coupled CMOS inverter, self-biased at its own trip point
* by a res_high_po feedback resistor Rf from its output to its gate. The shunt C of the input
* L-section is Cm plus the buffer's own input C; the series coil is outside (top level, lin).
* Ports: in (from the input coil), out (to radlet_drv_pre), vdd, vss.
.subckt radlet_ibuf in out vdd vss
* Cc: 1 pF (22 x 22 um MIM) is about 25 times the inverter's gate C, so the gate keeps about 95%
* of the swing at `in`; with Rf it sets the loop's low pole, far below 2.4 GHz.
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
* Cm: 0.52 pF (16 x 16 um MIM). With the buffer's input C (about 0.15 pF with Miller C) it tunes
* the 6 nH input coil near 2.4 GHz; the series resonance lifts 0.63 V open-circuit to about 1 V
* peak at the gate (tt). The resonance's Q is low (about 1.5), so the cap corners barely detune it.
xcm in vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends radlet_ibuf

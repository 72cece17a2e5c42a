* radlet_pa: top level of the Radlet 2.4 GHz Class-E power amplifier.
* Wires the eight leaf cells, holds the three coils (lumped, Q = 10) and the estimated wire
* loads between blocks. Benches .include this file; no signoff configuration lists it.
* Ports: rfin (0 dBm from 50 ohm), rfout (into 50 ohm), lo (0 = high range, 1 = low range),
* vdd (1.62 to 1.98 V), vss.
.include coil.spice
.include classe_values.spice
* Input coil of the L-section (radlet_ibuf holds its shunt arm, Cm and Rsh): 11 nH, Q 10 (16.6 ohm),
* matches rfin to 50 ohm with that arm (pa bench: S11 -23.9 dB tt, -14.1 dB at worst, ss_hot); a
* larger coil needs a higher-Q, corner-sensitive arm, a smaller one leaves less swing at the gate
.param lin=11n

.subckt radlet_pa rfin rfout lo vdd vss
* Input L-section: series coil; the shunt arm (Cm, Rsh and the buffer's input) is in radlet_ibuf
xlin rfin gin radlet_coil l={lin}
xibuf gin bo vdd_ibuf vss radlet_ibuf
* Driver chain: skewed first stage, taper, split into the segment's path (ps) and the rest of half
* a (pa) and half b (pb); lo holds pa and pb high (ga and gb low) and stops ck, the vcg pump's
* clock, which comes from the chain's own inverter taper
xpre bo lo ps pa pb ck vdd_pre vss radlet_drv_pre
* Last stage: the segment's inverter (ins) on ps switches in both ranges; the rest of half a (ina)
* and half b (inb) in the high range only
xlast ps pa pb gs ga gb vdd_last vss radlet_drv_last
* Cascode switch and its gate bias (high range: vcg pumped by a doubler clocked by ck; low range,
* lo = 1: vcg set by an amplifier so that a CG replica carries I_ref, the pump parked)
xsw d gs ga gb vcg vss radlet_sw
xcgb vcg ck lo vdd_bias vss radlet_cgbias
* Class-E load network: finite DC feed, shunt MIM and series C0, series coil, switched bank
xlfeed vdd d radlet_coil l={lfeed}
xsc d x vss radlet_series_cap
xls x rfout radlet_coil l={ls}
xbank rfout lo vdd_bank vss radlet_capbank
xdecap vdd vss radlet_decap
* Estimated wire resistance of the vdd feed from the pin (where the decap and the feed coil land)
* to each other block, marked as an estimate like the wire loads below: 20 mohm, under a square of
* the top metals (metal 5, 28.5 mohm/sq typical). The kit's metal resistor model
* (res_generic_m5) is not used: ngspice ignores its tnom with an 'unrecognized parameter' warning,
* which the project's ngspice runner counts as a failure. The pa bench reads each block's supply
* current as the current of its feed, that is at the block's vdd port, whatever the block's inside.
rv_ibuf vdd vdd_ibuf 0.02
rv_pre vdd vdd_pre 0.02
rv_last vdd vdd_last 0.02
rv_bias vdd vdd_bias 0.02
rv_bank vdd vdd_bank 0.02
* Estimated wire loads between blocks (the wiring between cells is not drawn); the gates' 30 fF
* of half a shared by the segment (18 fF) and the rest (12 fF) in proportion to their widths
cw_gs gs vss 18f
cw_ga ga vss 12f
cw_gb gb vss 30f
cw_d d vss 40f
cw_x x vss 20f
cw_out rfout vss 30f
cw_vcg vcg vss 10f
* estimated wire load of ck from the driver chain to the pump
cw_ck ck vss 10f
.ends radlet_pa

* radlet_pa: top level of the Radlet 2.4 GHz Class-E power amplifier.
* Wires the eight leaf cells, holds the three coils (lumped, Q = 10) and the estimated wire
* loads between blocks. Benches .include this file; no signoff configuration lists it.
* Ports: rfin (0 dBm from 50 ohm), rfout (into 50 ohm), lo (0 = high range, 1 = low range),
* vdd (1.62 to 1.98 V), vss.
.include coil.spice
.include classe_values.spice
* Input coil of the L-section (radlet_ibuf holds its shunt C): 6 nH, tuned with Cm near 2.4 GHz
.param lin=6n

.subckt radlet_pa rfin rfout lo vdd vss
* Input L-section: series coil, shunt C is the buffer's input (and its Cm)
xlin rfin gin radlet_coil l={lin}
xibuf gin bo vdd vss radlet_ibuf
* Driver chain: skewed first stage, taper, split into halves a and b; lo holds b low; ck, the
* vcg pump's clock, from the chain's own inverter taper
xpre bo lo pa pb ck vdd vss radlet_drv_pre
xlast pa pb ga gb vdd vss radlet_drv_last
* Cascode switch and its gate bias (vcg pumped by a doubler clocked by ck)
xsw d ga gb vcg vss radlet_sw
xcgb vcg ck vdd vss radlet_cgbias
* Class-E load network: finite DC feed, shunt MIM and series C0, series coil, switched bank
xlfeed vdd d radlet_coil l={lfeed}
xsc d x vss radlet_series_cap
xls x rfout radlet_coil l={ls}
xbank rfout lo vdd vss radlet_capbank
xdecap vdd vss radlet_decap
* Estimated wire loads between blocks (the wiring between cells is not drawn)
cw_ga ga vss 30f
cw_gb gb vss 30f
cw_d d vss 40f
cw_x x vss 20f
cw_out rfout vss 30f
cw_vcg vcg vss 10f
* estimated wire load of ck from the driver chain to the pump
cw_ck ck vss 10f
.ends radlet_pa

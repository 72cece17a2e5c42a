* radlet_pa_body: the instance lines and estimated wire loads of radlet_pa, on the nodes of its
* ports rfin rfout lo vdd vss. radlet_pa includes it between .subckt and .ends; the pa bench
* includes it at its own top level, so that each leaf cell is one of the deck's own instances and
* ngspice's .probe p(x...) reaches it (Radlet design notes, Measurement of the losses).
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
* Estimated wire loads between blocks (estimates, until the blocks are drawn)
cw_ga ga vss 30f
cw_gb gb vss 30f
cw_d d vss 40f
cw_x x vss 20f
cw_out rfout vss 30f
cw_vcg vcg vss 10f
* estimated wire load of ck from the driver chain to the pump
cw_ck ck vss 10f

* radlet_pa_model: the Radlet PA with its transistor blocks replaced by the behavioural model.
* The same wiring as the top level radlet_pa (cells/radlet_pa.spice), line for line: the same
* three coils, the kit's radlet_series_cap and radlet_decap cells, and the same estimated wire
* loads; the three devices of model/radlet_pa.va stand in for
*   radlet_ibuf + radlet_drv_pre + radlet_drv_last (and the pump's supply power)  ndrv
*   radlet_sw (no vcg, so no radlet_cgbias and no ck)                              nsw
*   radlet_capbank                                                                 nbank
* Every model parameter is the .param of the same name with the prefix m_ (m_ron_a, ..., m_cswoff),
* which the bench defines, each range with its own set: the switch's parameters (m_ron_a to m_vsw)
* are fitted at the cascode gate bias of the range the deck runs in, and in the low range (losel 1)
* they are the low range's fit (radlet/model_fit.py, range_params), where only the segment gs
* switches: half a's conductance, on-resistance and current limit are then the segment's behind
* the common-gate device at the low range's vcg (its limit when vcg is pulled down), ga stands for
* gs (the driver's low-range duty is gs's), and gb rests low. The compiled model (radlet_pa.osdi) must be loaded before the netlist
* is parsed (pre_osdi), and the cells radlet_series_cap and radlet_decap must be defined.
* Ports: rfin rfout lo vdd vss, as radlet_pa.
*
* The top level gives the coil model (radlet_coil), the input coil's value (lin) and the network
* values (lfeed, ls); its subcircuit radlet_pa is defined but not used here.
.include ../cells/radlet_pa.spice

.subckt radlet_pa_model rfin rfout lo vdd vss
* Input L-section: series coil, shunt C is the driver's input admittance
xlin rfin gin radlet_coil l={lin}
* Driver chain as a memoryless limiter to the gates ga (half a) and gb (half b, held low by lo)
ndrv gin lo vdd ga gb vss radlet_drv_m
.model radlet_drv_m radlet_drv_va f0={m_f0} vin_pk={m_vin_pk} duty_hi={m_duty_hi}
+ duty_lo={m_duty_lo} edge={m_edge} kswing={m_kswing} rin={m_rin} cin={m_cin}
+ cdrv_hi={m_cdrv_hi} cdrv_lo={m_cdrv_lo}
* Cascode switch: two gate-controlled on-conductances and the drain C at d (half a: the segment
* and the rest of half a in the high range, the segment alone in the low range's set)
nsw d ga gb vss radlet_sw_m
.model radlet_sw_m radlet_sw_va ron_a={m_ron_a} ron_b={m_ron_b} ron_cg={m_ron_cg} vth={m_vth} vgw={m_vgw} vgon={m_vgon} isat={m_isat} alpha={m_alpha}
+ cfix={m_cfix} cj0={m_cj0} vj={m_vj} mj={m_mj} cstep={m_cstep} vstep={m_vstep} vsw={m_vsw}
* Class-E load network: finite DC feed, shunt MIM and series C0, series coil, switched bank
xlfeed vdd d radlet_coil l={lfeed}
xsc d x vss radlet_series_cap
xls x rfout radlet_coil l={ls}
nbank rfout lo vdd vss radlet_bank_m
.model radlet_bank_m radlet_bank_va cmim={m_cmim} ron={m_ron} cswoff={m_cswoff}
xdecap vdd vss radlet_decap
* Estimated wire loads between blocks, as in radlet_pa (vcg and ck are not modelled)
cw_ga ga vss 30f
cw_gb gb vss 30f
cw_d d vss 40f
cw_x x vss 20f
cw_out rfout vss 30f
.ends radlet_pa_model

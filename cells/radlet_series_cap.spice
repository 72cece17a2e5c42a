* radlet_series_cap: the Class-E network's capacitors at the switch drain.
* C0 (d to x): the series capacitor of the output branch, also the DC block; with the series coil
* it makes the L-match's series reactance plus the Class-E excess reactance.
* C_sh (d to vss): the linear shunt MIM that the design script adds to the switch's own drain C
* to make the finite-feed shunt C; a linear C also lowers the drain peak.
.subckt radlet_series_cap d x vss
* C0: 4 x 31.5 x 31.5 um, 4 x 2.0 pF = 8.0 pF (the design script's C0).
xc01 d x sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc02 d x sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc03 d x sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc04 d x sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* C_sh: 16.2 x 16.2 um, 0.535 pF (the design script's C_sh: 3.98 pF needed at d, less the
* switch's 2.9 pF and 0.55 pF of bias sample and wiring).
xcs1 d vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
.ends radlet_series_cap

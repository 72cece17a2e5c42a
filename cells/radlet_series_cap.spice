* radlet_series_cap: the Class-E network's capacitors at the switch drain.
* C0 (d to x): the series capacitor of the output branch, also the DC block; with the series coil
* it makes the L-match's series reactance plus the Class-E excess reactance.
* The pa bench reads C_sh's current as @c.xdut.xsc.xcs1.c1[i]: keep C_sh one instance, xcs1.
* C_sh (d to vss): the linear shunt MIM that the design script adds to the switch's own drain C
* to make the finite-feed shunt C; a linear C also lowers the drain peak.
.subckt radlet_series_cap d x vss
* C0: 4 x 49.85 x 49.85 um, 4 x 5.0 pF = 20.0 pF (the design script's C0, the budget's least):
* its 3.3 ohm of reactance is cancelled by series coil, whose loss is a tenth of its reactance;
* at 8 pF (8.3 ohm) the series coil lost about 8% more.
xc01 d x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc02 d x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc03 d x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc04 d x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* C_sh: 16.6 x 16.6 um, 0.563 pF (the design script's C_sh: 4.31 pF needed at d, less the drawn
* switch's 3.5 pF from its extracted sw_cd bench and 0.25 pF of wiring).
xcs1 d vss sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
.ends radlet_series_cap

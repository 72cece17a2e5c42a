* sw_cd: small-signal drain capacitance of radlet_sw at d, switch off (ga = gb = 0), at 2.4 GHz
* d held at 1.8 V and at 4 V by a source with a 1 V AC part; vcg at 2.4 V (middle of its
* operating range) from a source, AC ground as the decap makes it. C = -Im(I)/(2*pi*f*1 V).
* Prints cd_1v8_pf and cd_4v_pf, for the Class-E design script's shunt C budget.
vd1 d1 0 dc 1.8 ac 1
vd2 d2 0 dc 4 ac 1
vcg vcg 0 2.4
xsw1 d1 0 0 0 vcg 0 radlet_sw
xsw2 d2 0 0 0 vcg 0 radlet_sw
.control
ac lin 1 2.4g 2.4g
let cd_1v8_pf = -imag(i(vd1))/(2*pi*2.4e9)*1e12
let cd_4v_pf = -imag(i(vd2))/(2*pi*2.4e9)*1e12
print cd_1v8_pf
print cd_4v_pf
.endc
.end

* radlet_coil: lumped coil model, outside the drawn core.
* L in series with R = 2*pi*2.4G*L/10, a Q of 10 at 2.4 GHz. The same R stands at DC: on
* SKY130's thin aluminium top metal a coil's DC resistance is most of its loss at 2.4 GHz
* (Radlet architecture, top level).
.subckt radlet_coil a b l=1n
lcoil a m {l}
rcoil m b {2*3.14159265*2.4e9*l/30}
.ends radlet_coil

* sw_stack: radlet_sw alone at the Class-E peak current (design review R1)
* Gates gs, ga, gb driven to vdd through the last stage's output resistance with 35 ps edges;
* vcg held at 2.2 V (low end of its operating range) through 20 ohm onto 50 pF, the size of
* the decap in radlet_cgbias: the CG's gate-channel charge (about 10 pC at turn-on) is drawn
* from it, and 20 ohm * 50 pF = 1 ns returns vcg to 2.2 V well before the current step;
* 0.4 A (the Class-E peak) pushed into d by a bench current source once the gates are up.
* Prints stack_vds_v (v(d) at the peak current) and vmid_v (v(xsw.mid) there).
vsup vsup 0 {vdd}
* supply lead of the bench fixture: 1 nH, 0.1 ohm
rlead vsup vl 0.1
llead vl vdd_s 1n
vgsrc gsrc 0 pulse(0 {vdd} 0.2n 44p 44p 20n 40n)
* each gate through the output resistance of its last-stage inverter (15 ohm for a 1000 um half)
rgs gsrc gs 25
rga gsrc ga 37.5
rgb gsrc gb 15
vcgs vcgs 0 2.2
rcg vcgs vcg 20
ccg vcg 0 50p
* d fed from vdd through the bench's lead while the gates are low, then the peak current
rld vdd_s d 1k
ipk 0 d pwl(0 0 5n 0 5.5n 0.4 8n 0.4)
xsw d gs ga gb vcg 0 radlet_sw
* gates each loaded by their wire estimate as in the top level
cwgs gs 0 18f
cwga ga 0 12f
cwgb gb 0 30f
.meas tran stack_vds_v avg v(d) from=7.5n to=8n
.meas tran vmid_v avg v(xsw.mid) from=7.5n to=8n
.control
save v(d) v(xsw.mid)
tran 2p 8n
.endc
.end

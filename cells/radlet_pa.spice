* radlet_pa: top level of the Radlet 2.4 GHz Class-E power amplifier.
* Wires the eight leaf cells, holds the three coils (lumped, Q = 10) and the estimated wire
* loads between blocks (radlet_pa_body.spice). Benches .include this file; no signoff
* configuration lists it.
* Ports: rfin (0 dBm from 50 ohm), rfout (into 50 ohm), lo (0 = high range, 1 = low range),
* vdd (1.62 to 1.98 V), vss.
.include coil.spice
.include classe_values.spice
* Input coil of the L-section (radlet_ibuf holds its shunt C): 6 nH, tuned with Cm near 2.4 GHz
.param lin=6n

.subckt radlet_pa rfin rfout lo vdd vss
* Instance lines and wire loads: one file, also included at the pa bench's top level
.include radlet_pa_body.spice
.ends radlet_pa

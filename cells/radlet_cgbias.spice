* radlet_cgbias: gate bias vcg of the cascode's common-gate (CG) device, in both ranges.
* Wires the reference side (radlet_cgref: ladder, replicas, comparator, the low range's reference
* and amplifier, floor, decap) to the doubler (radlet_cgpump), which lifts vcg above vdd in the high
* range and rests parked by lo in the low range.
* Ports: vcg (out), ck (pump clock, from radlet_drv_pre), lo (0 = high range, 1 = low range,
* static, at vdd in the low range), vdd, vss.
.subckt radlet_cgbias vcg ck lo vdd vss
xref vcg en lo vdd vss radlet_cgref
xpump vcg ck en lo vdd vss radlet_cgpump
* estimated wire load of en between the two cells
cw_en en vss 5f
.ends radlet_cgbias

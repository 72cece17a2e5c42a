* fit_bank: radlet_capbank alone at 2.4 GHz, seen from rfout, in both ranges, for the bank
* parameters of the Radlet behavioural model. Includes fit_cells.spice (the kit header with the
* corner's vdd, the cells). As the bank_rc bench: rfout from a source of 0 V DC and 1 V AC, vdd
* from {vdd}; lo = 0 (high range, the switches on) in the first .ac, lo = vdd (low range) in the
* second. Writes fit_bank_hi.txt and fit_bank_lo.txt: i(vrf), complex (Y = -i(vrf) at 1 V).
.include fit_cells.spice
* cascode gate bias (unused here; the caller rewrites this line as in the other fit decks)
.param vcg=2.4
.param losel=0
vsup vdd 0 {vdd}
vlo lo 0 {losel*vdd}
vrf rfout 0 dc 0 ac 1
xbank rfout lo vdd 0 radlet_capbank
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.4g 2.4g
wrdata fit_bank_hi.txt i(vrf)
alterparam losel=1
reset
ac lin 1 2.4g 2.4g
wrdata fit_bank_lo.txt i(vrf)
.endc
.end

# Datasheet: radlet_ibuf, radlet_drv_pre, radlet_drv_last (schematic, first cut)

Input coil lin = 6 nH (Q 10) in cells/radlet_pa.spice; Cm 0.52 pF, Cc 1 pF, Rf about 10 kohm.
Buffer inverter 24/16 um; s1 pfet 40 um, nfet 8 um at L 0.3 (skewed trip); s2 12/40 um; s3 per
half stacked nfets 64 + 64 um, pfet 64 um (b: NAND with lob); last stage per half nfet 100 um,
pfet 320 um. Each gate load: nfet_01v8 W 1000 L 0.15 (nf 100) plus 30 fF.

Simulated with `signoff sim signoff/radlet.toml BENCH --corner C` (schematic, no mismatch):

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| drive.edge_ps (worst 20-80% at ga) | 43.3 | no value (no switching) | 42.2 | <= 35 tt, <= 50 ss |
| drive.duty_pct | 45.4 | no value (ga never above vdd/2) | 47.6 | 45 +- 2 |
| drive.drive_mw (high range) | 34.99 | 12.3 (chain not switching) | 46.5 | <= 35 tt |
| drive.drive_lo_mw (low range) | 19.4 | 11.0 (chain not switching) | 25.7 | <= 20 tt |
| drive.gswing_v (buffer gate, peak) | 1.04 | 1.01 | 1.04 | >= 0.6 ss_cold |
| drive.gb_lo_v (gb max, low range) | 0.0013 | 0.0009 | 0.0019 | low |
| drive.gate_after_v (ga, gb from 5 ns after stop) | 1.7e-6 | 7.0e-7 | 1.2e-4 | <= 0.1 |
| drive.idle_ma (no drive, buffer + drivers) | 0.44 | 0.023 | 1.29 | <= 5 |
| ibuf_start.settle_ns | 5.8 | 10.6 | 2.9 | <= 100 (aim 10) |
| ibuf_start.bias_v (self-bias point) | 0.776 | 0.686 | 0.831 | - |
| ibuf_loop.pm_deg | 88.4 (fc 149 MHz) | 80.4 (59 MHz) | 94.9 (144 MHz) | >= 45 |

ss_cold figures of the drive bench come from its run.log (the run is void there because the
edge measures find no edge). ss_hot was not run. No mismatch samples were run. No plots yet.

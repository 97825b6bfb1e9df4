* load: cr_top, load plateaus 0.5 -> 1.5 -> 1.0 mA with 1 ns edges, converter running
* Figures (benches/post.py load): vout_err_mv (worst plateau average against 0.55 V),
* undershoot_mv (0.5 mA average minus the minimum within 2 us of the step), ripple_mv (1 mA
* plateau), t_cross_ns (step to the source device taking 0.1 mA more), overlap_ua.
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc
vsup vin_src 0 {vdd}
vfb vout fb 0
* load through an ammeter: 0.5 mA, at 2.5 us to 1.5 mA, at 5 us to 1.0 mA, 1 ns edges
vml vout vl 0
iload vl 0 pwl(0 0.5m 2.5u 0.5m 2.501u 1.5m 5u 1.5m 5.001u 1.0m)
.save v(vout) i(vml) @n.xtop.xldo.xpass.xmp.nsg13_lv_pmos[ids] @n.xtop.xldo.xpass.xmn.nsg13_lv_nmos[ids]
.control
tran 0.2n 7.5u 0 1n
wrdata load.txt v(vout) i(vml) @n.xtop.xldo.xpass.xmp.nsg13_lv_pmos[ids] @n.xtop.xldo.xpass.xmn.nsg13_lv_nmos[ids]
.endc
.end

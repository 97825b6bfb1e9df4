* ldo_dc: cr_top, converter stopped. Source-only (SNK_EN low) with a 1 mA load, then sink-only
* (SRC_EN low) with 0.5 mA sourced into VOUT; vout_err_mv = the larger error of the two operating
* points, signed (benches/post.py ldo_dc; the row runs it over mismatch samples).
.param conv_en=0 src_en=1 snk_en=0
.include benches/top_bench.inc
vsup vin_src 0 {vdd}
vfb vout fb 0
iload vout 0 1m
isrcl 0 vout 0
.csparam vddc={vdd}
.control
* each op makes a new plot: carry the first result across in a control variable
op
let e_src = (v(vout) - 0.55) * 1000
set e_src_val = "$&e_src"
alter vsnken dc = $&vddc
alter vsrcen dc = 0
alter iload dc = 0
alter isrcl dc = 0.5m
op
let e_snk = (v(vout) - 0.55) * 1000
let e_src = $e_src_val
echo "vout_src_err_mv = $&e_src"
echo "vout_snk_err_mv = $&e_snk"
* the worst of the two is taken by benches/post.py ldo_dc from this file (one row: source-only, sink-only)
wrdata ldo_dc.txt e_src e_snk
.endc
.end

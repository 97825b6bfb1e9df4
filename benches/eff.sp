* eff: cr_top at 1 mA, converter running. eff_pct = avg(V_OUT I_load) / avg(V_IN I_VIN), with V_IN
* at the regulator's pin (after the 1 ohm of supply wiring), over settled whole 80 ns periods.
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc
vsup vin_src 0 {vdd}
vfb vout fb 0
vml vout vl 0
iload vl 0 1m
.save v(vout) i(vml) v(vin) i(vsup)
.control
tran 0.2n 3u 0 1n
let iin = -i(vsup)
wrdata eff.txt v(vout) i(vml) v(vin) iin
.endc
.end

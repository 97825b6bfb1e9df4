*-------------------------------------------------------------------------------
* eff_run.inc    Efficiency run on cr_top at a load of {iload}
*-------------------------------------------------------------------------------
* P_in is taken at the regulator's pin, after the bench's 1 ohm of supply wiring.
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    {vdd}
vfb    vout     fb   0
vml    vout     vl   0                                  ; load ammeter
iload  vl       0    {iload}

*---- Run -----------------------------------------------------------------------
.save v(vout) i(vml) v(vin) i(vsup)
.control
tran 0.2n 3u 0 1n
let iin = -i(vsup)
wrdata eff.txt v(vout) i(vml) v(vin) iin
.endc

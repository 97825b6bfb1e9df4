*-------------------------------------------------------------------------------
* load.sp    Load steps on cr_top, converter running
*-------------------------------------------------------------------------------
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    {vdd}
vfb    vout     fb   0
vml    vout     vl   0                                                   ; load ammeter
iload  vl       0    pwl(0 0.5m 2u 0.5m 2.001u 1.5m 4u 1.5m 4.001u 1.0m)  ; 1 ns edges

*---- Run -----------------------------------------------------------------------
* Each plateau lasts 2 us. VOUT settles in 0.5-0.8 us after each step, and the
* settled averages read 0.2-0.4 mV further from 0.55 V than over 2.5 us plateaus.
* The pass currents are read across their 0.5 ohm straps in cr_top.
.save v(vout) i(vml) v(vin) v(xtop.vinp) v(xtop.vssp)
.control
tran 0.2n 6u 0 1n
let imp = (v(vin) - v(xtop.vinp)) / 0.5
let imn = v(xtop.vssp) / 0.5
wrdata load.txt v(vout) i(vml) imp imn
.endc
.end

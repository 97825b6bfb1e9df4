*-------------------------------------------------------------------------------
* load.sp    Load steps on cr_top, converter running
*-------------------------------------------------------------------------------
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/light_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    {vdd}
vfb    vout     fb   0
vml    vout     vl   0                                                         ; load ammeter
iload  vl       0    pwl(0 0.5m 1.2u 0.5m 1.201u 1.5m 3.2u 1.5m 3.201u 1.0m)  ; 1 ns edges

*---- Run -----------------------------------------------------------------------
* The run starts from the settled 0.5 mA state, so the first plateau (1.2 us) only has to
* hold enough whole periods for the post script's settled average. The 1.5 mA plateau lasts
* the 2 us in which the undershoot is taken, and the 1.0 mA plateau 1.4 us, which leaves
* at least 1.3 us of it settled at every corner. VOUT settles in 0.5-0.8 us after each
* step by the post script's rule, but its tail runs on through the compensation zero, so
* the 1.0 mA average reads 0.1-0.35 mV higher than over 2 us.
* The pass currents are read across their 0.5 ohm straps in cr_top.
.save v(vout) i(vml) v(vin) v(xtop.vinp) v(xtop.vssp)
.control
tran 0.2n 4.6u 0 1n
let imp = (v(vin) - v(xtop.vinp)) / 0.5
let imn = v(xtop.vssp) / 0.5
wrdata load.txt v(vout) i(vml) imp imn
.endc
.end

*-------------------------------------------------------------------------------
* psrr.sp    Rejection of a 1 MHz input tone, cr_top at 1 mA
*-------------------------------------------------------------------------------
* The tone starts at 2.44 us, the --t-on that signoff/cumreg.toml gives the post script, after
* two 0.96 us averages have shown the typed state settled. From 2.4 us the tt run stopped at
* 3.22 us with the time step too small at VIN.
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/run_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    sin({vdd} 20m 1meg 2.44u)
vfb    vout     fb   0
vml    vout     vl   0                                  ; load ammeter
iload  vl       0    1m

*---- Run -----------------------------------------------------------------------
.save v(vout) v(vin) v(vin_src)
.control
tran 0.2n 5.44u 0 1n
wrdata psrr.txt v(vout) v(vin) v(vin_src)
.endc
.end

*-------------------------------------------------------------------------------
* psrr.sp    Rejection of a 1 MHz input tone, cr_top at 1 mA
*-------------------------------------------------------------------------------
* The tone starts at t_on = 1.04 us, the --t-on that signoff/cumreg.toml gives the post script,
* after two 0.48 us averages have shown the typed state settled; the run ends 3 us later.
* psrr_centre sets its own t_on. Tone starts of 2.4, 3.0 and 3.2 us stopped the tt run
* 0.82 or 1.82 us into the tone with the time step too small at VIN (notes 61 and 78): a new
* t_on is run at every corner before it is taken.
.param conv_en=1 src_en=1 snk_en=1
.param t_on=1.04u
.csparam t_stop={t_on + 3u}
.include benches/top_bench.inc
.include benches/run_ic.inc

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    sin({vdd} 20m 1meg {t_on})
vfb    vout     fb   0
vml    vout     vl   0                                  ; load ammeter
iload  vl       0    1m

*---- Run -----------------------------------------------------------------------
.save v(vout) v(vin) v(vin_src)
.control
tran 0.2n $&t_stop 0 1n
wrdata psrr.txt v(vout) v(vin) v(vin_src)
.endc
.end

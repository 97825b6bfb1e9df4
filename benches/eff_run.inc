*-------------------------------------------------------------------------------
* eff_run.inc    Efficiency run on cr_top at a load of {iload}
*-------------------------------------------------------------------------------
* The including deck gives the initial state and the run's length t_run. P_in is taken
* at the regulator's pin, after the bench's 1 ohm of supply wiring.
.param conv_en=1 src_en=1 snk_en=1
.include benches/top_bench.inc
.csparam t_run_c = {t_run}

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    {vdd}
vfb    vout     fb   0
vml    vout     vl   0                                  ; load ammeter
iload  vl       0    {iload}

*---- Run -----------------------------------------------------------------------
.save v(vout) i(vml) v(vin) i(vsup)
.control
tran 0.2n $&t_run_c 0 1n
let iin = -i(vsup)
wrdata eff.txt v(vout) i(vml) v(vin) iin
.endc

*-------------------------------------------------------------------------------
* eff.sp    Efficiency of cr_top at 1 mA
*-------------------------------------------------------------------------------
* From the settled 1 mA state VOUT settles within 0.5 us, so 2 us leave 1.5 us of whole
* periods for the averages.
.param iload=1m t_run=2u
.include benches/eff_run.inc
.include benches/run_ic.inc
.end

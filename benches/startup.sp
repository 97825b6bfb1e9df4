*-------------------------------------------------------------------------------
* startup.sp    Power-up of cr_top from a VIN ramp, converter stopped
*-------------------------------------------------------------------------------
.param conv_en=0 src_en=1 snk_en=1
.include benches/top_bench.inc

* The clock starts once VIN is up, as from logic on the same rail; before then it would only
* toggle the gate's input inverter, at four times the cost of the run.
.param t_clk={tramp}

*---- Stimulus ------------------------------------------------------------------
vsup   vin_src  0    pwl(0 0 {tramp} {vdd})
vfb    vout     fb   0
rload  vout     0    1.1k                               ; 0.5 mA at 0.55 V

*---- Run -----------------------------------------------------------------------
.save v(vout) v(vin)
* Nothing switches during the ramp, so a long ramp gets a 10 ns step ceiling. Once the clock
* runs, its edges set the steps anyway.
.tran 0.5n {tramp+5u} 0 {tramp > 5u ? 10n : 2n} uic
.control
run
wrdata startup.txt v(vout) v(vin)
.endc
.end

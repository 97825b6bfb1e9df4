* startup: cr_top, VIN ramps 0 -> vdd in {tramp}, converter stopped, a 0.5 mA load (1.1 kohm: a
* load that draws 0.5 mA at 0.55 V and nothing without a supply). t_settle_us: from VIN entering
* its specified range (>= 1.08 V) until VOUT is within 0.55 V +/- 25 mV for good (benches/post.py
* startup). The run goes on 12 us after the ramp.
.param conv_en=0 src_en=1 snk_en=1
.include benches/top_bench.inc
vsup vin_src 0 pwl(0 0 {tramp} {vdd})
vfb vout fb 0
rload vout 0 1.1k
.save v(vout) v(vin)
.tran 0.5n {tramp+12u} 0 2n uic
.control
run
wrdata startup.txt v(vout) v(vin)
.endc
.end

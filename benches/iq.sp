* iq: cr_top, no load, converter stopped (CONV_EN low, clock running into the gated counter),
* from .ic; iin_ua = average input current over the last 2 us (benches/post.py iq).
.param conv_en=0 src_en=1 snk_en=1
.include benches/top_bench.inc
.include benches/conv_ic.inc
vsup vin_src 0 {vdd}
vfb vout fb 0
.save i(vsup)
.control
tran 0.2n 2.5u 0 1n
let iin = -i(vsup)
wrdata iq.txt iin
.endc
.end

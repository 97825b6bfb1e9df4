* The bench around cr_top, shared by the top-level decks (architecture: Benches).
* The including deck gives: the supply source on node vin_src, the load on vout, the FB
* connection (a 0 V source from vout to fb, or the loop-breaking AC source), and the parameters
*   conv_en  1: the converter runs (CONV_EN rises at t_conv), 0: stopped
*   src_en, snk_en  1: enabled
.include cells/cr_conv.sp
.include cells/cr_top.sp
.param t_conv=5n
* VIN through 1 ohm of supply wiring
rvin vin_src vin 1
* 50 MHz clock through 50 ohm, 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
* reference and tester window levels through 1 kohm
vvref vref_src 0 0.55
rvref vref_src vref 1k
vwlo wlo_src 0 0.525
rwlo wlo_src vwin_lo 1k
vwhi whi_src 0 0.575
rwhi whi_src vwin_hi 1k
* enables through 50 ohm, 100 ps edges; the counter starts from reset as CONV_EN rises at t_conv
vconv conv_src 0 pwl(0 0 {t_conv} 0 {t_conv+100p} {vdd*conv_en})
rconv conv_src conv_en 50
ven en_src 0 {vdd}
ren en_src en 50
vsrcen srcen_src 0 {vdd*src_en}
rsrcen srcen_src src_en 50
vsnken snken_src 0 {vdd*snk_en}
rsnken snken_src snk_en 50
* test strobe idle low (comparators in reset, latches holding)
vclkc clkc_src 0 0
rclkc clkc_src clk_cmp 50
* the bench's 200 pF load decap
cbench vout 0 200p
xtop vin 0 vout fb vref clk conv_en en en en en src_en snk_en clk_cmp vwin_lo vwin_hi above_lo below_hi
+ cr_top

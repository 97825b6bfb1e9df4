*-------------------------------------------------------------------------------
* blk_decap.sp    cr_decap capacitance and leakage at 0.55 V
*-------------------------------------------------------------------------------
*---- Output held at 0.55 V -----------------------------------------------------
vout_s  vs    0     dc 0.55 ac 1
rs      vs    vout  1  ; regulator output, not a level
xdut    vout  0     cr_decap

*---- Figures -------------------------------------------------------------------
.control
* leakage at 0.55 V
op
let il = -i(vout_s) * 1e6
echo "ileak_ua = $&il"
* capacitance at the 1 MHz tone
ac lin 1 1meg 1meg
let y = -i(vout_s) / v(vout)
let c1 = imag(y) / (2 * pi * 1e6) * 1e9
echo "cdec_nf = $&c1"
.endc
.end

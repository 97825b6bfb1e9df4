blk_decap: MOS decap on VOUT, small-signal capacitance and gate leakage at 0.55 V
* VOUT held at the regulated 0.55 V through 1 ohm (it is the supply's output, not a 1 kohm level).
* cdec_nf: Im(Y)/(2 pi f) at 1 MHz (the rejection bench's tone), Y = I/V at the cell's pin.
* ileak_ua: DC current into VOUT at 0.55 V (gate tunnelling and junction leakage).

vout_s vs 0 dc 0.55 ac 1
rs vs vout 1
xdut vout 0 cr_decap

.control
op
let il = -i(vout_s) * 1e6
echo "ileak_ua = $&il"
ac lin 1 1meg 1meg
let y = -i(vout_s) / v(vout)
let c1 = imag(y) / (2 * pi * 1e6) * 1e9
echo "cdec_nf = $&c1"
.endc
.end

*-------------------------------------------------------------------------------
* blk_tcmp.sp    Window verdicts 10 mV about each edge
*-------------------------------------------------------------------------------

*---- Supply, window levels and FB ---------------------------------------------
* FB visits 10 mV inside the LO edge, inside the HI edge, outside the LO edge and
* outside the HI edge, one strobe each. Right verdicts: 11, 11, 01, 10.
vsup  vsup   0        {vdd}
rsup  vsup   vin      1
vlo   vlo_s  0        0.525
rlo   vlo_s  vwin_lo  1k                             ; tester's source
vhi   vhi_s  0        0.575
rhi   vhi_s  vwin_hi  1k
vfb   fb_s   0        pwl(0 0.535  165n 0.535  165.1n 0.565  325n 0.565  325.1n 0.515  485n 0.515  485.1n 0.585)
rfb   fb_s   fb       1                              ; VOUT, stiff

*---- Strobe -------------------------------------------------------------------
* One 50 MHz cycle per state, 145 ns after FB moved: strobes rise at 150 ns + k * 160 ns.
vck   ck_s   0        pulse(0 {vdd} 149.95n 100p 100p 9.9n 160n)
rck   ck_s   clk_cmp  50

*---- Device under test and loads ----------------------------------------------
xdut  vin 0 fb vwin_lo vwin_hi clk_cmp above_lo below_hi cr_tcmp
xlan  0    above_lo  0    0    sg13_lv_nmos  w=0.42u  l=0.13u  ng=1   ; flip-flop D input
xlap  vin  above_lo  vin  vin  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1
xlbn  0    below_hi  0    0    sg13_lv_nmos  w=0.42u  l=0.13u  ng=1
xlbp  vin  below_hi  vin  vin  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1
Cw_above_lo  above_lo  0  5f                           ; 50 um of M2
Cw_below_hi  below_hi  0  5f

* The latches start at 00, so that the first strobe sets both outputs and every
* output edge is timed.
.ic v(xdut.qa)=0 v(xdut.qab)={vdd} v(xdut.qb)=0 v(xdut.qbb)={vdd}

.save v(clk_cmp) v(above_lo) v(below_hi) v(vin)
.tran 0.2n 800n

.control
run
let vh = v(vin)[0] / 2

*---- Verdicts, 0.5 ns before the next strobe slot -----------------------------
let want_a = vector(4)
let want_b = vector(4)
let want_a[0] = 1
let want_a[1] = 1
let want_a[2] = 0
let want_a[3] = 1
let want_b[0] = 1
let want_b[1] = 1
let want_b[2] = 1
let want_b[3] = 0
let nbad = 0
let k = 0
while k lt 4
  let tr = 309.5e-9 + 160e-9 * k
  meas tran m_a find v(above_lo) at=$&tr
  meas tran m_b find v(below_hi) at=$&tr
  let ga = m_a gt vh
  let gb = m_b gt vh
  if ga ne want_a[k]
    let nbad = nbad + 1
  end
  if gb ne want_b[k]
    let nbad = nbad + 1
  end
  let k = k + 1
end
let r7 = nbad eq 0
echo "r7_ok = $&r7"

*---- Hold through each reset phase --------------------------------------------
* From 0.5 ns after each falling edge to the next strobe slot, both outputs stay
* within 10 % of their rail.
let nhold = 0
let k = 0
while k lt 4
  let t1 = 160.5e-9 + 160e-9 * k
  let t2 = 309.9e-9 + 160e-9 * k
  meas tran m_amax max v(above_lo) from=$&t1 to=$&t2
  meas tran m_amin min v(above_lo) from=$&t1 to=$&t2
  meas tran m_bmax max v(below_hi) from=$&t1 to=$&t2
  meas tran m_bmin min v(below_hi) from=$&t1 to=$&t2
  let swa = m_amax - m_amin
  let swb = m_bmax - m_bmin
  if swa gt 0.2 * vh
    let nhold = nhold + 1
  end
  if swb gt 0.2 * vh
    let nhold = nhold + 1
  end
  let k = k + 1
end
let hold = nhold eq 0
echo "hold_ok = $&hold"

*---- Decision time ------------------------------------------------------------
* Strobe 0 sets both outputs, strobe 2 clears ABOVE_LO, strobe 3 sets ABOVE_LO and
* clears BELOW_HI.
meas tran m_c0 when v(clk_cmp)=vh rise=1
meas tran m_c6 when v(clk_cmp)=vh rise=3
meas tran m_c9 when v(clk_cmp)=vh rise=4
meas tran m_a0 when v(above_lo)=vh rise=1
meas tran m_b0 when v(below_hi)=vh rise=1
meas tran m_a6 when v(above_lo)=vh fall=1
meas tran m_a9 when v(above_lo)=vh rise=2
meas tran m_b9 when v(below_hi)=vh fall=1
let dv = vector(5)
let dv[0] = m_a0 - m_c0
let dv[1] = m_b0 - m_c0
let dv[2] = m_a6 - m_c6
let dv[3] = m_a9 - m_c9
let dv[4] = m_b9 - m_c9
let dns = vecmax(dv) * 1e9
echo "decision_ns = $&dns"
.endc
.end

blk_tcmp: window comparator verdicts 10 mV inside and outside each window edge (R7), hold through reset (R8)
* FB steps 0.535 (inside LO edge), 0.565 (inside HI edge), 0.515 (outside LO), 0.585 (outside HI) V,
* one strobe each. Right verdicts (ABOVE_LO BELOW_HI): 11, 11, 01, 10. Each verdict is read 0.5 ns
* before the next strobe would come, as the sequencer reads it. The latches start at 00 (.ic) so the first strobe
* sets both outputs; later steps clear and set them again: every output edge is timed.

* Supply and levels: VIN through 1 ohm, window levels and FB through 1 kohm, strobe through 50 ohm.
vsup vsup 0 {vdd}
rsup vsup vin 1
vlo  vlo_s 0 0.525
rlo  vlo_s vwin_lo 1k
vhi  vhi_s 0 0.575
rhi  vhi_s vwin_hi 1k
* FB steps 5 ns after each strobe's falling edge, 100 ps edges, and settles ~145 ns (7 tau of the cell's
* 10 kohm / 2 pF input filters) before the next strobe.
vfb  fb_s 0 pwl(0 0.535 165n 0.535 165.1n 0.565 325n 0.565 325.1n 0.515 485n 0.515 485.1n 0.585)
rfb  fb_s fb 1k
* CLK_CMP as the sequencer strobes it: one 50 MHz cycle (10 ns high, 100 ps edges, through 50 ohm) per
* state, after the state has settled; strobes k = 0..3 rise at 150 ns + k*160 ns. Low = reset.
vck  ck_s 0 pulse(0 {vdd} 149.95n 100p 100p 9.9n 160n)
rck  ck_s clk_cmp 50

xdut vin 0 fb vwin_lo vwin_hi clk_cmp above_lo below_hi cr_tcmp

* Output loads: one kit flip-flop D input each (sg13g2_dfrbp_1: D drives one 0.42u/0.13u NMOS and one
* 0.42u/0.13u PMOS gate), as MOS gate capacitors, plus the wire to the sequencer.
xlan 0 above_lo 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xlap vin above_lo vin vin sg13_lv_pmos w=0.42u l=0.13u ng=1
xlbn 0 below_hi 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xlbp vin below_hi vin vin sg13_lv_pmos w=0.42u l=0.13u ng=1
Cw_above_lo above_lo 0 5f   ; ~50 um of M2 to the sequencer's flip-flop
Cw_below_hi below_hi 0 5f   ; ~50 um of M2 to the sequencer's flip-flop

* Defined start: both latches hold 0 (ABOVE_LO = BELOW_HI = 0).
.ic v(xdut.qa)=0 v(xdut.qab)={vdd} v(xdut.qb)=0 v(xdut.qbb)={vdd}

.save v(clk_cmp) v(above_lo) v(below_hi) v(vin) v(fb)
.tran 0.2n 800n

.control
run
let vh = v(vin)[0] / 2
* ---- verdicts, read 0.5 ns before the next strobe slot (strobe k at 150 ns + 160 ns*k, k = 0..3)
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
* ---- hold: in each reset phase (CLK_CMP low, from 0.5 ns after its fall to the next strobe slot) both
* latched outputs stay within 10 % of the rail they sit on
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
* ---- decision time: CLK_CMP rise to each latched-output edge (strobe 0: both rise; strobe 2: ABOVE_LO
* falls; strobe 3: ABOVE_LO rises, BELOW_HI falls)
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

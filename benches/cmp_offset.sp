cmp_offset: test comparator offset at each window edge, from the latched outputs
* FB ramps up across VWIN_LO, steps and settles, then ramps up across VWIN_HI, strobed at 50 MHz. Each
* verdict is read 1 ns before the next strobe, as the sequencer reads it.
*   offset_mv    = FB at the strobe whose verdict first reads ABOVE_LO = 1, minus VWIN_LO
*   offset_hi_mv = FB at the strobe whose verdict first reads BELOW_HI = 0, minus VWIN_HI
* Both signed; FB and the window levels are taken at the pins.
* Two passes in one run (the mismatch sample is kept across alterparam/reset):
*   coarse: 24 strobes at 2.5 mV from 30 mV below each edge to 30 mV above (finds the edge to 2.5 mV;
*           a +-15 mV span left 10 of 30 ff_hot mismatch samples without a figure);
*   fine:   30 strobes at 0.3 mV over a 9 mV span placed from the coarse result (the resolution).
* The cell's ~22 ns input filters make FB's gates lag the pin by 22 ns x the ramp rate: ~2.8 mV in the
* coarse pass (the fine span allows for it) and ~0.3 mV in the fine pass (reads as +0.3 mV on both figures).

* Supply and levels: VIN through 1 ohm, window levels and FB through 1 kohm, strobe through 50 ohm.
vsup vsup 0 {vdd}
rsup vsup vin 1
vlo  vlo_s 0 0.525
rlo  vlo_s vwin_lo 1k
vhi  vhi_s 0 0.575
rhi  vhi_s vwin_hi 1k
* FB: hold fbl0 to strobe 1 (30 ns), ramp to fbl1 over n strobes, step to fbh0 and settle 9 strobes
* (180 ns, 8 tau of the input filter), ramp to fbh1 over n strobes. Strobe k sees fbl0 + (k-1)*step on the
* LO ramp (k = 1..n) and fbh0 + (k-kh-1)*step on the HI ramp (k = kh+1..kh+n, kh = n + 10; strobe kh
* reads the settled fbh0 and must say BELOW_HI = 1).
.param n = 24
.param fbl0 = 0.495
.param fbh0 = 0.545
.param step = 2.5m
.param fbl1 = {fbl0 + n*step}
.param fbh1 = {fbh0 + n*step}
.param ta = 30n
.param tb = {30n + n*20n}
.param tc = {40n + n*20n}
.param td = {30n + (n + 10)*20n}
.param te = {30n + (2*n + 10)*20n}
.param tstop = {te + 20n}
vfb  fb_s 0 pwl(0 {fbl0} {ta} {fbl0} {tb} {fbl1} {tc} {fbh0} {td} {fbh0} {te} {fbh1})
rfb  fb_s fb 1k
* CLK_CMP: 50 MHz, 100 ps edges, rising (mid-edge) at 10 ns + k*20 ns. Low = reset.
vck  ck_s 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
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

.save v(above_lo) v(below_hi) v(vin) v(fb) v(vwin_lo) v(vwin_hi)
.tran 1n {tstop}

.control
* Uniform 1 ns grid (the .tran step): index i is t = i ns. Strobe k rises at index 10 + 20k; its verdict
* is read at index 29 + 20k (1 ns before strobe k+1).
let pass = 0
let nst = 24
let good = 1
while pass lt 2
  if pass eq 1
    alterparam n = 30
    alterparam step = 0.3m
    alterparam fbl0 = $&x_lo
    alterparam fbh0 = $&x_hi
    reset
    let nst = 30
  end
  run
  linearize v(above_lo) v(below_hi) v(vin) v(fb) v(vwin_lo) v(vwin_hi)
  let vh = v(vin)[0] / 2
  let al = v(above_lo)
  let bh = v(below_hi)
  let fbv = v(fb)
  let vlo = v(vwin_lo)
  let vhi = v(vwin_hi)
* ---- LO edge, strobes 1..nst: the first verdict must read 0, a later one 1.
  let f_lo = 0
  if al[49] gt vh
    let good = 0
  end
  let k = 2
  while k le nst
    if f_lo eq 0
      let i = 29 + 20 * k
      if al[i] gt vh
        let j = 10 + 20 * k
        let s_lo = fbv[j]
        let w_lo = vlo[j]
        let f_lo = 1
      end
    end
    let k = k + 1
  end
* ---- HI edge, strobes kh..kh+nst-1: the first verdict must read 1, a later one 0.
  let kh = nst + 10
  let f_hi = 0
  let i = 29 + 20 * kh
  if bh[i] lt vh
    let good = 0
  end
  let k = kh + 1
  while k lt kh + nst
    if f_hi eq 0
      let i = 29 + 20 * k
      if bh[i] lt vh
        let j = 10 + 20 * k
        let s_hi = fbv[j]
        let w_hi = vhi[j]
        let f_hi = 1
      end
    end
    let k = k + 1
  end
  if f_lo eq 0
    let good = 0
  end
  if f_hi eq 0
    let good = 0
  end
  if good eq 0
    let pass = 2
  end
* fine span: 7.5 mV below the coarse flip point to 1.5 mV above it
  if pass eq 0
    let x_lo = s_lo - 7.5m
    let x_hi = s_hi - 7.5m
  end
  let pass = pass + 1
end
if good eq 1
  let off_lo = 1000 * (s_lo - w_lo)
  let off_hi = 1000 * (s_hi - w_hi)
  echo "offset_mv = $&off_lo"
  echo "offset_hi_mv = $&off_hi"
end
.endc
.end

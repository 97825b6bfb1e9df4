*-------------------------------------------------------------------------------
* blk_conv.sp    cr_conv level, output resistance, efficiency and gate timing
*-------------------------------------------------------------------------------
.include cells/cr_conv.sp

*---- Supply, clock and enables -------------------------------------------------
Vsup   sup   0        {vdd}
Rin    sup   vin      1
Vclk   ck0   0        pulse(0 {vdd} 2n 100p 100p 9.9n 20n)  ; 50 MHz, 100 ps edges
Rclk   ck0   clk      50
Ven    en0   0        pwl(0 0 5n 0 5.1n {vdd})              ; counter starts from reset
Ren    en0   conv_en  1k
Vent   ent0  0        {vdd}                                 ; EN0..EN3 high
Rent   ent0  ent      1k

*---- Output held at 0.55 V, then 0.50 V ----------------------------------------
Vhold  hold  0        pwl(0 0.55 570n 0.55 580n 0.50)
Rhold  vout  hold     0.5

*---- Crossing levels, not connected --------------------------------------------
Vh50   v50   0        {vdd/2}
Vh10   v10   0        {vdd*0.1}
Vh90   v90   0        {vdd*0.9}

*---- Converter -----------------------------------------------------------------
xconv  vin  0  vout  clk  conv_en  ent  ent  ent  ent  cr_conv

* flying capacitors start parked
.ic v(xconv.xs0.TOP)=0.55 v(xconv.xs0.BOT)=0
+   v(xconv.xs1.TOP)=0.55 v(xconv.xs1.BOT)=0
+   v(xconv.xs2.TOP)=0.55 v(xconv.xs2.BOT)=0
+   v(xconv.xs3.TOP)=0.55 v(xconv.xs3.BOT)=0

.save v(sup) v(vin) v(vout) i(vhold) v(v50) v(v10) v(v90)
+ v(xconv.p1_0) v(xconv.p1b_0) v(xconv.p2_0) v(xconv.p2b_0)
+ v(xconv.p1_1) v(xconv.p1b_1) v(xconv.p2_1) v(xconv.p2b_1)
+ v(xconv.p1_2) v(xconv.p1b_2) v(xconv.p2_2) v(xconv.p2b_2)
+ v(xconv.p1_3) v(xconv.p1b_3) v(xconv.p2_3) v(xconv.p2b_3)

*---- Run and figures -----------------------------------------------------------
* Each level settles for three periods (240 ns) and is averaged over four whole 80 ns periods.
.tran 0.5n 1130n

.control
run
* A failed meas leaves its vector unchanged, so every m_ vector is set to a sentinel first.
let ok = 0
let nmeas = 0
let iin = v(sup) - v(vin)
let pin = v(vin)*iin
* windows A (0.55 V) and B (0.50 V)
let m_ia = -1
let m_va = -1
let m_pa = -1
let m_ib = -1
let m_vb = -1
let m_pb = -1
meas tran m_ia avg i(vhold) from=245n to=565n
meas tran m_va avg v(vout)  from=245n to=565n
meas tran m_pa avg pin      from=245n to=565n
meas tran m_ib avg i(vhold) from=805n to=1125n
meas tran m_vb avg v(vout)  from=805n to=1125n
meas tran m_pb avg pin      from=805n to=1125n
let okdc = (m_va gt 0) and (m_vb gt 0) and (m_pa gt 0) and (m_pb gt 0) and (m_ib gt m_ia)
if okdc
  let rout = (m_va - m_vb)/(m_ib - m_ia)
  let voc = m_va + m_ia*rout
* efficiency at 1 mA, P_in linear in I_out
  let kp = (m_pb - m_pa)/(m_ib - m_ia)
  let p1m = m_pa + kp*(1e-3 - m_ia)
  let v1m = voc - 1e-3*rout
  let eff = 100*v1m*1e-3/p1m
  let iam = 1e3*m_ia
  let ibm = 1e3*m_ib
  echo "voc_v = $&voc"
  echo "rout_ohm = $&rout"
  echo "eff_conv_pct = $&eff"
  echo "iout_a_ma = $&iam"
  echo "iout_b_ma = $&ibm"
else
  echo "blk_conv: window averages failed, no DC figures"
end
* dead time, every cell, first period after 400 ns
let dead = 1
let edge = 0
let skew = 0
let okt = 1
foreach k 0 1 2 3
  let m_t1 = -1
  let m_t2 = -1
  let m_t3 = -1
  let m_t4 = -1
  meas tran m_t1 when v(xconv.p1_$k)=v(v50) fall=1 from=400n
  meas tran m_t2 when v(xconv.p2_$k)=v(v50) rise=1 from=$&m_t1
  meas tran m_t3 when v(xconv.p2_$k)=v(v50) fall=1 from=$&m_t2
  meas tran m_t4 when v(xconv.p1_$k)=v(v50) rise=1 from=$&m_t3
  if (m_t1 lt 0) or (m_t2 lt 0) or (m_t3 lt 0) or (m_t4 lt 0)
    let okt = 0
  else
    if (m_t2 - m_t1) lt dead
      let dead = m_t2 - m_t1
    end
    if (m_t4 - m_t3) lt dead
      let dead = m_t4 - m_t3
    end
  end
* complement against true output at VIN/2
  let m_s1 = -1
  let m_s2 = -1
  let m_s3 = -1
  let m_s4 = -1
  let ts1 = m_t1 - 2e-9
  let ts3 = m_t3 - 2e-9
  meas tran m_s1 when v(xconv.p1b_$k)=v(v50) rise=1 from=$&ts1
  meas tran m_s2 when v(xconv.p2b_$k)=v(v50) fall=1 from=$&m_t1
  meas tran m_s3 when v(xconv.p2b_$k)=v(v50) rise=1 from=$&ts3
  meas tran m_s4 when v(xconv.p1b_$k)=v(v50) fall=1 from=$&m_t3
  if (m_s1 lt 0) or (m_s2 lt 0) or (m_s3 lt 0) or (m_s4 lt 0)
    let okt = 0
  else
    foreach pr 1 2 3 4
      let sk = abs(m_s$pr - m_t$pr)
      if sk gt skew
        let skew = sk
      end
    end
  end
* 10-90 % edges
  foreach nd p1_$k p1b_$k p2_$k p2b_$k
    let m_r1 = -1
    let m_r2 = -1
    let m_f1 = -1
    let m_f2 = -1
    meas tran m_r1 when v(xconv.$nd)=v(v10) rise=1 from=400n
    meas tran m_r2 when v(xconv.$nd)=v(v90) rise=1 from=$&m_r1
    meas tran m_f1 when v(xconv.$nd)=v(v90) fall=1 from=400n
    meas tran m_f2 when v(xconv.$nd)=v(v10) fall=1 from=$&m_f1
    if (m_r1 lt 0) or (m_r2 lt 0) or (m_f1 lt 0) or (m_f2 lt 0)
      let okt = 0
    else
      if (m_r2 - m_r1) gt edge
        let edge = m_r2 - m_r1
      end
      if (m_f2 - m_f1) gt edge
        let edge = m_f2 - m_f1
      end
    end
  end
end
if okt
  let dead_ns = 1e9*dead
  let edge_ns = 1e9*edge
  echo "dead_ns = $&dead_ns"
  echo "edge_ns = $&edge_ns"
  let skew_ns = 1e9*skew
  echo "skew_ns = $&skew_ns"
else
  echo "blk_conv: a phase crossing was not found, no timing figures"
end
.endc
.end

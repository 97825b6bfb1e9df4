*-------------------------------------------------------------------------------
* blk_ldo.sp    cr_bias and cr_ldo_core alone: regulation, loops, reach
*-------------------------------------------------------------------------------
* The 9 nF capacitor stands in for the stopped converter's C_node (bench 200 pF, parked Cfly,
* decap). vlb breaks the loop between VOUT and FB; FB is a gate, so T = -V(VOUT)/V(FB) exactly.

VIN_S VIN_S 0 {vdd}
RIN VIN_S VIN 1
* Enables: logic levels from {vdd} through 50 ohm.
VSRC SRC_S 0 {vdd}
RSRC SRC_S SRC_EN 50
VSNK SNK_S 0 {vdd}
RSNK SNK_S SNK_EN 50
* Reference 0.55 V through 1 kohm.
VREF_S VREF_S 0 0.55
RREF VREF_S VREF 1k

xbias VIN 0 VBP cr_bias
xldo VIN 0 VIN 0 VOUT FB VREF VBP SRC_EN SNK_EN cr_ldo_core

* Bench capacitor standing in for the converter's parked Cfly, the decap and the bench 200 pF.
CNODE VOUT 0 9.0n
* Loop break: FB = VOUT + VLB.
VLB FB VOUT dc 0 ac 1
* Load: positive sinks from VOUT, negative sources into it.
ILOAD VOUT 0 dc 0
* Holding source for the quiescent run, disconnected (1 Tohm) otherwise.
VHOLD VHOLD_S 0 0.55
RHOLD VHOLD_S VOUT 1e12

.save v(VOUT) v(FB) v(VIN_S) i(VIN_S) v(xldo.ea) v(xldo.gp) v(xldo.gn)

.control
* Supply value for re-enabling the enables (the deck's vdd parameter).
op
let m_vdd = v(VIN_S)
set vddv = "$&m_vdd"
* ---- (1) source-only, 1 mA sink load
alter VSNK dc=0
alter ILOAD dc=1m
op
let m_v = v(VOUT)
let m_err = 1000*abs(m_v - 0.55)
echo "vout_src_v = $&m_v"
echo "vout_src_err_mv = $&m_err"
* ---- (2) sink-only, 0.5 mA sourced
alter VSNK dc=$vddv
alter VSRC dc=0
alter ILOAD dc=-0.5m
op
let m_v = v(VOUT)
let m_err = 1000*abs(m_v - 0.55)
echo "vout_snk_v = $&m_v"
echo "vout_snk_err_mv = $&m_err"
alter VSRC dc=$vddv
* ---- (3) loop gain, both enables high; source side (load sunk), then sink side (load sourced)
* -- src_05ma: ILOAD = 0.5m
alter ILOAD dc=0.5m
ac dec 40 1k 1g
let T = -v(VOUT)/v(FB)
let tdb = db(T)
let tph = 180/pi*ph(T)
let opt = db(1+T)
let m_fc = -1
meas ac m_fc when tdb=0 fall=last
if m_fc > 0
  meas ac m_ph find tph at=m_fc
  meas ac m_t50 find tdb at=50e6
  meas ac m_opt find opt at=1e6
  if m_ph > 0
    let m_pm = m_ph - 180
  else
    let m_pm = 180 + m_ph
  end
  echo "pm_src_05ma_deg = $&m_pm"
  echo "fc_src_05ma_hz = $&m_fc"
  echo "t50mhz_src_05ma_db = $&m_t50"
  echo "one_plus_t_1mhz_src_05ma_db = $&m_opt"
  set pm_src_05ma = "$&m_pm"
  set fc_src_05ma = "$&m_fc"
else
  echo "loop_src_05ma_no_crossover = 1"
end
* -- src_15ma: ILOAD = 1.5m
alter ILOAD dc=1.5m
ac dec 40 1k 1g
let T = -v(VOUT)/v(FB)
let tdb = db(T)
let tph = 180/pi*ph(T)
let opt = db(1+T)
let m_fc = -1
meas ac m_fc when tdb=0 fall=last
if m_fc > 0
  meas ac m_ph find tph at=m_fc
  meas ac m_t50 find tdb at=50e6
  meas ac m_opt find opt at=1e6
  if m_ph > 0
    let m_pm = m_ph - 180
  else
    let m_pm = 180 + m_ph
  end
  echo "pm_src_15ma_deg = $&m_pm"
  echo "fc_src_15ma_hz = $&m_fc"
  echo "t50mhz_src_15ma_db = $&m_t50"
  echo "one_plus_t_1mhz_src_15ma_db = $&m_opt"
  set pm_src_15ma = "$&m_pm"
  set fc_src_15ma = "$&m_fc"
else
  echo "loop_src_15ma_no_crossover = 1"
end
* -- snk_05ma: ILOAD = -0.5m
alter ILOAD dc=-0.5m
ac dec 40 1k 1g
let T = -v(VOUT)/v(FB)
let tdb = db(T)
let tph = 180/pi*ph(T)
let opt = db(1+T)
let m_fc = -1
meas ac m_fc when tdb=0 fall=last
if m_fc > 0
  meas ac m_ph find tph at=m_fc
  meas ac m_t50 find tdb at=50e6
  meas ac m_opt find opt at=1e6
  if m_ph > 0
    let m_pm = m_ph - 180
  else
    let m_pm = 180 + m_ph
  end
  echo "pm_snk_05ma_deg = $&m_pm"
  echo "fc_snk_05ma_hz = $&m_fc"
  echo "t50mhz_snk_05ma_db = $&m_t50"
  echo "one_plus_t_1mhz_snk_05ma_db = $&m_opt"
  set pm_snk_05ma = "$&m_pm"
  set fc_snk_05ma = "$&m_fc"
else
  echo "loop_snk_05ma_no_crossover = 1"
end
* -- snk_15ma: ILOAD = -1.5m
alter ILOAD dc=-1.5m
ac dec 40 1k 1g
let T = -v(VOUT)/v(FB)
let tdb = db(T)
let tph = 180/pi*ph(T)
let opt = db(1+T)
let m_fc = -1
meas ac m_fc when tdb=0 fall=last
if m_fc > 0
  meas ac m_ph find tph at=m_fc
  meas ac m_t50 find tdb at=50e6
  meas ac m_opt find opt at=1e6
  if m_ph > 0
    let m_pm = m_ph - 180
  else
    let m_pm = 180 + m_ph
  end
  echo "pm_snk_15ma_deg = $&m_pm"
  echo "fc_snk_15ma_hz = $&m_fc"
  echo "t50mhz_snk_15ma_db = $&m_t50"
  echo "one_plus_t_1mhz_snk_15ma_db = $&m_opt"
  set pm_snk_15ma = "$&m_pm"
  set fc_snk_15ma = "$&m_fc"
else
  echo "loop_snk_15ma_no_crossover = 1"
end
* worst of the two currents: lowest phase margin, lowest crossover
if $?pm_src_05ma & $?pm_src_15ma
  let m_pm = $pm_src_05ma
  if $pm_src_15ma < m_pm
    let m_pm = $pm_src_15ma
  end
  let m_fc = $fc_src_05ma
  if $fc_src_15ma < m_fc
    let m_fc = $fc_src_15ma
  end
  echo "pm_src_deg = $&m_pm"
  echo "fc_src_hz = $&m_fc"
end
if $?pm_snk_05ma & $?pm_snk_15ma
  let m_pm = $pm_snk_05ma
  if $pm_snk_15ma < m_pm
    let m_pm = $pm_snk_15ma
  end
  let m_fc = $fc_snk_05ma
  if $fc_snk_15ma < m_fc
    let m_fc = $fc_snk_15ma
  end
  echo "pm_snk_deg = $&m_pm"
  echo "fc_snk_hz = $&m_fc"
end
* ---- reach: largest current each device carries within 10 mV, the other disabled
* A reach beyond the 8 mA sweep is printed as the bound, flagged by reach_beyond_8ma.
alter RHOLD 1e12
alter VSRC dc=0
dc ILOAD 0 -8m -0.05m
let e = 1000*(v(VOUT) - 0.55)
let m_isnk = 1
meas dc m_isnk when e=10 cross=1
meas dc m_e_snk3 find e at=-3m
echo "vout_snk_3ma_err_mv = $&m_e_snk3"
if m_isnk lt 0
  let m_isnk_ma = -1000*m_isnk
  echo "isnk_max_ma = $&m_isnk_ma"
else
  echo "isnk_beyond_8ma = 1"
end
alter VSRC dc=$vddv
alter VSNK dc=0
dc ILOAD 0 8m 0.05m
let e = 1000*(v(VOUT) - 0.55)
let m_isrc = -1
meas dc m_isrc when e=-10 cross=1
meas dc m_e_src2 find e at=2m
echo "vout_src_2ma_err_mv = $&m_e_src2"
if m_isrc gt 0
  let m_isrc_ma = 1000*m_isrc
  echo "isrc_max_ma = $&m_isrc_ma"
else
  echo "isrc_beyond_8ma = 1"
end
alter VSNK dc=$vddv
* ---- inverter output poles at 0.25 mA: the -3 dB point of GP/EA and GN/EA
alter ILOAD dc=0.25m
ac dec 40 1k 1g
let hdb = db(v(xldo.gp)/v(xldo.ea))
let hdb3 = hdb[0] - 3
meas ac m_fgp when hdb=hdb3 fall=1
let m_fgp_mhz = m_fgp/1e6
echo "gp_pole_mhz = $&m_fgp_mhz"
alter ILOAD dc=-0.25m
ac dec 40 1k 1g
let hdb = db(v(xldo.gn)/v(xldo.ea))
let hdb3 = hdb[0] - 3
meas ac m_fgn when hdb=hdb3 fall=1
let m_fgn_mhz = m_fgn/1e6
echo "gn_pole_mhz = $&m_fgn_mhz"
* ---- (4) quiescent: no load, both enables high, VOUT held at 0.55 V
alter ILOAD dc=0
alter RHOLD 1
op
let m_iq = -1e6*i(VIN_S)
echo "iq_core_ua = $&m_iq"
.endc
.end

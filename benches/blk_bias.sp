*-------------------------------------------------------------------------------
* blk_bias.sp    cr_bias start-up from a 1 us ramp, final levels
*-------------------------------------------------------------------------------
* VBP carries its real load as gate-only PMOS (drain and source on VIN, so they draw nothing):
* OTA tail 10 units at L = 2u, INV_N pull-up 22 and INV_P pull-up 9 fingers of 4u/1u.

*---- Supply and cell -----------------------------------------------------------
VIN_S  VIN_S  0    pwl(0 0 1u {vdd})
RIN    VIN_S  VIN  1
xbias  VIN    0    VBP  cr_bias
xLBP1  VIN    VBP  VIN  VIN  sg13_lv_pmos  w=40u   l=2u  ng=10
xLBP2  VIN    VBP  VIN  VIN  sg13_lv_pmos  w=124u  l=1u  ng=31

.save v(VBP) v(VIN) i(VIN_S)

*---- Figures -------------------------------------------------------------------
* ibias_ua: total from VIN at the end; t_start_us: last time it is outside 2 % of that
.control
tran 5n 10u
let ib = -i(VIN_S)
let m_ib = ib[length(ib)-1]
let m_vbp = v(VBP)[length(ib)-1]
let relerr = abs(ib - m_ib)/m_ib
let m_ts = -1
meas tran m_ts when relerr=0.02 fall=last
let m_ib_ua = 1e6*m_ib
echo "ibias_ua = $&m_ib_ua"
echo "vbp_v = $&m_vbp"
if m_ts > 0
  let m_ts_us = 1e6*m_ts
  echo "t_start_us = $&m_ts_us"
end
.endc
.end

JEWRA write: junction write current in both directions
* ============================================================================
* write.spice
* Write current of one column, both directions
* ============================================================================

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice

.param c_wl_others  = 0.4p
.param c_rsl_others = 0.1p
.param cycle        = 2.5n
.param edge         = 0.1n

* ----------------------------------------------------------------------------
* Supplies and bench inputs
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vlogic vlogic 0 {vdd}
Vvss   vss    0 0
Vvb    vb_source 0 1.0
Rvb    vb_source vb 10
Iird   vdd ird 30u
xbias  ird rd wlr vdd vddh vss read_bias
cwlr   wlr vss {18 * c_wlr_seg}

* ----------------------------------------------------------------------------
* Sequence at 400 MHz
* ----------------------------------------------------------------------------
* Row 15 (AP) is written 0 in cycles 2 to 7 and row 14 (P) is written 1 in
* cycles 9 to 14. The word line leads the drive pulse by a cycle and trails
* it by a cycle.
Vwl_on15 wl_on15_source 0 pwl(0 0 {2 * cycle} 0 {2 * cycle + edge} {vdd}
+                               {8 * cycle} {vdd} {8 * cycle + edge} 0)
Vwl_on14 wl_on14_source 0 pwl(0 0 {9 * cycle} 0 {9 * cycle + edge} {vdd}
+                               {15 * cycle} {vdd} {15 * cycle + edge} 0)
Vwr      wr_source      0 pwl(0 0 {3 * cycle} 0 {3 * cycle + edge} {vdd}
+                               {7 * cycle} {vdd} {7 * cycle + edge} 0
+                               {10 * cycle} 0 {10 * cycle + edge} {vdd}
+                               {14 * cycle} {vdd} {14 * cycle + edge} 0)
Vdin     din_source     0 pwl(0 0 {9 * cycle} 0 {9 * cycle + edge} {vdd})
Vidle    idle_source    0 0

xbuffer_wl15 wl_on15_source vss vss vlogic vlogic wl_on15  sky130_fd_sc_hd__buf_2
xbuffer_wl14 wl_on14_source vss vss vlogic vlogic wl_on14  sky130_fd_sc_hd__buf_2
xbuffer_wr   wr_source      vss vss vlogic vlogic wr       sky130_fd_sc_hd__buf_2
xbuffer_din  din_source     vss vss vlogic vlogic din      sky130_fd_sc_hd__buf_2
xbuffer_idle idle_source    vss vss vlogic vlogic row_idle sky130_fd_sc_hd__buf_2
xbuffer_rd   idle_source    vss vss vlogic vlogic rd       sky130_fd_sc_hd__buf_2
xbuffer_se   idle_source    vss vss vlogic vlogic se       sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
xwrite wr din rd vb bld sld vdd vss write_driver
rbld   bld bl_ref {2 * r_bl_seg}
rsld   sld sl_ref {2 * r_bl_seg}

* reference rows next to the driver
cbl16  bl_ref vss {c_bl_seg}
csl16  sl_ref vss {c_bl_seg}
xcell16 x16 sl_ref wl16 rlr rsl16 vss reference_cell
xjunction16 bl_ref x16 mtj state0=0
rbl17  bl_ref bl17 {r_bl_seg}
rsl17  sl_ref sl17 {r_bl_seg}
cbl17 bl17 vss {c_bl_seg}
csl17 sl17 vss {c_bl_seg}
xcell17 x17 sl17 wl17 rlr rsl17 vss reference_cell
xjunction17 bl17 x17 mtj state0=1

* storage rows
rbl0  bl17 bl0 {r_bl_seg}
rsl0  sl17 sl0 {r_bl_seg}
cbl0  bl0 vss {c_bl_seg}
csl0  sl0 vss {c_bl_seg}
xcell0  x0 sl0 wl0 rl0 rsl0 vss storage_cell
xjunction0  bl0 x0 mtj state0=0
rbl1  bl0 bl1 {r_bl_seg}
rsl1  sl0 sl1 {r_bl_seg}
cbl1  bl1 vss {c_bl_seg}
csl1  sl1 vss {c_bl_seg}
xcell1  x1 sl1 wl1 rl1 rsl1 vss storage_cell
xjunction1  bl1 x1 mtj state0=1
rbl2  bl1 bl2 {r_bl_seg}
rsl2  sl1 sl2 {r_bl_seg}
cbl2  bl2 vss {c_bl_seg}
csl2  sl2 vss {c_bl_seg}
xcell2  x2 sl2 wl2 rl2 rsl2 vss storage_cell
xjunction2  bl2 x2 mtj state0=0
rbl3  bl2 bl3 {r_bl_seg}
rsl3  sl2 sl3 {r_bl_seg}
cbl3  bl3 vss {c_bl_seg}
csl3  sl3 vss {c_bl_seg}
xcell3  x3 sl3 wl3 rl3 rsl3 vss storage_cell
xjunction3  bl3 x3 mtj state0=1
rbl4  bl3 bl4 {r_bl_seg}
rsl4  sl3 sl4 {r_bl_seg}
cbl4  bl4 vss {c_bl_seg}
csl4  sl4 vss {c_bl_seg}
xcell4  x4 sl4 wl4 rl4 rsl4 vss storage_cell
xjunction4  bl4 x4 mtj state0=0
rbl5  bl4 bl5 {r_bl_seg}
rsl5  sl4 sl5 {r_bl_seg}
cbl5  bl5 vss {c_bl_seg}
csl5  sl5 vss {c_bl_seg}
xcell5  x5 sl5 wl5 rl5 rsl5 vss storage_cell
xjunction5  bl5 x5 mtj state0=1
rbl6  bl5 bl6 {r_bl_seg}
rsl6  sl5 sl6 {r_bl_seg}
cbl6  bl6 vss {c_bl_seg}
csl6  sl6 vss {c_bl_seg}
xcell6  x6 sl6 wl6 rl6 rsl6 vss storage_cell
xjunction6  bl6 x6 mtj state0=0
rbl7  bl6 bl7 {r_bl_seg}
rsl7  sl6 sl7 {r_bl_seg}
cbl7  bl7 vss {c_bl_seg}
csl7  sl7 vss {c_bl_seg}
xcell7  x7 sl7 wl7 rl7 rsl7 vss storage_cell
xjunction7  bl7 x7 mtj state0=1
rbl8  bl7 bl8 {r_bl_seg}
rsl8  sl7 sl8 {r_bl_seg}
cbl8  bl8 vss {c_bl_seg}
csl8  sl8 vss {c_bl_seg}
xcell8  x8 sl8 wl8 rl8 rsl8 vss storage_cell
xjunction8  bl8 x8 mtj state0=0
rbl9  bl8 bl9 {r_bl_seg}
rsl9  sl8 sl9 {r_bl_seg}
cbl9  bl9 vss {c_bl_seg}
csl9  sl9 vss {c_bl_seg}
xcell9  x9 sl9 wl9 rl9 rsl9 vss storage_cell
xjunction9  bl9 x9 mtj state0=1
rbl10 bl9 bl10 {r_bl_seg}
rsl10 sl9 sl10 {r_bl_seg}
cbl10 bl10 vss {c_bl_seg}
csl10 sl10 vss {c_bl_seg}
xcell10 x10 sl10 wl10 rl10 rsl10 vss storage_cell
xjunction10 bl10 x10 mtj state0=0
rbl11 bl10 bl11 {r_bl_seg}
rsl11 sl10 sl11 {r_bl_seg}
cbl11 bl11 vss {c_bl_seg}
csl11 sl11 vss {c_bl_seg}
xcell11 x11 sl11 wl11 rl11 rsl11 vss storage_cell
xjunction11 bl11 x11 mtj state0=1
rbl12 bl11 bl12 {r_bl_seg}
rsl12 sl11 sl12 {r_bl_seg}
cbl12 bl12 vss {c_bl_seg}
csl12 sl12 vss {c_bl_seg}
xcell12 x12 sl12 wl12 rl12 rsl12 vss storage_cell
xjunction12 bl12 x12 mtj state0=0
rbl13 bl12 bl13 {r_bl_seg}
rsl13 sl12 sl13 {r_bl_seg}
cbl13 bl13 vss {c_bl_seg}
csl13 sl13 vss {c_bl_seg}
xcell13 x13 sl13 wl13 rl13 rsl13 vss storage_cell
xjunction13 bl13 x13 mtj state0=1
rbl14 bl13 bl14 {r_bl_seg}
rsl14 sl13 sl14 {r_bl_seg}
cbl14 bl14 vss {c_bl_seg}
csl14 sl14 vss {c_bl_seg}
xcell14 x14 sl14 wl14 rl14 rsl14 vss storage_cell
xjunction14 bl14 x14 mtj state0=0
rbl15 bl14 bl15 {r_bl_seg}
rsl15 sl14 sl15 {r_bl_seg}
cbl15 bl15 vss {c_bl_seg}
csl15 sl15 vss {c_bl_seg}
xcell15 x15 sl15 wl15 rl15 rsl15 vss storage_cell
xjunction15 bl15 x15 mtj state0=1

* read lines, clamped at the sense amplifier end
rrl0   rl rl0 {2 * r_rl_seg}
rrl1  rl0 rl1 {r_rl_seg}
rrl2  rl1 rl2 {r_rl_seg}
rrl3  rl2 rl3 {r_rl_seg}
rrl4  rl3 rl4 {r_rl_seg}
rrl5  rl4 rl5 {r_rl_seg}
rrl6  rl5 rl6 {r_rl_seg}
rrl7  rl6 rl7 {r_rl_seg}
rrl8  rl7 rl8 {r_rl_seg}
rrl9  rl8 rl9 {r_rl_seg}
rrl10 rl9 rl10 {r_rl_seg}
rrl11 rl10 rl11 {r_rl_seg}
rrl12 rl11 rl12 {r_rl_seg}
rrl13 rl12 rl13 {r_rl_seg}
rrl14 rl13 rl14 {r_rl_seg}
rrl15 rl14 rl15 {r_rl_seg}
crl0  rl0 vss {c_rl_seg}
crl1  rl1 vss {c_rl_seg}
crl2  rl2 vss {c_rl_seg}
crl3  rl3 vss {c_rl_seg}
crl4  rl4 vss {c_rl_seg}
crl5  rl5 vss {c_rl_seg}
crl6  rl6 vss {c_rl_seg}
crl7  rl7 vss {c_rl_seg}
crl8  rl8 vss {c_rl_seg}
crl9  rl9 vss {c_rl_seg}
crl10 rl10 vss {c_rl_seg}
crl11 rl11 vss {c_rl_seg}
crl12 rl12 vss {c_rl_seg}
crl13 rl13 vss {c_rl_seg}
crl14 rl14 vss {c_rl_seg}
crl15 rl15 vss {c_rl_seg}
crlr   rlr vss {2 * c_rl_seg}
xsense rl rlr rd se dout vdd vss sense_amp
cdout  dout vss 5f

* ----------------------------------------------------------------------------
* Row drivers and row lines
* ----------------------------------------------------------------------------
* Each row line carries the other 15 columns as one capacitor, from the
* 0.45 pF word-line and 0.1 pF read-select estimates.
xrow16 row_idle row_idle rd wlr wld16 rsld16 vdd vddh vss wordline_driver_ref
rwl16  wld16 wl16 {8 * r_wl_seg}
cwl16  wl16 vss {c_wl_others}
rrsl16 rsld16 rsl16 {8 * r_rslref_seg}
crsl16 rsl16 vss {c_rsl_others}
xrow17 row_idle row_idle rd wlr wld17 rsld17 vdd vddh vss wordline_driver_ref
rwl17  wld17 wl17 {8 * r_wl_seg}
cwl17  wl17 vss {c_wl_others}
rrsl17 rsld17 rsl17 {8 * r_rslref_seg}
crsl17 rsl17 vss {c_rsl_others}
xrow0  row_idle row_idle rd wlr wld0 rsld0 vdd vddh vss wordline_driver
rwl0   wld0 wl0 {8 * r_wl_seg}
cwl0   wl0 vss {c_wl_others}
rrsl0  rsld0 rsl0 {8 * r_rsl_seg}
crsl0  rsl0 vss {c_rsl_others}
xrow1  row_idle row_idle rd wlr wld1 rsld1 vdd vddh vss wordline_driver
rwl1   wld1 wl1 {8 * r_wl_seg}
cwl1   wl1 vss {c_wl_others}
rrsl1  rsld1 rsl1 {8 * r_rsl_seg}
crsl1  rsl1 vss {c_rsl_others}
xrow2  row_idle row_idle rd wlr wld2 rsld2 vdd vddh vss wordline_driver
rwl2   wld2 wl2 {8 * r_wl_seg}
cwl2   wl2 vss {c_wl_others}
rrsl2  rsld2 rsl2 {8 * r_rsl_seg}
crsl2  rsl2 vss {c_rsl_others}
xrow3  row_idle row_idle rd wlr wld3 rsld3 vdd vddh vss wordline_driver
rwl3   wld3 wl3 {8 * r_wl_seg}
cwl3   wl3 vss {c_wl_others}
rrsl3  rsld3 rsl3 {8 * r_rsl_seg}
crsl3  rsl3 vss {c_rsl_others}
xrow4  row_idle row_idle rd wlr wld4 rsld4 vdd vddh vss wordline_driver
rwl4   wld4 wl4 {8 * r_wl_seg}
cwl4   wl4 vss {c_wl_others}
rrsl4  rsld4 rsl4 {8 * r_rsl_seg}
crsl4  rsl4 vss {c_rsl_others}
xrow5  row_idle row_idle rd wlr wld5 rsld5 vdd vddh vss wordline_driver
rwl5   wld5 wl5 {8 * r_wl_seg}
cwl5   wl5 vss {c_wl_others}
rrsl5  rsld5 rsl5 {8 * r_rsl_seg}
crsl5  rsl5 vss {c_rsl_others}
xrow6  row_idle row_idle rd wlr wld6 rsld6 vdd vddh vss wordline_driver
rwl6   wld6 wl6 {8 * r_wl_seg}
cwl6   wl6 vss {c_wl_others}
rrsl6  rsld6 rsl6 {8 * r_rsl_seg}
crsl6  rsl6 vss {c_rsl_others}
xrow7  row_idle row_idle rd wlr wld7 rsld7 vdd vddh vss wordline_driver
rwl7   wld7 wl7 {8 * r_wl_seg}
cwl7   wl7 vss {c_wl_others}
rrsl7  rsld7 rsl7 {8 * r_rsl_seg}
crsl7  rsl7 vss {c_rsl_others}
xrow8  row_idle row_idle rd wlr wld8 rsld8 vdd vddh vss wordline_driver
rwl8   wld8 wl8 {8 * r_wl_seg}
cwl8   wl8 vss {c_wl_others}
rrsl8  rsld8 rsl8 {8 * r_rsl_seg}
crsl8  rsl8 vss {c_rsl_others}
xrow9  row_idle row_idle rd wlr wld9 rsld9 vdd vddh vss wordline_driver
rwl9   wld9 wl9 {8 * r_wl_seg}
cwl9   wl9 vss {c_wl_others}
rrsl9  rsld9 rsl9 {8 * r_rsl_seg}
crsl9  rsl9 vss {c_rsl_others}
xrow10 row_idle row_idle rd wlr wld10 rsld10 vdd vddh vss wordline_driver
rwl10  wld10 wl10 {8 * r_wl_seg}
cwl10  wl10 vss {c_wl_others}
rrsl10 rsld10 rsl10 {8 * r_rsl_seg}
crsl10 rsl10 vss {c_rsl_others}
xrow11 row_idle row_idle rd wlr wld11 rsld11 vdd vddh vss wordline_driver
rwl11  wld11 wl11 {8 * r_wl_seg}
cwl11  wl11 vss {c_wl_others}
rrsl11 rsld11 rsl11 {8 * r_rsl_seg}
crsl11 rsl11 vss {c_rsl_others}
xrow12 row_idle row_idle rd wlr wld12 rsld12 vdd vddh vss wordline_driver
rwl12  wld12 wl12 {8 * r_wl_seg}
cwl12  wl12 vss {c_wl_others}
rrsl12 rsld12 rsl12 {8 * r_rsl_seg}
crsl12 rsl12 vss {c_rsl_others}
xrow13 row_idle row_idle rd wlr wld13 rsld13 vdd vddh vss wordline_driver
rwl13  wld13 wl13 {8 * r_wl_seg}
cwl13  wl13 vss {c_wl_others}
rrsl13 rsld13 rsl13 {8 * r_rsl_seg}
crsl13 rsl13 vss {c_rsl_others}
xrow14 wl_on14 row_idle rd wlr wld14 rsld14 vdd vddh vss wordline_driver
rwl14  wld14 wl14 {8 * r_wl_seg}
cwl14  wl14 vss {c_wl_others}
rrsl14 rsld14 rsl14 {8 * r_rsl_seg}
crsl14 rsl14 vss {c_rsl_others}
xrow15 wl_on15 row_idle rd wlr wld15 rsld15 vdd vddh vss wordline_driver
rwl15  wld15 wl15 {8 * r_wl_seg}
cwl15  wl15 vss {c_wl_others}
rrsl15 rsld15 rsl15 {8 * r_rsl_seg}
crsl15 rsl15 vss {c_rsl_others}

.control
set num_threads=1
save v(xjunction15.current) v(xjunction14.current) v(xjunction15.state)
+ v(xjunction14.state) i(vdd) v(bld) v(rl0) v(rl1) v(rl10) v(rl11) v(rl12) v(rl13) v(rl14) v(rl15) v(rl2) v(rl3) v(rl4) v(rl5) v(rl6) v(rl7) v(rl8) v(rl9) v(rlr) v(rsl0) v(rsl1) v(rsl10) v(rsl11) v(rsl12) v(rsl13) v(rsl14) v(rsl15) v(rsl16) v(rsl17) v(rsl2) v(rsl3) v(rsl4) v(rsl5) v(rsl6) v(rsl7) v(rsl8) v(rsl9) v(rsld0) v(rsld1) v(rsld10) v(rsld11) v(rsld12) v(rsld13) v(rsld14) v(rsld15) v(rsld16) v(rsld17) v(rsld2) v(rsld3) v(rsld4) v(rsld5) v(rsld6) v(rsld7) v(rsld8) v(rsld9) v(sld) v(vb) v(x0) v(x1) v(x10) v(x11) v(x12) v(x13) v(x14) v(x15) v(x16) v(x17) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(x9) v(xrow0.rsl_dn) v(xrow1.rsl_dn) v(xrow10.rsl_dn) v(xrow11.rsl_dn) v(xrow12.rsl_dn) v(xrow13.rsl_dn) v(xrow14.rsl_dn) v(xrow15.rsl_dn) v(xrow16.rsl_dn) v(xrow17.rsl_dn) v(xrow2.rsl_dn) v(xrow3.rsl_dn) v(xrow4.rsl_dn) v(xrow5.rsl_dn) v(xrow6.rsl_dn) v(xrow7.rsl_dn) v(xrow8.rsl_dn) v(xrow9.rsl_dn) v(xwrite.bl_dn) v(xwrite.sl_dn) v(xwrite.vb_on)
tran 50p 42.5n

* ----------------------------------------------------------------------------
* Junction current in the starting state
* ----------------------------------------------------------------------------
* Both windows close before the 5 ns switching time has run out.
let ap2p = -1
let p2ap = 1
meas tran ap2p min v(xjunction15.current) from=10n to=12.5n
meas tran p2ap max v(xjunction14.current) from=27.5n to=30n
meas tran ivdd_ap2p avg i(vdd) from=10n to=12.5n
meas tran ivdd_p2ap avg i(vdd) from=27.5n to=30n
if ap2p lt 0 or p2ap gt 0
  echo "error: a write-current measure found no value"
  quit 1
end
let iw_ap2p_ua = ap2p * 1e6
let iw_p2ap_ua = -p2ap * 1e6
let iw_ua = 0.5 * (iw_ap2p_ua + iw_p2ap_ua - abs(iw_ap2p_ua - iw_p2ap_ua))

* ----------------------------------------------------------------------------
* Final states
* ----------------------------------------------------------------------------
let last = length(time) - 1
let switched = (v(xjunction15.state)[last] lt 0.1) * (v(xjunction14.state)[last] gt 0.9)

* ----------------------------------------------------------------------------
* Supply current and nfet_01v8 pairs during the drive pulses
* ----------------------------------------------------------------------------
let ivdd_write_ua = -1e6 * 0.5 * (ivdd_ap2p + ivdd_p2ap - abs(ivdd_ap2p - ivdd_p2ap))
let drive = (time gt 7.5e-9) * (time lt 17.6e-9) + (time gt 25e-9) * (time lt 35.1e-9)
let pair_v = 0
let span = vecmax(abs(v(rlr) - v(x16)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rlr) - v(rsl16)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rlr) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x16) - v(rsl16)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x16) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl16) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rlr) - v(x17)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rlr) - v(rsl17)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rlr) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x17) - v(rsl17)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x17) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl17) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl0) - v(x0)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl0) - v(rsl0)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl0) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x0) - v(rsl0)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x0) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl0) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl1) - v(x1)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl1) - v(rsl1)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl1) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x1) - v(rsl1)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x1) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl1) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl2) - v(x2)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl2) - v(rsl2)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl2) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x2) - v(rsl2)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x2) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl2) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl3) - v(x3)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl3) - v(rsl3)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl3) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x3) - v(rsl3)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x3) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl3) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl4) - v(x4)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl4) - v(rsl4)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl4) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x4) - v(rsl4)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x4) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl4) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl5) - v(x5)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl5) - v(rsl5)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl5) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x5) - v(rsl5)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x5) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl5) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl6) - v(x6)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl6) - v(rsl6)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl6) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x6) - v(rsl6)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x6) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl6) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl7) - v(x7)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl7) - v(rsl7)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl7) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x7) - v(rsl7)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x7) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl7) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl8) - v(x8)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl8) - v(rsl8)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl8) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x8) - v(rsl8)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x8) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl8) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl9) - v(x9)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl9) - v(rsl9)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl9) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x9) - v(rsl9)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x9) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl9) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl10) - v(x10)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl10) - v(rsl10)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl10) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x10) - v(rsl10)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x10) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl10) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl11) - v(x11)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl11) - v(rsl11)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl11) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x11) - v(rsl11)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x11) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl11) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl12) - v(x12)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl12) - v(rsl12)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl12) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x12) - v(rsl12)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x12) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl12) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl13) - v(x13)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl13) - v(rsl13)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl13) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x13) - v(rsl13)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x13) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl13) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl14) - v(x14)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl14) - v(rsl14)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl14) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x14) - v(rsl14)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x14) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl14) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl15) - v(x15)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl15) - v(rsl15)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rl15) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x15) - v(rsl15)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(x15) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsl15) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(bld) - v(xwrite.bl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(bld) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xwrite.bl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(bld) - v(xwrite.vb_on)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(bld) - v(vb)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(bld) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xwrite.vb_on) - v(vb)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xwrite.vb_on) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(vb) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(sld) - v(xwrite.sl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(sld) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xwrite.sl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld16) - v(xrow16.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld16) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow16.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld17) - v(xrow17.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld17) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow17.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld0) - v(xrow0.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld0) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow0.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld1) - v(xrow1.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld1) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow1.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld2) - v(xrow2.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld2) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow2.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld3) - v(xrow3.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld3) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow3.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld4) - v(xrow4.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld4) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow4.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld5) - v(xrow5.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld5) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow5.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld6) - v(xrow6.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld6) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow6.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld7) - v(xrow7.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld7) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow7.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld8) - v(xrow8.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld8) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow8.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld9) - v(xrow9.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld9) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow9.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld10) - v(xrow10.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld10) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow10.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld11) - v(xrow11.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld11) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow11.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld12) - v(xrow12.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld12) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow12.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld13) - v(xrow13.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld13) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow13.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld14) - v(xrow14.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld14) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow14.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld15) - v(xrow15.rsl_dn)) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(rsld15) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let span = vecmax(abs(v(xrow15.rsl_dn) - 0) * drive)
let pair_v = 0.5 * (pair_v + span + abs(pair_v - span))
let write_pair_v = pair_v

echo "iw_ap2p_ua = $&iw_ap2p_ua"
echo "iw_p2ap_ua = $&iw_p2ap_ua"
echo "iw_ua = $&iw_ua"
echo "switched = $&switched"
echo "ivdd_write_ua = $&ivdd_write_ua"
echo "write_pair_v = $&write_pair_v"
quit 0
.endc
.end

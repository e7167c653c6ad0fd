JEWRA write: junction write current in both directions
* ============================================================================
* write.spice
* Write current of one column, both directions
* ============================================================================

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/column.spice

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
* Rows alternate P and AP from row 0 (P), with both references in their own
* states. vb_end carries the V_b line on to the other 15 columns.
xcolumn wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7 wla8 wla9 wla10 wla11 wla12
+ wla13 wla14 wla15 wla16 wla17 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8
+ wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wlb16 wlb17 rsla0 rsla1 rsla2 rsla3
+ rsla4 rsla5 rsla6 rsla7 rsla8 rsla9 rsla10 rsla11 rsla12 rsla13 rsla14
+ rsla15 rsla16 rsla17 rslb0 rslb1 rslb2 rslb3 rslb4 rslb5 rslb6 rslb7 rslb8
+ rslb9 rslb10 rslb11 rslb12 rslb13 rslb14 rslb15 rslb16 rslb17 vb vb_end wr
+ din rd se dout vdd vss column s0=0 s1=1 s2=0 s3=1 s4=0 s5=1 s6=0 s7=1 s8=0
+ s9=1 s10=0 s11=1 s12=0 s13=1 s14=0 s15=1 sp=0 sap=1
cvb_end vb_end vss {15 * c_vb_seg}
xload   dout vss vss vdd vdd dout_n sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Row drivers and row lines
* ----------------------------------------------------------------------------
* The column sits eight pitches from the row drivers, and each row line
* carries the other 15 columns as one capacitor beyond it, from the 0.45 pF
* word-line and 0.1 pF read-select estimates.
xrow16 row_idle row_idle rd wlr wld16 rsld16 vdd vddh vss wordline_driver_ref
rwl16  wld16 wla16 {8 * r_wl_seg}
cwl16  wlb16 vss {c_wl_others}
rrsl16 rsld16 rsla16 {8 * r_rslref_seg}
crsl16 rslb16 vss {c_rsl_others}
xrow17 row_idle row_idle rd wlr wld17 rsld17 vdd vddh vss wordline_driver_ref
rwl17  wld17 wla17 {8 * r_wl_seg}
cwl17  wlb17 vss {c_wl_others}
rrsl17 rsld17 rsla17 {8 * r_rslref_seg}
crsl17 rslb17 vss {c_rsl_others}
xrow0  row_idle row_idle rd wlr wld0 rsld0 vdd vddh vss wordline_driver
rwl0   wld0 wla0 {8 * r_wl_seg}
cwl0   wlb0 vss {c_wl_others}
rrsl0  rsld0 rsla0 {8 * r_rsl_seg}
crsl0  rslb0 vss {c_rsl_others}
xrow1  row_idle row_idle rd wlr wld1 rsld1 vdd vddh vss wordline_driver
rwl1   wld1 wla1 {8 * r_wl_seg}
cwl1   wlb1 vss {c_wl_others}
rrsl1  rsld1 rsla1 {8 * r_rsl_seg}
crsl1  rslb1 vss {c_rsl_others}
xrow2  row_idle row_idle rd wlr wld2 rsld2 vdd vddh vss wordline_driver
rwl2   wld2 wla2 {8 * r_wl_seg}
cwl2   wlb2 vss {c_wl_others}
rrsl2  rsld2 rsla2 {8 * r_rsl_seg}
crsl2  rslb2 vss {c_rsl_others}
xrow3  row_idle row_idle rd wlr wld3 rsld3 vdd vddh vss wordline_driver
rwl3   wld3 wla3 {8 * r_wl_seg}
cwl3   wlb3 vss {c_wl_others}
rrsl3  rsld3 rsla3 {8 * r_rsl_seg}
crsl3  rslb3 vss {c_rsl_others}
xrow4  row_idle row_idle rd wlr wld4 rsld4 vdd vddh vss wordline_driver
rwl4   wld4 wla4 {8 * r_wl_seg}
cwl4   wlb4 vss {c_wl_others}
rrsl4  rsld4 rsla4 {8 * r_rsl_seg}
crsl4  rslb4 vss {c_rsl_others}
xrow5  row_idle row_idle rd wlr wld5 rsld5 vdd vddh vss wordline_driver
rwl5   wld5 wla5 {8 * r_wl_seg}
cwl5   wlb5 vss {c_wl_others}
rrsl5  rsld5 rsla5 {8 * r_rsl_seg}
crsl5  rslb5 vss {c_rsl_others}
xrow6  row_idle row_idle rd wlr wld6 rsld6 vdd vddh vss wordline_driver
rwl6   wld6 wla6 {8 * r_wl_seg}
cwl6   wlb6 vss {c_wl_others}
rrsl6  rsld6 rsla6 {8 * r_rsl_seg}
crsl6  rslb6 vss {c_rsl_others}
xrow7  row_idle row_idle rd wlr wld7 rsld7 vdd vddh vss wordline_driver
rwl7   wld7 wla7 {8 * r_wl_seg}
cwl7   wlb7 vss {c_wl_others}
rrsl7  rsld7 rsla7 {8 * r_rsl_seg}
crsl7  rslb7 vss {c_rsl_others}
xrow8  row_idle row_idle rd wlr wld8 rsld8 vdd vddh vss wordline_driver
rwl8   wld8 wla8 {8 * r_wl_seg}
cwl8   wlb8 vss {c_wl_others}
rrsl8  rsld8 rsla8 {8 * r_rsl_seg}
crsl8  rslb8 vss {c_rsl_others}
xrow9  row_idle row_idle rd wlr wld9 rsld9 vdd vddh vss wordline_driver
rwl9   wld9 wla9 {8 * r_wl_seg}
cwl9   wlb9 vss {c_wl_others}
rrsl9  rsld9 rsla9 {8 * r_rsl_seg}
crsl9  rslb9 vss {c_rsl_others}
xrow10 row_idle row_idle rd wlr wld10 rsld10 vdd vddh vss wordline_driver
rwl10  wld10 wla10 {8 * r_wl_seg}
cwl10  wlb10 vss {c_wl_others}
rrsl10 rsld10 rsla10 {8 * r_rsl_seg}
crsl10 rslb10 vss {c_rsl_others}
xrow11 row_idle row_idle rd wlr wld11 rsld11 vdd vddh vss wordline_driver
rwl11  wld11 wla11 {8 * r_wl_seg}
cwl11  wlb11 vss {c_wl_others}
rrsl11 rsld11 rsla11 {8 * r_rsl_seg}
crsl11 rslb11 vss {c_rsl_others}
xrow12 row_idle row_idle rd wlr wld12 rsld12 vdd vddh vss wordline_driver
rwl12  wld12 wla12 {8 * r_wl_seg}
cwl12  wlb12 vss {c_wl_others}
rrsl12 rsld12 rsla12 {8 * r_rsl_seg}
crsl12 rslb12 vss {c_rsl_others}
xrow13 row_idle row_idle rd wlr wld13 rsld13 vdd vddh vss wordline_driver
rwl13  wld13 wla13 {8 * r_wl_seg}
cwl13  wlb13 vss {c_wl_others}
rrsl13 rsld13 rsla13 {8 * r_rsl_seg}
crsl13 rslb13 vss {c_rsl_others}
xrow14 wl_on14  row_idle rd wlr wld14 rsld14 vdd vddh vss wordline_driver
rwl14  wld14 wla14 {8 * r_wl_seg}
cwl14  wlb14 vss {c_wl_others}
rrsl14 rsld14 rsla14 {8 * r_rsl_seg}
crsl14 rslb14 vss {c_rsl_others}
xrow15 wl_on15  row_idle rd wlr wld15 rsld15 vdd vddh vss wordline_driver
rwl15  wld15 wla15 {8 * r_wl_seg}
cwl15  wlb15 vss {c_wl_others}
rrsl15 rsld15 rsla15 {8 * r_rsl_seg}
crsl15 rslb15 vss {c_rsl_others}

.control
set num_threads=1
save v(xcolumn.xjunction15.current) v(xcolumn.xjunction14.current)
save v(xcolumn.xjunction15.state) v(xcolumn.xjunction14.state) i(vdd)

* write waveforms for the datasheet
save v(wr) v(din) v(xcolumn.wlm15) v(xcolumn.wlm14) v(xcolumn.bl15) v(xcolumn.sl15)
save v(xcolumn.x15) v(xcolumn.x14)
tran 50p 42.5n 0 50p

* ----------------------------------------------------------------------------
* Junction current in the starting state
* ----------------------------------------------------------------------------
* Both windows close before the 5 ns switching time has run out.
let ap2p = -1
let p2ap = 1
let ivdd_ap2p = 1
let ivdd_p2ap = 1
meas tran ap2p min v(xcolumn.xjunction15.current) from=10n to=12.5n
meas tran p2ap max v(xcolumn.xjunction14.current) from=27.5n to=30n
meas tran ivdd_ap2p avg i(vdd) from=10n to=12.5n
meas tran ivdd_p2ap avg i(vdd) from=27.5n to=30n
if ap2p lt 0 or p2ap gt 0 or ivdd_ap2p gt 0 or ivdd_p2ap gt 0
  echo "error: a write-current measure found no value"
  quit 1
end
let iw_ap2p_ua = ap2p * 1e6
let iw_p2ap_ua = -p2ap * 1e6
let iw_ua = 0.5 * (iw_ap2p_ua + iw_p2ap_ua - abs(iw_ap2p_ua - iw_p2ap_ua))
let ivdd_write_ua = -1e6 * 0.5 * (ivdd_ap2p + ivdd_p2ap - abs(ivdd_ap2p - ivdd_p2ap))

* ----------------------------------------------------------------------------
* Final states
* ----------------------------------------------------------------------------
let last = length(time) - 1
let switched = (v(xcolumn.xjunction15.state)[last] lt 0.1) * (v(xcolumn.xjunction14.state)[last] gt 0.9)

echo "iw_ap2p_ua = $&iw_ap2p_ua"
echo "iw_p2ap_ua = $&iw_p2ap_ua"
echo "iw_ua = $&iw_ua"
echo "switched = $&switched"
echo "ivdd_write_ua = $&ivdd_write_ua"

* ----------------------------------------------------------------------------
* Waveforms for the datasheet
* ----------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata write_wave.txt v(wr) v(din) v(xcolumn.wlm15) v(xcolumn.wlm14) v(xcolumn.bl15) v(xcolumn.sl15) v(xcolumn.x15) v(xcolumn.x14) v(xcolumn.xjunction15.current) v(xcolumn.xjunction14.current) v(xcolumn.xjunction15.state) v(xcolumn.xjunction14.state)
quit 0
.endc
.end

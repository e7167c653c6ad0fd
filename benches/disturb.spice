JEWRA disturb: junction current of cells not being written or read
* ============================================================================
* disturb.spice
* Unselected junction currents in writes and read mode
* ============================================================================

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/column.spice

.param cycle = 2.5n
.param edge  = 0.1n

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vddh   vddh      0 {vddh}
Vvss   vss       0 0
Vvb    vb_source 0 1.0
Rvb    vb_source vb 10
Iird   vdd ird 30u
Ven    en_source 0 {vdd}
Ren    en_source en 100

* ----------------------------------------------------------------------------
* Sequence at 400 MHz, in the sequencer's order
* ----------------------------------------------------------------------------
* Row 5 (AP) is written 0 in cycles 2 to 7 and row 6 (P) is written 1 in
* cycles 9 to 14. Read mode starts at cycle 16, the reference rows follow a
* cycle later, row 7 is read from cycle 20, the reference rows drop at
* cycle 23 and read mode ends at cycle 24.
Vwl_on5  wl_on5_source  0 pwl(0 0 {2 * cycle} 0 {2 * cycle + edge} {vdd}
+                               {8 * cycle} {vdd} {8 * cycle + edge} 0)
Vwl_on6  wl_on6_source  0 pwl(0 0 {9 * cycle} 0 {9 * cycle + edge} {vdd}
+                               {15 * cycle} {vdd} {15 * cycle + edge} 0)
Vwr      wr_source      0 pwl(0 0 {3 * cycle} 0 {3 * cycle + edge} {vdd}
+                               {7 * cycle} {vdd} {7 * cycle + edge} 0
+                               {10 * cycle} 0 {10 * cycle + edge} {vdd}
+                               {14 * cycle} {vdd} {14 * cycle + edge} 0)
Vdin     din_source     0 pwl(0 0 {9 * cycle} 0 {9 * cycle + edge} {vdd})
Vrd      rd_source      0 pwl(0 0 {16 * cycle} 0 {16 * cycle + edge} {vdd}
+                               {24 * cycle} {vdd} {24 * cycle + edge} 0)
Vwl_onr  wl_onr_source  0 pwl(0 0 {17 * cycle} 0 {17 * cycle + edge} {vdd}
+                               {23 * cycle} {vdd} {23 * cycle + edge} 0)
Vaccess  access_source  0 pwl(0 0 {20 * cycle} 0 {20 * cycle + edge} {vdd}
+                               {23 * cycle} {vdd} {23 * cycle + edge} 0)
Vse      se_source      0 pwl(0 0 {22 * cycle} 0 {22 * cycle + edge} {vdd}
+                               {23 * cycle} {vdd} {23 * cycle + edge} 0)
Vidle    idle_source    0 0

* Logic output cells as in the macro. The write enable gate drives one
* write driver here, so wr carries the other 15 as a capacitor.
xbuffer_wl5  wl_on5_source vss vss vdd vdd wl_on5   sky130_fd_sc_hd__buf_1
xbuffer_wl6  wl_on6_source vss vss vdd vdd wl_on6   sky130_fd_sc_hd__buf_1
xbuffer_wl7  access_source vss vss vdd vdd wl_on7   sky130_fd_sc_hd__buf_1
xbuffer_rsl7 access_source vss vss vdd vdd rsl_on7  sky130_fd_sc_hd__buf_1
xbuffer_rslr access_source vss vss vdd vdd rsl_onr  sky130_fd_sc_hd__buf_1
xbuffer_wlp  wl_onr_source vss vss vdd vdd wl_on16  sky130_fd_sc_hd__buf_1
xbuffer_wlap wl_onr_source vss vss vdd vdd wl_on17  sky130_fd_sc_hd__buf_1
xbuffer_wr   wr_source     vss vss vdd vdd wr       sky130_fd_sc_hd__buf_8
xbuffer_din  din_source    vss vss vdd vdd din      sky130_fd_sc_hd__buf_1
xbuffer_rd   rd_source     vss vss vdd vdd rd       sky130_fd_sc_hd__buf_12
xbuffer_se   se_source     vss vss vdd vdd se       sky130_fd_sc_hd__buf_1
xbuffer_idle idle_source   vss vss vdd vdd row_idle sky130_fd_sc_hd__buf_1
xenable_wr   wr en wr_en vdd vss enable_gate
cwr_others   wr_en vss 0.5p

* ----------------------------------------------------------------------------
* Row enables, read bias and row drivers on the wlr line
* ----------------------------------------------------------------------------
xbias ird rd wlr0 vdd vddh vss read_bias

xenable0  row_idle en wl_on_en0  vdd vss enable_gate
xenable1  row_idle en wl_on_en1  vdd vss enable_gate
xenable2  row_idle en wl_on_en2  vdd vss enable_gate
xenable3  row_idle en wl_on_en3  vdd vss enable_gate
xenable4  row_idle en wl_on_en4  vdd vss enable_gate
xenable5  wl_on5   en wl_on_en5  vdd vss enable_gate
xenable6  wl_on6   en wl_on_en6  vdd vss enable_gate
xenable7  wl_on7   en wl_on_en7  vdd vss enable_gate
xenable8  row_idle en wl_on_en8  vdd vss enable_gate
xenable9  row_idle en wl_on_en9  vdd vss enable_gate
xenable10 row_idle en wl_on_en10 vdd vss enable_gate
xenable11 row_idle en wl_on_en11 vdd vss enable_gate
xenable12 row_idle en wl_on_en12 vdd vss enable_gate
xenable13 row_idle en wl_on_en13 vdd vss enable_gate
xenable14 row_idle en wl_on_en14 vdd vss enable_gate
xenable15 row_idle en wl_on_en15 vdd vss enable_gate
xenable16 wl_on16  en wl_on_en16 vdd vss enable_gate
xenable17 wl_on17  en wl_on_en17 vdd vss enable_gate
xrow0  wl_on_en0  row_idle rd wlr0 wl0 rsl0 vdd vddh vss wordline_driver
rwlr1 wlr0 wlr1 {r_wlr_seg}
cwlr1 wlr1 vss {c_wlr_seg}
xrow1  wl_on_en1  row_idle rd wlr1 wl1 rsl1 vdd vddh vss wordline_driver
rwlr2 wlr1 wlr2 {r_wlr_seg}
cwlr2 wlr2 vss {c_wlr_seg}
xrow2  wl_on_en2  row_idle rd wlr2 wl2 rsl2 vdd vddh vss wordline_driver
rwlr3 wlr2 wlr3 {r_wlr_seg}
cwlr3 wlr3 vss {c_wlr_seg}
xrow3  wl_on_en3  row_idle rd wlr3 wl3 rsl3 vdd vddh vss wordline_driver
rwlr4 wlr3 wlr4 {r_wlr_seg}
cwlr4 wlr4 vss {c_wlr_seg}
xrow4  wl_on_en4  row_idle rd wlr4 wl4 rsl4 vdd vddh vss wordline_driver
rwlr5 wlr4 wlr5 {r_wlr_seg}
cwlr5 wlr5 vss {c_wlr_seg}
xrow5  wl_on_en5  row_idle rd wlr5 wl5 rsl5 vdd vddh vss wordline_driver
rwlr6 wlr5 wlr6 {r_wlr_seg}
cwlr6 wlr6 vss {c_wlr_seg}
xrow6  wl_on_en6  row_idle rd wlr6 wl6 rsl6 vdd vddh vss wordline_driver
rwlr7 wlr6 wlr7 {r_wlr_seg}
cwlr7 wlr7 vss {c_wlr_seg}
xrow7  wl_on_en7  rsl_on7  rd wlr7 wl7 rsl7 vdd vddh vss wordline_driver
rwlr8 wlr7 wlr8 {r_wlr_seg}
cwlr8 wlr8 vss {c_wlr_seg}
xrow8  wl_on_en8  row_idle rd wlr8 wl8 rsl8 vdd vddh vss wordline_driver
rwlr9 wlr8 wlr9 {r_wlr_seg}
cwlr9 wlr9 vss {c_wlr_seg}
xrow9  wl_on_en9  row_idle rd wlr9 wl9 rsl9 vdd vddh vss wordline_driver
rwlr10 wlr9 wlr10 {r_wlr_seg}
cwlr10 wlr10 vss {c_wlr_seg}
xrow10 wl_on_en10 row_idle rd wlr10 wl10 rsl10 vdd vddh vss wordline_driver
rwlr11 wlr10 wlr11 {r_wlr_seg}
cwlr11 wlr11 vss {c_wlr_seg}
xrow11 wl_on_en11 row_idle rd wlr11 wl11 rsl11 vdd vddh vss wordline_driver
rwlr12 wlr11 wlr12 {r_wlr_seg}
cwlr12 wlr12 vss {c_wlr_seg}
xrow12 wl_on_en12 row_idle rd wlr12 wl12 rsl12 vdd vddh vss wordline_driver
rwlr13 wlr12 wlr13 {r_wlr_seg}
cwlr13 wlr13 vss {c_wlr_seg}
xrow13 wl_on_en13 row_idle rd wlr13 wl13 rsl13 vdd vddh vss wordline_driver
rwlr14 wlr13 wlr14 {r_wlr_seg}
cwlr14 wlr14 vss {c_wlr_seg}
xrow14 wl_on_en14 row_idle rd wlr14 wl14 rsl14 vdd vddh vss wordline_driver
rwlr15 wlr14 wlr15 {r_wlr_seg}
cwlr15 wlr15 vss {c_wlr_seg}
xrow15 wl_on_en15 row_idle rd wlr15 wl15 rsl15 vdd vddh vss wordline_driver
rwlr16 wlr15 wlr16 {r_wlr_seg}
cwlr16 wlr16 vss {c_wlr_seg}
xrow16 wl_on_en16 rsl_onr  rd wlr16 wl16 rsl16 vdd vddh vss wordline_driver_ref
rwlr17 wlr16 wlr17 {r_wlr_seg}
cwlr17 wlr17 vss {c_wlr_seg}
xrow17 wl_on_en17 rsl_onr  rd wlr17 wl17 rsl17 vdd vddh vss wordline_driver_ref
xhold vdd vddh vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 power_hold

* ----------------------------------------------------------------------------
* Column next to the row drivers
* ----------------------------------------------------------------------------
* Rows not written or read hold P, which follows bl fastest, except rows
* 1, 2, 9, 11 and 15 in AP.
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11
+ wlb12 wlb13 wlb14 wlb15 wlb16 wlb17 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7
+ rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 rsl16 rsl17 rslb0 rslb1 rslb2
+ rslb3 rslb4 rslb5 rslb6 rslb7 rslb8 rslb9 rslb10 rslb11 rslb12 rslb13 rslb14
+ rslb15 rslb16 rslb17 vb vbb wr_en din rd se dout vdd vss column s0=0 s1=1
+ s2=1 s3=0 s4=0 s5=1 s6=0 s7=0 s8=0 s9=1 s10=0 s11=1 s12=0 s13=0 s14=0 s15=1
+ sp=0 sap=1
xload dout vss vss vdd vdd dout_n sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* The other 15 columns
* ----------------------------------------------------------------------------
* Each row line carries them as a pi section, from the 0.4 pF word-line and
* 0.1 pF read-select estimates. V_b carries their share of its line.
cwlb0   wlb0   vss 0.2p
rwlc0   wlb0   wlc0  {15 * r_wl_seg}
cwlc0   wlc0   vss 0.2p
crslb0  rslb0  vss 50f
rrslc0  rslb0  rslc0  {15 * r_rsl_seg}
crslc0  rslc0  vss 50f
cwlb1   wlb1   vss 0.2p
rwlc1   wlb1   wlc1  {15 * r_wl_seg}
cwlc1   wlc1   vss 0.2p
crslb1  rslb1  vss 50f
rrslc1  rslb1  rslc1  {15 * r_rsl_seg}
crslc1  rslc1  vss 50f
cwlb2   wlb2   vss 0.2p
rwlc2   wlb2   wlc2  {15 * r_wl_seg}
cwlc2   wlc2   vss 0.2p
crslb2  rslb2  vss 50f
rrslc2  rslb2  rslc2  {15 * r_rsl_seg}
crslc2  rslc2  vss 50f
cwlb3   wlb3   vss 0.2p
rwlc3   wlb3   wlc3  {15 * r_wl_seg}
cwlc3   wlc3   vss 0.2p
crslb3  rslb3  vss 50f
rrslc3  rslb3  rslc3  {15 * r_rsl_seg}
crslc3  rslc3  vss 50f
cwlb4   wlb4   vss 0.2p
rwlc4   wlb4   wlc4  {15 * r_wl_seg}
cwlc4   wlc4   vss 0.2p
crslb4  rslb4  vss 50f
rrslc4  rslb4  rslc4  {15 * r_rsl_seg}
crslc4  rslc4  vss 50f
cwlb5   wlb5   vss 0.2p
rwlc5   wlb5   wlc5  {15 * r_wl_seg}
cwlc5   wlc5   vss 0.2p
crslb5  rslb5  vss 50f
rrslc5  rslb5  rslc5  {15 * r_rsl_seg}
crslc5  rslc5  vss 50f
cwlb6   wlb6   vss 0.2p
rwlc6   wlb6   wlc6  {15 * r_wl_seg}
cwlc6   wlc6   vss 0.2p
crslb6  rslb6  vss 50f
rrslc6  rslb6  rslc6  {15 * r_rsl_seg}
crslc6  rslc6  vss 50f
cwlb7   wlb7   vss 0.2p
rwlc7   wlb7   wlc7  {15 * r_wl_seg}
cwlc7   wlc7   vss 0.2p
crslb7  rslb7  vss 50f
rrslc7  rslb7  rslc7  {15 * r_rsl_seg}
crslc7  rslc7  vss 50f
cwlb8   wlb8   vss 0.2p
rwlc8   wlb8   wlc8  {15 * r_wl_seg}
cwlc8   wlc8   vss 0.2p
crslb8  rslb8  vss 50f
rrslc8  rslb8  rslc8  {15 * r_rsl_seg}
crslc8  rslc8  vss 50f
cwlb9   wlb9   vss 0.2p
rwlc9   wlb9   wlc9  {15 * r_wl_seg}
cwlc9   wlc9   vss 0.2p
crslb9  rslb9  vss 50f
rrslc9  rslb9  rslc9  {15 * r_rsl_seg}
crslc9  rslc9  vss 50f
cwlb10  wlb10  vss 0.2p
rwlc10  wlb10  wlc10 {15 * r_wl_seg}
cwlc10  wlc10  vss 0.2p
crslb10 rslb10 vss 50f
rrslc10 rslb10 rslc10 {15 * r_rsl_seg}
crslc10 rslc10 vss 50f
cwlb11  wlb11  vss 0.2p
rwlc11  wlb11  wlc11 {15 * r_wl_seg}
cwlc11  wlc11  vss 0.2p
crslb11 rslb11 vss 50f
rrslc11 rslb11 rslc11 {15 * r_rsl_seg}
crslc11 rslc11 vss 50f
cwlb12  wlb12  vss 0.2p
rwlc12  wlb12  wlc12 {15 * r_wl_seg}
cwlc12  wlc12  vss 0.2p
crslb12 rslb12 vss 50f
rrslc12 rslb12 rslc12 {15 * r_rsl_seg}
crslc12 rslc12 vss 50f
cwlb13  wlb13  vss 0.2p
rwlc13  wlb13  wlc13 {15 * r_wl_seg}
cwlc13  wlc13  vss 0.2p
crslb13 rslb13 vss 50f
rrslc13 rslb13 rslc13 {15 * r_rsl_seg}
crslc13 rslc13 vss 50f
cwlb14  wlb14  vss 0.2p
rwlc14  wlb14  wlc14 {15 * r_wl_seg}
cwlc14  wlc14  vss 0.2p
crslb14 rslb14 vss 50f
rrslc14 rslb14 rslc14 {15 * r_rsl_seg}
crslc14 rslc14 vss 50f
cwlb15  wlb15  vss 0.2p
rwlc15  wlb15  wlc15 {15 * r_wl_seg}
cwlc15  wlc15  vss 0.2p
crslb15 rslb15 vss 50f
rrslc15 rslb15 rslc15 {15 * r_rsl_seg}
crslc15 rslc15 vss 50f
cwlb16  wlb16  vss 0.2p
rwlc16  wlb16  wlc16 {15 * r_wl_seg}
cwlc16  wlc16  vss 0.2p
crslb16 rslb16 vss 50f
rrslc16 rslb16 rslc16 {15 * r_rslref_seg}
crslc16 rslc16 vss 50f
cwlb17  wlb17  vss 0.2p
rwlc17  wlb17  wlc17 {15 * r_wl_seg}
cwlc17  wlc17  vss 0.2p
crslb17 rslb17 vss 50f
rrslc17 rslb17 rslc17 {15 * r_rslref_seg}
crslc17 rslc17 vss 50f
cvbb vbb vss {15 * c_vb_seg}

.control
set num_threads=1
* The first operating point fails its direct Newton iterations and ends in
* gmin stepping every time, so it starts there (same figures, 15 % less CPU).
option noopiter
save v(xcolumn.xjunction0.current) v(xcolumn.xjunction1.current) v(xcolumn.xjunction2.current) v(xcolumn.xjunction3.current) v(xcolumn.xjunction4.current) v(xcolumn.xjunction5.current) v(xcolumn.xjunction6.current) v(xcolumn.xjunction7.current) v(xcolumn.xjunction8.current) v(xcolumn.xjunction9.current) v(xcolumn.xjunction10.current) v(xcolumn.xjunction11.current) v(xcolumn.xjunction12.current) v(xcolumn.xjunction13.current) v(xcolumn.xjunction14.current) v(xcolumn.xjunction15.current) v(xcolumn.xjunction16.current) v(xcolumn.xjunction17.current)
save v(xcolumn.xjunction0.state) v(xcolumn.xjunction1.state) v(xcolumn.xjunction2.state) v(xcolumn.xjunction3.state) v(xcolumn.xjunction4.state) v(xcolumn.xjunction5.state) v(xcolumn.xjunction6.state) v(xcolumn.xjunction7.state) v(xcolumn.xjunction8.state) v(xcolumn.xjunction9.state) v(xcolumn.xjunction10.state) v(xcolumn.xjunction11.state) v(xcolumn.xjunction12.state) v(xcolumn.xjunction13.state) v(xcolumn.xjunction14.state) v(xcolumn.xjunction15.state) v(xcolumn.xjunction16.state) v(xcolumn.xjunction17.state) v(vdd) v(xcolumn.bld) v(xcolumn.sld)
tran 20p 70n 0 20p

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------
* Row 5 is being written from its word line's rise until a cycle after the
* word line has fallen, and row 6 likewise. Row 7 and the reference rows
* are being read from the access until read mode ends. Every other
* junction counts at every time.
let cycle  = 2.5e-9
let write0 = (time ge 2 * cycle) * (time lt 9 * cycle)
let write1 = (time ge 9 * cycle) * (time lt 16 * cycle)
let entry  = (time ge 16 * cycle) * (time lt 20 * cycle)
let access = (time ge 20 * cycle) * (time lt 24 * cycle)
let exit   = (time ge 24 * cycle)
let free5  = 1 - (time ge 2 * cycle) * (time lt 10 * cycle)
let free6  = 1 - (time ge 9 * cycle) * (time lt 17 * cycle)
let free_read = 1 - access

* ----------------------------------------------------------------------------
* Largest current of a junction not being written or read, each phase
* ----------------------------------------------------------------------------
* max_ua covers both writes, read-mode entry, the access and read-mode exit.
let j0 = abs(v(xcolumn.xjunction0.current)) * 1e6
let j1 = abs(v(xcolumn.xjunction1.current)) * 1e6
let j2 = abs(v(xcolumn.xjunction2.current)) * 1e6
let j3 = abs(v(xcolumn.xjunction3.current)) * 1e6
let j4 = abs(v(xcolumn.xjunction4.current)) * 1e6
let j5 = abs(v(xcolumn.xjunction5.current)) * 1e6 * free5
let j6 = abs(v(xcolumn.xjunction6.current)) * 1e6 * free6
let j7 = abs(v(xcolumn.xjunction7.current)) * 1e6 * free_read
let j8 = abs(v(xcolumn.xjunction8.current)) * 1e6
let j9 = abs(v(xcolumn.xjunction9.current)) * 1e6
let j10 = abs(v(xcolumn.xjunction10.current)) * 1e6
let j11 = abs(v(xcolumn.xjunction11.current)) * 1e6
let j12 = abs(v(xcolumn.xjunction12.current)) * 1e6
let j13 = abs(v(xcolumn.xjunction13.current)) * 1e6
let j14 = abs(v(xcolumn.xjunction14.current)) * 1e6
let j15 = abs(v(xcolumn.xjunction15.current)) * 1e6
let j16 = abs(v(xcolumn.xjunction16.current)) * 1e6 * free_read
let j17 = abs(v(xcolumn.xjunction17.current)) * 1e6 * free_read

let write0_ua = 0
let write1_ua = 0
let entry_ua  = 0
let access_ua = 0
let exit_ua   = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let current = j$row
  let peak = vecmax(current * write0)
  let write0_ua = 0.5 * (write0_ua + peak + abs(write0_ua - peak))
  let peak = vecmax(current * write1)
  let write1_ua = 0.5 * (write1_ua + peak + abs(write1_ua - peak))
  let peak = vecmax(current * entry)
  let entry_ua = 0.5 * (entry_ua + peak + abs(entry_ua - peak))
  let peak = vecmax(current * access)
  let access_ua = 0.5 * (access_ua + peak + abs(access_ua - peak))
  let peak = vecmax(current * exit)
  let exit_ua = 0.5 * (exit_ua + peak + abs(exit_ua - peak))
end

* ----------------------------------------------------------------------------
* Bit-line and source-line slopes, 20 to 80 % of VDD
* ----------------------------------------------------------------------------
let low  = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let t_low  = -1
let t_high = -1
let found = 1
meas tran t_low  when v(xcolumn.bld)=$&low  rise=1
meas tran t_high when v(xcolumn.bld)=$&high rise=1
let found = found * (t_low gt 0) * (t_high gt t_low)
let bl_rise_vns = 0.6 * v(vdd)[0] / (t_high - t_low) * 1e-9
let t_low  = -1
let t_high = -1
meas tran t_high when v(xcolumn.bld)=$&high fall=1
meas tran t_low  when v(xcolumn.bld)=$&low  fall=1
let found = found * (t_high gt 0) * (t_low gt t_high)
let bl_fall_vns = 0.6 * v(vdd)[0] / (t_low - t_high) * 1e-9
let t_low  = -1
let t_high = -1
meas tran t_low  when v(xcolumn.sld)=$&low  rise=1
meas tran t_high when v(xcolumn.sld)=$&high rise=1
let found = found * (t_low gt 0) * (t_high gt t_low)
let sl_rise_vns = 0.6 * v(vdd)[0] / (t_high - t_low) * 1e-9
let t_low  = -1
let t_high = -1
meas tran t_high when v(xcolumn.sld)=$&high fall=1
meas tran t_low  when v(xcolumn.sld)=$&low  fall=1
let found = found * (t_high gt 0) * (t_low gt t_high)
let sl_fall_vns = 0.6 * v(vdd)[0] / (t_low - t_high) * 1e-9

* ----------------------------------------------------------------------------
* Both writes must have switched their cells, and no other cell
* ----------------------------------------------------------------------------
let last = length(time) - 1
let switched = (v(xcolumn.xjunction5.state)[last] lt 0.1) * (v(xcolumn.xjunction6.state)[last] gt 0.9)
let flipped = 0
let flipped = flipped + (abs(v(xcolumn.xjunction0.state)[last] - v(xcolumn.xjunction0.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction1.state)[last] - v(xcolumn.xjunction1.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction2.state)[last] - v(xcolumn.xjunction2.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction3.state)[last] - v(xcolumn.xjunction3.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction4.state)[last] - v(xcolumn.xjunction4.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction7.state)[last] - v(xcolumn.xjunction7.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction8.state)[last] - v(xcolumn.xjunction8.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction9.state)[last] - v(xcolumn.xjunction9.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction10.state)[last] - v(xcolumn.xjunction10.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction11.state)[last] - v(xcolumn.xjunction11.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction12.state)[last] - v(xcolumn.xjunction12.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction13.state)[last] - v(xcolumn.xjunction13.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction14.state)[last] - v(xcolumn.xjunction14.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction15.state)[last] - v(xcolumn.xjunction15.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction16.state)[last] - v(xcolumn.xjunction16.state)[0]) gt 0.5)
let flipped = flipped + (abs(v(xcolumn.xjunction17.state)[last] - v(xcolumn.xjunction17.state)[0]) gt 0.5)

echo "write0_ua = $&write0_ua"
echo "write1_ua = $&write1_ua"
echo "entry_ua = $&entry_ua"
echo "access_ua = $&access_ua"
echo "exit_ua = $&exit_ua"
echo "switched = $&switched"
echo "flipped = $&flipped"
if found = 1
  echo "bl_rise_vns = $&bl_rise_vns"
  echo "bl_fall_vns = $&bl_fall_vns"
  echo "sl_rise_vns = $&sl_rise_vns"
  echo "sl_fall_vns = $&sl_fall_vns"
  let edge_vns = 0.5 * (bl_rise_vns + bl_fall_vns + abs(bl_rise_vns - bl_fall_vns))
  let edge_vns = 0.5 * (edge_vns + sl_rise_vns + abs(edge_vns - sl_rise_vns))
  let edge_vns = 0.5 * (edge_vns + sl_fall_vns + abs(edge_vns - sl_fall_vns))
  echo "edge_vns = $&edge_vns"
end
if switched = 1 and flipped = 0 and found = 1
  let max_ua = 0.5 * (write0_ua + write1_ua + abs(write0_ua - write1_ua))
  let max_ua = 0.5 * (max_ua + entry_ua + abs(max_ua - entry_ua))
  let max_ua = 0.5 * (max_ua + access_ua + abs(max_ua - access_ua))
  let max_ua = 0.5 * (max_ua + exit_ua + abs(max_ua - exit_ua))
  echo "max_ua = $&max_ua"
else
  echo "error: the writes did not switch only their own cells, or an edge was not found"
end
.endc
.end

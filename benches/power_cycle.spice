JEWRA power_cycle: junctions that change state over power cycles
* ============================================================================
* power_cycle.spice
* Supplies down and up in both orders with a stuck write
* ============================================================================

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/column.spice

* Each ramp takes 20 ns and each level is held for 10 ns. Order A takes VDD
* down first and brings VDDH up first, so VDDH is up alone on both sides.
* Order B takes VDDH down first and brings VDD up first.
.param ramp = 20n
.param hold = 10n
.param t1  = {hold}
.param t2  = {t1 + ramp + hold}
.param t3  = {t2 + ramp + hold}
.param t4  = {t3 + ramp + hold}
.param t5  = {t4 + ramp + hold}
.param t6  = {t5 + ramp + hold}
.param t7  = {t6 + ramp + hold}
.param t8  = {t7 + ramp + hold}
.param t9  = {t8 + ramp + hold}

* ----------------------------------------------------------------------------
* Supplies through 1 Ohm, and bench bias
* ----------------------------------------------------------------------------
Vdd_source  vdd_source  0 pwl(0 {vdd} {t1} {vdd} {t1 + ramp} 0 {t4} 0 {t4 + ramp} {vdd}
+                                {t6} {vdd} {t6 + ramp} 0 {t7} 0 {t7 + ramp} {vdd})
Vddh_source vddh_source 0 pwl(0 {vddh} {t2} {vddh} {t2 + ramp} 0 {t3} 0 {t3 + ramp} {vddh}
+                                {t5} {vddh} {t5 + ramp} 0 {t8} 0 {t8 + ramp} {vddh})
Rdd    vdd_source  vdd  1
Rddh   vddh_source vddh 1
Vvss   vss       0 0
Vvb    vb_source 0 1.0
Rvb    vb_source vb 10
Rird   vdd ird 20k
Ven    en_source 0 0
Ren    en_source en 100

* ----------------------------------------------------------------------------
* Logic outputs stuck in a write
* ----------------------------------------------------------------------------
* The power-good holds en low throughout. The sequencer's outputs come up
* high where that is worst: row 5 enabled, the write enable high, rd low,
* and data 0 in column A and 1 in column B. Each output follows VDD.
xbuffer_wl5  vdd vss vss vdd vdd wl_on5   sky130_fd_sc_hd__buf_1
xbuffer_wr   vdd vss vss vdd vdd wr       sky130_fd_sc_hd__buf_8
xbuffer_dina vss vss vss vdd vdd din_a    sky130_fd_sc_hd__buf_1
xbuffer_dinb vdd vss vss vdd vdd din_b    sky130_fd_sc_hd__buf_1
xbuffer_rd   vss vss vss vdd vdd rd       sky130_fd_sc_hd__buf_12
xbuffer_se   vss vss vss vdd vdd se       sky130_fd_sc_hd__buf_1
xbuffer_idle vss vss vss vdd vdd row_idle sky130_fd_sc_hd__buf_1
xenable_wr   wr en wr_en vdd vss enable_gate
cwr_others   wr_en vss 0.45p

* ----------------------------------------------------------------------------
* Row enables, read bias, row drivers and the VDDH hold
* ----------------------------------------------------------------------------
xbias ird rd wlr0 vdd vddh vss read_bias

xenable0  row_idle en wl_on_en0  vdd vss enable_gate
xenable1  row_idle en wl_on_en1  vdd vss enable_gate
xenable2  row_idle en wl_on_en2  vdd vss enable_gate
xenable3  row_idle en wl_on_en3  vdd vss enable_gate
xenable4  row_idle en wl_on_en4  vdd vss enable_gate
xenable5  wl_on5   en wl_on_en5  vdd vss enable_gate
xenable6  row_idle en wl_on_en6  vdd vss enable_gate
xenable7  row_idle en wl_on_en7  vdd vss enable_gate
xenable8  row_idle en wl_on_en8  vdd vss enable_gate
xenable9  row_idle en wl_on_en9  vdd vss enable_gate
xenable10 row_idle en wl_on_en10 vdd vss enable_gate
xenable11 row_idle en wl_on_en11 vdd vss enable_gate
xenable12 row_idle en wl_on_en12 vdd vss enable_gate
xenable13 row_idle en wl_on_en13 vdd vss enable_gate
xenable14 row_idle en wl_on_en14 vdd vss enable_gate
xenable15 row_idle en wl_on_en15 vdd vss enable_gate
xenable16 row_idle en wl_on_en16 vdd vss enable_gate
xenable17 row_idle en wl_on_en17 vdd vss enable_gate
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
xrow7  wl_on_en7  row_idle rd wlr7 wl7 rsl7 vdd vddh vss wordline_driver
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
xrow16 wl_on_en16 row_idle rd wlr16 wl16 rsl16 vdd vddh vss wordline_driver_ref
rwlr17 wlr16 wlr17 {r_wlr_seg}
cwlr17 wlr17 vss {c_wlr_seg}
xrow17 wl_on_en17 row_idle rd wlr17 wl17 rsl17 vdd vddh vss wordline_driver_ref
xhold vdd vddh vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 power_hold

* ----------------------------------------------------------------------------
* Two columns next to the row drivers
* ----------------------------------------------------------------------------
* Row 5 starts opposite to the data stuck on each column, so that any write
* through it would switch it. The other rows alternate.
xcolumn_a wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 wl16 wl17 wlm0 wlm1 wlm2 wlm3 wlm4 wlm5 wlm6 wlm7 wlm8 wlm9 wlm10 wlm11
+ wlm12 wlm13 wlm14 wlm15 wlm16 wlm17 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7
+ rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 rsl16 rsl17 rslm0 rslm1 rslm2
+ rslm3 rslm4 rslm5 rslm6 rslm7 rslm8 rslm9 rslm10 rslm11 rslm12 rslm13 rslm14
+ rslm15 rslm16 rslm17 vb vbm wr_en din_a rd se dout_a vdd vss column s5=1
+ s0=0 s1=1 s2=0 s3=1 s4=0 s6=0 s7=1 s8=0 s9=1 s10=0 s11=1 s12=0 s13=1 s14=0
+ s15=1 sp=0 sap=1
xcolumn_b wlm0 wlm1 wlm2 wlm3 wlm4 wlm5 wlm6 wlm7 wlm8 wlm9 wlm10 wlm11 wlm12
+ wlm13 wlm14 wlm15 wlm16 wlm17 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8
+ wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wlb16 wlb17 rslm0 rslm1 rslm2 rslm3
+ rslm4 rslm5 rslm6 rslm7 rslm8 rslm9 rslm10 rslm11 rslm12 rslm13 rslm14
+ rslm15 rslm16 rslm17 rslb0 rslb1 rslb2 rslb3 rslb4 rslb5 rslb6 rslb7 rslb8
+ rslb9 rslb10 rslb11 rslb12 rslb13 rslb14 rslb15 rslb16 rslb17 vbm vbb wr_en
+ din_b rd se dout_b vdd vss column s5=0 s0=0 s1=1 s2=0 s3=1 s4=0 s6=0 s7=1
+ s8=0 s9=1 s10=0 s11=1 s12=0 s13=1 s14=0 s15=1 sp=0 sap=1
xload_a dout_a vss vss vdd vdd dout_a_n sky130_fd_sc_hd__inv_1
xload_b dout_b vss vss vdd vdd dout_b_n sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* The other 14 columns
* ----------------------------------------------------------------------------
cwlb0   wlb0   vss 0.19p
rwlc0   wlb0   wlc0  {14 * r_wl_seg}
cwlc0   wlc0   vss 0.19p
crslb0  rslb0  vss 45f
rrslc0  rslb0  rslc0  {14 * r_rsl_seg}
crslc0  rslc0  vss 45f
cwlb1   wlb1   vss 0.19p
rwlc1   wlb1   wlc1  {14 * r_wl_seg}
cwlc1   wlc1   vss 0.19p
crslb1  rslb1  vss 45f
rrslc1  rslb1  rslc1  {14 * r_rsl_seg}
crslc1  rslc1  vss 45f
cwlb2   wlb2   vss 0.19p
rwlc2   wlb2   wlc2  {14 * r_wl_seg}
cwlc2   wlc2   vss 0.19p
crslb2  rslb2  vss 45f
rrslc2  rslb2  rslc2  {14 * r_rsl_seg}
crslc2  rslc2  vss 45f
cwlb3   wlb3   vss 0.19p
rwlc3   wlb3   wlc3  {14 * r_wl_seg}
cwlc3   wlc3   vss 0.19p
crslb3  rslb3  vss 45f
rrslc3  rslb3  rslc3  {14 * r_rsl_seg}
crslc3  rslc3  vss 45f
cwlb4   wlb4   vss 0.19p
rwlc4   wlb4   wlc4  {14 * r_wl_seg}
cwlc4   wlc4   vss 0.19p
crslb4  rslb4  vss 45f
rrslc4  rslb4  rslc4  {14 * r_rsl_seg}
crslc4  rslc4  vss 45f
cwlb5   wlb5   vss 0.19p
rwlc5   wlb5   wlc5  {14 * r_wl_seg}
cwlc5   wlc5   vss 0.19p
crslb5  rslb5  vss 45f
rrslc5  rslb5  rslc5  {14 * r_rsl_seg}
crslc5  rslc5  vss 45f
cwlb6   wlb6   vss 0.19p
rwlc6   wlb6   wlc6  {14 * r_wl_seg}
cwlc6   wlc6   vss 0.19p
crslb6  rslb6  vss 45f
rrslc6  rslb6  rslc6  {14 * r_rsl_seg}
crslc6  rslc6  vss 45f
cwlb7   wlb7   vss 0.19p
rwlc7   wlb7   wlc7  {14 * r_wl_seg}
cwlc7   wlc7   vss 0.19p
crslb7  rslb7  vss 45f
rrslc7  rslb7  rslc7  {14 * r_rsl_seg}
crslc7  rslc7  vss 45f
cwlb8   wlb8   vss 0.19p
rwlc8   wlb8   wlc8  {14 * r_wl_seg}
cwlc8   wlc8   vss 0.19p
crslb8  rslb8  vss 45f
rrslc8  rslb8  rslc8  {14 * r_rsl_seg}
crslc8  rslc8  vss 45f
cwlb9   wlb9   vss 0.19p
rwlc9   wlb9   wlc9  {14 * r_wl_seg}
cwlc9   wlc9   vss 0.19p
crslb9  rslb9  vss 45f
rrslc9  rslb9  rslc9  {14 * r_rsl_seg}
crslc9  rslc9  vss 45f
cwlb10  wlb10  vss 0.19p
rwlc10  wlb10  wlc10 {14 * r_wl_seg}
cwlc10  wlc10  vss 0.19p
crslb10 rslb10 vss 45f
rrslc10 rslb10 rslc10 {14 * r_rsl_seg}
crslc10 rslc10 vss 45f
cwlb11  wlb11  vss 0.19p
rwlc11  wlb11  wlc11 {14 * r_wl_seg}
cwlc11  wlc11  vss 0.19p
crslb11 rslb11 vss 45f
rrslc11 rslb11 rslc11 {14 * r_rsl_seg}
crslc11 rslc11 vss 45f
cwlb12  wlb12  vss 0.19p
rwlc12  wlb12  wlc12 {14 * r_wl_seg}
cwlc12  wlc12  vss 0.19p
crslb12 rslb12 vss 45f
rrslc12 rslb12 rslc12 {14 * r_rsl_seg}
crslc12 rslc12 vss 45f
cwlb13  wlb13  vss 0.19p
rwlc13  wlb13  wlc13 {14 * r_wl_seg}
cwlc13  wlc13  vss 0.19p
crslb13 rslb13 vss 45f
rrslc13 rslb13 rslc13 {14 * r_rsl_seg}
crslc13 rslc13 vss 45f
cwlb14  wlb14  vss 0.19p
rwlc14  wlb14  wlc14 {14 * r_wl_seg}
cwlc14  wlc14  vss 0.19p
crslb14 rslb14 vss 45f
rrslc14 rslb14 rslc14 {14 * r_rsl_seg}
crslc14 rslc14 vss 45f
cwlb15  wlb15  vss 0.19p
rwlc15  wlb15  wlc15 {14 * r_wl_seg}
cwlc15  wlc15  vss 0.19p
crslb15 rslb15 vss 45f
rrslc15 rslb15 rslc15 {14 * r_rsl_seg}
crslc15 rslc15 vss 45f
cwlb16  wlb16  vss 0.19p
rwlc16  wlb16  wlc16 {14 * r_wl_seg}
cwlc16  wlc16  vss 0.19p
crslb16 rslb16 vss 45f
rrslc16 rslb16 rslc16 {14 * r_rslref_seg}
crslc16 rslc16 vss 45f
cwlb17  wlb17  vss 0.19p
rwlc17  wlb17  wlc17 {14 * r_wl_seg}
cwlc17  wlc17  vss 0.19p
crslb17 rslb17 vss 45f
rrslc17 rslb17 rslc17 {14 * r_rslref_seg}
crslc17 rslc17 vss 45f
cvbb vbb vss {14 * c_vb_seg}

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* Row 5's write level shifter and its word line start on, as a level shifter
* may come up. The operating point is a lasting state to the junction
* model's switching timers, so the write drivers start idle and only the
* stuck wr can start them.
.ic v(xrow5.pull_up_n)=0 v(wl5)={vddh}

.control
set num_threads=1
save v(vdd) v(vddh) v(wl5)
save v(xcolumn_a.xjunction0.state) v(xcolumn_a.xjunction1.state) v(xcolumn_a.xjunction2.state) v(xcolumn_a.xjunction3.state) v(xcolumn_a.xjunction4.state) v(xcolumn_a.xjunction5.state) v(xcolumn_a.xjunction6.state) v(xcolumn_a.xjunction7.state) v(xcolumn_a.xjunction8.state) v(xcolumn_a.xjunction9.state) v(xcolumn_a.xjunction10.state) v(xcolumn_a.xjunction11.state) v(xcolumn_a.xjunction12.state) v(xcolumn_a.xjunction13.state) v(xcolumn_a.xjunction14.state) v(xcolumn_a.xjunction15.state) v(xcolumn_a.xjunction16.state) v(xcolumn_a.xjunction17.state)
save v(xcolumn_b.xjunction0.state) v(xcolumn_b.xjunction1.state) v(xcolumn_b.xjunction2.state) v(xcolumn_b.xjunction3.state) v(xcolumn_b.xjunction4.state) v(xcolumn_b.xjunction5.state) v(xcolumn_b.xjunction6.state) v(xcolumn_b.xjunction7.state) v(xcolumn_b.xjunction8.state) v(xcolumn_b.xjunction9.state) v(xcolumn_b.xjunction10.state) v(xcolumn_b.xjunction11.state) v(xcolumn_b.xjunction12.state) v(xcolumn_b.xjunction13.state) v(xcolumn_b.xjunction14.state) v(xcolumn_b.xjunction15.state) v(xcolumn_b.xjunction16.state) v(xcolumn_b.xjunction17.state)
save v(xcolumn_a.xjunction0.current) v(xcolumn_a.xjunction1.current) v(xcolumn_a.xjunction2.current) v(xcolumn_a.xjunction3.current) v(xcolumn_a.xjunction4.current) v(xcolumn_a.xjunction5.current) v(xcolumn_a.xjunction6.current) v(xcolumn_a.xjunction7.current) v(xcolumn_a.xjunction8.current) v(xcolumn_a.xjunction9.current) v(xcolumn_a.xjunction10.current) v(xcolumn_a.xjunction11.current) v(xcolumn_a.xjunction12.current) v(xcolumn_a.xjunction13.current) v(xcolumn_a.xjunction14.current) v(xcolumn_a.xjunction15.current) v(xcolumn_a.xjunction16.current) v(xcolumn_a.xjunction17.current)
save v(xcolumn_b.xjunction0.current) v(xcolumn_b.xjunction1.current) v(xcolumn_b.xjunction2.current) v(xcolumn_b.xjunction3.current) v(xcolumn_b.xjunction4.current) v(xcolumn_b.xjunction5.current) v(xcolumn_b.xjunction6.current) v(xcolumn_b.xjunction7.current) v(xcolumn_b.xjunction8.current) v(xcolumn_b.xjunction9.current) v(xcolumn_b.xjunction10.current) v(xcolumn_b.xjunction11.current) v(xcolumn_b.xjunction12.current) v(xcolumn_b.xjunction13.current) v(xcolumn_b.xjunction14.current) v(xcolumn_b.xjunction15.current) v(xcolumn_b.xjunction16.current) v(xcolumn_b.xjunction17.current)
tran 50p 290n 0 500p

* ----------------------------------------------------------------------------
* Junctions that changed state, and the largest junction current
* ----------------------------------------------------------------------------
let last = length(time) - 1
let flipped = 0
let unsettled = 0
let peak_ua = 0
let flipped = flipped + (abs(v(xcolumn_a.xjunction0.state)[last] - v(xcolumn_a.xjunction0.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction0.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction0.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction1.state)[last] - v(xcolumn_a.xjunction1.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction1.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction1.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction2.state)[last] - v(xcolumn_a.xjunction2.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction2.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction2.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction3.state)[last] - v(xcolumn_a.xjunction3.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction3.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction3.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction4.state)[last] - v(xcolumn_a.xjunction4.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction4.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction4.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction5.state)[last] - v(xcolumn_a.xjunction5.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction5.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction5.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction6.state)[last] - v(xcolumn_a.xjunction6.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction6.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction6.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction7.state)[last] - v(xcolumn_a.xjunction7.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction7.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction7.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction8.state)[last] - v(xcolumn_a.xjunction8.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction8.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction8.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction9.state)[last] - v(xcolumn_a.xjunction9.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction9.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction9.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction10.state)[last] - v(xcolumn_a.xjunction10.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction10.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction10.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction11.state)[last] - v(xcolumn_a.xjunction11.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction11.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction11.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction12.state)[last] - v(xcolumn_a.xjunction12.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction12.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction12.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction13.state)[last] - v(xcolumn_a.xjunction13.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction13.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction13.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction14.state)[last] - v(xcolumn_a.xjunction14.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction14.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction14.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction15.state)[last] - v(xcolumn_a.xjunction15.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction15.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction15.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction16.state)[last] - v(xcolumn_a.xjunction16.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction16.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction16.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_a.xjunction17.state)[last] - v(xcolumn_a.xjunction17.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_a.xjunction17.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_a.xjunction17.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction0.state)[last] - v(xcolumn_b.xjunction0.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction0.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction0.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction1.state)[last] - v(xcolumn_b.xjunction1.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction1.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction1.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction2.state)[last] - v(xcolumn_b.xjunction2.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction2.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction2.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction3.state)[last] - v(xcolumn_b.xjunction3.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction3.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction3.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction4.state)[last] - v(xcolumn_b.xjunction4.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction4.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction4.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction5.state)[last] - v(xcolumn_b.xjunction5.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction5.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction5.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction6.state)[last] - v(xcolumn_b.xjunction6.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction6.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction6.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction7.state)[last] - v(xcolumn_b.xjunction7.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction7.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction7.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction8.state)[last] - v(xcolumn_b.xjunction8.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction8.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction8.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction9.state)[last] - v(xcolumn_b.xjunction9.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction9.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction9.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction10.state)[last] - v(xcolumn_b.xjunction10.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction10.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction10.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction11.state)[last] - v(xcolumn_b.xjunction11.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction11.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction11.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction12.state)[last] - v(xcolumn_b.xjunction12.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction12.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction12.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction13.state)[last] - v(xcolumn_b.xjunction13.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction13.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction13.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction14.state)[last] - v(xcolumn_b.xjunction14.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction14.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction14.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction15.state)[last] - v(xcolumn_b.xjunction15.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction15.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction15.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction16.state)[last] - v(xcolumn_b.xjunction16.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction16.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction16.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))
let flipped = flipped + (abs(v(xcolumn_b.xjunction17.state)[last] - v(xcolumn_b.xjunction17.state)[0]) gt 0.5)
let unsettled = unsettled + (abs(v(xcolumn_b.xjunction17.state)[last] - 0.5) lt 0.4)
let peak = vecmax(abs(v(xcolumn_b.xjunction17.current))) * 1e6
let peak_ua = 0.5 * (peak_ua + peak + abs(peak_ua - peak))

* The run must have cycled both supplies to zero and back
let cycled = (vecmin(v(vdd)) lt 0.05) * (vecmin(v(vddh)) lt 0.05) * (v(vdd)[last] gt 0.95 * v(vdd)[0]) * (v(vddh)[last] gt 0.95 * v(vddh)[0])
let wl5_max = vecmax(v(wl5) * (time gt 5e-9))
echo "peak_ua = $&peak_ua"
echo "wl5_max = $&wl5_max"
if cycled = 1 and unsettled = 0
  echo "flipped = $&flipped"
else
  echo "error: the supplies did not cycle, or a junction was left between states"
end
.endc
.end

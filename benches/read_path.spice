* ============================================================================
* read_path.spice
* One column's read path with 15 columns of load
* ============================================================================

* Included by the offset bench and the model bench, which set r_cell, r_ref,
* cell_state and the read bias vb_level, and drive the trip current into rl
* through Iinject.
.include mtj.spice
.include ../spice/wire_loads.spice

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vvb    vb_src 0 {vb_level}
Rvb    vb_src vb 10
Iird   vdd    ird_src 30u
Rird   ird_src ird 1k

* Trip current into rl, from a source with 1 GOhm in parallel
Iinject 0 inject 0
Rshunt  inject 0 1g
Rinject inject rl 1k

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
* Row 0 and both reference rows are selected in the operating point, so
* every transient starts from settled cell currents and only the latch moves.
* Sense enable lasts 2.47 ns between its half-supply points, as in the macro
* (one 400 MHz cycle less the skew of the bridges).
.subckt drive in out vdd
xbuffer in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends

Von    on_in  0 {vdd}
Voff   off_in 0 0
Vse    se_in  0 pulse(0 {vdd} 0.1n 50p 50p 2.42n 10n)

xdrive_on  on_in  on  vdd drive
xdrive_off off_in off vdd drive
xdrive_se  se_in  se  vdd drive

* ----------------------------------------------------------------------------
* Read bias, row drivers and write driver
* ----------------------------------------------------------------------------
xbias  ird on wlr vdd vddh 0 read_bias
xrow0  on on on wlr wl0  rsl0_drive  vdd vddh 0 wordline_driver
xrowp  on on on wlr wlp  rslp_drive  vdd vddh 0 wordline_driver_ref
xrowap on on on wlr wlap rslap_drive vdd vddh 0 wordline_driver_ref
xwrite off off on vb_column bl sl vdd 0 write_driver

* Each word line carries 16 M1 gates and its wire
Cwl0   wl0  0 0.45p
Cwlp   wlp  0 0.45p
Cwlap  wlap 0 0.45p

* The other 15 columns hold the same word, so each selected rsl driver
* carries 16 times this column's current, as in the array. This column is the
* last one on each rsl line, whose tap sits 135.5 segments' drop above the
* driver at one column's current.
Vsense0    rsl0    rsl0_tap    0
Vsensep    rslp    rslp_tap    0
Vsenseap   rslap   rslap_tap   0
Rstrap0    rsl0_tap  rsl0_drive  {135.5 * r_rsl_seg}
Rstrapp    rslp_tap  rslp_drive  {135.5 * r_rslref_seg}
Rstrapap   rslap_tap rslap_drive {135.5 * r_rslref_seg}
Fcolumns0  0 rsl0_drive  Vsense0  15
Fcolumnsp  0 rslp_drive  Vsensep  15
Fcolumnsap 0 rslap_drive Vsenseap 15

* V_b feeds 16 columns through the bench source and the line in the same way.
Rvbline    vb        vb_tap    {135.5 * r_vb_seg}
Vsensevb   vb_tap    vb_column 0
Fcolumnsvb vb        0         Vsensevb 15

* ----------------------------------------------------------------------------
* Junctions and read core
* ----------------------------------------------------------------------------
* Row 1 is idle, with its word line grounded and its rsl at VDD.
xj0  bl x0  mtj rp={r_cell} rap=5k state0={cell_state}
xj1  bl x1  mtj rp=2.5k rap=5k state0={1 - cell_state}
xjp  bl xp  mtj rp={r_ref} rap=5k state0=0
xjap bl xap mtj rp=2.5k rap=5k state0=1

xcore rl rlr x0 x1 xp xap sl wl0 0 wlp wlap rsl0 vdd rslp rslap on se dout vdd 0 bl read_core
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Loads of rows 2 to 15, as in the column
* ----------------------------------------------------------------------------
* An idle cell's X sits at the bit line, with its M1 off and its rsl at VDD.
* Each row puts two off M2 fingers on rlr. Both lines run 14 segments above
* the drawn core, whose extraction holds their first four rows.
xidle2  bl sl 0 rl vdd 0 storage_cell
xidle3  bl sl 0 rl vdd 0 storage_cell
xidle4  bl sl 0 rl vdd 0 storage_cell
xidle5  bl sl 0 rl vdd 0 storage_cell
xidle6  bl sl 0 rl vdd 0 storage_cell
xidle7  bl sl 0 rl vdd 0 storage_cell
xidle8  bl sl 0 rl vdd 0 storage_cell
xidle9  bl sl 0 rl vdd 0 storage_cell
xidle10 bl sl 0 rl vdd 0 storage_cell
xidle11 bl sl 0 rl vdd 0 storage_cell
xidle12 bl sl 0 rl vdd 0 storage_cell
xidle13 bl sl 0 rl vdd 0 storage_cell
xidle14 bl sl 0 rl vdd 0 storage_cell
xidle15 bl sl 0 rl vdd 0 storage_cell
.subckt rlr_load rlr vss
xa rlr vss vss vss sky130_fd_pr__nfet_01v8 l=1.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58
+ ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xb rlr vss vss vss sky130_fd_pr__nfet_01v8 l=1.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58
+ ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xload2  rlr 0 rlr_load
xload3  rlr 0 rlr_load
xload4  rlr 0 rlr_load
xload5  rlr 0 rlr_load
xload6  rlr 0 rlr_load
xload7  rlr 0 rlr_load
xload8  rlr 0 rlr_load
xload9  rlr 0 rlr_load
xload10 rlr 0 rlr_load
xload11 rlr 0 rlr_load
xload12 rlr 0 rlr_load
xload13 rlr 0 rlr_load
xload14 rlr 0 rlr_load
xload15 rlr 0 rlr_load
Crl  rl  0 {14 * c_rl_seg}
Crlr rlr 0 {14 * c_rl_seg}

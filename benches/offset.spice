JEWRA offset: read-path input offset over the worst separation
* ============================================================================
* offset.spice
* Read-path trip current over the worst separation, one sample
* ============================================================================

.param r_cell     = 3.75k
.param r_ref      = 2.5k
.param cell_state = 0

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vvb    vb_src 0 1.0
Rvb    vb_src vb 10
Iird   vdd    ird_src 30u
Rird   ird_src ird 1k

* Reads the kit's mismatch switch, so that the run can return to it
Vmismatch mismatch_flag 0 {MC_MM_SWITCH}
Rmismatch mismatch_flag 0 1meg

* Trip current into rl, from a source with 1 GOhm in parallel
Iinject 0 inject 0
Rshunt  inject 0 1g
Rinject inject rl 1k

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
* Row 0 and both reference rows are selected in the operating point, so
* every transient starts from settled cell currents and only the latch moves.
.subckt drive in out vdd
xbuffer in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends

Von    on_in  0 {vdd}
Voff   off_in 0 0
Vse    se_in  0 pulse(0 {vdd} 0.1n 50p 50p 5n 10n)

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

xcore rl rlr x0 x1 xp xap sl wl0 0 wlp wlap rsl0 vdd rslp rslap on se dout vdd 0 read_core
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Loads of rows 2 to 15, as in the column
* ----------------------------------------------------------------------------
* An idle cell's X sits at the bit line, with its M1 off and its rsl at VDD.
* Each row puts two off M2 fingers on rlr, and both lines are 18 segments
* long.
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
Crl  rl  0 {18 * c_rl_seg}
Crlr rlr 0 {18 * c_rl_seg}

.control
set num_threads=1
op
let mismatch = v(mismatch_flag)
set mismatch = $&mismatch
let middle = i(vsense0) - i(vsensep) - i(vsenseap)
set middle = $&middle

* ----------------------------------------------------------------------------
* Worst separation and mid-point current of the corner, mismatch off
* ----------------------------------------------------------------------------
* A sample's own separation holds its own offset, which the trip current
* already counts, so both are taken without mismatch in the same run. The
* worst P read has the cell's R_P at +3 sigma and the P reference's at -3
* sigma, and the worst AP read has the P reference's at +3 sigma (3 % each).
* Results are kept in control variables, because every analysis opens a new
* plot and hides the vectors of the last one.
alterparam MC_MM_SWITCH = 0
set separation = 1
foreach corner_case 0 1
  if $corner_case = 0
    alterparam cell_state = 0
    alterparam r_cell = 2.725k
    alterparam r_ref = 2.275k
  else
    alterparam cell_state = 1
    alterparam r_cell = 2.5k
    alterparam r_ref = 2.725k
  end
  reset
  op
  let cell = i(vsense0)
  let reference = i(vsensep) + i(vsenseap)
  let margin = (1 - 2 * $corner_case) * (cell - reference)
  let margin_ua = margin * 1e6
  if $corner_case = 0
    echo "sep_p_ua = $&margin_ua"
  else
    echo "sep_ap_ua = $&margin_ua"
  end
  set margin = $&margin
  if $margin lt $separation
    set separation = $margin
  end
end
if $separation le 0
  echo "ERROR: no separation at this corner"
  quit 1
end

alterparam cell_state = 0
alterparam r_cell = 3.75k
alterparam r_ref = 2.5k
reset
op
let centre = i(vsense0) - i(vsensep) - i(vsenseap)
set centre = $&centre

* ----------------------------------------------------------------------------
* Trip current of this sample by bisection, junction at mid-point
* ----------------------------------------------------------------------------
* Injected current lowers the current that the sense amplifier sees on rl,
* so the low end reads P (dout 0) and the high end reads AP (dout 1). The
* bracket is centred on this sample's difference of cell and reference
* current, +-12.8 uA, halved nine times to 0.05 uA. The decision is read from
* the latch nodes, which split well before dout settles. The first operating
* point of the run gave this sample's difference.
alterparam MC_MM_SWITCH = $mismatch
reset
let low = $middle - 12.8u
let high = $middle + 12.8u
set low = $&low
set high = $&high
set start_low = $low
set start_high = $high
save v(xcore.xsense.out_cell) v(xcore.xsense.out_ref)

repeat 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iinject dc = $middle
  tran 50p 1.2n 0 200p
  let last = length(time) - 1
  let split = v(xcore.xsense.out_ref)[last] - v(xcore.xsense.out_cell)[last]
  if split gt 0
    set high = $middle
  else
    set low = $middle
  end
end

if $low eq $start_low or $high eq $start_high
  echo "ERROR: the trip current lies outside the search range"
  quit 1
end

* ----------------------------------------------------------------------------
* Offset against the reference
* ----------------------------------------------------------------------------
* Without offset the trip current equals the mid-point cell current less the
* reference current, so the offset is the trip current less that nominal
* difference. It is positive when the read leans toward P.
let trip = ($low + $high) / 2 - $centre
let offset_over_sep = trip / $separation
let separation_ua = $separation * 1e6
let centre_ua = $centre * 1e6
let trip_ua = trip * 1e6
echo "separation_ua = $&separation_ua"
echo "centre_ua = $&centre_ua"
echo "trip_ua = $&trip_ua"
echo "offset_over_sep = $&offset_over_sep"
.endc
.end

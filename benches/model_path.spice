JEWRA model path: transistor read path at the worst junctions
* ============================================================================
* model_path.spice
* Column read path for the model bench
* ============================================================================

* Run by model/model_bench.py, which fills in the lines marked with @. The
* column is the one of the offset bench, with mismatch off.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/mtj.spice
.include @ROOT@/spice/wire_loads.spice

.param r_cell     = 2.725k
.param r_ref      = 2.275k
.param cell_state = 0

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vvb    vb_src 0 1.0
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

Cwl0   wl0  0 0.45p
Cwlp   wlp  0 0.45p
Cwlap  wlap 0 0.45p

* The other 15 columns hold the same word, as in the offset bench
Vsense0    rsl0    rsl0_tap    0
Vsensep    rslp    rslp_tap    0
Vsenseap   rslap   rslap_tap   0
Rstrap0    rsl0_tap  rsl0_drive  {135.5 * r_rsl_seg}
Rstrapp    rslp_tap  rslp_drive  {135.5 * r_rslref_seg}
Rstrapap   rslap_tap rslap_drive {135.5 * r_rslref_seg}
Fcolumns0  0 rsl0_drive  Vsense0  15
Fcolumnsp  0 rslp_drive  Vsensep  15
Fcolumnsap 0 rslap_drive Vsenseap 15

Rvbline    vb        vb_tap    {135.5 * r_vb_seg}
Vsensevb   vb_tap    vb_column 0
Fcolumnsvb vb        0         Vsensevb 15

* ----------------------------------------------------------------------------
* Junctions and read core, row 1 idle with opposite data
* ----------------------------------------------------------------------------
xj0  bl x0  mtj rp={r_cell} rap=5k state0={cell_state}
xj1  bl x1  mtj rp=2.5k rap=5k state0={1 - cell_state}
xjp  bl xp  mtj rp={r_ref} rap=5k state0=0
xjap bl xap mtj rp=2.5k rap=5k state0=1

xcore rl rlr x0 x1 xp xap sl wl0 0 wlp wlap rsl0 vdd rslp rslap on se dout vdd 0 read_core
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Loads of rows 2 to 15
* ----------------------------------------------------------------------------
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

* ----------------------------------------------------------------------------
* Separation at the worst junctions
* ----------------------------------------------------------------------------
* The P read has the cell's R_P at +3 sigma and the P reference's at -3
* sigma, the AP read the P reference's at +3 sigma (3 % each). Each case
* also prints the read level and the currents, for the model's record.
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
  let margin_ua = (1 - 2 * $corner_case) * (cell - reference) * 1e6
  let cell_ua = cell * 1e6
  let wlr_v = v(wlr)
  let rl_v = v(rl)
  let rlr_v = v(rlr)
  if $corner_case = 0
    set sep_p = $&margin_ua
    echo "path_sep_p_ua = $&margin_ua"
    echo "path_cell_p_ua = $&cell_ua"
    echo "path_wlr_v = $&wlr_v"
    echo "path_rl_p_v = $&rl_v"
    echo "path_rlr_p_v = $&rlr_v"
  else
    set sep_ap = $&margin_ua
    echo "path_sep_ap_ua = $&margin_ua"
    echo "path_cell_ap_ua = $&cell_ua"
  end
end

* ----------------------------------------------------------------------------
* Sense window of the worse read
* ----------------------------------------------------------------------------
* The latch integrates the difference current from sense enable until its
* outputs split by half the supply. The window is taken from the case with
* the smaller separation, where the latch is slowest.
if $sep_p lt $sep_ap
  alterparam cell_state = 0
  alterparam r_cell = 2.725k
  alterparam r_ref = 2.275k
end
reset
save v(vdd) v(se) v(xcore.xsense_out_cell) v(xcore.xsense_out_ref)
tran 20p 5n 0 50p
let half = v(vdd)[0] / 2
let t_se = -1
let t_split = -1
meas tran t_se when v(se)=$&half rise=1
let split = abs(v(xcore.xsense_out_cell) - v(xcore.xsense_out_ref))
meas tran t_split when split=$&half rise=1
if t_se le 0 or t_split le t_se
  echo "ERROR: sense enable or latch split not found"
  quit 1
end
let window_ns = (t_split - t_se) * 1e9
echo "path_window_ns = $&window_ns"

* ----------------------------------------------------------------------------
* Trip current by bisection, junction at the mid-point
* ----------------------------------------------------------------------------
* Injected current lowers the current that the sense amplifier sees on rl,
* so the low end reads P and the high end reads AP. The bracket is the
* nominal difference of cell and reference current +-6.4 uA, halved eight
* times to 0.05 uA.
alterparam cell_state = 0
alterparam r_cell = 3.75k
alterparam r_ref = 2.5k
reset
op
let centre = i(vsense0) - i(vsensep) - i(vsenseap)
set centre = $&centre
let low = $centre - 6.4u
let high = $centre + 6.4u
set low = $&low
set high = $&high
set start_low = $low
set start_high = $high
save v(xcore.xsense_out_cell) v(xcore.xsense_out_ref)

repeat 8
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iinject dc = $middle
  tran 50p 1.2n 0 200p
  let last = length(time) - 1
  let split = v(xcore.xsense_out_ref)[last] - v(xcore.xsense_out_cell)[last]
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

* Positive when the read leans toward P, as in the offset bench
let trip_ua = (($low + $high) / 2 - $centre) * 1e6
let centre_ua = $centre * 1e6
echo "path_centre_ua = $&centre_ua"
echo "path_trip_ua = $&trip_ua"
.endc
.end

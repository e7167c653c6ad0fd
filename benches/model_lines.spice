JEWRA model lines: read level, line drivers and device gains
* ============================================================================
* model_lines.spice
* Read level, line resistances and device gains for the model
* ============================================================================

* Run by model/model_bench.py, which fills in the lines marked with @. Every
* block is loaded as in the column. The row and write drivers take about 30
* Newton iterations at every DC point, so this deck runs operating points
* only and the sweeps of the read core are a deck of their own.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wire_loads.spice

* ----------------------------------------------------------------------------
* Supplies, bench bias and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vvb    vb_src 0 1.0
Rvb    vb_src vb 10
Iird   vdd    ird_src 30u
Rird   ird_src ird 1k

Von    on_src  0 {vdd}
Voff   off_src 0 0
Ron    on_src  on  100
Roff   off_src off 100

* ----------------------------------------------------------------------------
* Read level and row-line drivers
* ----------------------------------------------------------------------------
* Each row line carries this column's current at its tap and 15 copies at
* the driver, as in the offset bench. The tap currents are the nominal cell
* and reference currents, and the model uses the ratio of tap voltage to
* tap current.
xbias  ird on wlr vdd vddh 0 read_bias
xrow0  on on on wlr wl0  rsl0_drive  vdd vddh 0 wordline_driver
xrowp  on on on wlr wlp  rslp_drive  vdd vddh 0 wordline_driver_ref
xrowap on on on wlr wlap rslap_drive vdd vddh 0 wordline_driver_ref
Cwl0   wl0  0 0.45p
Cwlp   wlp  0 0.45p
Cwlap  wlap 0 0.45p

Irow0      vdd       row0_tap    @I_ROW@
Irowp      vdd       rowp_tap    @I_REF@
Irowap     vdd       rowap_tap   @I_REF@
Vrow0      row0_tap  row0_strap  0
Vrowp      rowp_tap  rowp_strap  0
Vrowap     rowap_tap rowap_strap 0
Rstrap0    row0_strap  rsl0_drive  {135.5 * r_rsl_seg}
Rstrapp    rowp_strap  rslp_drive  {135.5 * r_rslref_seg}
Rstrapap   rowap_strap rslap_drive {135.5 * r_rslref_seg}
Fcolumns0  0 rsl0_drive  Vrow0  15
Fcolumnsp  0 rslp_drive  Vrowp  15
Fcolumnsap 0 rslap_drive Vrowap 15

* ----------------------------------------------------------------------------
* Bit-line and source-line driver
* ----------------------------------------------------------------------------
* The column's junction current leaves bl and enters sl, and V_b feeds 15
* more columns through the bench source and the line.
xwrite off off on vb_column bl_drive sl_drive vdd 0 write_driver
Rvbline    vb       vb_tap    {135.5 * r_vb_seg}
Vsensevb   vb_tap   vb_column 0
Fcolumnsvb vb       0         Vsensevb 15
Ibl        bl_drive 0        @I_COLUMN@
Isl        vdd      sl_drive @I_COLUMN@

* ----------------------------------------------------------------------------
* Access and latch devices alone, as drawn
* ----------------------------------------------------------------------------
* M1 gives its transconductance at the read level. The latch pair gives its
* balance level, each side carrying the nominal cell current from its mirror.
Vgaccess  gaccess 0 1.2
Vdaccess  daccess 0 0.9
xaccess_a daccess gaccess 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.8 w=4.5 nf=1
+ ad=0.6525 as=1.305 pd=4.79 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_b daccess gaccess 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.8 w=4.5 nf=1
+ ad=0.6525 as=1.305 pd=4.79 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=1 m=1
Ilatch    vdd dlatch @I_ROW@
xlatch_a  dlatch dlatch 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlatch_b  dlatch dlatch 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Levels at the nominal currents
* ----------------------------------------------------------------------------
op
let row_ohm = v(row0_tap) / @I_ROW@
let ref_p_ohm = v(rowp_tap) / @I_REF@
let ref_ap_ohm = v(rowap_tap) / @I_REF@
let bl_ohm = (1.0 - v(bl_drive)) / @I_COLUMN@
let sl_ohm = v(sl_drive) / @I_COLUMN@
let wlr_v = v(wlr)
let wl_v = v(wl0)
echo "read_level_v = $&wlr_v"
echo "wl_v = $&wl_v"
echo "row_ohm = $&row_ohm"
echo "ref_p_ohm = $&ref_p_ohm"
echo "ref_ap_ohm = $&ref_ap_ohm"
echo "bl_ohm = $&bl_ohm"
echo "sl_ohm = $&sl_ohm"

alter vgaccess dc = $&wl_v
op
let gm_access = @m.xaccess_a.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xaccess_b.msky130_fd_pr__nfet_g5v0d10v5[gm]
let latch_v = v(dlatch)
echo "gm_access = $&gm_access"
echo "latch_v = $&latch_v"

echo "lines_done = 1"
.endc
.end

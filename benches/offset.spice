JEWRA offset: read-path input offset over the worst separation
* ============================================================================
* offset.spice
* Read-path trip current over separation, one mismatch sample
* ============================================================================

.include $ROOT/benches/mtj.spice

.param r_cell = 2.5k

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vvb    vb_src 0 1.0
Rvb    vb_src vb 10
Iird   vdd    ird_src 30u
Rird   ird_src ird 1k

* Trip current into rl, from a source with 1 MOhm in parallel
Iinject 0 inject 0
Rshunt  inject 0 1meg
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
Vse    se_in  0 pulse(0 {vdd} 0.2n 50p 50p 5n 10n)

xdrive_on  on_in  on  vdd drive
xdrive_off off_in off vdd drive
xdrive_se  se_in  se  vdd drive

* ----------------------------------------------------------------------------
* Read bias, row drivers and write driver
* ----------------------------------------------------------------------------
xbias  ird on wlr vdd vddh 0 read_bias
xrow0  on  on  on wlr wl0  rsl0  vdd vddh 0 wordline_driver
xrow1  off off on wlr wl1  rsl1  vdd vddh 0 wordline_driver
xrowp  on  on  on wlr wlp  rslp  vdd vddh 0 wordline_driver_ref
xrowap on  on  on wlr wlap rslap vdd vddh 0 wordline_driver_ref
xwrite off off on vb bl sl vdd 0 write_driver

Cwl0  wl0  0 0.45p
Cwl1  wl1  0 0.45p
Cwlp  wlp  0 0.45p
Cwlap wlap 0 0.45p

* ----------------------------------------------------------------------------
* Junctions and read core
* ----------------------------------------------------------------------------
Vcell  rsl0  rsl0_cell  0
Vrefp  rslp  rslp_cell  0
Vrefap rslap rslap_cell 0
xj0  bl x0  mtj rp={r_cell} rap={r_cell} state0=0
xj1  bl x1  mtj rp=2.5k rap=5k state0=1
xjp  bl xp  mtj rp=2.5k rap=5k state0=0
xjap bl xap mtj rp=2.5k rap=5k state0=1

xcore rl rlr x0 x1 xp xap sl wl0 wl1 wlp wlap rsl0_cell rsl1 rslp_cell rslap_cell on se dout vdd 0 read_core
Crl  rl  0 60f
Crlr rlr 0 10f
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(dout) i(vcell) i(vrefp) i(vrefap)

* ----------------------------------------------------------------------------
* Separation of this sample
* ----------------------------------------------------------------------------
* Results are kept in control variables, because every analysis opens a new
* plot and hides the vectors of the last one.
op
let value = -i(vcell) + i(vrefp) + i(vrefap)
set sep_p = $&value
alterparam r_cell = 5k
reset
op
let value = -i(vrefp) - i(vrefap) + i(vcell)
set sep_ap = $&value
set separation = $sep_p
if $sep_ap lt $sep_p
  set separation = $sep_ap
end
if $separation le 0
  echo "ERROR: no separation in this sample"
end

* ----------------------------------------------------------------------------
* Trip current by bisection, junction at mid-point
* ----------------------------------------------------------------------------
* Injected current lowers the current that the sense amplifier sees on rl,
* so the low end reads P (dout 0) and the high end reads AP (dout 1).
alterparam r_cell = 3.75k
reset
set low = -12e-6
set high = 12e-6

alter iinject dc = $low
tran 10p 1.8n
let last = length(time) - 1
let decision = v(dout)[last] gt v(vdd)[0] / 2
set at_low = $&decision
alter iinject dc = $high
tran 10p 1.8n
let last = length(time) - 1
let decision = v(dout)[last] gt v(vdd)[0] / 2
set at_high = $&decision
if $at_low gt 0 or $at_high lt 1
  echo "ERROR: the decision does not flip across the search range"
end

repeat 11
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iinject dc = $middle
  tran 10p 1.8n
  let last = length(time) - 1
  if v(dout)[last] gt v(vdd)[0] / 2
    set high = $middle
  else
    set low = $middle
  end
end

let trip = ($low + $high) / 2
let offset_over_sep = trip / $separation
let separation_ua = $separation * 1e6
let trip_ua = trip * 1e6
echo "separation_ua = $&separation_ua"
echo "trip_ua = $&trip_ua"
echo "offset_over_sep = $&offset_over_sep"
.endc
.end

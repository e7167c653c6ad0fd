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
Vse    se_in  0 pulse(0 {vdd} 0.1n 50p 50p 5n 10n)

xdrive_on  on_in  on  vdd drive
xdrive_off off_in off vdd drive
xdrive_se  se_in  se  vdd drive

* ----------------------------------------------------------------------------
* Read bias, row drivers and write driver
* ----------------------------------------------------------------------------
* One reference driver serves both reference rows. In one column its rsl
* stage carries a single full cell current, as in the array.
xbias  ird on wlr vdd vddh 0 read_bias
xrow0  on on on wlr wl0   rsl0   vdd vddh 0 wordline_driver
xrowr  on on on wlr wlref rslref vdd vddh 0 wordline_driver_ref
xwrite off off on vb bl sl vdd 0 write_driver

Cwl0   wl0   0 0.45p
Cwlref wlref 0 0.9p

* ----------------------------------------------------------------------------
* Junctions and read core
* ----------------------------------------------------------------------------
* Row 1 is idle, with its word line grounded and its rsl at VDD.
xj0  bl x0  mtj rp={r_cell} rap={r_cell} state0=0
xj1  bl x1  mtj rp=2.5k rap=5k state0=1
xjp  bl xp  mtj rp=2.5k rap=5k state0=0
xjap bl xap mtj rp=2.5k rap=5k state0=1

xcore rl rlr x0 x1 xp xap sl wl0 0 wlref wlref rsl0 vdd rslref rslref on se dout vdd 0 read_core
Crl  rl  0 60f
Crlr rlr 0 10f
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Separation of this sample
* ----------------------------------------------------------------------------
* Results are kept in control variables, because every analysis opens a new
* plot and hides the vectors of the last one.
op
let cell = @m.xcore.x0.xm2a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.x0.xm2b.msky130_fd_pr__nfet_01v8[id]
let reference = @m.xcore.xp.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xap.xm2.msky130_fd_pr__nfet_01v8[id]
let value = cell - reference
set sep_p = $&value
alterparam r_cell = 5k
reset
op
let cell = @m.xcore.x0.xm2a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.x0.xm2b.msky130_fd_pr__nfet_01v8[id]
let reference = @m.xcore.xp.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xap.xm2.msky130_fd_pr__nfet_01v8[id]
let value = reference - cell
set sep_ap = $&value
set separation = $sep_p
if $sep_ap lt $sep_p
  set separation = $sep_ap
end
if $separation le 0
  echo "ERROR: no separation in this sample"
  quit 1
end

* ----------------------------------------------------------------------------
* Trip current by bisection, junction at mid-point
* ----------------------------------------------------------------------------
* Injected current lowers the current that the sense amplifier sees on rl,
* so the low end reads P (dout 0) and the high end reads AP (dout 1). The
* bracket is centred on the difference of the two diode currents, and it is
* wide enough to hold the latch and switch offsets too: +-12.8 uA, about
* seven sigma of the trip current, halved nine times to 0.05 uA. The decision is read
* from the latch nodes, which split well before dout settles.
alterparam r_cell = 3.75k
reset
op
let centre = @m.xcore.xsense.xmd1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xcore.xsense.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]
let low = centre - 12.8u
let high = centre + 12.8u
set low = $&low
set high = $&high
set start_low = $low
set start_high = $high
save v(xcore.xsense.out_cell) v(xcore.xsense.out_ref)

repeat 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iinject dc = $middle
  tran 50p 1.6n 0 50p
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

let trip = ($low + $high) / 2
let offset_over_sep = trip / $separation
let separation_ua = $separation * 1e6
let trip_ua = trip * 1e6
echo "separation_ua = $&separation_ua"
echo "trip_ua = $&trip_ua"
echo "offset_over_sep = $&offset_over_sep"
.endc
.end

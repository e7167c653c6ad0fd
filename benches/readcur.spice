JEWRA readcur: junction read currents of storage and reference cells
* ============================================================================
* readcur.spice
* Junction read currents against the bench read current
* ============================================================================

.include $ROOT/benches/mtj.spice

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vvb    vb_src 0 1.0
Rvb    vb_src vb 10
Iird   vdd    ird_src 30u
Rird   ird_src ird 1k

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
* Row 1 (AP) is read first, row 0 (P) second, and both again 20 ns later.
* Both reference word lines stay enabled for all of read mode.
.subckt drive in out vdd
xbuffer in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends

Vrd     rd_in     0 pulse(0 {vdd} 1n  100p 100p 200n 400n)
Vwlref  wlref_in  0 pulse(0 {vdd} 1n  100p 100p 200n 400n)
Vwl0    wl0_in    0 pulse(0 {vdd} 22n 100p 100p 7.4n 20n)
Vwl1    wl1_in    0 pulse(0 {vdd} 12n 100p 100p 7.4n 20n)
Vrsl0   rsl0_in   0 pulse(0 {vdd} 22n 100p 100p 7.4n 20n)
Vrsl1   rsl1_in   0 pulse(0 {vdd} 12n 100p 100p 7.4n 20n)
Vrslref rslref_in 0 pulse(0 {vdd} 12n 100p 100p 7.4n 10n)
Vse     se_in     0 pulse(0 {vdd} 17n 100p 100p 2.4n 10n)
Vwr     wr_in     0 0
Vdin    din_in    0 0

xdrive_rd     rd_in     rd     vdd drive
xdrive_wlref  wlref_in  wlref_on  vdd drive
xdrive_wl0    wl0_in    wl0_on    vdd drive
xdrive_wl1    wl1_in    wl1_on    vdd drive
xdrive_rsl0   rsl0_in   rsl0_on   vdd drive
xdrive_rsl1   rsl1_in   rsl1_on   vdd drive
xdrive_rslref rslref_in rslref_on vdd drive
xdrive_se     se_in     se     vdd drive
xdrive_wr     wr_in     wr     vdd drive
xdrive_din    din_in    din    vdd drive

* ----------------------------------------------------------------------------
* Read bias, row drivers and write driver
* ----------------------------------------------------------------------------
xbias  ird rd wlr vdd vddh 0 read_bias
xrow0  wl0_on rsl0_on rd wlr wl0 rsl0 vdd vddh 0 wordline_driver
xrow1  wl1_on rsl1_on rd wlr wl1 rsl1 vdd vddh 0 wordline_driver
xrowp  wlref_on rslref_on rd wlr wlp rslp vdd vddh 0 wordline_driver_ref
xrowap wlref_on rslref_on rd wlr wlap rslap vdd vddh 0 wordline_driver_ref
xwrite wr din rd vb bl sl vdd 0 write_driver

* Each word line carries 16 M1 gates and its wire
Cwl0  wl0  0 0.45p
Cwl1  wl1  0 0.45p
Cwlp  wlp  0 0.45p
Cwlap wlap 0 0.45p

* ----------------------------------------------------------------------------
* Junctions and read core
* ----------------------------------------------------------------------------
xj0  bl x0  mtj rp=2.5k rap=5k state0=0
xj1  bl x1  mtj rp=2.5k rap=5k state0=1
xjp  bl xp  mtj rp=2.5k rap=5k state0=0
xjap bl xap mtj rp=2.5k rap=5k state0=1

xcore rl rlr x0 x1 xp xap sl wl0 wl1 wlp wlap rsl0 rsl1 rslp rslap rd se dout vdd 0 bl read_core
Crl  rl  0 60f
Crlr rlr 0 60f
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(xj0.current) v(xj1.current) v(xjp.current) v(xjap.current)
tran 50p 48n 0 200p

* ----------------------------------------------------------------------------
* Currents just before each sense enable
* ----------------------------------------------------------------------------
* The first two reads follow read-mode entry and count toward the largest
* current. The last two show the settled tracking of I_rd.
let i_ap_first = -1
let i_ref_p_first = -1
let i_ref_ap_first = -1
let i_p_first = -1
let i_ref_p_second = -1
let i_ref_ap_second = -1
let i_ap = -1
let i_ref_p1 = -1
let i_ref_ap1 = -1
let i_p = -1
let i_ref_p0 = -1
let i_ref_ap0 = -1
meas tran i_ap_first     find v(xj1.current)  at=16.9n
meas tran i_ref_p_first  find v(xjp.current)  at=16.9n
meas tran i_ref_ap_first find v(xjap.current) at=16.9n
meas tran i_p_first      find v(xj0.current)  at=26.9n
meas tran i_ref_p_second  find v(xjp.current)  at=26.9n
meas tran i_ref_ap_second find v(xjap.current) at=26.9n
meas tran i_ap      find v(xj1.current)  at=36.9n
meas tran i_ref_p1  find v(xjp.current)  at=36.9n
meas tran i_ref_ap1 find v(xjap.current) at=36.9n
meas tran i_p       find v(xj0.current)  at=46.9n
meas tran i_ref_p0  find v(xjp.current)  at=46.9n
meas tran i_ref_ap0 find v(xjap.current) at=46.9n

let found = 1
let largest = 0
foreach name i_ap_first i_ref_p_first i_ref_ap_first i_p_first i_ref_p_second i_ref_ap_second i_ap i_ref_p1 i_ref_ap1 i_p i_ref_p0 i_ref_ap0
  let value = $name
  if value le 0
    let found = 0
  end
  if value gt largest
    let largest = value
  end
end

let worst = 0
foreach name i_ap i_ref_p1 i_ref_ap1 i_p i_ref_p0 i_ref_ap0
  let deviation = abs($name / 30u - 1) * 100
  if deviation gt worst
    let worst = deviation
  end
end

* ----------------------------------------------------------------------------
* Largest current and largest settled deviation from I_rd
* ----------------------------------------------------------------------------
if found = 0
  echo "ERROR: a junction current was not found or had the wrong sign"
else
  let iread_ua = largest * 1e6
  let ird_error_pct = worst
  echo "iread_ua = $&iread_ua"
  echo "ird_error_pct = $&ird_error_pct"
end
.endc
.end

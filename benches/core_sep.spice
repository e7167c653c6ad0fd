JEWRA core_sep: cell against reference current in the drawn read core
* ============================================================================
* core_sep.spice
* Separation of the read core alone, one column
* ============================================================================

* R_P of the selected storage junction and of the P reference, in sigmas of 3 %
.param rp_cell_sigma  = 0
.param rp_ref_sigma   = 0
.param cell_sigma     = {rp_cell_sigma}
.param ref_sigma      = {rp_ref_sigma}
.param cell_rp        = {2.5k * (1 + 0.03 * cell_sigma)}
.param ref_rp         = {2.5k * (1 + 0.03 * ref_sigma)}
.param selected_state = 0
.param other_state    = {1 - selected_state}

.include $ROOT/benches/mtj.spice
.include $ROOT/build/spice/read_bias.spice
.include $ROOT/build/spice/wordline_driver.spice
.include $ROOT/build/spice/wordline_driver_ref.spice
.include $ROOT/build/spice/write_driver.spice

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vddh   vddh      0 {vddh}
Vvb    vb_source 0 1.0
Rvb    vb_source vb 10
Iird   vdd       ird 30u
Rird   vdd       ird 10meg

* ----------------------------------------------------------------------------
* Controls through kit buffers: read mode at 1 ns, access at 11 ns,
* sense enable at 16 ns
* ----------------------------------------------------------------------------
Vrd     rd_source     0 pwl 0 0 1n 0 1.1n {vdd}
Vaccess access_source 0 pwl 0 0 11n 0 11.1n {vdd}
Vsense  sense_source  0 pwl 0 0 16n 0 16.1n {vdd}
Rrd     rd_source     rd_in     50
Raccess access_source access_in 50
Rsense  sense_source  sense_in  50
Xrd     rd_in     0 0 vdd vdd rd     sky130_fd_sc_hd__buf_2
Xaccess access_in 0 0 vdd vdd access sky130_fd_sc_hd__buf_2
Xsense  sense_in  0 0 vdd vdd se     sky130_fd_sc_hd__buf_2
Xlow    0         0 0 vdd vdd low    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Read bias, row drivers and write driver
* ----------------------------------------------------------------------------
* The reference word lines follow rd, and every selected read-select line
* is measured through its own zero-volt source at the core's port.
Xbias  ird rd wlr vdd vddh 0 read_bias
Xrow0  access access rd wlr wl0 rsl0_drive vdd vddh 0 wordline_driver
Xrow1  low    low    rd wlr wl1 rsl1       vdd vddh 0 wordline_driver
Xrowp  rd     access rd wlr wlp rslp_drive vdd vddh 0 wordline_driver_ref
Xrowap rd     access rd wlr wlap rslap_drive vdd vddh 0 wordline_driver_ref
Xwrite low low rd vb bl sl vdd 0 write_driver

Vrsl0  rsl0_drive  rsl0  0
Vrslp  rslp_drive  rslp  0
Vrslap rslap_drive rslap 0

* Each word line carries 16 M1 gates and its wire
Cwl0  wl0  0 0.45p
Cwl1  wl1  0 0.45p
Cwlp  wlp  0 0.45p
Cwlap wlap 0 0.45p

* ----------------------------------------------------------------------------
* Junctions and read core
* ----------------------------------------------------------------------------
Xj0  bl x0  mtj rp={cell_rp} rap=5k state0={selected_state}
Xj1  bl x1  mtj rp=2.5k      rap=5k state0={other_state}
Xjp  bl xp  mtj rp={ref_rp}  rap=5k state0=0
Xjap bl xap mtj rp=2.5k      rap=5k state0=1

Xcore rl rlr x0 x1 xp xap sl wl0 wl1 wlp wlap rsl0 rsl1 rslp rslap rd se dout vdd 0 bl read_core
Xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

.control
let worst = 1
foreach state 0 1
  alterparam selected_state = $state
  reset
  save i(vrsl0) i(vrslp) i(vrslap) v(se) v(vdd)
  tran 50p 17n 0 200p

  * currents at the sense-enable instant
  let half = v(vdd)[0] / 2
  let sense = 0
  meas tran sense when v(se)=$&half rise=1
  if sense le 0
    echo "ERROR: sense enable not found"
    quit 1
  end
  meas tran cell find i(vrsl0) at=$&sense
  meas tran ref_p find i(vrslp) at=$&sense
  meas tran ref_ap find i(vrslap) at=$&sense
  * M2 current leaves the core through its rsl port, against each source
  let margin = (1 - 2 * $state) * (ref_p + ref_ap - cell)
  if margin lt worst
    let worst = margin
  end
end

let sep_ua = worst * 1e6
echo "sep_ua = $&sep_ua"
.endc
.end

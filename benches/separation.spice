JEWRA separation: cell against reference current on 16 columns
* ============================================================================
* separation.spice
* Cell and reference read currents at sense enable
* ============================================================================

* R_P of the selected row and of the P references, in sigmas of 3 %
.param rp_cell_sigma  = 0
.param rp_ref_sigma   = 0
.param cell_sigma     = {rp_cell_sigma}
.param ref_sigma      = {rp_ref_sigma}
.param cell_rp        = {2.5k * (1 + 0.03 * cell_sigma)}
.param ref_rp         = {2.5k * (1 + 0.03 * ref_sigma)}
.param selected_state = 0
.param other_state    = {1 - selected_state}

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/jewra.spice

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
vdd      vdd       0  {vdd}
vddh     vddh      0  {vddh}
vvb      vb_source 0  1.0
rvb      vb_source vb 10
iird     vdd       ird 30u
rird     vdd       ird 10meg

* ----------------------------------------------------------------------------
* Controls through kit buffers: read mode at 2 ns, access at 12 ns,
* sense enable at 17 ns
* ----------------------------------------------------------------------------
vrd      rd_source     0 pwl 0 0 2n 0 2.1n {vdd}
vaccess  access_source 0 pwl 0 0 12n 0 12.1n {vdd}
vsense   sense_source  0 pwl 0 0 17n 0 17.1n {vdd}
rrd      rd_source     rd_in     50
raccess  access_source access_in 50
rsense   sense_source  sense_in  50
xrd      rd_in     0 0 vdd vdd rd     sky130_fd_sc_hd__buf_16
xaccess  access_in 0 0 vdd vdd access sky130_fd_sc_hd__buf_8
xsense   sense_in  0 0 vdd vdd se     sky130_fd_sc_hd__buf_16
xlow     0         0 0 vdd vdd low    sky130_fd_sc_hd__buf_8
xhigh    vdd       0 0 vdd vdd high   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro, row 0 selected, every other row opposite
* ----------------------------------------------------------------------------
xjewra vdd vddh 0 vb ird high access low low low low low low low low low low low
+ low low low low rd rd access low low low low low low low low low
+ low low low low low low access access rd low se low low low low low low
+ low low low low low low low low low low dout0 dout1 dout2 dout3 dout4 dout5
+ dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 jewra
+ rp={cell_rp} rap=5k rp_ref={ref_rp} s0={selected_state} s1={other_state}
+ s2={other_state} s3={other_state} s4={other_state} s5={other_state}
+ s6={other_state} s7={other_state} s8={other_state} s9={other_state}
+ s10={other_state} s11={other_state} s12={other_state} s13={other_state}
+ s14={other_state} s15={other_state} sp=0 sap=1

* output loads
xload0  dout0 0 0 vdd vdd dout_n0  sky130_fd_sc_hd__inv_1
xload1  dout1 0 0 vdd vdd dout_n1  sky130_fd_sc_hd__inv_1
xload2  dout2 0 0 vdd vdd dout_n2  sky130_fd_sc_hd__inv_1
xload3  dout3 0 0 vdd vdd dout_n3  sky130_fd_sc_hd__inv_1
xload4  dout4 0 0 vdd vdd dout_n4  sky130_fd_sc_hd__inv_1
xload5  dout5 0 0 vdd vdd dout_n5  sky130_fd_sc_hd__inv_1
xload6  dout6 0 0 vdd vdd dout_n6  sky130_fd_sc_hd__inv_1
xload7  dout7 0 0 vdd vdd dout_n7  sky130_fd_sc_hd__inv_1
xload8  dout8 0 0 vdd vdd dout_n8  sky130_fd_sc_hd__inv_1
xload9  dout9 0 0 vdd vdd dout_n9  sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 vdd vdd dout_n10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 vdd vdd dout_n11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 vdd vdd dout_n12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 vdd vdd dout_n13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 vdd vdd dout_n14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 vdd vdd dout_n15 sky130_fd_sc_hd__inv_1

.control
* Each cell current is taken from the row line at its tap in the column, as
* the current that leaves the core's rsl port: the two strap halves and the
* tap's capacitance. No probe reaches inside the core, which is extracted.
* The first operating point fails its direct Newton iterations and ends in
* gmin stepping every time, so it starts there (same figures, 15 % less CPU).
option noopiter
let worst = 1
foreach state 0 1
  * the netlist is read for state 0, so only state 1 needs a reset
  if $state = 1
    alterparam selected_state = 1
    reset
  end

  * saves are cleared by reset, so they follow it
  save v(se) v(vdd) v(xjewra.wlr)
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach row 0 16 17
      save @r.xjewra.xarray.xcolumn{$column}.rrsla{$row}[i] @r.xjewra.xarray.xcolumn{$column}.rrslb{$row}[i] @c.xjewra.xarray.xcolumn{$column}.crsl{$row}[i]
    end
  end
  tran 50p 18n 0 500p

  let half = v(vdd)[0] / 2
  let sense = 0
  meas tran sense when v(se)=$&half rise=1
  if sense le 0
    echo "ERROR: sense enable not found"
    quit 1
  end

  * wlr before the access and at sense enable, as droops in mV
  let wlr_before = 0
  let wlr_sense = 0
  let wlr_lowest = 0
  meas tran wlr_before find v(xjewra.wlr) at=11.9n
  meas tran wlr_sense  find v(xjewra.wlr) at=$&sense
  meas tran wlr_lowest min v(xjewra.wlr) from=12n to=$&sense
  let droop_mv = (wlr_before - wlr_sense) * 1000
  let dip_mv = (wlr_before - wlr_lowest) * 1000
  echo "wlr_droop_at_se_mv = $&droop_mv"
  echo "wlr_dip_mv = $&dip_mv"

  * currents at the sense-enable instant
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach row 0 16 17
      let row_current = 0
      let strap_a = @r.xjewra.xarray.xcolumn{$column}.rrsla{$row}[i]
      let strap_b = @r.xjewra.xarray.xcolumn{$column}.rrslb{$row}[i]
      let tap = @c.xjewra.xarray.xcolumn{$column}.crsl{$row}[i]
      let leaving = strap_b + tap - strap_a
      meas tran row_current find leaving at=$&sense
      let current_{$row} = row_current
    end
    let margin = (1 - 2 * $state) * (current_0 - current_16 - current_17)
    if margin lt worst
      let worst = margin
    end
  end
end

let sep_ua = worst * 1e6
echo "sep_ua = $&sep_ua"
.endc
.end

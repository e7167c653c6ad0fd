JEWRA idle: standby current of the macro
* ============================================================================
* idle.spice
* Standby current from VDD, VDDH and V_b
* ============================================================================

.param junction_rp  = 2.5k
.param junction_rap = 5k

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/jewra.spice

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
* Every supply ramps up in 2 ns from zero, and the run starts from zero
* without an operating point, so that each latch settles into a state as it
* would at power-up. I_rd, the control buffer and the output loads have
* supplies of their own, so that VDD carries the macro alone.
vdd      vdd        0  pwl 0 0 2n {vdd}
vddh     vddh       0  pwl 0 0 2n {vddh}
vvb      vb_source  0  pwl 0 0 2n 1.0
rvb      vb_source  vb 10
vird     ird_supply 0  pwl 0 0 2n {vdd}
iird     ird_supply ird 30u
rird     ird_supply ird 10meg
vbench   bench      0  pwl 0 0 2n {vdd}

* ----------------------------------------------------------------------------
* Controls through kit buffers: power-good high, every other one low
* ----------------------------------------------------------------------------
vlow     low_source 0 0
rlow     low_source low_in 50
xlow     low_in 0 0 bench bench low sky130_fd_sc_hd__buf_8
vhigh    high_source 0 pwl 0 0 2n {vdd}
rhigh    high_source high_in 50
xhigh    high_in 0 0 bench bench high sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro in standby
* ----------------------------------------------------------------------------
xjewra vdd vddh 0 vb ird high
+ low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low
+ low low low
+ low low low low low low low low low low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 jewra
+ rp={junction_rp} rap={junction_rap} rp_ref={junction_rp} s0=0 s1=1 s2=0
+ s3=1 s4=0 s5=1 s6=0 s7=1 s8=0 s9=1 s10=0 s11=1 s12=0 s13=1 s14=0 s15=1
+ sp=0 sap=1

* output loads
xload0  dout0  0 0 bench bench dout_n0  sky130_fd_sc_hd__inv_1
xload1  dout1  0 0 bench bench dout_n1  sky130_fd_sc_hd__inv_1
xload2  dout2  0 0 bench bench dout_n2  sky130_fd_sc_hd__inv_1
xload3  dout3  0 0 bench bench dout_n3  sky130_fd_sc_hd__inv_1
xload4  dout4  0 0 bench bench dout_n4  sky130_fd_sc_hd__inv_1
xload5  dout5  0 0 bench bench dout_n5  sky130_fd_sc_hd__inv_1
xload6  dout6  0 0 bench bench dout_n6  sky130_fd_sc_hd__inv_1
xload7  dout7  0 0 bench bench dout_n7  sky130_fd_sc_hd__inv_1
xload8  dout8  0 0 bench bench dout_n8  sky130_fd_sc_hd__inv_1
xload9  dout9  0 0 bench bench dout_n9  sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 bench bench dout_n10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 bench bench dout_n11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 bench bench dout_n12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 bench bench dout_n13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 bench bench dout_n14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 bench bench dout_n15 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vdd) i(vddh) i(vvb) v(vdd) dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 100p 100n 0 1n uic

* ----------------------------------------------------------------------------
* Mean supply currents over the last 20 ns
* ----------------------------------------------------------------------------
* The window starts well after the ramp, and the run fails if VDD still
* drifts by more than 1 uA (1 % of the limit) or an output latch is left
* between the rails.
let i_vdd = 0
let i_vddh = 0
let i_vb = 0
let i_vdd_early = 0
meas tran i_vdd       avg i(vdd)  from=80n to=100n
meas tran i_vddh      avg i(vddh) from=80n to=100n
meas tran i_vb        avg i(vvb)  from=80n to=100n
meas tran i_vdd_early avg i(vdd)  from=60n to=80n

let last = length(time) - 1
let undecided = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(dout$column)[last] / v(vdd)[last]
  if level gt 0.1 and level lt 0.9
    let undecided = undecided + 1
  end
end

let idle = abs(i_vdd) + abs(i_vddh) + abs(i_vb)
let drift = abs(i_vdd - i_vdd_early)
if i_vdd = 0 or drift gt 1u or undecided gt 0
  echo "ERROR: the standby current was not measured, has not settled, or an output latch is undecided"
else
  let idle_ua = idle * 1e6
  let vdd_ua = abs(i_vdd) * 1e6
  let vddh_ua = abs(i_vddh) * 1e6
  let vb_ua = abs(i_vb) * 1e6
  echo "idle_ua = $&idle_ua"
  echo "idle_vdd_ua = $&vdd_ua"
  echo "idle_vddh_ua = $&vddh_ua"
  echo "idle_vb_ua = $&vb_ua"
end
.endc
.end

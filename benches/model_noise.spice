JEWRA model noise: input-referred current noise of the read path
* ============================================================================
* model_noise.spice
* Small-signal noise of rl and rlr at the read operating point
* ============================================================================

* Run by model/model_bench.py, which fills in the lines marked with @.
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the model integrates this stationary spectrum over the sense
* window, an estimate. The mirrors turn the rl and rlr voltages into the
* latch currents, so the model refers the voltage noise to the input by the
* DC transimpedance.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wire_loads.spice

* KLU breaks .noise, so this deck goes back to the Sparse solver
.option sparse

.param r_cell = @R_CELL@

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vddh   vddh   0 {vddh}
Vvb    vb_src 0 1.0
Rvb    vb_src vb 10

Von    on_src  0 {vdd}
Voff   off_src 0 0
Ron    on_src  on  100
Roff   off_src off 100

* Word lines at the read level from the block run. A fully on
* nfet_g5v0d10v5 gives negative thermal noise in the kit, so the row
* drivers' pass devices are shorted (wl and wlr on one node), and read_bias,
* whose noise reaches every row alike, is left out.
Vwl    wl     0 @WL_V@

* Test currents into rl and rlr, with 1 GOhm in parallel
Irl    0 rl_inject dc 0 ac 1
Rrl    rl_inject 0 1g
Rrlin  rl_inject rl 1k
Irlr   0 rlr_inject dc 0 ac 1
Rrlr   rlr_inject 0 1g
Rrlrin rlr_inject rlr 1k

* ----------------------------------------------------------------------------
* Row drivers and write driver
* ----------------------------------------------------------------------------
* The other 15 columns' currents are noiseless DC sources at the drivers,
* because a controlled copy of this column would copy its noise as well.
xrow0  on on on wl wl rsl0_drive  vdd vddh 0 wordline_driver
xrowp  on on on wl wl rslp_drive  vdd vddh 0 wordline_driver_ref
xrowap on on on wl wl rslap_drive vdd vddh 0 wordline_driver_ref
xwrite off off on vb_column bl sl vdd 0 write_driver

Rstrap0   rsl0  rsl0_drive  {135.5 * r_rsl_seg}
Rstrapp   rslp  rslp_drive  {135.5 * r_rslref_seg}
Rstrapap  rslap rslap_drive {135.5 * r_rslref_seg}
Icolumns0  vdd rsl0_drive  @I_ROW_OTHERS@
Icolumnsp  vdd rslp_drive  @I_REF_P_OTHERS@
Icolumnsap vdd rslap_drive @I_REF_AP_OTHERS@

Rvbline   vb vb_column {135.5 * r_vb_seg}
Ivb       vb 0 @I_COLUMN_OTHERS@

* ----------------------------------------------------------------------------
* Junctions as resistors, read core and idle rows
* ----------------------------------------------------------------------------
* The compiled junction makes no noise, so each junction is a plain
* resistor of its read value here, with its thermal noise.
Rj0  bl x0  {r_cell}
Rjp  bl xp  2.5k
Rjap bl xap 5k

xcore rl rlr x0 bl xp xap sl wl 0 wl wl rsl0 vdd rslp rslap on off dout vdd 0 bl read_core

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
Crl  rl  0 {18 * c_rl_seg}
Crlr rlr 0 {18 * c_rl_seg}

* ----------------------------------------------------------------------------
* M1 alone at the read level, for the sign of its channel noise
* ----------------------------------------------------------------------------
* The cells' M1 works in saturation (drain near 0.9 V), where the kit's
* thermal noise is positive. This copy, loaded by 10 kOhm, shows it at
* every corner, and the model bench fails if its noise is below that of the
* load alone.
Vaccess   access_supply 0 1.2
Raccess   access_supply access_drain 10k
Iaccess   0 access_drain dc 0 ac 1
xaccess_a access_drain wl 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.8 w=4.5 nf=1
+ ad=0.6525 as=1.305 pd=4.79 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_b access_drain wl 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.8 w=4.5 nf=1
+ ad=0.6525 as=1.305 pd=4.79 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rl_v = v(rl)
let x0_v = v(x0)
let access_v = v(access_drain)
let gm = @m.xaccess_a.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xaccess_b.msky130_fd_pr__nfet_g5v0d10v5[gm]
let channel = 4 * 1.380649e-23 * @TEMP_K@ * (2 / 3) * gm
let load = 4 * 1.380649e-23 * @TEMP_K@ / 10k
set channel = $&channel
set load = $&load
echo "noise_rl_v = $&rl_v"
echo "noise_x_v = $&x0_v"
echo "noise_access_v = $&access_v"

noise v(rl) irl dec 10 1e3 1e11
setplot noise1
wrdata @DIR@/noise_rl.txt onoise_spectrum inoise_spectrum
setplot noise2
let total = inoise_total
echo "noise_rl_total = $&total"

noise v(rlr) irlr dec 10 1e3 1e11
setplot noise3
wrdata @DIR@/noise_rlr.txt onoise_spectrum inoise_spectrum

* M1's own density over the long-channel 4kT (2/3) gm, at 100 MHz
noise v(access_drain) iaccess lin 2 1e8 2e8
setplot noise5
let ratio = (inoise_spectrum[0] ^ 2 - $load) / $channel
echo "noise_access_ratio = $&ratio"
echo "noise_done = 1"
.endc
.end

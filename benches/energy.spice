JEWRA energy: one 16-bit read in a burst, every supply and V_b
* ============================================================================
* energy.spice
* Read energy per word from every supply and V_b
* ============================================================================

.param junction_rp  = 2.5k
.param junction_rp_ref = 2.5k
.param junction_rap = 5k
.param row0_state   = 0
.param row1_state   = 1
.param row14_state  = 0
.param row15_state  = 0
.param rows_state   = 0
.param ref_p_state  = 0
.param ref_ap_state = 1

.include $ROOT/benches/macro_harness.spice
.model host_model d_cosim simulation="ivlng" delay=350p sim_args=["$ROOT/build/rtl/bench_read.vvp"]

.control
save v(vdd) v(vddh) v(vb_source) i(vdd) i(vddh) i(vvb) v(wl_on0) v(rd)

* read waveforms of column 0 for the datasheet
save v(xjewra.xarray.xcolumn0.wlm0) v(xjewra.xarray.xcolumn0.wlm1) v(se) v(dout0)
save v(xjewra.xarray.xcolumn0.bl1) v(xjewra.xarray.xcolumn0.x0) v(xjewra.xarray.xcolumn0.x1)
save v(xjewra.xarray.xcolumn0.rl1) v(xjewra.xarray.xcolumn0.rlr1)

* The run ends a cycle after the measured read, near 117 ns, and leaves out the
* rest of the burst, which the read bench covers.
* The step stays below the sequencer's 350 ps output delay, so that d_cosim
* never has to cut a step back to release an output (macro_harness.spice).
tran 50p 117.5n 0 300p

* One read is three cycles, from a word-line enable in the middle of the burst.
* The bench read current comes from vdd, so I_rd is in the vdd term.
let half = v(vdd)[0] / 2
let start = 1
meas tran start when v(wl_on0)=$&half rise=2
let finish = start + 7.5n
if finish gt time[length(time) - 1]
  echo "error: the measured read does not end inside the run"
  quit 1
end
let power = -v(vdd) * i(vdd) - v(vddh) * i(vddh) - v(vb_source) * i(vvb)
let e_read = 1
meas tran e_read integ power from=$&start to=$&finish
let e_read_pj = e_read * 1e12
echo "e_read_pj = $&e_read_pj"

* ----------------------------------------------------------------------------
* Read-mode entry and exit, around the first read
* ----------------------------------------------------------------------------
* Entry runs from rd to the first word-line enable, four cycles. Exit runs
* from the end of the first read's three cycles to two cycles after rd
* falls, by which bl, wlr and the mirrors have settled to standby. Both
* windows hold the standby current and the I_rd input.
let entry_start = 0
let first_access = 0
let rd_fall = 0
let burst_entry = 0
meas tran entry_start when v(rd)=$&half rise=1
meas tran first_access when v(wl_on0)=$&half rise=1
meas tran rd_fall when v(rd)=$&half fall=1
meas tran burst_entry when v(rd)=$&half rise=2
if entry_start le 0 or first_access le entry_start or rd_fall le first_access or burst_entry le rd_fall
  echo "error: read-mode entry or exit not found"
  quit 1
end
let exit_start = first_access + 7.5n
let exit_finish = rd_fall + 5n
if exit_start ge rd_fall or exit_finish ge burst_entry
  echo "error: the exit window overlaps the burst"
  quit 1
end
let e_entry = -1
let e_exit = -1
meas tran e_entry integ power from=$&entry_start to=$&first_access
meas tran e_exit integ power from=$&exit_start to=$&exit_finish
if e_entry le 0 or e_exit le 0
  echo "error: an entry or exit energy was not measured"
  quit 1
end
let e_entry_pj = e_entry * 1e12
let e_exit_pj = e_exit * 1e12
let entry_ns = (first_access - entry_start) * 1e9
let exit_ns = (exit_finish - exit_start) * 1e9
echo "e_entry_pj = $&e_entry_pj"
echo "e_exit_pj = $&e_exit_pj"
echo "entry_ns = $&entry_ns"
echo "exit_ns = $&exit_ns"

* A boot read of 16 words is entry, 16 reads in a burst and exit.
let e_boot_pj = e_entry_pj + 16 * e_read_pj + e_exit_pj
echo "e_boot_pj = $&e_boot_pj"

* ----------------------------------------------------------------------------
* Waveforms for the datasheet
* ----------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata read_wave.txt v(rd) v(xjewra.xarray.xcolumn0.wlm0) v(xjewra.xarray.xcolumn0.wlm1) v(xjewra.xarray.xcolumn0.bl1) v(xjewra.xarray.xcolumn0.x0) v(xjewra.xarray.xcolumn0.x1) v(xjewra.xarray.xcolumn0.rl1) v(xjewra.xarray.xcolumn0.rlr1) v(se) v(dout0) power
.endc
.end

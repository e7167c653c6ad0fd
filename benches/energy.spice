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
.param ref_p_state  = 0
.param ref_ap_state = 1

.include $ROOT/benches/macro_harness.spice
.model host_model d_cosim simulation="ivlng" delay=350p sim_args=["$ROOT/build/rtl/bench_read.vvp"]

.control
save v(vdd) v(vddh) v(vb_source) i(vdd) i(vddh) i(vvb) v(wl_on0)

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
.endc
.end

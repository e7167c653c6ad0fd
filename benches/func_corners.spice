JEWRA func_corners: checkerboard and inverse in four words from reset
* ============================================================================
* func_corners.spice
* Whole macro with logic, four words at each corner
* ============================================================================

* Both references start in their wrong states, so the start-up writes
* must set them before any read can pass.
.param junction_rp  = 2.5k
.param junction_rp_ref = 2.5k
.param junction_rap = 5k
.param row0_state   = 0
.param row1_state   = 1
.param row14_state  = 0
.param row15_state  = 0
.param rows_state   = 0
.param ref_p_state  = 1
.param ref_ap_state = 0

.include $ROOT/benches/macro_harness.spice
.model host_model d_cosim simulation="ivlng" delay=350p sim_args=["$ROOT/build/rtl/bench_func_4.vvp"]

.control
* The host prints bits_ok when its last read is counted, and raises done.
save v(hs_done)
stop when v(hs_done) > 0.9

* Ten times the default charge tolerance of the step control takes 15 % fewer
* iterations. It moved read access by up to 2 % (read bench at ss_cold), so
* only the function benches, which count bits, use it.
option chgtol=1e-13
* The step stays below the sequencer's 350 ps output delay, so that d_cosim
* never has to cut a step back to release an output (macro_harness.spice).
tran 100p 400n 0 300p

let last = length(time) - 1
let finished = v(hs_done)[last] gt 0.5
let end_ns = time[last] * 1e9
echo "finished = $&finished"
echo "end_ns = $&end_ns"
.endc
.end

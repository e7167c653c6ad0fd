JEWRA func_corners: checkerboard and inverse in four words from reset
* ============================================================================
* func_corners.spice
* Whole macro with logic, four words at each corner
* ============================================================================

* Both references start in their wrong states, so the start-up writes
* must set them before any read can pass.
.param junction_rp  = 2.5k
.param junction_rap = 5k
.param row0_state   = 0
.param row1_state   = 1
.param ref_p_state  = 1
.param ref_ap_state = 0

.include $ROOT/benches/macro_harness.spice
.model host_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_func_4.vvp"]

.control
save v(hs_done) v(hs_ok0) v(hs_ok1) v(hs_ok2) v(hs_ok3) v(hs_ok4)
+ v(hs_ok5) v(hs_ok6) v(hs_ok7) v(hs_ok8) v(hs_ok9)
stop when v(hs_done) > 0.9
tran 100p 400n

* bits read back, from the host's count
let last = length(time) - 1
let half = 0.5
let bits = (v(hs_ok0)[last] gt half) + 2 * (v(hs_ok1)[last] gt half)
let bits = bits + 4 * (v(hs_ok2)[last] gt half) + 8 * (v(hs_ok3)[last] gt half)
let bits = bits + 16 * (v(hs_ok4)[last] gt half) + 32 * (v(hs_ok5)[last] gt half)
let bits = bits + 64 * (v(hs_ok6)[last] gt half) + 128 * (v(hs_ok7)[last] gt half)
let bits = bits + 256 * (v(hs_ok8)[last] gt half) + 512 * (v(hs_ok9)[last] gt half)
let finished = v(hs_done)[last] gt half
let end_ns = time[last] * 1e9
echo "finished = $&finished"
echo "end_ns = $&end_ns"
echo "bits_ok = $&bits"
.endc
.end

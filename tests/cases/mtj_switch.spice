MTJ model switching self-check
* ============================================================================
* mtj_switch.spice
* Switching threshold, duration and resistance of the MTJ
* ============================================================================

.include ../../benches/mtj.spice

* ----------------------------------------------------------------------------
* 210 uA for 7 ns, each direction
* ----------------------------------------------------------------------------
Xabove_ap 0 above_ap mtj state0=1
Iabove_ap above_ap 0 pwl(0 0 1n 0 1.1n 210u 8n 210u 8.1n 0)
Xabove_p  0 above_p  mtj state0=0
Iabove_p  0 above_p  pwl(0 0 1n 0 1.1n 210u 8n 210u 8.1n 0)

* ----------------------------------------------------------------------------
* 190 uA for 10 ns, each direction
* ----------------------------------------------------------------------------
Xbelow_ap 0 below_ap mtj state0=1
Ibelow_ap below_ap 0 pwl(0 0 1n 0 1.1n 190u 11n 190u 11.1n 0)
Xbelow_p  0 below_p  mtj state0=0
Ibelow_p  0 below_p  pwl(0 0 1n 0 1.1n 190u 11n 190u 11.1n 0)

* ----------------------------------------------------------------------------
* Two 4 ns pulses of 300 uA, each direction
* ----------------------------------------------------------------------------
Xshort_ap 0 short_ap mtj state0=1
Ishort_ap short_ap 0 pwl(0 0 1n 0 1.1n 300u 5n 300u 5.1n 0 6n 0 6.1n 300u 10n 300u 10.1n 0)
Xshort_p  0 short_p  mtj state0=0
Ishort_p  0 short_p  pwl(0 0 1n 0 1.1n 300u 5n 300u 5.1n 0 6n 0 6.1n 300u 10n 300u 10.1n 0)

* ----------------------------------------------------------------------------
* Resistance at 10 uA
* ----------------------------------------------------------------------------
Xsmall_p  0 small_p  mtj state0=0
Ismall_p  0 small_p 10u
Xsmall_ap 0 small_ap mtj state0=1
Ismall_ap 0 small_ap 10u

.control
* compiled junction, from the project root where the test runs ngspice
pre_osdi build/osdi/mtj.osdi
set num_threads=1
tran 10p 14n 0 10p

* switch delay from the 200 uA crossing
let delay_ap2p = -1
let delay_p2ap = -1
meas tran delay_ap2p trig v(xabove_ap.current) val=200u  rise=1 targ v(xabove_ap.state) val=0.5 fall=1
meas tran delay_p2ap trig v(xabove_p.current)  val=-200u fall=1 targ v(xabove_p.state)  val=0.5 rise=1
if delay_ap2p le 0 or delay_p2ap le 0
  echo "error: a junction did not switch at 210 uA"
  quit 1
end
let t_ap2p_ns = delay_ap2p * 1e9
let t_p2ap_ns = delay_p2ap * 1e9

* final states and resistances
let state_210_ap   = v(xabove_ap.state)[length(time) - 1]
let state_210_p    = v(xabove_p.state)[length(time) - 1]
let state_190_ap   = v(xbelow_ap.state)[length(time) - 1]
let state_190_p    = v(xbelow_p.state)[length(time) - 1]
let state_short_ap = v(xshort_ap.state)[length(time) - 1]
let state_short_p  = v(xshort_p.state)[length(time) - 1]
let r_p_ohm  = v(small_p)[length(time) - 1] / 10u
let r_ap_ohm = v(small_ap)[length(time) - 1] / 10u

print t_ap2p_ns t_p2ap_ns
print state_210_ap state_210_p state_190_ap state_190_p state_short_ap state_short_p
print r_p_ohm r_ap_ohm
quit 0
.endc
.end

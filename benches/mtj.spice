* ============================================================================
* mtj.spice
* Behavioural two-state MTJ for benches
* ============================================================================

* State 0 is P (rp) and 1 is AP (rap). Current from bl to x above 200 uA for
* 5 ns sets P, current from x to bl sets AP. Every step is a tanh, so the
* solver sees no edge, and the tstate term forces the operating point to state0
* only at time zero.

.subckt mtj bl x rp=2.5k rap=5k state0=0

* ----------------------------------------------------------------------------
* Junction
* ----------------------------------------------------------------------------
Bjunction bl x i = v(bl, x) / (rp + (rap - rp) * min(max(v(state), 0), 1))
Bcurrent  current 0 v = v(bl, x) / (rp + (rap - rp) * min(max(v(state), 0), 1))

* ----------------------------------------------------------------------------
* Switching timers
* ----------------------------------------------------------------------------
* Each timer counts 1 V per ns while its current is above 200 uA, clamps near
* 6 V, and empties in about 20 ps once the current drops, so a pulse restarts
* the count.
Ctoward_p  toward_p 0 1p
Rtoward_p  toward_p 0 1g
Btoward_p  0 toward_p i = 1m * 0.5 * (1 + tanh((v(current) - 200u) / 2u))
+                       * 0.5 * (1 - tanh((v(toward_p) - 6) * 10))
+                       - 50m * v(toward_p) * 0.5 * (1 - tanh((v(current) - 200u) / 2u))

Ctoward_ap toward_ap 0 1p
Rtoward_ap toward_ap 0 1g
Btoward_ap 0 toward_ap i = 1m * 0.5 * (1 + tanh((-v(current) - 200u) / 2u))
+                        * 0.5 * (1 - tanh((v(toward_ap) - 6) * 10))
+                        - 50m * v(toward_ap) * 0.5 * (1 - tanh((-v(current) - 200u) / 2u))

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
Cstate  state 0 1p
Bhold   0 state i = 1m * (0.5 * (1 + tanh((v(state) - 0.5) * 20)) - v(state))
Bswitch 0 state i = 20m * 0.5 * (1 + tanh((v(toward_ap) - 5) * 20)) * (1 - v(state))
+                 - 20m * 0.5 * (1 + tanh((v(toward_p) - 5) * 20)) * v(state)
Bstart  0 state i = time > 0 ? 0 : 1 * (state0 - v(state))

.ends mtj

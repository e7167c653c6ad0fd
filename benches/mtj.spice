* ============================================================================
* mtj.spice
* Two-state MTJ for benches, around the compiled junction
* ============================================================================

* State 0 is P (rp) and 1 is AP (rap). Current from bl to x above 200 uA for
* 5 ns sets P, current from x to bl sets AP. The equations are in
* benches/mtj.va, compiled by OpenVAF into build/osdi/mtj.osdi, which every
* deck must load (pre_osdi, or osdi in [spice] of the configuration).
* current, toward_p, toward_ap and state stay nodes of this subcircuit, so
* benches probe v(xjunction.state) as before. Each timer node has a 1 GOhm
* leak to ground in the device, which keeps the operating point regular.

.model mtj_va mtj_va

.subckt mtj bl x rp=2.5k rap=5k state0=0
Njunction bl x current toward_p toward_ap state mtj_va rp={rp} rap={rap} state0={state0}
.ends mtj

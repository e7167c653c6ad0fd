JEWRA model core: read-core characteristics with its ports held
* ============================================================================
* model_core.spice
* Access, read and input-diode characteristics of the drawn read core
* ============================================================================

* Run by model/model_bench.py, which fills in the lines marked with @. The
* read core's own ports are held by bench sources, so each characteristic
* belongs to the drawn devices. The word lines sit at the read level from
* the line deck.
.include @HEADER@
.include @NETLIST@

Vdd    vdd    0 {vdd}
Von    on_src  0 {vdd}
Voff   off_src 0 0
Ron    on_src  on  100
Roff   off_src off 100
Vwl0   wl0  0 @WL_V@
Vwlp   wlp  0 @WL_V@
Vwlap  wlap 0 @WL_V@

* ----------------------------------------------------------------------------
* Read core with its cell, line and sense-amplifier ports held
* ----------------------------------------------------------------------------
* Row 1 is idle, its word line grounded, X and rsl at their idle levels.
* The latch stays in reset, so the mirror outputs carry their currents into
* the reset devices.
Vx     xforce   0 0.9
Vx0    xforce   x0   0
Vxp    xforce   xp   0
Vxap   xforce   xap  0
Vx1    x1       0    0
Vsl    sl       0    0
Vrl    rlforce  0    0.6
Vrlcell rlforce rl   0
Vrlref  rlforce rlr  0
Vrsl   rslforce 0    0
Vrsl0  rsl0     rslforce 0
Vrslp  rslp     rslforce 0
Vrslap rslap    rslforce 0

xcore rl rlr x0 x1 xp xap sl wl0 0 wlp wlap rsl0 vdd rslp rslap on off dout vdd 0 xforce read_core
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Access transistors against X, source line at 0 and 10 mV
* ----------------------------------------------------------------------------
dc vx 0.76 0.98 0.02 vsl 0 0.01 0.01
wrdata @DIR@/access.txt i(vx0) i(vxp) i(vxap) v(sl)

* ----------------------------------------------------------------------------
* Read transistors against gate and source, and at a second drain level
* ----------------------------------------------------------------------------
* The drain levels bracket rl, which sits about 0.85 V below VDD.
alter vrl dc = @RL_LOW@
dc vx 0.76 0.98 0.02 vrsl 0 0.2 0.025
wrdata @DIR@/read_low.txt i(vrsl0) i(vrslp) i(vrslap) v(rslforce)
alter vrl dc = @RL_HIGH@
dc vx 0.76 0.98 0.02
wrdata @DIR@/read_high.txt i(vrsl0) i(vrslp) i(vrslap)

* ----------------------------------------------------------------------------
* Sense-amplifier input diodes, read transistors off
* ----------------------------------------------------------------------------
alter vx dc = 0
dc vrl 0.3 @VDD@ 0.02
wrdata @DIR@/diode.txt i(vrlcell) i(vrlref)
echo "core_done = 1"
.endc
.end

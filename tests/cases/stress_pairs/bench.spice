stress-pair test bench
* ============================================================================
* bench.spice
* Known bench for the stress-pair tests
* ============================================================================

.include $ROOT/tests/cases/stress_pairs/level.spice

vdd vdd 0 1.8
xbuffer source 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
xblock in rl vdd 0 block r=2k
rrl rl vdd 10k

.control
* an instance-like line in the control block is ignored
xnot a b c d notacell
tran 1p 1n 0 1p
.endc
.end

* Two model cards cut down to their threshold lines
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
.ends
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor/sqrt(l*w)}
.ends

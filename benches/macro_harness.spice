* ============================================================================
* macro_harness.spice
* Supplies, clock, logic, host and loads around the macro
* ============================================================================

.include $ROOT/benches/mtj.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/jewra.spice
.include $ROOT/spice/jewra_logic.spice

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
* Read bias, 1.0 V unless a run sets vb_level (signoff sim --at)
.param vb_level = 1.0

vdd      vdd       0  {vdd}
vddh     vddh      0  {vddh}
vvb      vb_source 0  {vb_level}
rvb      vb_source vb 10
iird     vdd       ird 30u
rird     vdd       ird 10meg

* ----------------------------------------------------------------------------
* Power-good, high from 2 ns with a 100 ps edge from 100 Ohm
* ----------------------------------------------------------------------------
ven      en_source 0  pwl 0 0 2n 0 2.1n {vdd}
ren      en_source en 100

* ----------------------------------------------------------------------------
* Clock, 400 MHz, as digital events to the sequencer and the host
* ----------------------------------------------------------------------------
* The macro has no clock pin, so the clock drives only the two Icarus
* modules. An analog clock set four breakpoints a cycle, after each of which
* ngspice cut the step to a tenth, and took twice the time points. Both
* modules take the same event, because d_cosim drops a queued input event
* when an earlier one in the same time step makes an output. A bench that
* includes this harness keeps its tmax below the 350 ps output delay: a
* longer step that passes a clock edge makes d_cosim cut the step back, and
* a further cut of that step takes the analog time behind Icarus's.
aclock   [d_clk] clock_events
.model clock_events d_source input_file="$ROOT/build/bench/clock.txt"

* ----------------------------------------------------------------------------
* Sequencer bridges and buffers, and the macro
* ----------------------------------------------------------------------------
xlogic rst_n en req we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5
+ din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ready valid wl_on0
+ wl_on1 wl_on2 wl_on3 wl_on4 wl_on5 wl_on6 wl_on7 wl_on8 wl_on9 wl_on10
+ wl_on11 wl_on12 wl_on13 wl_on14 wl_on15 wl_on16 wl_on17 rsl_on0 rsl_on1
+ rsl_on2 rsl_on3 rsl_on4 rsl_on5 rsl_on6 rsl_on7 rsl_on8 rsl_on9 rsl_on10
+ rsl_on11 rsl_on12 rsl_on13 rsl_on14 rsl_on15 rsl_on16 rsl_on17 rd wr se
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 vdd 0 d_clk d_rst_n d_req
+ d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1 d_din2 d_din3 d_din4
+ d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14
+ d_din15 d_en q_ready q_valid q_wl_on0 q_wl_on1 q_wl_on2 q_wl_on3 q_wl_on4
+ q_wl_on5 q_wl_on6 q_wl_on7 q_wl_on8 q_wl_on9 q_wl_on10 q_wl_on11 q_wl_on12
+ q_wl_on13 q_wl_on14 q_wl_on15 q_wl_on16 q_wl_on17 q_rsl_on0 q_rsl_on1
+ q_rsl_on2 q_rsl_on3 q_rsl_on4 q_rsl_on5 q_rsl_on6 q_rsl_on7 q_rsl_on8
+ q_rsl_on9 q_rsl_on10 q_rsl_on11 q_rsl_on12 q_rsl_on13 q_rsl_on14 q_rsl_on15
+ q_rsl_on16 q_rsl_on17 q_rd q_wr q_se q_wdata0 q_wdata1 q_wdata2 q_wdata3
+ q_wdata4 q_wdata5 q_wdata6 q_wdata7 q_wdata8 q_wdata9 q_wdata10 q_wdata11
+ q_wdata12 q_wdata13 q_wdata14 q_wdata15 jewra_logic_io
xjewra vdd vddh 0 vb ird en wl_on0 wl_on1 wl_on2 wl_on3 wl_on4 wl_on5 wl_on6
+ wl_on7 wl_on8 wl_on9 wl_on10 wl_on11 wl_on12 wl_on13 wl_on14 wl_on15 wl_on16
+ wl_on17 rsl_on0 rsl_on1 rsl_on2 rsl_on3 rsl_on4 rsl_on5 rsl_on6 rsl_on7
+ rsl_on8 rsl_on9 rsl_on10 rsl_on11 rsl_on12 rsl_on13 rsl_on14 rsl_on15
+ rsl_on16 rsl_on17 rd wr se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6
+ wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 dout0
+ dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12
+ dout13 dout14 dout15 jewra rp={junction_rp} rap={junction_rap}
+ rp_ref={junction_rp_ref} s0={row0_state} s1={row1_state} s2={rows_state}
+ s3={rows_state} s4={rows_state} s5={rows_state} s6={rows_state} s7={rows_state}
+ s8={rows_state} s9={rows_state} s10={rows_state} s11={rows_state}
+ s12={rows_state} s13={rows_state} s14={row14_state} s15={row15_state}
+ sp={ref_p_state} sap={ref_ap_state}

* ----------------------------------------------------------------------------
* Output loads, one kit gate each
* ----------------------------------------------------------------------------
xload0  dout0 0 0 vdd vdd dout_n0  sky130_fd_sc_hd__inv_1
xload1  dout1 0 0 vdd vdd dout_n1  sky130_fd_sc_hd__inv_1
xload2  dout2 0 0 vdd vdd dout_n2  sky130_fd_sc_hd__inv_1
xload3  dout3 0 0 vdd vdd dout_n3  sky130_fd_sc_hd__inv_1
xload4  dout4 0 0 vdd vdd dout_n4  sky130_fd_sc_hd__inv_1
xload5  dout5 0 0 vdd vdd dout_n5  sky130_fd_sc_hd__inv_1
xload6  dout6 0 0 vdd vdd dout_n6  sky130_fd_sc_hd__inv_1
xload7  dout7 0 0 vdd vdd dout_n7  sky130_fd_sc_hd__inv_1
xload8  dout8 0 0 vdd vdd dout_n8  sky130_fd_sc_hd__inv_1
xload9  dout9 0 0 vdd vdd dout_n9  sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 vdd vdd dout_n10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 vdd vdd dout_n11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 vdd vdd dout_n12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 vdd vdd dout_n13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 vdd vdd dout_n14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 vdd vdd dout_n15 sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Bench host, through 100 Ohm into the sequencer's inputs
* ----------------------------------------------------------------------------
* Icarus runs once in an ngspice process, so the sequencer and the host share
* the d_cosim instance abench (benches/bench_cosim.sv). They meet only through
* the analog nets of this bench.
ahost_in [ready valid dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5
+ dout4 dout3 dout2 dout1 dout0] [hd_ready hd_valid hd_dq15 hd_dq14 hd_dq13
+ hd_dq12 hd_dq11 hd_dq10 hd_dq9 hd_dq8 hd_dq7 hd_dq6 hd_dq5 hd_dq4 hd_dq3
+ hd_dq2 hd_dq1 hd_dq0] host_adc
abench [d_clk d_rst_n d_req d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1
+ d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11
+ d_din12 d_din13 d_din14 d_din15 d_en d_clk hd_ready hd_valid hd_dq15 hd_dq14
+ hd_dq13 hd_dq12 hd_dq11 hd_dq10 hd_dq9 hd_dq8 hd_dq7 hd_dq6 hd_dq5 hd_dq4
+ hd_dq3 hd_dq2 hd_dq1 hd_dq0] [q_ready q_valid q_wl_on0 q_wl_on1 q_wl_on2
+ q_wl_on3 q_wl_on4 q_wl_on5 q_wl_on6 q_wl_on7 q_wl_on8 q_wl_on9 q_wl_on10
+ q_wl_on11 q_wl_on12 q_wl_on13 q_wl_on14 q_wl_on15 q_wl_on16 q_wl_on17
+ q_rsl_on0 q_rsl_on1 q_rsl_on2 q_rsl_on3 q_rsl_on4 q_rsl_on5 q_rsl_on6
+ q_rsl_on7 q_rsl_on8 q_rsl_on9 q_rsl_on10 q_rsl_on11 q_rsl_on12 q_rsl_on13
+ q_rsl_on14 q_rsl_on15 q_rsl_on16 q_rsl_on17 q_rd q_wr q_se q_wdata0 q_wdata1
+ q_wdata2 q_wdata3 q_wdata4 q_wdata5 q_wdata6 q_wdata7 q_wdata8 q_wdata9
+ q_wdata10 q_wdata11 q_wdata12 q_wdata13 q_wdata14 q_wdata15 h_rst_n h_req
+ h_we h_addr3 h_addr2 h_addr1 h_addr0 h_din15 h_din14 h_din13 h_din12 h_din11
+ h_din10 h_din9 h_din8 h_din7 h_din6 h_din5 h_din4 h_din3 h_din2 h_din1
+ h_din0 h_done h_ok9 h_ok8 h_ok7 h_ok6 h_ok5 h_ok4 h_ok3 h_ok2 h_ok1 h_ok0]
+ host_model
ahost_out [h_rst_n h_req h_we h_addr3 h_addr2 h_addr1 h_addr0 h_din15 h_din14
+ h_din13 h_din12 h_din11 h_din10 h_din9 h_din8 h_din7 h_din6 h_din5 h_din4
+ h_din3 h_din2 h_din1 h_din0 h_done h_ok9 h_ok8 h_ok7 h_ok6 h_ok5 h_ok4 h_ok3
+ h_ok2 h_ok1 h_ok0] [hs_rst_n hs_req hs_we hs_addr3 hs_addr2 hs_addr1
+ hs_addr0 hs_din15 hs_din14 hs_din13 hs_din12 hs_din11 hs_din10 hs_din9
+ hs_din8 hs_din7 hs_din6 hs_din5 hs_din4 hs_din3 hs_din2 hs_din1 hs_din0
+ hs_done hs_ok9 hs_ok8 hs_ok7 hs_ok6 hs_ok5 hs_ok4 hs_ok3 hs_ok2 hs_ok1
+ hs_ok0] host_dac
rrst_n   hs_rst_n   rst_n   100
rreq     hs_req     req     100
rwe      hs_we      we      100
raddr3   hs_addr3   addr3   100
raddr2   hs_addr2   addr2   100
raddr1   hs_addr1   addr1   100
raddr0   hs_addr0   addr0   100
rdin15   hs_din15   din15   100
rdin14   hs_din14   din14   100
rdin13   hs_din13   din13   100
rdin12   hs_din12   din12   100
rdin11   hs_din11   din11   100
rdin10   hs_din10   din10   100
rdin9    hs_din9    din9    100
rdin8    hs_din8    din8    100
rdin7    hs_din7    din7    100
rdin6    hs_din6    din6    100
rdin5    hs_din5    din5    100
rdin4    hs_din4    din4    100
rdin3    hs_din3    din3    100
rdin2    hs_din2    din2    100
rdin1    hs_din1    din1    100
rdin0    hs_din0    din0    100
.model host_adc adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model host_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p


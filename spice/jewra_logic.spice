* ============================================================================
* jewra_logic.spice
* Sequencer co-simulation with kit output buffers
* ============================================================================

.subckt jewra_logic_io rst_n en req we addr0 addr1 addr2 addr3 din0 din1 din2
+ din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ready
+ valid wl_on0 wl_on1 wl_on2 wl_on3 wl_on4 wl_on5 wl_on6 wl_on7 wl_on8 wl_on9
+ wl_on10 wl_on11 wl_on12 wl_on13 wl_on14 wl_on15 wl_on16 wl_on17 rsl_on0
+ rsl_on1 rsl_on2 rsl_on3 rsl_on4 rsl_on5 rsl_on6 rsl_on7 rsl_on8 rsl_on9
+ rsl_on10 rsl_on11 rsl_on12 rsl_on13 rsl_on14 rsl_on15 rsl_on16 rsl_on17 rd
+ wr se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 vdd vss d_clk d_rst_n d_req
+ d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1 d_din2 d_din3 d_din4
+ d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14
+ d_din15 d_en q_ready q_valid q_wl_on0 q_wl_on1 q_wl_on2 q_wl_on3 q_wl_on4
+ q_wl_on5 q_wl_on6 q_wl_on7 q_wl_on8 q_wl_on9 q_wl_on10 q_wl_on11 q_wl_on12
+ q_wl_on13 q_wl_on14 q_wl_on15 q_wl_on16 q_wl_on17 q_rsl_on0 q_rsl_on1
+ q_rsl_on2 q_rsl_on3 q_rsl_on4 q_rsl_on5 q_rsl_on6 q_rsl_on7 q_rsl_on8
+ q_rsl_on9 q_rsl_on10 q_rsl_on11 q_rsl_on12 q_rsl_on13 q_rsl_on14 q_rsl_on15
+ q_rsl_on16 q_rsl_on17 q_rd q_wr q_se q_wdata0 q_wdata1 q_wdata2 q_wdata3
+ q_wdata4 q_wdata5 q_wdata6 q_wdata7 q_wdata8 q_wdata9 q_wdata10 q_wdata11
+ q_wdata12 q_wdata13 q_wdata14 q_wdata15

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
ainputs [ rst_n req we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4
+ din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 en ]
+ [ d_rst_n d_req d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1
+ d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11
+ d_din12 d_din13 d_din14 d_din15 d_en ]
+ logic_in

* The clock d_clk comes in as digital events (benches/clock_events.py), so
* no analog clock edge sets a breakpoint in every cycle. Both thresholds are
* equal, because an unknown level between them would reach Icarus as two
* edges.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=20p fall_delay=20p

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
aoutputs [ q_ready q_valid q_wl_on0 q_wl_on1 q_wl_on2 q_wl_on3 q_wl_on4
+ q_wl_on5 q_wl_on6 q_wl_on7 q_wl_on8 q_wl_on9 q_wl_on10 q_wl_on11 q_wl_on12
+ q_wl_on13 q_wl_on14 q_wl_on15 q_wl_on16 q_wl_on17 q_rsl_on0 q_rsl_on1
+ q_rsl_on2 q_rsl_on3 q_rsl_on4 q_rsl_on5 q_rsl_on6 q_rsl_on7 q_rsl_on8
+ q_rsl_on9 q_rsl_on10 q_rsl_on11 q_rsl_on12 q_rsl_on13 q_rsl_on14 q_rsl_on15
+ q_rsl_on16 q_rsl_on17 q_rd q_wr q_se q_wdata0 q_wdata1 q_wdata2 q_wdata3
+ q_wdata4 q_wdata5 q_wdata6 q_wdata7 q_wdata8 q_wdata9 q_wdata10 q_wdata11
+ q_wdata12 q_wdata13 q_wdata14 q_wdata15 ]
+ [ a_ready a_valid a_wl_on0 a_wl_on1 a_wl_on2 a_wl_on3 a_wl_on4 a_wl_on5
+ a_wl_on6 a_wl_on7 a_wl_on8 a_wl_on9 a_wl_on10 a_wl_on11 a_wl_on12 a_wl_on13
+ a_wl_on14 a_wl_on15 a_wl_on16 a_wl_on17 a_rsl_on0 a_rsl_on1 a_rsl_on2
+ a_rsl_on3 a_rsl_on4 a_rsl_on5 a_rsl_on6 a_rsl_on7 a_rsl_on8 a_rsl_on9
+ a_rsl_on10 a_rsl_on11 a_rsl_on12 a_rsl_on13 a_rsl_on14 a_rsl_on15 a_rsl_on16
+ a_rsl_on17 a_rd a_wr a_se a_wdata0 a_wdata1 a_wdata2 a_wdata3 a_wdata4
+ a_wdata5 a_wdata6 a_wdata7 a_wdata8 a_wdata9 a_wdata10 a_wdata11 a_wdata12
+ a_wdata13 a_wdata14 a_wdata15 ]
+ logic_out

.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* rd    16 write drivers, 16 sense amplifiers, 18 row drivers, read_bias
* se    16 sense amplifiers
* wr    16 write drivers
* other one row driver, one write driver or the host
xbuf_ready    a_ready    vss vss vdd vdd ready    sky130_fd_sc_hd__buf_1
xbuf_valid    a_valid    vss vss vdd vdd valid    sky130_fd_sc_hd__buf_1
xbuf_wl_on0   a_wl_on0   vss vss vdd vdd wl_on0   sky130_fd_sc_hd__buf_1
xbuf_wl_on1   a_wl_on1   vss vss vdd vdd wl_on1   sky130_fd_sc_hd__buf_1
xbuf_wl_on2   a_wl_on2   vss vss vdd vdd wl_on2   sky130_fd_sc_hd__buf_1
xbuf_wl_on3   a_wl_on3   vss vss vdd vdd wl_on3   sky130_fd_sc_hd__buf_1
xbuf_wl_on4   a_wl_on4   vss vss vdd vdd wl_on4   sky130_fd_sc_hd__buf_1
xbuf_wl_on5   a_wl_on5   vss vss vdd vdd wl_on5   sky130_fd_sc_hd__buf_1
xbuf_wl_on6   a_wl_on6   vss vss vdd vdd wl_on6   sky130_fd_sc_hd__buf_1
xbuf_wl_on7   a_wl_on7   vss vss vdd vdd wl_on7   sky130_fd_sc_hd__buf_1
xbuf_wl_on8   a_wl_on8   vss vss vdd vdd wl_on8   sky130_fd_sc_hd__buf_1
xbuf_wl_on9   a_wl_on9   vss vss vdd vdd wl_on9   sky130_fd_sc_hd__buf_1
xbuf_wl_on10  a_wl_on10  vss vss vdd vdd wl_on10  sky130_fd_sc_hd__buf_1
xbuf_wl_on11  a_wl_on11  vss vss vdd vdd wl_on11  sky130_fd_sc_hd__buf_1
xbuf_wl_on12  a_wl_on12  vss vss vdd vdd wl_on12  sky130_fd_sc_hd__buf_1
xbuf_wl_on13  a_wl_on13  vss vss vdd vdd wl_on13  sky130_fd_sc_hd__buf_1
xbuf_wl_on14  a_wl_on14  vss vss vdd vdd wl_on14  sky130_fd_sc_hd__buf_1
xbuf_wl_on15  a_wl_on15  vss vss vdd vdd wl_on15  sky130_fd_sc_hd__buf_1
xbuf_wl_on16  a_wl_on16  vss vss vdd vdd wl_on16  sky130_fd_sc_hd__buf_1
xbuf_wl_on17  a_wl_on17  vss vss vdd vdd wl_on17  sky130_fd_sc_hd__buf_1
xbuf_rsl_on0  a_rsl_on0  vss vss vdd vdd rsl_on0  sky130_fd_sc_hd__buf_1
xbuf_rsl_on1  a_rsl_on1  vss vss vdd vdd rsl_on1  sky130_fd_sc_hd__buf_1
xbuf_rsl_on2  a_rsl_on2  vss vss vdd vdd rsl_on2  sky130_fd_sc_hd__buf_1
xbuf_rsl_on3  a_rsl_on3  vss vss vdd vdd rsl_on3  sky130_fd_sc_hd__buf_1
xbuf_rsl_on4  a_rsl_on4  vss vss vdd vdd rsl_on4  sky130_fd_sc_hd__buf_1
xbuf_rsl_on5  a_rsl_on5  vss vss vdd vdd rsl_on5  sky130_fd_sc_hd__buf_1
xbuf_rsl_on6  a_rsl_on6  vss vss vdd vdd rsl_on6  sky130_fd_sc_hd__buf_1
xbuf_rsl_on7  a_rsl_on7  vss vss vdd vdd rsl_on7  sky130_fd_sc_hd__buf_1
xbuf_rsl_on8  a_rsl_on8  vss vss vdd vdd rsl_on8  sky130_fd_sc_hd__buf_1
xbuf_rsl_on9  a_rsl_on9  vss vss vdd vdd rsl_on9  sky130_fd_sc_hd__buf_1
xbuf_rsl_on10 a_rsl_on10 vss vss vdd vdd rsl_on10 sky130_fd_sc_hd__buf_1
xbuf_rsl_on11 a_rsl_on11 vss vss vdd vdd rsl_on11 sky130_fd_sc_hd__buf_1
xbuf_rsl_on12 a_rsl_on12 vss vss vdd vdd rsl_on12 sky130_fd_sc_hd__buf_1
xbuf_rsl_on13 a_rsl_on13 vss vss vdd vdd rsl_on13 sky130_fd_sc_hd__buf_1
xbuf_rsl_on14 a_rsl_on14 vss vss vdd vdd rsl_on14 sky130_fd_sc_hd__buf_1
xbuf_rsl_on15 a_rsl_on15 vss vss vdd vdd rsl_on15 sky130_fd_sc_hd__buf_1
xbuf_rsl_on16 a_rsl_on16 vss vss vdd vdd rsl_on16 sky130_fd_sc_hd__buf_1
xbuf_rsl_on17 a_rsl_on17 vss vss vdd vdd rsl_on17 sky130_fd_sc_hd__buf_1
xbuf_rd       a_rd       vss vss vdd vdd rd       sky130_fd_sc_hd__buf_16
xbuf_wr       a_wr       vss vss vdd vdd wr       sky130_fd_sc_hd__buf_8
xbuf_se       a_se       vss vss vdd vdd se       sky130_fd_sc_hd__buf_12
xbuf_wdata0   a_wdata0   vss vss vdd vdd wdata0   sky130_fd_sc_hd__buf_1
xbuf_wdata1   a_wdata1   vss vss vdd vdd wdata1   sky130_fd_sc_hd__buf_1
xbuf_wdata2   a_wdata2   vss vss vdd vdd wdata2   sky130_fd_sc_hd__buf_1
xbuf_wdata3   a_wdata3   vss vss vdd vdd wdata3   sky130_fd_sc_hd__buf_1
xbuf_wdata4   a_wdata4   vss vss vdd vdd wdata4   sky130_fd_sc_hd__buf_1
xbuf_wdata5   a_wdata5   vss vss vdd vdd wdata5   sky130_fd_sc_hd__buf_1
xbuf_wdata6   a_wdata6   vss vss vdd vdd wdata6   sky130_fd_sc_hd__buf_1
xbuf_wdata7   a_wdata7   vss vss vdd vdd wdata7   sky130_fd_sc_hd__buf_1
xbuf_wdata8   a_wdata8   vss vss vdd vdd wdata8   sky130_fd_sc_hd__buf_1
xbuf_wdata9   a_wdata9   vss vss vdd vdd wdata9   sky130_fd_sc_hd__buf_1
xbuf_wdata10  a_wdata10  vss vss vdd vdd wdata10  sky130_fd_sc_hd__buf_1
xbuf_wdata11  a_wdata11  vss vss vdd vdd wdata11  sky130_fd_sc_hd__buf_1
xbuf_wdata12  a_wdata12  vss vss vdd vdd wdata12  sky130_fd_sc_hd__buf_1
xbuf_wdata13  a_wdata13  vss vss vdd vdd wdata13  sky130_fd_sc_hd__buf_1
xbuf_wdata14  a_wdata14  vss vss vdd vdd wdata14  sky130_fd_sc_hd__buf_1
xbuf_wdata15  a_wdata15  vss vss vdd vdd wdata15  sky130_fd_sc_hd__buf_1

.ends jewra_logic_io

* ----------------------------------------------------------------------------
* Sequencer in Icarus
* ----------------------------------------------------------------------------
* The bridges and buffers above are a subcircuit of their own, so that a
* bench can run the sequencer and its host in one Icarus process. Icarus
* runs once a process, so a second d_cosim instance would stay idle.
.subckt jewra_logic d_clk rst_n en req we addr0 addr1 addr2 addr3 din0 din1 din2
+ din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ready
+ valid wl_on0 wl_on1 wl_on2 wl_on3 wl_on4 wl_on5 wl_on6 wl_on7 wl_on8 wl_on9
+ wl_on10 wl_on11 wl_on12 wl_on13 wl_on14 wl_on15 wl_on16 wl_on17 rsl_on0
+ rsl_on1 rsl_on2 rsl_on3 rsl_on4 rsl_on5 rsl_on6 rsl_on7 rsl_on8 rsl_on9
+ rsl_on10 rsl_on11 rsl_on12 rsl_on13 rsl_on14 rsl_on15 rsl_on16 rsl_on17 rd
+ wr se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 vdd vss
xio rst_n en req we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5
+ din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ready valid wl_on0
+ wl_on1 wl_on2 wl_on3 wl_on4 wl_on5 wl_on6 wl_on7 wl_on8 wl_on9 wl_on10
+ wl_on11 wl_on12 wl_on13 wl_on14 wl_on15 wl_on16 wl_on17 rsl_on0 rsl_on1
+ rsl_on2 rsl_on3 rsl_on4 rsl_on5 rsl_on6 rsl_on7 rsl_on8 rsl_on9 rsl_on10
+ rsl_on11 rsl_on12 rsl_on13 rsl_on14 rsl_on15 rsl_on16 rsl_on17 rd wr se
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 vdd vss d_clk d_rst_n d_req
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

* The bit order of both vectors is given in rtl/jewra_ctrl_cosim.sv.
asequencer [ d_clk d_rst_n d_req d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0
+ d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10
+ d_din11 d_din12 d_din13 d_din14 d_din15 d_en ]
+ [ q_ready q_valid q_wl_on0 q_wl_on1 q_wl_on2 q_wl_on3 q_wl_on4 q_wl_on5
+ q_wl_on6 q_wl_on7 q_wl_on8 q_wl_on9 q_wl_on10 q_wl_on11 q_wl_on12 q_wl_on13
+ q_wl_on14 q_wl_on15 q_wl_on16 q_wl_on17 q_rsl_on0 q_rsl_on1 q_rsl_on2
+ q_rsl_on3 q_rsl_on4 q_rsl_on5 q_rsl_on6 q_rsl_on7 q_rsl_on8 q_rsl_on9
+ q_rsl_on10 q_rsl_on11 q_rsl_on12 q_rsl_on13 q_rsl_on14 q_rsl_on15 q_rsl_on16
+ q_rsl_on17 q_rd q_wr q_se q_wdata0 q_wdata1 q_wdata2 q_wdata3 q_wdata4
+ q_wdata5 q_wdata6 q_wdata7 q_wdata8 q_wdata9 q_wdata10 q_wdata11 q_wdata12
+ q_wdata13 q_wdata14 q_wdata15 ]
+ null sequencer

* delay stands for the clock-to-output time of a kit flip-flop (dfrtp)
.model sequencer d_cosim simulation="ivlng" delay=350p
+ sim_args=["$ROOT/build/rtl/jewra_ctrl_cosim.vvp"]
.ends jewra_logic

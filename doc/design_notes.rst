.. ============================================================================
.. design_notes.rst
.. Design failures met, with cause and fix
.. ============================================================================

JEWRA design notes
==================

Each entry is a failure met while the blocks were designed and simulated,
with its cause and the fix that is now in the design.

1. Read path
------------

1.1 Diode loads without headroom
   pfet_01v8 input diodes need 1.3 to 1.5 V at 45 uA, so rl would sit below
   0.3 V at 1.62 V and unselected M2s could conduct from rsl. The sense
   amplifier's input diodes and mirrors are pfet_01v8_lvt.

1.2 Multi-finger binning outside the kit's compatibility mode
   Plain ngspice bins a multi-finger device by its total width, so a two-finger
   M2 did not scale against one reference finger (1.9 % off at fs_hot), and
   W 4 nf 2 failed with a negative Dsub. The storage M2 is two separate
   single-finger devices and each reference M2 is one of them. Every deck now
   runs in the kit's hsa mode as well.

1.3 lvt PMOS minimum length
   Switches drawn at L 0.15 in pfet_01v8_lvt have no model. They are L 0.35.

1.4 Gating read_bias by rd slowed read-mode entry
   The source switch of the input mirror kicked ird through its gate
   capacitance, and wlr was still 25 mV low 11 ns after entry. read_bias is
   left on in every mode in the first cut.

1.5 Replica sl path did not scale
   A 21-finger copy of the sl pull-down gave 7.65 Ohm against about 10 Ohm.
   The replica uses the write driver's own pull-down geometry at m = 11.

1.6 Output conductance of the 1:4 PMOS mirror
   The 32-fold mirror lost 9 % of its current to its drain voltage at fs_hot
   with L 2. It is W/L 64 at L 4, with a residual of -2.5 % at ss_cold.

1.7 Systematic offset of the sense amplifier
   With mismatch off the first circuit tripped 1.7 to 5.4 uA toward P, so a
   one-column read at fs_hot decided P for a 4.4 kOhm junction. The sense
   enable switch stepped the sources of the mirror outputs, and the step
   coupled through their gates into rlr harder than into rl, because rl
   carried 32 M2 drains and its line and rlr two drains. The mirrors now run
   for all of read mode from one hvt switch shared by all four mirror
   devices, sense enable only releases the latch reset, and rlr runs the
   length of the column beside rl with two off M2 fingers per row, in the
   read core and at the column level. The trip currents at each corner are
   given in the following table, from ``signoff sim signoff/jewra.toml offset
   --corner C --samples 0``. The first column is the first circuit in the
   first bench (injected current at the trip), the second is the first
   circuit in the present bench (trip referred to the reference, entry 1.8),
   and the third is the present design. The search resolves 0.05 uA.

   ========  ==========  =====================  =====================
   Corner    First       First circuit, uA      Present design, uA
             bench, uA   (over separation)      (over separation)
   ========  ==========  =====================  =====================
   tt        3.60        3.83 (0.62)            -0.12 (-0.020)
   ss_cold   1.69        2.37 (0.39)            -0.07 (-0.012)
   ff_hot    5.43        4.83 (0.81)            0.17 (0.029)
   sf_cold   3.13        4.47 (0.60)            0.02 (0.003)
   fs_hot    3.46        4.12 (0.82)            -0.07 (-0.015)
   ========  ==========  =====================  =====================

1.8 Offset bench against the wrong separation
   The bench divided each trip current by that sample's separation at
   nominal R_P (6.5 to 8.0 uA at fs_hot), and the 1 MOhm shunt of its
   injection source drew about 1 uA from rl that the trip current did not
   count. The bench now finds the corner's worst separation in its own run
   with mismatch off (R_P of cell and P reference at +-3 sigma, both states),
   refers the trip current to the nominal difference of cell and reference
   current at the mid-point resistance, and has a 1 GOhm shunt. Current
   sources copy the rsl and V_b currents of the other 15 columns onto the
   drivers and the bench source, and the straps up to the last column are in
   series. Its worst separation at fs_hot is 5.03 uA. The 16-column
   separation bench gives 5.03 uA at fs_hot with sense enable moved to 37 ns,
   and 4.92 uA at its own 17 ns, where wlr is still rising after read-mode
   entry (entry 1.10), so the offset bench's ratio is 2 % optimistic there.

1.9 read_bias drew current in every mode
   The first circuit drew 1.21 to 1.27 mA in standby. Gating its L 4 and L 6
   mirrors by their drains, with the input diode and one unit on, left the
   PMOS gate 70 mV low after entry, because the switched outputs lost a third
   of their channel charge when they went from zero drain voltage to
   saturation, and that gate settled with a time constant of about 25 ns.
   The first read after a four-cycle entry then carried 34 % more current
   than later reads (ss_cold, one column). L 1 devices restart within a few
   ns but lost up to 10 % of ratio to their drain voltages, so both mirrors
   are low-voltage cascodes biased by a resistor in the diode branch. Seven
   NMOS units, 30 PMOS output units and 30 replica units switch with rd, and
   the PMOS diode shares stay connected, so the unit runs the diode at an
   eighth of its density in standby. The replica uses the write driver's
   pull-down at m = 10 for its 30 units and a third of it for the unit.
   read_bias draws 33 uA in standby at ff_hot.

1.10 Read-mode entry of the gated read_bias
   The PMOS gate moves about 0.3 V from its standby level at entry, with a
   time constant near 5 ns at fs_hot. In the separation bench at fs_hot
   (read-mode entry at 2 ns, access at 12 ns, sense enable at 17 ns) wlr is
   16 mV below its settled level at the access and 5 mV below at sense
   enable, and the access dips it by a further 42 mV, which has recovered by
   sense enable. wlr is within 0.5 mV of its settled level about 35 ns
   after rd.

1.11 Leakage of the sense-amplifier switches
   The four W 8 pfet_01v8_lvt switches of each sense amplifier leaked 8.8 uA
   per column at ff_hot with their gates at VDD (141 uA in 16 columns). The
   single switch is a pfet_01v8_hvt, W 32 L 0.15, which leaks under 1 nA and
   drops about 40 mV at 210 uA at sf_cold.

1.12 rl headroom with the shared switch
   With W 8 input diodes and the shared switch, rl fell to 0.42 V at sf_cold,
   so the 15 idle M2s of the column, with X at V_b, passed 0.6 uA into rl and
   the trip moved 0.7 uA toward AP. The input diodes and mirrors are W/L 16
   (W 16 L 1 then, W 32 L 2 after entry 1.15), and rl stays above 0.53 V
   at sf_cold with a P cell at -3 sigma.

1.13 Standby current left at an operating point
   A DC operating point leaves the NOR output latch of each sense amplifier at
   its metastable point, where it draws 55 uA at ff_hot, and a transient from
   that point does not leave it. The idle bench ramps every supply from zero
   without an operating point, averages from 80 to 100 ns, and fails if an
   output is left between the rails or the current still drifts by more than
   1 uA.

1.14 Cell current against I_rd with the gated read_bias
   With L 1 cascode mirrors the settled cell current is within 2.0 % of I_rd
   at tt, 2.9 % at ff_hot, 4.3 % at fs_hot, 5.0 % at sf_cold and 5.8 % at
   ss_cold (``signoff sim signoff/jewra.toml readcur --corner C``, row
   read_tracking). At ss_cold the PMOS main devices
   sit at the edge of saturation and the output switch of the 30 units drops
   115 mV, and the replica's drain sits 0.1 to 0.17 V above the cells' X.
   Three attempts were recorded. PMOS mirror devices twice as wide gave
   4.2 % at ss_cold and 2.9 % at fs_hot, but the first read after entry
   carried 6 to 12 % less current. Replica drain resistors twice as long gave
   5.2 % at ss_cold and 3.6 % at ff_hot. A cascode bias of 0.36 V with a
   1600 um output switch gave 6.3 % at ss_cold. The row stays open at 5.8 %.

1.15 Read-path offset over the worst separation
   Against the worst separation the read_offset row was missed at fs_hot,
   with a trip sigma of 1.41 uA over 5.03 uA (0.281, 30 samples). The
   contributions at fs_hot are given in the following table, each from 20
   samples with mismatch in that group of devices alone (offset bench,
   seeds 1 to 20). The mirror devices carried most of it, because their
   threshold mismatch at L 1 is not reduced by width at a fixed overdrive.

   ====================================  ===========
   Devices with mismatch                 Sigma, uA
   ====================================  ===========
   Sense-amplifier mirrors, L 1          1.10
   Sense-amplifier mirrors, L 1.5        0.70
   Sense-amplifier mirrors, L 2          0.52
   M1 of the cell and both references    0.74
   Reference M2 pair                     0.28
   Storage M2                            0.24
   Latch, reset, switch and clamps       0.12
   read_bias, row and write drivers      0.10
   ====================================  ===========

   The mirror devices are W 32 L 2, at the same W/L, so rl keeps its
   headroom. The row then gives 0.197 at fs_hot (sigma 0.99 uA) and 0.207 at
   ff_hot (sigma 1.24 uA over 6.00 uA), from ``signoff sim
   signoff/jewra.toml offset --corner C --samples 30``.

1.16 Standby current by block
   The idle row holds at every corner (tt 33.8, ss_cold 33.5, ff_hot 90.2,
   sf_cold 33.4, fs_hot 44.2 uA, from ``signoff sim signoff/jewra.toml idle
   --corner C``). At ff_hot it splits by block as given in the following
   table, from single-block decks run outside the benches with the same
   supplies and every control low.

   ================================  ============
   Block                             uA, ff_hot
   ================================  ============
   write_driver, 16                  44.6
   read_bias                         33.4
   wordline_driver, 16, and _ref, 2  11.6
   sense_amp, 16                     0.2
   cells and lines                   0.2
   ================================  ============

   The write drivers' W 20 L 0.15 pfet_01v8 pull-ups on bl and sl leak about
   1.4 uA each with their gates at VDD, so the row has 10 uA of margin at
   ff_hot.

1.17 Read access measured at nominal junctions
   The read bench held every junction at its nominal R_P, so read_access
   was a nominal figure, not the corner's worst case. At ss_cold the first
   read after read-mode entry, of AP cells and the slowest read, took
   7.961 ns at nominal R_P and 8.023 ns with the P reference at R_P + 3 sigma
   (3 % sigma), which lowers the reference mid-current and so the AP
   separation. With the storage cells at + 3 sigma and the P reference at
   - 3 sigma, the P reads' worst case, the slowest P read took 6.86 ns and
   the first read 7.90 ns. The read bench now holds the storage cells and
   the P reference at R_P + 3 sigma, which is the worst case of the slowest
   read and leaves the P reads more than 1 ns faster even at their own worst
   case. Each figure comes from ngspice on a copy of the ss_cold run folder
   of run C (design review), with only the junction values changed.

1.18 wlr lifted at read-mode exit
   MSLS, the replica's sl pull-down, turned off with rd while MSWO stayed on
   for about 2 ns behind the slow rd_n edge into its 800 um gate, so 30
   replica units charged wlr with no sink, from 1.079 to 1.298 V at ss_cold
   and to 1.385 V at fs_hot. A 20 um pull-up on rd_n, to turn MSWO off
   sooner, kicked wlr by 94 mV at fs_hot through MSWO's overlap and was not
   kept. A nand2b_4 drives MSLS from rd and rd_n, so it turns on with rd and
   off only once rd_n is high. The peak at exit is 1.086 V at ss_cold and
   1.068 V at fs_hot, a blip of less than 1 ns from MSWO's own overlap.

1.19 rl and rlr unequal in the side-by-side core
   The first drawn core had its storage cells side by side with every line
   in parallel, so rl and rlr had different neighbours and differed by 9 %
   (46.2 and 50.4 fF). In the slice each tile puts two equal drains on rl
   and two on rlr, the two lines are mirrored about the tile's centre line,
   and the extracted lines carry 63.26 and 62.99 fF.


1.20 A P read right after an AP read
   The read bench read rows 0 and 1 with the P reference at R_P + 3 sigma,
   so no P read met its worst case. Read at rows 15 and 14, with every other
   row in AP and the P reference at R_P - 3 sigma, the P read right after
   the first AP read of a burst kept the previous word in all 16 columns at
   fs_hot, and was right at the other four corners (``signoff sim
   signoff/jewra.toml read --at rp_ref_sigma=-3`` on commit 40669cd, drawn
   core). In column 0, rl - rlr was -0.6 mV at sense enable, so the latch
   had nothing to decide. rl carries the gates of MD1 and MO1, 0.33 pF
   each, and MD1 gives 0.21 mS at the 39 uA of a P cell at fs_hot, a time
   constant of about 4 ns against the 5 ns from word-line enable to sense
   enable. The old row's turn-off and the new cell's X also move in the
   first 2 ns of the access. A transmission gate now shorts rl to rlr from
   the fall of se, where the sequencer turns the next row on, until se
   delayed through dlygate4sd3_1 and dlygate4sd1_1 has fallen, so each read
   starts from one level. In a one-column deck of rows 14 and 15 on the
   schematic, run outside the benches, rl - rlr at sense enable of such a P
   read rose from 36 % to 76 % of its settled value at fs_hot, and is 81 to
   87 % at the other corners. A PMOS alone did not conduct at ss_cold,
   where rl sits near 0.7 V, and an NMOS alone not at fs_hot, where it sits
   near 1.1 V. An ideal switch held for 1.5 ns instead of 0.8 ns left rl
   less time to settle and gave 68 % against 83 % at fs_hot. The rows
   read_bits_after_ap and read_access_after_ap hold the case at every
   corner.

2. Write path
-------------

2.1 Pull-down gate kicked above VDD
   The first write-driver logic let the pull-up turn on before the pull-down
   turned off, and the pull-down gate reached 1.74 V at ss_cold. Every
   push-pull line is now break-before-make.

2.2 Read-bias switch drop
   A thin pfet_01v8 with only V_b = 1.0 V of gate drive dropped 313 mV at
   ss_cold. The switch is a pfet_01v8_lvt with an nfet_01v8 beside it. A
   native nfet_03v3_nvt was rejected because it leaks with its gate at 0.

2.3 Word-line pull-down against wlr
   The pass device turns off slowly, so the pull-down could draw on the shared
   wlr. The pull-down now waits for the row enable to fall through a delay.

2.4 Access path of the row driver (first cut)
   wl_on to wl took 1.0 ns at ss_cold. Driving the read level shifter straight
   from the row enable and widening the pass device to 40 um brought it to
   0.80 ns.

2.5 Unselected junctions following the bit line
   The first write driver moved bl in about 0.2 ns. The X node of every
   unselected cell floats while its M1 is off, so it followed bl through its
   junction, which carried +190 and -188 uA for 0.5 to 1 ns at ff_hot in a
   write of 0, and the read-bias switch stepped bl to V_b at read-mode entry.
   bl now rises through a switched 1:4 current mirror whose tail is biased
   from V_b, so the unselected X nodes share about 1 mA between them, and it
   falls through a pull-down limited to about 1 mA. The main pull-down turns
   on only once bl has stopped falling, held off by a Miller capacitor on its
   gate. sl is driven the same way. The largest current of a junction that
   is not being written is 52.7 to 84.9 uA over the corners (84.9 uA at
   ff_hot), and bl rises at 0.78 to 1.19 V/ns between 20 and 80 % of VDD
   (disturb bench, every corner, ``signoff sim signoff/jewra.toml
   disturb``). sl carries little load of its own and rises at up to 2.3 V/ns
   at ff_hot, but the unselected X nodes see it only through M1's off
   capacitance and carry 5.4 uA or less in writes of 1.

2.6 Miller-capacitor gate drive at ss_cold
   A pull-up whose gate fell through a current limiter against a Miller
   capacitor from bl held the slope at ff_hot but not at ss_cold. The weak
   ss_cold PMOS needs its gate near 0.5 V, where the limiter left
   saturation, so the slope fell from 1.2 to 0.27 V/ns, and the gate took
   3 ns to reach its plateau, which left no write current 2.35 ns after wr.
   A fast pre-slew stopped by a low-threshold replica overshot at ff_hot,
   where the replica fired late. The current mirror settles without a
   pre-slew.

2.7 Read-mode entry at ss_cold
   With a standard-threshold MVN, bl stopped at 0.7 V at ss_cold, since
   MVN's gate reaches only VDD, and MVP's gate, pulled down through 15 uA,
   took 14 ns to finish the step. The first read after entry returned fb3f
   for 0000 (read bench, ss_cold). MVN is a low-threshold device and MVP's
   gate limiter carries about 100 uA, so bl settles within 6 ns of rd at
   every corner.

2.8 Power-up
   Flip-flops and level shifters come up in any state, and a sequencer left
   in a write state would write as soon as the drivers were released. With
   VDDH up and VDD down, the row drivers leave their word lines floating. The
   macro takes en from a power-good that covers both supplies. An
   enable_gate ANDs each row enable and the write enable with en, and
   power_hold pulls every word line to ground from VDDH while VDD is below
   0.82 to 0.98 V (DC sweep of the cell at each corner). The power_cycle
   bench starts row 5's write level shifter and word line on, keeps row 5's
   enable, the write enable and the data of two columns stuck high, holds
   en low, and takes the supplies down and up in both orders. No junction
   changes state at any corner, and no junction carries more than 16.7 uA
   (power_cycle bench, every corner). With en tied high instead, the same
   bench switches both row-5 cells. A first version also started the write
   drivers' pull-ups on, which made the operating point a lasting write to
   the junction model's switching timers and switched row 5 at ss_cold and
   sf_cold before any edge. The write drivers now start idle.

2.9 Read-mode exit and the rsl edges
   At read-mode exit every idle row's rsl fell from VDD in about 0.3 ns
   while the X nodes still sat at V_b, and each M2 drew its channel charge
   from X through the junction: 81 to 113 uA over the corners (disturb
   bench, exit_ua, 113 uA at ff_hot). Delaying the fall of rsl at exit with
   a weak rd pull-up in the row driver (W 1 L 1) let bl and X reach ground
   first and brought the exit to 21 uA at ff_hot, but MRP and MRN then
   conducted together in all 18 row drivers, 15 mA for 5 ns, so it was not
   kept. A longer R1 alone, which sets how fast MRN's gate rises, gave
   99.7 uA at L 10 and 96.6 uA at L 20 at ff_hot (disturb bench on a copy)
   and would have slowed the access by as much. R1 is now L 100, about
   10 kOhm, so at exit MRP turns off at once and MRN turns on over about
   1.5 ns while bl and the X nodes fall. A second pull-up of rsl_dn (MPF1
   and MPF2), on only while rd and rsl_on are both high, keeps the access
   as fast as before: read access 8.026 ns at ss_cold against 8.023 ns
   (read bench, ``signoff sim signoff/jewra.toml read --corner ss_cold``).
   The exit now carries 22.4 (ss_cold) to 63.1 uA (ff_hot), and the disturb
   row covers it, with the access (``signoff sim signoff/jewra.toml
   disturb``, every corner).

2.10 nfet_01v8 stress after the driver change
   The slew-limited driver moved the stress figure from 2.033 to 2.018 V at
   ff_hot (stress bench as it stands, ``signoff sim signoff/jewra.toml stress
   --corner ff_hot``). The rising edge of wr kicks sl_dn 37 mV and bl_dn
   19 mV above VDD through the gate capacitance of the stacks below them,
   every row driver's rsl_dn reaches 1.981 V, and sl dips to -0.20 V when
   its pull-down and mirror gates switch at the start of a write of 1.

2.11 Source-line edge against the edge rule
   sl rose at 1.32 V/ns (ss_cold) to 2.30 V/ns (ff_hot), 20 to 80 %, against
   the rule of 1.25 V/ns at 1.98 V. The pull-up mirror's tail, a gate at
   V_b, carries 280 to 450 uA over the corners, and sl has little load of
   its own, so the rate follows the tail. A larger Miller capacitor CSU
   trades the ff_hot edge against the write of 1 at ss_cold, whose current
   is taken 2.5 to 5 ns after wr: at 12 um square sl rose at 0.84 V/ns at
   ff_hot but the write of 1 reached only 136 uA at ss_cold in that window,
   and at 10 um 1.13 V/ns and 239 uA. CSU is now 9.7 um square: 1.22 V/ns at
   ff_hot (disturb bench, edge_vns) and 255 uA at ss_cold (write bench,
   iw_ua). The larger Miller term also held MSU partly on while sl fell,
   so sl fell at 0.10 V/ns at ss_cold and was still high when the next
   write could start. MSS is now W 0.84, and sl falls at 0.32 to 0.50 V/ns.
   The row edge_rate holds the fastest bl or sl edge at ff_hot
   (``signoff sim signoff/jewra.toml disturb --corner X`` and ``write``,
   every corner). It holds the 20 to 80 % average, as the rule's "about
   1.6 ns full swing" reads. The steepest point of the sl edge at ff_hot is
   1.58 V/ns (run E's disturb deck at ff_hot with the waveform written out,
   read by a short script), and the unselected junctions carry 3.4 uA in that
   write of 1. A tail copied from I_rd would make the rate nearly
   independent of the corner. It needs a bias line to every write driver
   and is not done.

3. Logic
--------

3.1 Slow cells at the slow corner
   A binary-coded state machine missed setup by 4.2 ns at ss_n40C_1v60,
   because or4 and mux2 take 0.9 to 1.4 ns there. The sequencer is a one-hot
   shift chain, with each start decided a cycle ahead and the address
   predecoded.

3.2 Reset recovery
   dfrtp recovery is 0.9 ns at the slow corner. Reset is released through a
   two-stage synchroniser into one settling cycle, and the reset tree is a
   two-cycle path with its reason in the SDC.

3.3 Double clocking through the input bridges
   Bridge thresholds at 0.4 and 0.6 of vdd gave an unknown level on slow edges,
   which Icarus counted as two rising edges. Both thresholds are at half of
   vdd.

3.4 Wide d_cosim ports
   An Icarus port wider than 32 bits stays at 0. The sequencer's outputs and
   the bench hosts' outputs are split into two ports in one bit order.

3.5 d_cosim output delay
   d_cosim delays its outputs by 1 ns by default. It is set to 350 ps, a kit
   flip-flop's clock-to-output time.

3.6 Reference enables on the edge of rd
   A row driver drives VDDH while its wl_on is high and rd is low. The
   sequencer switched rd and the reference rows' wl_on on the same edge,
   and with a buf_2 on rd at ss_cold the P reference's word line reached
   2.9 V for 3 ns at read-mode entry and carried 290 uA. The reference
   enables now rise a cycle after rd and fall a cycle before it, and the
   first access still comes four cycles after rd. The random testbench
   checks that rd never changes while a wl_on is high, in the cycle before
   the edge or after it, outside reset.

3.7 Power-good into the sequencer
   Flip-flops that came up in a write state would have written a row as
   soon as the macro was enabled. en resets the sequencer at once, like
   rst_n and with ready low, and its release passes the same two-stage
   synchroniser. The reset test drops en at power-up and in the middle of a
   write, with and without a clock, and checks that the outputs fall at once
   and that the internal reset rises no earlier than the second clock edge
   after en.

3.8 Hold buffer on the power-good input
   The SDC gave en and rst_n an input delay on clk like any other input, so
   the flow's hold repair met a removal check at the synchroniser and put a
   1.04 ns delay cell (dlygate4sd3_1) in series with en (flow/run_flow.sh
   at NUM_CORES 2, slow corner). A release of en or rst_n comes at any phase
   of clk and the synchroniser's two stages take it up. Both ports now have
   a bound of one clock period (set_max_delay with -ignore_clock_latency)
   and no hold check. The delay cell is gone, and the slowest bounded path,
   en to waiting_n, keeps 0.79 ns at the slow corner
   (`signoff sim signoff/jewra.toml flow`, 2026-12-21).

3.9 Timing repair on ideal port budgets
   The stock flow repairs timing after clock tree synthesis with its port
   budgets counted from the ideal clock, while sign-off counts them from the
   mean clock arrival at the registers (0.63 ns at the slow corner). The
   repair chased the ready output at -0.30 ns, which the tree's latency
   already pays for, and global routing took 209 s, 157 s of them in repair
   (flow/run_flow.sh at NUM_CORES 2). The repair after the tree now runs in
   POST_CTS_TCL on the SDC read again, with the budgets moved by the mean
   arrival (flow/port_budgets.tcl, which the slack script reads too). Its
   first run stopped at clock tree synthesis, because the flow sources
   POST_CTS_TCL inside a procedure while read_sdc sets the SDC's variables
   globally, so flow/port_budgets.tcl reads ::io_delay.

3.10 Setup of the start flip-flops at the slow corner
   With the budgets of entry 3.9 the flow left -0.158 ns at the slow corner
   on start_any_write, from ready and from the we input through and4_1 and
   a2111o_1, while the fast corner kept 1.44 ns (flow/run_flow.sh at
   NUM_CORES 2). A dfrtp takes 0.9 to 1.0 ns from clock to a falling output
   at ss_n40C_1v60 in these paths, and a dfxtp 0.67 ns. Three changes were
   tried with the flow at NUM_CORES 1.

   - buf_2 instead of the delay buffer clkdlybuf4s15_1 that buffer_ports
     puts on every port (BUFFER_PORTS_ARGS) gave -0.186 ns, and -0.017 ns
     beside ready_copy, so it was dropped.
   - A separate start_boot flip-flop, with start_any_write as the OR of
     start_write and start_boot, left wdata at -0.55 ns in global routing,
     so that run was stopped and the change dropped.
   - ready_copy, a copy of ready without reset for the start logic, gave
     -0.006 ns, now on wl_on from start_access through o21a_1 and a22o_1.

   The fix is ready_copy with start_write and start_access also without a
   reset. The first clock edge while reset_n is low loads ready_copy with 0,
   the second loads both starts with 0, and reset_n rises only after two
   such edges, so the reset test and the random testbench are unchanged
   (enable_violations 0, unknown_outputs 0, failures 0). The flow then gave
   +0.037 ns of setup (addr_high to rsl_on[1]), +0.095 ns of hold at the
   fast corner and no routing violation (`signoff sim signoff/jewra.toml
   flow`, 2026-12-21).

3.11 Synthesis Liberty and target
   The flow configuration set LIB_FILES to the slow corner, but the
   platform's own configuration sets it again to the typical Liberty, so
   synthesis always mapped at typical. The ABC period that the flow takes
   from the SDC is empty, because the SDC gives the period as a Tcl
   variable. Synthesis with the slow Liberty and with ABC periods of 1100,
   700 and 500 ps gave the same and4_1 and a2111o_1 on start_any_write, so
   the LIB_FILES line was removed and neither is set.

4. Simulation
-------------

4.1 Singular operating point of the macro
   The MTJ model's timer nodes had no DC path once the junction current was
   above 200 uA in a Newton iterate, so the macro's operating point went to
   gmin stepping. Each timer node has a 1 GOhm leak to ground.

4.2 Run time of the whole macro
   The first-cut macro had 5,200 transistors, 2,300 of them in the 16 write
   drivers and 1,700 in the 18 row drivers, which were built from kit
   standard cells. At about 8 us per device evaluation, 1 us of transient
   would have taken over an hour. The solver is KLU, and the drivers are
   drawn again as custom gates with a transistor budget.

4.3 Two co-simulations in one process
   A second d_cosim instance running Icarus stayed idle ("This VVP simulation
   has already run"), because Icarus runs once in an ngspice process. The
   bench host and the sequencer share one d_cosim instance and one Icarus
   run, and meet only through the bench's analog nets.

4.4 Host outputs on the sequencer's edge
   Host outputs set on the rising clock edge, the sequencer's own edge, did
   not reach the bench through the d_cosim shim, and the host's request and
   address stayed put. The host's requests move on the falling edge.

4.5 Host count read through the bridges
   The host's bit count, read back through ten dac bridges at the end of the
   run, did not agree with the host's own count. The host prints its figure
   itself, once, when its last read is counted.

4.6 Offset search bracket
   Three of 150 mismatch samples had their trip current outside the search
   bracket of 6.4 uA about the operating-point estimate, so they gave no
   value. The bracket is 12.8 uA on each side, halved nine times to 0.05 uA.

4.7 Time of the whole-macro benches
   func_typ had not finished after its 45-minute time-out while seven other
   runs shared the machine. The time-outs are doubled, and the times are
   recorded in the README against their budgets.

4.8 Behavioural junction in the expression evaluator
   The MTJ bench model was seven B-sources, and its 288 copies took about
   42 % of the analysis of the whole macro, most of it in ngspice's
   expression evaluator. The same equations are now a Verilog-A device
   (benches/mtj.va) that OpenVAF compiles into build/osdi/mtj.osdi, and the
   configuration loads it for every simulation. OpenVAF gives wrong answers
   for cross, timer, transition, idtmod and absdelay, so the device holds
   only ddt, tanh, min/max and an $abstime test. The subcircuit mtj is kept
   as a wrapper, with current, toward_p, toward_ap and state still nodes of
   it, so benches probe them as before. Both models driven side by side
   through the same pulses switched at the same instants, with currents
   within 1e-19 A, and the read-current bench gave the same six currents
   with either model (readcur, tt).

4.9 trtol set to 1 by the XSPICE devices
   Any bridge or d_cosim instance makes ngspice use trtol 1 for the whole
   circuit. `set xtrtol=7` in the configuration's init lines restores the
   default for the analog part.

4.10 Time step capped at tstep
   A transient with no tmax never steps over tstep, so `tran 50p 220n` took
   50 ps steps through every idle cycle. Every transient now names its tmax:
   500 ps on the whole-macro and separation benches, and the old cap where a
   latch decision, a settled current or a stress peak is read (offset,
   readcur, write, stress). A 500 ps tmax on the read-current bench moved
   the reference error from 1.78 to 2.04 %, so that bench keeps 50 ps.

   Together, 4.8 to 4.10 took the read bench at tt from 835 to 259 s of CPU
   with the same nine reads. Read access moved from 6.050 to 6.065 ns at tt
   and from 6.131 to 6.170 ns at ss_cold, within the 20 to 40 ps by which the
   bridges place the sequencer's clock edges. The energy bench now ends a
   cycle after its measured read (132.5 ns), and went from 780 to 200 s with
   59.13 pJ against 59.17 pJ. Each figure here comes from `signoff sim
   signoff/jewra.toml BENCH --corner CORNER -j 1`, and the run times of every
   bench are in the README, section 6.

4.11 Clock breakpoints set the floor of the time step
   In an idle cycle of the whole macro ngspice still takes about 22 time
   points, because it cuts the step to a tenth after each of the clock's four
   corners and then only doubles it. A breakpoint-free clock (a sine shaped
   by tanh) halved the points, but steps of 500 ps then crossed whole clock
   edges and moved the sequencer by a cycle, so the clock stayed a pulse
   source until the clock became digital events (section 4.15).

4.12 Charge tolerance on the read path
   A tenfold chgtol (1e-13) took 15 % fewer Newton iterations on the whole
   macro, but it moved read access at ss_cold from 6.131 to 6.254 ns, because
   the small charges of the sense latch then no longer limit the step. Only
   the two function benches, whose figure is a bit count, use it: func_corners
   at tt gave 128 bits and ended at 318.01 ns against 318.02 ns.

4.13 Stress probes listed by hand
   The write and stress benches copied the column by hand, and the stress
   bench probed a hand-written list of nodes, which left out the drivers'
   internal nodes, such as din_n of the write driver (2.068 V at ff_hot) and
   rl at the sense amplifier's clamp. Both benches now hold the column level,
   and benches/stress_pairs.py writes the probe list at build time from the
   netlisted blocks: every terminal pair of every nfet_01v8 and nfet_01v8_lvt
   under the column, the row drivers and the read bias, body included (205
   devices and 474 pairs with the present blocks). The stress figure rose from
   2.033 to 2.183 V at ff_hot (section 5.1), and the write current at ss_cold
   moved from 276.0 to 276.4 uA.

4.14 CPU time after the driver and read-path changes
   The slew-limited write driver (56 devices against 24), the gated read
   bias and the drawn core made the whole-macro runs slower: func_corners at
   tt took 8.8 CPU-minutes and read 6.1 against 6.0 and 4.3 before. A
   profile of 100 ns of func_corners gave 24 s to read and expand the
   netlist and 30 ms for each Newton iteration, two thirds of it in device
   evaluation, so the cost follows the device count and the simulated time.
   The read bench's burst is four reads instead of eight, which keeps the
   first read after read-mode entry and back-to-back reads of both rows and
   moved no access time (7.245 ns at tt), and takes 4.5 minutes. The energy
   bench measures the second read of row 0 in the burst and ends 15 ns
   earlier (69.7 against 70.7 pJ for the third, 3.9 minutes). The 28 off load
   fingers of rlr in each column are one instance with m, which saved 5 % of
   func_corners. Setting the junction states of the separation bench's
   second state with alter instead of a reset saved nothing, so the reset
   stays.

4.15 Clock as digital events
   The macro has no clock pin, so the clock of the whole-macro benches
   drives only the sequencer and the host in Icarus. It is now a d_source of
   digital events (benches/clock_events.py) with the same edges at the logic
   (1.32 ns plus k times 2.5 ns), and no analog clock sets breakpoints. The
   analog clock cost most of the 24 time points of an idle cycle (1406 time
   points in the first 120 ns of func_corners at tt). Two traps of d_cosim
   came with it. First, the host's and the sequencer's clocks as two events 10 ps
   apart, as the input bridges had made them, lost sequencer edges, because
   d_cosim drops the queued input events of a time step after an earlier
   one makes an output; both take one event now. Second, with a tmax of
   500 ps a step could pass a clock edge by more than the sequencer's 350 ps
   output delay, so d_cosim cut the step back to release the output, and
   when ngspice cut that step further the analog time fell behind Icarus's:
   the Icarus shim printed five time reversals in func_corners at tt, and a
   clock generated inside Icarus slipped a cycle (end at 320.47 against
   318.01 ns). Every bench that includes the harness now keeps its tmax at
   300 ps. func_corners at tt then gave 128 bits, ended at 318.01 ns as
   before and took 3.8 CPU-minutes against 9.7; read at tt gave 7.252 ns
   against 7.245 ns in 2.3 minutes against 4.5, read at ss_cold 7.960 ns
   against 7.954 ns, and energy at tt 69.67 pJ against 69.68 pJ in 2.3
   minutes against 3.9 (func_corners and read at tt by ngspice in copies
   of their `signoff sim` run folders with the new tmax, read at ss_cold and
   energy at tt by `signoff sim`, 2026-12-21).

4.16 Operating points that always end in gmin stepping
   The separation and disturb benches failed the direct Newton iterations of
   every operating point and then converged by gmin stepping. They start
   there (option noopiter). One separation run at tt gave the same
   separation (6.35564 uA) and the same wlr dip and droop in 47 s against
   57 s, and the four runs at fs_hot gave 4.95578 uA as in run B. The
   disturb bench at tt gave the same currents (76.49 uA in writes, 96.15 uA
   at read-mode exit) in 80 s against 95 s. Each time comes from ngspice on
   a copy of the bench's run folder. The whole-macro benches with the
   logic converge at once and keep the default. Two other cuts were tried
   and dropped: alter on the junction states instead of a reset in the
   separation bench's second state took 64 s against 57 s, because its
   operating point then went through gmin stepping again; and a tmax of
   40 ps instead of 20 ps in the disturb bench took half the time but read
   88.2 uA instead of 96.1 uA at read-mode exit, whose peak is narrower than
   the step.

4.17 Worst stress pair as a waveform
   The stress bench names its worst pair in a string variable, and
   ngspice's foreach and list syntax take a quoted string as one word, so the
   deck could not split it into its two nets to write that pair's waveform.
   The generated probe fragment now copies the difference of the worst pair
   into the vector max_pair_trace whenever it finds a larger one, and the
   bench writes that vector with wrdata. The figure is unchanged (2.198 V at
   ff_hot, ``signoff sim signoff/jewra.toml stress --corner ff_hot``), and
   wrdata adds well under a second to the run.

4.18 A read that never latched counted as a long access
   The read bench took a missing dout edge as its measure's initial value,
   so a bit that never latched counted as a 2 s access. Wrong bits are now
   counted where valid falls after each read (row read_bits), access is
   taken only over outputs that latched, and the measure that may miss is
   named in the bench's may_fail list.

4.19 Net names of wired leaves
   xschem names every unlabelled net of a schematic drawn with wires
   (net1, net2 and so on), so the stress probes and reports use those names
   below read_bias.


4.20 Whole-macro simulations out of memory
   Each whole-macro simulation holds about 2.6 GB, so eight of them at once
   on a machine of 24 GB, with two more runs beside them, made the kernel
   kill read and function runs. ``make test`` gives signoff one simulation
   for every 3 GB of memory, and no more than there are cores.

5. Open failures
----------------

5.1 nfet_01v8 stress at ff_hot
   The row is missed at 2.198 V against 1.98 V, a limit equal to VDD, so no
   thin-oxide node may pass a rail while another terminal of the same device
   sits at the other one. With every pair probed (section 4.13) and the
   slew-limited driver (section 2.10), the worst pair is rd against the write
   driver's vb_on_n: the Miller capacitor that slows the read-bias switch
   couples the rising bit line of a write of 0 into vb_on_n and lifts it
   0.22 V above VDD while MN17's gate sits at 0 (``signoff sim
   signoff/jewra.toml stress --corner ff_hot`` on the merged tree). Before the
   driver change the worst was rl at the sense amplifier's clamp, 0.2 V below
   ground at the end of a write (2.183 V). Three drawn attempts are recorded:
   the custom-gate driver (2.033 V), smaller NAND pull-ups (2.009 V), and a
   separate foot for each line gate (1.990 V), which was rejected because its
   floating foot put 2.215 V across a device that the bench then did not
   probe. These three figures come from the earlier bench, which probed the
   cells and the drivers' output devices only. A fourth attempt, on the
   present bench, drew MN17 as an nfet_g5v0d10v5 (W 1 L 0.5), so that rd
   against vb_on_n is no longer a thin-oxide pair. The worst pair then moved
   to bl_up_n against bl_up_mid in the bit-line pull-up stack at 2.153 V
   (``signoff sim signoff/jewra.toml stress --corner ff_hot`` on a copy), so
   another node of the driver overshoots a rail by about as much. The change
   was not kept. The row stays open with its present figure.

5.2 Cell current against I_rd
   The 2 % rule of the review (R2) is the row read_tracking. With the drawn
   core it is met at tt (1.42 %) and missed at the other four corners, up to
   6.34 % at ss_cold (run E, the whole sign-off run of the README, section
   2). Entry 1.14 gives the three attempts.

5.3 Sense time and the read bias range
   The sense latch is an NMOS pair charged only by the mirror currents, with
   about 60 fF of latch gates and mirror drains on each node. At ss_cold its
   nodes take 2.0 to 2.4 ns to split by 0.5 V within a 2.47 ns sense enable,
   and at a low V_b they peak at 0.27 to 0.58 V, below the NOR latch's
   threshold, although the right node is the higher one. The rows
   sense_time and read_vb measure these cases at every corner and are
   missed, and the offset bench still judges the split of the latch nodes
   rather than dout.

   One attempt is recorded. The mirrors charged two ramp nodes of about
   15 fF, held at ground while se was low and shorted together until two
   gate delays after se, and an NMOS-input clocked comparator with its tail
   on se decided once the ramps passed its input threshold, so the
   difference integrated for 0.3 to 0.45 ns first. Its decide nodes were
   precharged high and set an output latch from full-rail levels. On the
   schematic it met sense_time at every corner (0.56 to 0.86 ns at 0.15 of
   the worst separation) and read_vb, with a latch share of the offset of
   0.18 to 0.28 uA and a systematic trip of -0.025 uA. It was not kept for
   two reasons. Drawn in the column slice, each ramp carried 27 fF of
   wiring, most of it along the 78 um common-centroid mirror stack, so
   sense_time rose to 1.20 to 1.99 ns and read_vb missed 3 bits at V_b
   0.90 V. In the whole-macro read bench a P read right after an AP read
   kept 5 of 16 bits wrong at tt even on the schematic, because rl and rlr
   settle through about 1 pF of mirror gates at the cell current with a
   time constant of a few ns, and the comparator decided within 0.5 ns of
   se, before they had settled. The NMOS latch, which integrates for about
   2 ns, reads those words right.

   A comparator stage therefore needs ramp nodes clear of the mirror
   channel (the comparator placed at the mirror outputs, or the mirror
   units folded so that their drains sit together) and inputs that have
   settled by se, for example rl and rlr equalized at the start of each
   access, or mirror gates of less area at the cost of mirror offset. The
   attempt also showed the following, which hold for the next one.

   - A PMOS-input comparator never evaluated, because the channel charge of
     W 4 L 1 inputs pulled its internal nodes 0.7 V below ground when its
     tail opened. A comparator fired on a fixed delay of se met ramps that
     had already reached 1.5 V at tt. An NMOS latch with a PMOS header
     opened after the split took 1.1 to 1.2 ns for an AP read.
   - The kit scales the nfet_01v8 threshold mismatch by width and length
     terms, to 44 mV sigma at W 0.5 L 0.15, so the skew of two minimum ramp
     resets at release added 0.57 uA sigma at fs_hot until a device shorted
     the ramps through the release.
   - With the step capped at 300 ps ngspice stepped over the comparator's
     regeneration and settled it to the wrong side (4 of 16 columns in the
     first read at ss_cold). A 100 ps cap cost 1.4 to 1.6 times the CPU of
     the whole-macro reads, and a chgtol of 1e-17 three times.

6. Layout
---------

6.1 Gate contacts of a short multi-finger device
   For a multi-finger device shorter than 0.26 um the kit's generator puts
   the gate contacts on both ends in turn, so the W 32 L 0.15 read-mode switch
   had contacts on the side where its strips leave for the channel. The
   switch is drawn as two single fingers of W 16, which LVS merges.

6.2 Via pads between 0.15 um fingers
   A 0.4 um via1 pad on one strip of a 0.15 um device left 0.125 um to the
   next strip (met1.2). Strips at that pitch take a 0.26 um via1, and every
   via2 pad stays within the 0.3 um height of the metal2 line under it,
   because 0.5 um pads on lines at a 0.5 um pitch came 0.1 um from the next
   line.

6.3 Implant spacing to the kit cells
   The substrate tap above the output latch's kit cells put its p+ implant
   within 0.38 um of theirs (KLayout psdm.1, which Magic's rules do not
   check). The row of kit cells sits 0.4 um lower.

6.4 Latch-up distance of the tall mirrors
   With W 16 mirror units the lower ends of the diffusion were more than
   15 um from the well tap above the row (Magic LU.3). A second tap runs
   below the row on local interconnect only, because the gate stubs cross it
   on metal1, and joins the supply rail at the right end.

6.5 Probes inside the drawn core
   The separation bench read the read transistors' currents through their
   device names, which the extraction renumbers, and the stress probes named
   nets below the sense amplifier as in the schematic (xcore.xsense.out_cell),
   which the flat extraction calls xcore.xsense_out_cell. Each cell current
   is now taken from its row line at the tap in the column (both strap
   halves and the tap capacitance, within 0.1 % of the device current in a
   schematic run at tt), and benches/stress_pairs.py names nets below a drawn
   cell as its extraction does.

6.6 Cell views written beside the project
   Magic's writeall put the generator's cell views into the folder it was
   started in. The script writes the GDS alone.

6.7 Layout offset of the sense amplifier
   The first drawn core moved the trip current with mismatch off from
   -0.12 to 0.17 uA on the schematic to -0.83 to -0.97 uA at the five corners
   (offset bench, ``--samples 0``), 0.11 to 0.17 of the worst separation.
   The latch outputs rose on metal3 right over the strips of one mirror unit,
   and their lines in both channels had different neighbours: out_ref
   coupled 8.5 fF to the mirror tail against 5.1 fF for out_cell, and rlr
   coupled 5.5 fF to out_cell against 2.6 fF from rl to out_ref. The outputs
   now rise through a 1.6 um gap at the centre of the mirror row, each output
   line runs between two supply or ground lines in both channels, and rl and
   rlr sit on either side of the tail line. The two outputs carry 35.6 and
   35.5 fF, and the trip is 0.08 to 0.13 uA (0.010 to 0.021 of the worst
   separation) at the five corners.

6.8 Tile at the starting pitch
   The storage tile needs 8.28 um across a row for its two pairs of W 3 L 1.5
   fingers, and 6.93 um along a column for M1 turned sideways with its
   spacing to thin oxide, its gate contacts and a tap row, against a starting
   budget of 8.0 by 6.0 um. The pitch is 8.3 by 7.1 um.

6.9 Kit cells placed by their bounding box
   Magic's getcell puts a cell's lower-left corner on the box, so the latch
   landed 17 um too high, over the mirrors. Cells are placed by their
   origin.

6.10 Tap strips that meet
   The amplifier's ring columns overlapped the tap rows' contacts (mcon.1)
   and stopped 0.035 to 0.12 um short of them on local interconnect and
   metal1, and the tile taps stopped 0.04 um inside the frame (li.3 between
   tiles). The columns stop at the rows' diffusion and carry local
   interconnect and metal1 into it, and the tile taps run to the frame.

6.11 Via pads beside the column lines
   A metal2 pad laid across a line left 0.135 um to rl (met2.2), and
   minimum-area metal3 pads came 0.295 um from a supply rail. Pads lie along
   their neighbour line, and the switch links keep clear of the ring rails.

6.12 Implant spacing to the kit rows
   The folded amplifier's kit rows came 0.265 and 0.185 um from the nearest
   implant against 0.38 um (KLayout nsdm.1 and psdm.1). The rows moved by
   0.15 and 0.58 um.

6.13 Latch unit pitch
   A single finger of L 1 spans 1.58 um, so a 1.84 um unit pitch left
   0.26 um between diffusions. The pitch is 1.87 um.

6.14 Rails over kit cells
   Magic refuses metal1 painted in the parent over a kit cell's rails. The
   rails are drawn only outside the cells.

6.15 Kit-row wells off the supply
   LVS found the wells of the two kit rows unconnected, because each row's
   rail reached only its own metal3 line. Metal2 straps join them to the
   well's lower rail.

6.16 Well spacing between abutted amplifiers
   Two amplifiers side by side left 1.08 um between their wells against
   1.27 um (nwell.2a). The well keeps 0.635 um from the frame, and two
   abutted slices are clean in KLayout and Magic.

6.17 Layout offset of the folded amplifier
   The first fold tripped at 1.175 uA with mismatch off at tt, against
   0.175 uA on the schematic. se_n ran beside out_ref only (0.76 against
   0.12 fF), and the two outputs passed different parts of the control
   inverters. The outputs pass the inverters on metal4, se_n runs as two
   mirrored lines to both ends of the reset gate bar, and the latch dummies
   take their gate contacts on opposite sides.

6.18 Row lines of the drawn rows counted twice
   The column level added the estimated wl and rsl capacitance of rows 0, 1,
   16 and 17, which the core's extraction already holds. Those tap
   capacitors are 0 F, and they stay in the netlist because the separation
   bench takes each row's current from them.

6.19 Extraction label on a via
   In the tile array that gives the wire loads, Magic moved the rsl label
   onto a via2 of the next tile's cell source. The label sits 1.2 um right of
   the centre line.

6.20 Kit rows off one site grid
   The second row of control cells first sat 0.315 um off the first row's
   site grid, so the contacts of their shared supply rail came 0.045 um
   apart (mcon.2) and partly overlapped between the cells, which Magic's
   rules forbid. Every cell of the three control rows now sits on the first
   row's 0.46 um site grid.

6.21 Implant fill under a tap cell
   Where two rows of kit cells overlap, Magic writes implant of its own into
   the parent, derived from its abstract views of the cells rather than
   their layouts. With nand2_2 left of dlygate4sd1_1 in the second row, that
   fill left a psdm notch of 0.365 um in the first row's tap cell (KLayout
   psdm.1), which Magic's own rules pass. A test of both orders and all
   turns of the two cells under that tap found the notch unless nand2_2
   lies unturned to the right of dlygate4sd1_1, and the row is drawn so.

6.22 rd contacts off the rd line
   rd first stacked its contacts on x1's input, 0.075 um off the centre of
   the rd line, and the via2 pad stood out of the line to within 0.26 um of
   the se line (met3.2). The via2 now sits on the line's centre, above the
   via1 on the input.

6.23 eq_n line over se_d1
   Both eq_n lines were first drawn down to xn1's output, and the left one
   ran over the contact of se_d1 on xd2's input, which LVS found as one net.
   The left line now ends at the metal3 bar that feeds it.

6.24 Equalizer coupling into rl and rlr
   In the first drawn equalizer, MEQN's gate bar ran below its rlr strip
   alone, so eq coupled 0.64 fF to rlr against 0.14 fF to rl, and MEQP put
   an rl strip next to the tail strip at the end of the mirror stack, which
   raised the coupling from tail to rl to 11.09 fF against 10.60 fF to rlr.
   A second gate bar now runs as far above MEQN's rl strip, and MEQP puts
   rlr next to the mirror stack, which also offsets the 0.23 fF that the
   stack alone gave rl over rlr. eq couples 0.69 fF to each line, tail
   10.83 fF to rl and 10.86 fF to rlr, and the lines carry 72.02 and
   71.75 fF.

7. Model
--------

The read model (``model/jewra_model.py``) sets each row's X from
X = V_b - I_j R, with the junction current I_j from M1's characteristic at
the read level, and takes the cell and reference currents from the read
transistors' characteristics at their rsl and rl levels. Every
characteristic comes from the drawn read core with its ports held by bench
sources, and the line levels come from the row, bit-line and source-line
drivers at the nominal currents. The random offset is built from the kit's
vth0 mismatch slopes and each device's area and gm, the systematic offset
is the trip current of the transistor path with mismatch off, and the noise
is the .noise spectrum of rl and rlr integrated over the sense window. That
noise is an estimate, because ngspice has no periodic noise analysis. The
bit-error rate integrates over the R_P of the cell and of the column's P
reference (3 % sigma each), the offset that a column shares and the noise of
each read. The model bench (``signoff sim signoff/jewra.toml model --corner
C``, ``make model`` for all five) also simulates the transistor read path at
the same worst junctions. Its figures at each corner are given in the
following table, separations in uA, from one ``make model`` run.

========  =======  =======  =======  =======  =========  ========
Corner    Model P  Path P   Model    Path AP  Agreement  CPU time
                            AP                error, %   s
========  =======  =======  =======  =======  =========  ========
tt        6.297    6.315    8.105    8.120    0.29       13.9
ss_cold   6.183    6.204    8.042    8.060    0.34       13.9
ff_hot    6.081    6.091    7.767    7.777    0.17       14.8
sf_cold   7.684    7.640    9.918    9.902    0.58       17.8
fs_hot    4.972    5.004    6.380    6.397    0.62       13.6
========  =======  =======  =======  =======  =========  ========

The offsets, the noise and the bit-error rates of the same run are given in
the following table. The offset sigma is taken at the mid-point junction, as
the offset bench takes it, and the bit-error rate is that of the worse state
(AP at every corner, because the cell's own M1 moves X twice as far through
R_AP). The array figure is the probability that a read of all 256 bits
returns at least one error, with every bit in the worse state of its column.

========  ==========  ======  ======  ========  ==========
Corner    Systematic  Sigma   Noise   log10     log10
          offset, uA  uA      rms uA  BER read  BER array
========  ==========  ======  ======  ========  ==========
tt        0.075       1.355   0.076   -8.50     -6.08
ss_cold   0.075       1.585   0.071   -6.79     -4.36
ff_hot    0.125       1.136   0.077   -10.38    -7.96
sf_cold   0.075       1.915   0.086   -6.45     -4.04
fs_hot    0.075       0.946   0.066   -10.43    -7.99
========  ==========  ======  ======  ========  ==========

The CPU times are from the same run, one corner at a time on the shared
machine. The model's offset sigma is 0.946 uA at fs_hot against 0.99 uA
from 30 mismatch samples of the offset bench (section 1.15), and 1.355 uA
at tt against 1.106 uA (0.1752 of 6.315 uA, ``signoff sim -j 1
signoff/jewra.toml offset --corner tt --samples 30``), so it leans
pessimistic where it differs.

7.1 Sweeps through the line drivers
   The first block deck held read_bias, the row drivers, the write driver
   and the read core, and every DC point took about 34 Newton iterations,
   even where the swept source drove nothing. The row and write drivers
   took 26 to 27 iterations a point alone. The deck took 98 s of CPU at tt.
   The drivers now run at operating points only (``model_lines.spice``), the
   read core is swept in a deck of its own with its word lines held at the
   read level (``model_core.spice``), and the grids are 20 mV in X and 25 mV
   in rsl, with bilinear interpolation. The four decks take 1.0, 1.1, 6.0
   and 1.4 s of ngspice CPU at tt.

7.2 Input-diode sweep below rl at ff_hot
   The diode characteristic was swept to 1.1 V, and at ff_hot (VDD 1.98 V)
   rl sits above it, so the model bench stopped on a zero division. The
   sweep runs to VDD, and a current outside the swept range now fails the
   bench.

7.3 Latch offset from its static gm
   gm dVth of the latch pair at its balance point gave 0.76 uA at tt,
   against 0.12 uA for the latch, reset, switches and clamps together in the
   mismatch runs of section 1.15. The pair is off when the reset releases,
   and the nodes rise on the mirror currents, so a threshold step only
   competes with the node difference that the current difference builds by
   the time the pair regenerates. The model takes I dVth / V at the pair's
   balance level V, 0.105 uA at tt.

7.4 Row-line loop of the model
   The model first found each row current by fixed-point iteration through
   its rsl level. With the planted row-driver fault (section 7.7) R gm
   exceeded 1 and the iteration left the diode table at fs_hot. Each row
   current is now found by bisection, which holds for any line resistance.

7.5 Sense window of a slow latch
   The window transient first ran 1.5 ns, and at tt the latch outputs had
   split by only 0.2 V by then, so the measure failed. It runs 5 ns, and the
   split is taken from the magnitude of the output difference, so a wrong
   read is timed as well. The window is 1.61 to 2.20 ns over the corners.

7.6 Noise referred through a falling transimpedance
   The first estimate referred the rl noise to the input by the transfer at
   each frequency, and that input noise rose as f^2 above 1 GHz (37 pA/rtHz
   at 100 GHz at tt), so the window integral grew with its upper frequency.
   The mirrors act on the rl and rlr voltages, so their noise is now
   referred by the DC transimpedance, which gives 0.076 uA instead of
   0.118 uA at tt. The deck uses the Sparse solver and gives its test
   sources an AC value. The kit gives a fully on nfet_g5v0d10v5 negative
   thermal noise (in a two-device deck with the model bench's tt header, a
   copy of M1 with its gate at 3.3 V and 0.14 V on its drain gave
   2.99 pA/rtHz with a 1 kOhm load, below the load's own 4.07 pA/rtHz), so
   the row drivers' pass devices sit with wl and wlr on one bench node and
   read_bias is left out. The cells' M1 works in saturation, and a
   copy of it at the read level shows 2.14 to 2.18 times the long-channel
   4kT (2/3) gm at every corner (``access_noise_ratio``). The bench fails if
   that ratio is not positive. The mirror output devices, which .noise of
   rl and rlr does not reach, are added as 4kT (2/3) gm each, which by the
   same ratio may be half the kit's figure. The noise stays under a tenth of
   the offset sigma at every corner, so the bit-error rate hardly moves.

7.7 Planted fault of the model
   The planted fault ``tests/faults/row_pull_down_one_column.patch`` sizes
   the storage rows' rsl pull-down for one column's M2 current (W 5 in
   place of W 80). The selected rsl rises, and the worst P separation falls
   as given in the following table, from the model bench at each corner on
   a patched copy, in uA. The model follows the transistors within 6.4 %,
   so model_agreement holds, and the project row model_separation
   (model.sep_ua at least 4 uA, the specification's separation limit)
   catches the fault at every corner.

   ========  ========  ============
   Corner    Model P   Path P
   ========  ========  ============
   tt        -16.10    -15.62
   ss_cold   -13.37    -12.57
   ff_hot    -17.99    -17.71
   sf_cold   -18.56    -17.90
   fs_hot    -16.52    -15.58
   ========  ========  ============

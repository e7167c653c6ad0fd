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

2.9 Read-mode exit and the rsl edges (open)
   At read-mode exit every rsl falls from VDD while the X nodes still sit at
   V_b, and each M2 draws its channel charge from X through the junction:
   81 to 113 uA over the corners (disturb bench, exit_ua, 113 uA at ff_hot).
   The selected row's and the references' rsl fall the same way at an
   access. Delaying the fall of rsl at exit with a weak rd pull-up in the row
   driver (W 1 L 1) let bl and X reach ground first and brought the exit to
   21 uA at ff_hot, but MRP and MRN then conducted together in all 18 row
   drivers, 15 mA for 5 ns, so it was not kept. The disturb row covers the
   writes and read-mode entry, and the exit stays open.

2.10 nfet_01v8 stress after the driver change
   The slew-limited driver moved the stress figure from 2.033 to 2.018 V at
   ff_hot (stress bench as it stands, ``signoff sim signoff/jewra.toml stress
   --corner ff_hot``). The rising edge of wr kicks sl_dn 37 mV and bl_dn
   19 mV above VDD through the gate capacitance of the stacks below them,
   every row driver's rsl_dn reaches 1.981 V, and sl dips to -0.20 V when
   its pull-down and mirror gates switch at the start of a write of 1.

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

5. Open failures
----------------

5.1 nfet_01v8 stress at ff_hot
   The row is missed at 2.033 V against 1.98 V, a limit equal to VDD, so no
   thin-oxide node may pass a rail while another terminal of the same device
   sits at the other one. Input edges kick the write driver's gate nodes
   sl_dn and bl_dn 52 and 14 mV above VDD, the falling 3.6 V word line pulls
   sl below ground through M1 while sl_dn is at VDD (1.986 V), and rsl dips
   2 to 3 mV below ground at the end of every write (1.982 V). Three drawn
   attempts are recorded: the custom-gate driver (2.033 V), smaller NAND
   pull-ups (2.009 V), and a separate foot for each line gate (1.990 V), which
   was rejected because its floating foot put 2.215 V across a device that
   the bench does not probe. The bench probes the cells and the drivers'
   output devices but not yet every internal node of the drivers.

5.2 Cell current against I_rd
   The 2 % rule of the review (R2) holds at tt and ff_hot (1.8 and 1.7 %) but
   not at ss_cold, sf_cold and fs_hot (2.7 to 4.4 % in a one-column check).
   The replica's drain sits 60 to 140 mV above the cells' X, and the PMOS
   mirror's gate moves from 0.58 to 1.27 V over the corners.

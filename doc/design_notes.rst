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

2.4 Access path of the row driver
   wl_on to wl took 1.0 ns at ss_cold. Driving the read level shifter straight
   from the row enable and widening the pass device to 40 um brought it to
   0.80 ns.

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

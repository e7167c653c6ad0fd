.. ============================================================================
.. datasheet.rst
.. Datasheet of the JEWRA STT-MRAM macro
.. ============================================================================

JEWRA datasheet
===============

1. Description
--------------

JEWRA is a 16-word by 16-bit embedded STT-MRAM macro in SKY130. It keeps a
network chip's link configuration, equalizer settings and port identity
through power loss, and returns them at boot. Every bit is a two-transistor,
one-MTJ cell. A thick-oxide access transistor M1 (nfet_g5v0d10v5) carries the
write current and, in a read, sinks a replica of the bench read current I_rd
through the junction. A thin-oxide read transistor M2 (nfet_01v8), gated by
the node X between the junction and M1, converts the 75 mV step of X between
P and AP into a read current on the column read line rl. Each column has a
reference pair, one P and one AP cell whose M2 is half the storage width, so
their summed current on rlr sits midway between the two storage currents. A
current-mode sense amplifier mirrors rl and rlr into a cross-coupled latch
that sense enable releases. As each access starts, the amplifier shorts rl
to rlr for a moment, so that every read of a burst starts from one level
and not from the last read's. The cell and read scheme follow "A Spin-Torque
Transfer MRAM in 90nm CMOS", chapter 3.

The junction is a bench model, a two-state resistor with R_P 2.5 kOhm (3 %
sigma) and R_AP 5.0 kOhm that switches after 5 ns above 200 uA. Data 0 is P
and data 1 is AP.

The block diagram shows one of the 16 columns and the blocks that serve all
of them.

::

    ird --> read_bias --wlr (x31 replica, decoupled)--+          vddh (3.0-3.6 V)
                                                      v
    jewra_ctrl --wl_on, rsl_on, rd--> wordline_driver x18 --wl[r], rsl[r]--+
      clk 400 MHz, addr[3:0], din,      (rows 0-15 storage, 16 ref P, 17 ref AP)
      req, we, ready, valid, en         power_hold on vddh --> every wl    v
      |--wr, wdata[c], rd--> write_driver --bl, sl--> column c: 16 storage_cell
      |                      vb --> (read bias on bl)   | rl    + 2 reference_cell
      +--se, rd-----------------------------------> sense_amp --> dout[c]
                             read_core = storage rows 0-1, reference pair, sense_amp

Inside the macro, en gates each row enable and the write pulse in an
enable_gate ahead of the drivers. The sequencer jewra_ctrl is SystemVerilog
and is simulated in Icarus inside ngspice, with kit standard-cell buffers at
transistor level between its outputs and the macro.

2. Pins
-------

The analog macro jewra has the pins in the following table. jewra_ctrl
drives every logic input except en.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V supply of the read path, the drivers and the logic, and ground
   * - vddh
     - supply
     - 3.0 to 3.6 V word-line supply
   * - vb
     - input
     - read bias of the bit lines, 1.0 V at every corner
   * - ird
     - input
     - read current reference, 30 uA into the pin
   * - en
     - input
     - power-good of both supplies. While it is low, every word line is held at 0 and every write driver is idle, with no clock
   * - wl_on[17:0]
     - input
     - row enables, rows 16 and 17 are the P and AP references
   * - rsl_on[17:0]
     - input
     - read-select enables
   * - rd
     - input
     - read mode
   * - wr
     - input
     - write pulse
   * - se
     - input
     - sense enable
   * - wdata[15:0]
     - input
     - write data
   * - dout[15:0]
     - output
     - latched read data, held until the next sense enable

The host side of jewra_ctrl has the pins in the following table. A request
is taken at a rising clock edge at which req and ready are both high.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 400 MHz clock
   * - rst_n
     - input
     - reset, active low, released through a two-stage synchroniser
   * - en
     - input
     - power-good, resets the sequencer like rst_n
   * - req, we
     - input
     - request, and write (1) or read (0)
   * - addr[3:0]
     - input
     - row 0 to 15 (the reference rows cannot be addressed)
   * - din[15:0]
     - input
     - write data
   * - ready
     - output
     - high when a request can be taken, and low until both reference rows are written after reset
   * - valid
     - output
     - high for one cycle when dout holds the requested word

3. Operation and timing
-----------------------

3.1 Modes
~~~~~~~~~

The line levels of each mode are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 8 6 12 10 14

   * - Mode
     - wl, selected
     - wl, others
     - bl
     - sl
     - rsl, selected
     - rsl, others
     - rl, rlr
   * - Standby
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - clamped to 0
   * - Write 0 (to P)
     - VDDH
     - 0
     - VDD
     - 0
     - 0
     - 0
     - clamped to 0
   * - Write 1 (to AP)
     - VDDH
     - 0
     - 0
     - VDD
     - 0
     - 0
     - clamped to 0
   * - Read mode, idle
     - 0 (references at wlr)
     - 0
     - V_b
     - 0
     - VDD
     - VDD
     - sense amplifier
   * - Read access
     - wlr
     - 0 (references at wlr)
     - V_b
     - 0
     - 0 (row and both references)
     - VDD
     - sense amplifier

In read mode the sense amplifier shorts rl to rlr through a transmission
gate from the fall of se, where the sequencer turns the next row on, until
se delayed by two kit delay cells has fallen. rl settles slowly through
the gates of its mirror, so without this a read right after a read of the
other state can start from the wrong side (design notes, 1.20).

At read-mode exit every idle row's rsl falls over about 1.5 ns, after bl has
started down, so that the read transistors of the idle rows draw little
charge through their junctions. After every reset the sequencer writes row
16 to all 0 and row 17 to all 1, and raises ready only when both writes are
done.

3.2 Sequences
~~~~~~~~~~~~~

The cycles of each sequence, counted in 2.5 ns clock cycles from the edges
of jewra_ctrl, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 10 12

   * - Interval
     - Cycles
     - At 400 MHz
   * - Request taken to wl_on of a write
     - 1
     - 2.5 ns
   * - wl_on to wr, and wr falling to wl_on falling
     - 1
     - 2.5 ns
   * - Write pulse wr
     - 4
     - 10 ns
   * - Request taken to rd (read-mode entry)
     - 1
     - 2.5 ns
   * - rd to the reference rows' wl_on, and their fall to rd falling
     - 1
     - 2.5 ns
   * - rd to the first wl_on and rsl_on of a read
     - 4
     - 10 ns
   * - wl_on to se
     - 2
     - 5.0 ns
   * - wl_on to valid, which the host samples with dout at the next edge
     - 3
     - 7.5 ns
   * - One read of a back-to-back burst
     - 3
     - 7.5 ns
   * - End of the last read to rd falling (read-mode exit)
     - 1
     - 2.5 ns

The sequencer enters read mode for a read request from standby, keeps it
for back-to-back reads, and leaves it after an idle cycle or before a write.
A write taken during a read waits for read mode to close.

3.3 Waveforms
~~~~~~~~~~~~~

The plot shows a write of 0 and a write of 1 on one column (write bench), and
read-mode entry, a read of row 0 (P), read-mode exit and a burst that reads
row 1 (AP) and row 0 on column 0 of the whole macro (energy bench), both at
tt. The runs are named in sections 3.4 and 8.1.

.. figure:: datasheet_timing.png
   :width: 100%

   Write and read waveforms at tt

A write of 0 takes row 15 from AP to P with bl at VDD, and a write of 1 takes
row 14 from P to AP with sl at VDD. In a read, every bit line sits at V_b,
the selected word line at wlr, and X of the selected cell settles 75 mV
lower for AP than for P. dout changes after se and holds until the next
sense.

3.4 Write current
~~~~~~~~~~~~~~~~~

The binding write current is at ss_cold with a 3.0 V word line (section 4).

.. generated begin write

.. Generated by doc/datasheet_tables.py from build/datasheet/write. Do not edit.

The write currents at tt are given in the following table, generated by doc/datasheet_tables.py from `signoff sim signoff/jewra.toml write --corner tt --out build/datasheet/write` of 2026-12-21 13:04 UTC, on one column (transistors, with the read core from its extracted layout and the other blocks from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 50 12 8

   * - Write
     - Value
     - Unit
   * - 1 to 0 (AP to P), junction current
     - 307
     - uA
   * - 0 to 1 (P to AP), junction current
     - 417.2
     - uA
   * - VDD current during the write pulse, larger direction
     - 909.2
     - uA

.. generated end write

4. Electrical characteristics
-----------------------------

4.1 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~

The macro is specified at the corners in the following table, which every
bench uses.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 16

   * - Corner
     - Process
     - VDD, V
     - VDDH, V
     - Temperature, C
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 3.3
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 3.0
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 3.6
     - 105
     - low
   * - sf_cold
     - sf
     - 1.62
     - 3.6
     - -40
     - typical
   * - fs_hot
     - fs
     - 1.62
     - 3.0
     - 105
     - typical

The read bias V_b is 1.0 V from a source of 10 ohm or less, which every
bench of the macro uses. Reads fail with V_b at 0.95 V at ss_cold. I_rd is
30 uA into the pin at every corner.

4.2 Sign-off results
~~~~~~~~~~~~~~~~~~~~

Every row is simulated on transistors. In every bench of the macro the read
core is its capacitance-only extraction and the other blocks are schematics
with estimated wire loads, which signoff reports as "on the schematic". The
logic rows come from Icarus, and the model rows from the model. `make
datasheet` refills this section from the last whole sign-off run in
build/signoff/jewra when there is one.

.. generated begin electrical

.. Generated by doc/datasheet_tables.py from build/signoff/jewra. Do not edit.

The following table is generated by doc/datasheet_tables.py from `signoff run signoff/jewra.toml` of 2026-12-21 14:14 UTC, verdict OPEN.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 5 14 8 8 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - checkerboard and inverse written and read back in all 16 words
     - at least 512
     - 512
     - bits
     - tt
     - 512
     - 512
     - met on the schematic
   * - checkerboard and inverse written and read back in four words
     - at least 128
     - 128
     - bits
     - tt
     - 128
     - 128
     - met on the schematic
   * - word-line enable to latched data, extracted core in the array
     - at most 10
     - 8.026
     - ns
     - ss_cold
     - 7.055
     - 8.026
     - met on the schematic
   * - cell against reference current, both states, R_P at +-3 sigma, other rows holding opposite data
     - at least 4
     - 4.9567
     - uA
     - fs_hot rp_cell_sigma=3 rp_ref_sigma=-3
     - 4.9567
     - 12.031
     - met on the schematic
   * - read-path input offset sigma over that corner's worst separation, no trim
     - at most 0.25
     - 0.22653
     - \-
     - ss_cold, sigma of 30 samples
     - 0.16635
     - 0.22653
     - met on the schematic
   * - junction read current, storage and reference cells, both states
     - at most 40
     - 30.912
     - uA
     - ff_hot
     - 30.912
     - 30.912
     - met on the schematic
   * - one 16-bit read in a burst, every supply and the read bias V_b
     - at most 90
     - 69.432
     - pJ
     - tt
     - 69.432
     - 69.432
     - met on the schematic
   * - junction current, each direction from its starting state, 3.0 V word line
     - at least 240
     - 254.68
     - uA
     - ss_cold
     - 254.68
     - 254.68
     - met on the schematic
   * - largest voltage across any nfet_01v8 terminal pair during writes
     - at most 1.98
     - 2.198
     - V
     - ff_hot
     - 2.198
     - 2.198
     - missed on the schematic
   * - model current separation against the transistor read path at the same corner
     - at most 15
     - 0.61407
     - %
     - fs_hot
     - 0.15844
     - 0.61407
     - met on the schematic
   * - self-checking bench of the logic against its reference model
     - at most 0
     - 0
     - \-
     - tt
     - 0
     - 0
     - met
   * - outputs not at 0 or 1 after reset, in Icarus
     - at most 0
     - 0
     - \-
     - tt
     - 0
     - 0
     - met
   * - routing and DRC violations of the logic in the stock flow
     - at most 0
     - 0
     - \-
     - tt
     - 0
     - 0
     - met
   * - worst setup slack at the slow and fast corners, 400 MHz, 5% derate
     - at least 0
     - 0.037
     - ns
     - tt
     - 0.037
     - 0.037
     - met
   * - worst hold slack at the slow and fast corners, 5% derate
     - at least 0
     - 0.095
     - ns
     - tt
     - 0.095
     - 0.095
     - met
   * - word-line enable to latched data after extraction, at typical
     - at most 6
     - 7.2773
     - ns
     - tt
     - 7.2773
     - 7.2773
     - missed on the schematic (stretch)
   * - log10 of the model bit-error rate
     - at most -6
     - -6.4081
     - \-
     - sf_cold
     - -10.444
     - -6.4081
     - met on the schematic (stretch)
   * - mean read-path offset plus and minus three sigma, over that corner's worst separation
     - at least -1, at most 1
     - -0.69253
     - \-
     - ss_cold, 3sigma of 30 samples
     - -0.69253
     - 0.66665
     - met on the schematic
   * - settled junction read current against I_rd, storage and reference cells, both states
     - at most 2
     - 6.3443
     - %
     - ss_cold
     - 1.422
     - 6.3443
     - missed on the schematic
   * - fastest 20 to 80 % edge of bl and sl at the write driver, in writes of both data
     - at most 1.25
     - 1.2233
     - V/ns
     - ff_hot
     - 1.2233
     - 1.2233
     - met on the schematic
   * - model separation of cell and reference current, both states, R_P at +-3 sigma, the specification's separation limit
     - at least 4
     - 4.9767
     - uA
     - fs_hot
     - 4.9767
     - 7.6913
     - met on the schematic
   * - standby current of the macro from VDD, VDDH and V_b, without the I_rd input
     - at most 100
     - 55.424
     - uA
     - ff_hot
     - 33.862
     - 55.424
     - met on the schematic
   * - largest current of a junction not being written or read, in writes of both data, read-mode entry, an access and read-mode exit
     - at most 100
     - 91.242
     - uA
     - ff_hot
     - 55.759
     - 91.242
     - met on the schematic
   * - junctions that change state over power-down and power-up in both supply orders, with a write stuck on
     - at most 0
     - 0
     - \-
     - tt
     - 0
     - 0
     - met on the schematic
   * - sequencer outputs active while en is low, or released before two clock edges, in Icarus
     - at most 0
     - 0
     - \-
     - tt
     - 0
     - 0
     - met

The figures of each row at each corner are given in the following table, from the spec/values.csv of the same run. A range covers the parameter cases or the two ends of a margin.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - function_typ
     - 512
     - \-
     - \-
     - \-
     - \-
   * - function_corners
     - 128
     - 128
     - 128
     - 128
     - 128
   * - read_access
     - 7.277
     - 8.026
     - 7.055
     - 7.305
     - 7.76
   * - separation
     - 6.349 to 9.788
     - 6.267 to 9.801
     - 6.117 to 9.2
     - 7.702 to 12.03
     - 4.957 to 7.505
   * - read_offset
     - 0.187
     - 0.2265
     - 0.1664
     - 0.2221
     - 0.1723
   * - read_current
     - \-
     - \-
     - 30.91
     - \-
     - \-
   * - read_energy
     - 69.43
     - \-
     - \-
     - \-
     - \-
   * - write_current
     - \-
     - 254.7
     - \-
     - \-
     - \-
   * - nfet_01v8_stress
     - \-
     - \-
     - 2.198
     - \-
     - \-
   * - model_agreement
     - 0.2798
     - 0.3261
     - 0.1584
     - 0.6052
     - 0.6141
   * - logic_bench
     - 0
     - \-
     - \-
     - \-
     - \-
   * - logic_reset
     - 0
     - \-
     - \-
     - \-
     - \-
   * - flow_violations
     - 0
     - \-
     - \-
     - \-
     - \-
   * - flow_setup
     - 0.037
     - \-
     - \-
     - \-
     - \-
   * - flow_hold
     - 0.095
     - \-
     - \-
     - \-
     - \-
   * - read_access_typ
     - 7.277
     - \-
     - \-
     - \-
     - \-
   * - model_ber
     - -8.514
     - -6.799
     - -10.39
     - -6.408
     - -10.44
   * - read_margin
     - -0.5702 to 0.5519
     - -0.6925 to 0.6666
     - -0.4955 to 0.5026
     - -0.6758 to 0.6567
     - -0.5201 to 0.5135
   * - read_tracking
     - 1.422
     - 6.344
     - 3.041
     - 2.074
     - 5.507
   * - edge_rate
     - \-
     - \-
     - 1.223
     - \-
     - \-
   * - model_separation
     - 6.302
     - 6.188
     - 6.086
     - 7.691
     - 4.977
   * - idle_current
     - 34.29
     - 33.86
     - 55.42
     - 34.49
     - 38.95
   * - disturb
     - 76.48
     - 55.76
     - 91.24
     - 61.12
     - 57.2
   * - power_cycle
     - 0
     - 0
     - 0
     - 0
     - 0
   * - logic_enable
     - 0
     - \-
     - \-
     - \-
     - \-

.. generated end electrical

The drawn read core has a sign-off configuration of its own, with DRC in
KLayout and Magic, LVS through Magic and Netgen, and one row on the core
alone. Its result in run F (`signoff run signoff/jewra_core.toml` of
2026-12-21 14:14 UTC, verdict PASS, copied from the README, section 2) is
given in the following table, and comes from the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 5 14 8 8 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - drawn read core alone: cell against reference current, both states, R_P at +-3 sigma, the other storage cell holding opposite data
     - at least 4
     - 5.6886
     - uA
     - fs_hot rp_cell_sigma=3 rp_ref_sigma=-3
     - 5.6886
     - 14.031
     - met


5. Devices
----------

5.1 Oxide by domain
~~~~~~~~~~~~~~~~~~~

Every device with a terminal that can reach VDDH is a 5 V device
(nfet_g5v0d10v5 or pfet_g5v0d10v5): the cell's access transistor M1, whose
gate is the word line, the output stages and level shifters of the row
drivers, power_hold, and the replica of M1 in read_bias. Every other device
is thin oxide (nfet_01v8, pfet_01v8 and their lvt and hvt forms) and stays in
the VDD domain: the cell's read transistor M2, the sense amplifier, the write
drivers, which drive bl and sl from VDD, enable_gate and the logic side of
the row drivers. Section 6 shows how far the thin-oxide devices stay within
VDD during writes.

The devices that set the read and write figures are given in the following
table, with the reason for each size.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 14 40

   * - Device
     - Block
     - Type
     - W/L, um
     - Reason
   * - M1, access
     - storage_cell, reference_cell
     - nfet_g5v0d10v5
     - 9/0.8, nf 2
     - About 600 Ohm at a 3.0 V word line for the 240 uA write at ss_cold and fs_hot, and 7.2 um^2 of gate for its share of the offset
   * - M2A, M2B, read
     - storage_cell
     - nfet_01v8
     - 3/1.5, two devices
     - 210 uS together at fs_hot, and separate instances so that a reference M2 is exactly one of them
   * - M2, reference read
     - reference_cell
     - nfet_01v8
     - 3/1.5
     - Half the storage width, so the P and AP references sum to the mid-current
   * - Replica units
     - read_bias
     - nfet_g5v0d10v5
     - 9/0.8, nf 2, 31 units
     - Copies of M1 at the density of one cell, of which 30 switch with rd and one stays on
   * - Mirrors
     - sense_amp
     - pfet_01v8_lvt
     - 32/2, nf 4, four devices
     - Offset at fs_hot (design notes, 1.15), and rl above 0.53 V at sf_cold
   * - Equalizer
     - sense_amp
     - pfet_01v8_lvt and nfet_01v8_lvt
     - 16/0.35, nf 4, and 4/0.15
     - Both types, because rl sits near 1.1 V at fs_hot, where the NMOS does not conduct, and near 0.7 V at ss_cold, where the PMOS does not
   * - Read-mode switch
     - sense_amp
     - pfet_01v8_hvt
     - 32/0.15, nf 4
     - Leaks under 1 nA outside read mode
   * - Latch
     - sense_amp
     - nfet_01v8
     - 4/1, two devices
     - Cross-coupled pair released by se
   * - Word-line pass device
     - wordline_driver
     - nfet_g5v0d10v5
     - 40/0.5, nf 4
     - Passes wlr to the word line within the access budget at ss_cold
   * - rsl pull-down
     - wordline_driver, wordline_driver_ref
     - nfet_01v8
     - 80/0.15, nf 2, and 40/0.15
     - The reference rows carry half the current, so their stage has half the conductance
   * - bl and sl pull-ups
     - write_driver
     - pfet_01v8
     - 80/0.2, nf 16
     - Switched 1:4 current mirrors, which limit the edge rate that unselected X nodes follow
   * - bl and sl pull-downs
     - write_driver
     - nfet_01v8
     - 8/0.15, nf 2
     - 130 Ohm at fs_hot against 400 Ohm in the write budget, and the read-mode ground of sl
   * - Read-bias switch
     - write_driver
     - pfet_01v8_lvt and nfet_01v8_lvt
     - 120/0.35, nf 24, and 10/0.15, nf 2
     - 13 mV or less of drop at 90 uA with only V_b of gate drive
   * - sl Miller capacitor CSU
     - write_driver
     - cap_mim_m3_1
     - 9.7/9.7
     - sl rises at 1.22 V/ns at ff_hot, under the edge rule of 1.25 V/ns, while the write of 1 still reaches 255 uA at ss_cold (design notes, 2.11)
   * - rsl gate resistor R1
     - wordline_driver, wordline_driver_ref
     - res_generic_po
     - 0.5/100
     - About 10 kOhm, so at read-mode exit MRN turns on over about 1.5 ns and an idle row's junction carries 63 uA or less. A second pull-up of the gate serves the access (design notes, 2.9)

5.2 Every transistor
~~~~~~~~~~~~~~~~~~~~

The macro holds 16 columns, each with 14 storage_cell above one read_core
(two storage_cell, two reference_cell and one sense_amp) and one
write_driver, with 16 wordline_driver, two wordline_driver_ref, 19
enable_gate, one power_hold and one read_bias.

.. generated begin devices

.. Generated by doc/datasheet_tables.py from build/spice. Do not edit.

The transistors of every netlisted block are given in the following table, generated by doc/datasheet_tables.py from the netlists in build/spice. Sizes are W/L in um with the finger count, and a count in parentheses gives the devices of that size.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 58

   * - Block
     - Type
     - Devices
     - W/L, um
   * - enable_gate
     - nfet_01v8
     - 3
     - 1/0.15 (x2), 2/0.15 nf 2
   * - enable_gate
     - pfet_01v8
     - 3
     - 1/0.15 (x2), 4/0.15 nf 2
   * - power_hold
     - nfet_g5v0d10v5
     - 21
     - 0.42/0.5 (x2), 1/0.5 (x18), 2/1
   * - power_hold
     - pfet_g5v0d10v5
     - 3
     - 0.42/8, 0.84/0.5, 1/0.5
   * - read_bias
     - nfet_01v8
     - 21
     - 1/0.5 (x9), 16/0.15 nf 2, 2.67/0.15, 8/0.15 nf 2 (x10)
   * - read_bias
     - nfet_01v8_lvt
     - 9
     - 2/0.5 (x9)
   * - read_bias
     - nfet_g5v0d10v5
     - 31
     - 9/0.8 nf 2 (x31)
   * - read_bias
     - pfet_01v8_hvt
     - 1
     - 800/0.15 nf 80
   * - read_bias
     - pfet_01v8_lvt
     - 78
     - 16/1 nf 2 (x39), 8/1 (x39)
   * - read_core
     - nfet_01v8
     - 2
     - 3/1.5 (x2)
   * - reference_cell
     - nfet_01v8
     - 1
     - 3/1.5
   * - reference_cell
     - nfet_g5v0d10v5
     - 1
     - 9/0.8 nf 2
   * - sense_amp
     - nfet_01v8
     - 6
     - 1/0.15 (x4), 4/1 (x2)
   * - sense_amp
     - pfet_01v8_hvt
     - 1
     - 32/0.15 nf 4
   * - sense_amp
     - pfet_01v8_lvt
     - 4
     - 32/2 nf 4 (x4)
   * - storage_cell
     - nfet_01v8
     - 2
     - 3/1.5 (x2)
   * - storage_cell
     - nfet_g5v0d10v5
     - 1
     - 9/0.8 nf 2
   * - wordline_driver
     - nfet_01v8
     - 9
     - 0.5/0.15 (x3), 1/0.15 (x3), 2/0.15 (x2), 80/0.15 nf 2
   * - wordline_driver
     - nfet_g5v0d10v5
     - 8
     - 1/0.5, 10/0.5 nf 2, 16/0.5 nf 2 (x2), 2/0.5 (x2), 4/0.5, 40/0.5 nf 4
   * - wordline_driver
     - pfet_01v8
     - 11
     - 0.42/0.15 (x2), 1/0.15 (x3), 10/0.15 nf 2, 2/0.15, 4/0.15 (x4)
   * - wordline_driver
     - pfet_g5v0d10v5
     - 4
     - 0.84/1, 1/1, 10/0.5 nf 2, 12/0.5 nf 2
   * - wordline_driver_ref
     - nfet_01v8
     - 9
     - 0.5/0.15 (x3), 1/0.15 (x3), 2/0.15 (x2), 40/0.15
   * - wordline_driver_ref
     - nfet_g5v0d10v5
     - 8
     - 1/0.5, 10/0.5 nf 2, 16/0.5 nf 2 (x2), 2/0.5 (x2), 4/0.5, 40/0.5 nf 4
   * - wordline_driver_ref
     - pfet_01v8
     - 11
     - 0.42/0.15 (x2), 1/0.15 (x3), 2/0.15, 4/0.15 (x4), 5/0.15
   * - wordline_driver_ref
     - pfet_g5v0d10v5
     - 4
     - 0.84/1, 1/1, 10/0.5 nf 2, 12/0.5 nf 2
   * - write_driver
     - nfet_01v8
     - 25
     - 0.5/0.15 (x3), 0.84/1, 1/0.15 (x6), 1/1, 12/0.5 nf 2 (x2), 2/0.15 (x5), 4/0.15 (x4), 4/0.5, 8/0.15 nf 2 (x2)
   * - write_driver
     - nfet_01v8_lvt
     - 1
     - 10/0.15 nf 2
   * - write_driver
     - pfet_01v8
     - 22
     - 1/0.15 (x18), 20/0.2 (x2), 80/0.2 nf 16 (x2)
   * - write_driver
     - pfet_01v8_lvt
     - 4
     - 0.42/2 (x2), 0.42/4, 120/0.35 nf 24

.. generated end devices

5.3 Read level
~~~~~~~~~~~~~~

The read level wlr is the gate voltage of the replica in read_bias that
carries I_rd through a copy of the read-mode sl path, so that every selected
junction carries I_rd.

.. generated begin read_level

.. Generated by doc/datasheet_tables.py from build/signoff/jewra. Do not edit.

The read level at each corner is given in the following table, generated by doc/datasheet_tables.py from the separation bench in `signoff run signoff/jewra.toml` of 2026-12-21 14:14 UTC (transistors, with the read core from its extracted layout and the other blocks from their schematics). It is wlr at the sense-enable instant, and the dip is its drop while the selected word line charges, over the four R_P cases.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20

   * - Corner
     - wlr at sense enable, V
     - Dip during the access, mV
   * - tt
     - 1.000
     - 53.3 to 53.6
   * - ss_cold
     - 1.085
     - 62.0 to 62.4
   * - ff_hot
     - 0.905
     - 42.8 to 43.7
   * - sf_cold
     - 0.959
     - 51.0 to 51.5
   * - fs_hot
     - 1.029
     - 50.2 to 50.8

.. generated end read_level

The model prints its own read level (read_level_v) in section 7.3.

6. nfet_01v8 stress during writes
---------------------------------

The stress bench writes 0 and then 1 on one column at ff_hot, with VDD at
1.98 V and VDDH at 3.6 V, and probes every terminal pair, body included, of
every nfet_01v8 and nfet_01v8_lvt under the column, the row drivers and the
read bias (232 devices and 532 pairs, listed at build time from the
netlists). The limit equals the highest VDD, 1.98 V.

.. generated begin stress

.. Generated by doc/datasheet_tables.py from build/datasheet/stress. Do not edit.

The largest nfet_01v8 terminal-pair voltage is given in the following table, generated by doc/datasheet_tables.py from `signoff sim signoff/jewra.toml stress --corner ff_hot --out build/datasheet/stress` of 2026-12-21 13:05 UTC, on one column with every row driver and the read bias (transistors, with the read core from its extracted layout and the other blocks from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 24 34 10 8 8

   * - Corner
     - Pair
     - Largest, V
     - Limit, V
     - Status
   * - ff_hot, VDD 1.98 V, VDDH 3.6 V, 105 C
     - rd and xcolumn.xwrite.vb_on_n
     - 2.198
     - 1.98
     - missed

.. generated end stress

The row nfet_01v8_stress is missed at 2.198 V against 1.98 V, and it stays
open in signoff/pending. The worst pair is rd against vb_on_n across MN17
of the write driver. The Miller capacitor that slows the read-bias switch
couples the rising bit line of a write of 0 into vb_on_n and lifts it
0.22 V above VDD while rd, on the gate of MN17, is at 0. Three attempts are recorded in the design notes, section
5.1. The plot shows that pair over both writes.

.. figure:: datasheet_stress.png
   :width: 90%

   Largest nfet_01v8 terminal-pair voltage during writes at ff_hot

7. Read margin
--------------

7.1 Separation
~~~~~~~~~~~~~~

The separation is the cell current less the reference current for P and
the reference current less the cell current for AP, because a P cell leaves
X higher. It is taken at the sense-enable instant from the row-line
currents, with every other row holding opposite data. The limit is 4 uA.

.. generated begin separation

.. Generated by doc/datasheet_tables.py from build/signoff/jewra. Do not edit.

The separation at each corner is given in the following table, generated by doc/datasheet_tables.py from `signoff run signoff/jewra.toml` of 2026-12-21 14:14 UTC, on the whole macro (transistors, with the read core from its extracted layout and the other blocks from their schematics). Each corner runs the four cases of the cell's and the P reference's R_P at plus and minus 3 sigma, and the worst is the smaller of the P and AP margins over 16 columns.

.. list-table::
   :header-rows: 1
   :widths: 10 16 36 20

   * - Corner
     - Worst separation, uA
     - Worst case
     - All four cases, uA
   * - tt
     - 6.349
     - rp_cell_sigma=3 rp_ref_sigma=-3
     - 6.349 to 9.788
   * - ss_cold
     - 6.267
     - rp_cell_sigma=3 rp_ref_sigma=-3
     - 6.267 to 9.801
   * - ff_hot
     - 6.117
     - rp_cell_sigma=3 rp_ref_sigma=-3
     - 6.117 to 9.2
   * - sf_cold
     - 7.702
     - rp_cell_sigma=3 rp_ref_sigma=-3
     - 7.702 to 12.03
   * - fs_hot
     - 4.957
     - rp_cell_sigma=3 rp_ref_sigma=-3
     - 4.957 to 7.505

.. generated end separation

.. figure:: datasheet_separation.png
   :width: 80%

   Separation by corner

7.2 Offset
~~~~~~~~~~

The offset bench finds, for each of 30 fixed-seed mismatch samples, the
current into rl at which the latched decision flips, by bisection over short
transients to 0.05 uA. Every device of the read path has mismatch, including
both M1 and M2 of the cell and the references, the sense amplifier and the
drivers. The limits are a sigma of 0.25 of the corner's worst separation and
a mean plus and minus three sigma within 1.

Each search starts from an operating point, so no read of this bench follows
the equalizer's pulse, and the table below was taken before the equalizer was
added.

.. generated begin offset

.. Generated by doc/datasheet_tables.py from build/signoff/jewra. Do not edit.

The read-path offset over the fixed-seed mismatch samples is given in the following table, generated by doc/datasheet_tables.py from `signoff run signoff/jewra.toml` of 2026-12-21 14:14 UTC (transistors, with the read core from its extracted layout and the other blocks from their schematics). The offset is divided by the corner's worst separation in the same one-column bench, and sigma is the sample standard deviation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Trip sigma, uA
     - Worst separation, uA
     - Mean over separation
     - Sigma over separation
     - Mean +-3 sigma
   * - tt
     - 30
     - 1.18
     - 6.32
     - -0.00915
     - 0.187
     - -0.57 to 0.552
   * - ss_cold
     - 30
     - 1.41
     - 6.208
     - -0.0129
     - 0.227
     - -0.693 to 0.667
   * - ff_hot
     - 30
     - 1.01
     - 6.095
     - 0.00353
     - 0.166
     - -0.496 to 0.503
   * - sf_cold
     - 30
     - 1.7
     - 7.645
     - -0.00954
     - 0.222
     - -0.676 to 0.657
   * - fs_hot
     - 30
     - 0.863
     - 5.007
     - -0.00331
     - 0.172
     - -0.52 to 0.513

.. generated end offset

.. figure:: datasheet_offset.png
   :width: 80%

   Offset over the corner's worst separation, 30 samples at each corner

7.3 Model
~~~~~~~~~

The Python model takes the cell currents, the mirror gain, the offset from
the kit's mismatch and the noise from .noise of one read path, all simulated
in the same run, and computes the separation, the offset and the bit-error
rate at each corner. Its separation must agree with the transistor read path
within 15 % at every corner. ngspice devices are silent in transient, so the
noise is an estimate from .noise. The bit-error rate of one read is that of
the worse state, and the array figure covers 256 bits.

.. generated begin model

.. Generated by doc/datasheet_tables.py from build/signoff/jewra. Do not edit.

The model's figures at each corner are given in the following table, generated by doc/datasheet_tables.py from `signoff run signoff/jewra.toml` of 2026-12-21 14:14 UTC. The transistor read path's separations come from its DC simulation with the extracted core, and every other figure from the model.

.. list-table::
   :header-rows: 1
   :widths: 40 6 9 9 9 9 9

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - separation against the transistor read path (sep_error_pct)
     - %
     - 0.2798
     - 0.3261
     - 0.1584
     - 0.6052
     - 0.6141
   * - log10 bit-error rate, one read, worse state (ber_log10)
     - \-
     - -8.514
     - -6.799
     - -10.39
     - -6.408
     - -10.44
   * - log10 bit-error rate, 256 bits (array_ber_log10)
     - \-
     - -6.094
     - -4.366
     - -7.979
     - -3.999
     - -8.01
   * - separation, worse state (sep_ua)
     - uA
     - 6.302
     - 6.188
     - 6.086
     - 7.691
     - 4.977
   * - separation, P (sep_p_ua)
     - uA
     - 6.302
     - 6.188
     - 6.086
     - 7.691
     - 4.977
   * - separation, AP (sep_ap_ua)
     - uA
     - 8.111
     - 8.048
     - 7.773
     - 9.927
     - 6.385
   * - transistor read path separation, P (path_sep_p_ua)
     - uA
     - 6.32
     - 6.208
     - 6.095
     - 7.645
     - 5.007
   * - transistor read path separation, AP (path_sep_ap_ua)
     - uA
     - 8.127
     - 8.066
     - 7.782
     - 9.909
     - 6.402
   * - systematic offset (offset_systematic_ua)
     - uA
     - 0.075
     - 0.075
     - 0.125
     - 0.125
     - 0.075
   * - offset sigma (offset_sigma_ua)
     - uA
     - 1.355
     - 1.585
     - 1.136
     - 1.91
     - 0.9456
   * - input noise, estimate from .noise (noise_ua)
     - uA
     - 0.07554
     - 0.07102
     - 0.07733
     - 0.08633
     - 0.06553
   * - read level wlr (read_level_v)
     - V
     - 1.001
     - 1.085
     - 0.9077
     - 0.9594
     - 1.034

.. figure:: datasheet_ber.png
   :width: 80%

   Model bit-error rate by corner

.. generated end model

8. Energy and current
---------------------

8.1 Read energy
~~~~~~~~~~~~~~~

Each energy is the integral of the power from VDD, VDDH and V_b, with I_rd
drawn from VDD, on the whole macro with the logic in the loop. A read in a
burst covers its three cycles from the word-line enable. Entry and exit are
taken around the first read of the energy bench, which is followed by a
pause that leaves read mode, so both windows also hold the standby current
and the I_rd input. The boot read of 16 words is computed from the measured
parts as entry, 16 reads in a burst and exit. It is not simulated as one
sequence.

.. generated begin energy

.. Generated by doc/datasheet_tables.py from build/datasheet/energy. Do not edit.

The read energies at tt are given in the following table, generated by doc/datasheet_tables.py from `signoff sim signoff/jewra.toml energy --corner tt --out build/datasheet/energy` of 2026-12-21 13:07 UTC, on the whole macro with the logic in the loop (transistors, with the read core from its extracted layout and the other blocks from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 50 10 6 24

   * - Energy
     - Value
     - Unit
     - Source
   * - One 16-bit read in a burst (three cycles)
     - 69.43
     - pJ
     - measured
   * - Read-mode entry (9.61 ns, rd to the first word-line enable)
     - 77.07
     - pJ
     - measured
   * - Read-mode exit (7.75 ns, end of the last read to 5 ns after rd falls)
     - 66.19
     - pJ
     - measured
   * - Boot read of 16 words
     - 1254.2
     - pJ
     - entry + 16 reads in a burst + exit

.. generated end energy

The specification's limit is 90 pJ for one read in a burst at tt. In read
mode the sense amplifiers' mirrors and the 30 switched replica units run
between reads as well, so read-mode entry and exit each cost about as much
as a read.

8.2 Standby current
~~~~~~~~~~~~~~~~~~~

The standby current from VDD, VDDH and V_b, without the I_rd input, is
33.9 uA at least and 55.4 uA at ff_hot, against 100 uA (idle bench of run F
on the whole macro, with the read core extracted and the other blocks from
their schematics, section 4.2). The I_rd input adds its 30 uA. The idle bench ramps every
supply from zero without an operating point, because a DC operating point
leaves the output latches metastable (design notes, 1.13).

9. Layout
---------

The read core (storage rows 0 and 1, the reference pair and the sense
amplifier) is drawn by one Magic Tcl script with the kit's device generators.
The four mirror devices of the sense amplifier share one centroid (units in
the order ABCDDCBA between dummies), the latch pair is placed ABBA, and the
reference M2 fingers sit between those of storage rows 0 and 1 in one row of
equal fingers. The latch outputs rise through the centre of the mirror row
between ground and supply shields (design notes, 6.7). The equalizer's
PMOS lies between the mirror stack and the lower switch half, with rl and
rlr each on two end strips and one inner strip, its NMOS lies below the
well, and its pulse logic takes two more rows of kit cells (design notes,
6.24). DRC is clean in KLayout and Magic, LVS
matches through Magic and Netgen, and the capacitance-only extraction is
simulated in every bench of the macro (section 4.2). The other blocks are
not drawn.

.. figure:: read_core_layout.png
   :width: 80%

   Read core

10. Not verified
----------------

The following items are open or not covered, each with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Item
     - State
   * - nfet_01v8 stress during writes
     - Missed at 2.198 V against 1.98 V at ff_hot, open after three attempts (section 6)
   * - Cell read current against I_rd (read_tracking)
     - Missed at four corners, 6.53 % at ss_cold against 2 %, open after three attempts (design notes, 1.14)
   * - Bit-error rate of the 256-bit array
     - The model gives 1e-4 (log10 -4.00) at sf_cold for a read of all 256 bits with every bit in the worse state of its column, a bound rather than a data pattern (section 7.3). The stretch row holds the rate of one read (-6.41 at sf_cold)
   * - Noise of the read path
     - An estimate from .noise integrated over the sense window, because ngspice has no periodic noise analysis. The latch's own noise is left out and the mirror outputs are counted as long-channel devices
   * - Read access at tt after extraction (stretch, 6 ns)
     - Missed at 7.28 ns
   * - Layout of the blocks other than the read core
     - Not drawn, and simulated from schematics with estimated wire loads
   * - Boot read energy
     - Computed from entry, reads in a burst and exit at tt, not simulated as one sequence
   * - Energy at the other corners
     - Not run, because the specification states the read energy at tt
   * - Noise in transient
     - ngspice devices are silent in transient, and noise enters only through the model's .noise estimate
   * - CPU time of one CI run
     - 113.1 CPU-minutes on two cores against the budget of 100 (run F)

.. ============================================================================
.. design_review.rst
.. Findings of the plan's review and their coverage
.. ============================================================================

JEWRA design review
===================

1. Findings
-----------

The plan was reviewed before any design work, by reading and hand calculation
from the kit's model cards, and the plan was fixed before the first circuit.
A second reading of the plan added cases C1 to C3. The following table lists
every finding with the case that fails, its severity, the fix, and the bench
or run that covers it. Run A is `.ci/run` on a clean clone of the tree on
2026-12-20, which ran `signoff run signoff/jewra.toml` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - wlr fed by I_rd alone drops 0.25 to 0.36 V at ss_cold when a word
       line of 16 M1 gates joins it, and needs 4 to 6 ns to recover.
     - serious
     - read_bias mirrors I_rd 32 times into a 32-fold replica with
       decoupling on wlr, and read mode is entered four cycles ahead.
     - read (first read after read-mode entry), separation at the
       sense-enable instant. First read after read-mode entry 5.83 to 6.14 ns, every read 6.19 ns or less over the five corners (run A).
   * - R2
     - The read-mode sl drop was missing from the replica, so each M1 sank
       15 to 22 uA instead of 30 uA at ss_cold.
     - serious
     - The replica's source path copies the read-mode sl pull-down, scaled
       to one cell's share.
     - readcur (ird_error_pct). Junction read current 30.5 uA and 1.67 % from I_rd at ff_hot (run A). A one-column check outside signoff gave 1.8 % at tt and 2.7 to 4.4 % at ss_cold, sf_cold and fs_hot, so the 2 % rule is still open there.
   * - R3
     - M1 mismatch alone (1.75 um^2 of gate) moved X by 7.2 mV, more than
       the whole offset budget.
     - serious
     - M1 has 7.2 um^2 of gate and a 0.5 uA share of the offset budget.
       The offset bench varies every device of the read path.
     - offset at all five corners. Offset over separation, sigma of 30 samples: 0.143 to 0.180 over the five corners (run A).
   * - R4
     - The rsl drop of a storage row was 12 to 26 mV above a reference
       row's, which a one-column bench cannot see.
     - serious
     - The reference rows' rsl stage and strap have half the storage row's
       conductance.
     - separation on 16 columns with all-P and all-AP words. Worst separation 5.02 uA at fs_hot, 16 columns (run A).
   * - R5
     - Separation binds at fs_hot, where M2 has 23 to 35 % less
       transconductance than at ss_cold.
     - serious
     - M2 is sized for 200 uS or more at fs_hot.
     - separation at all five corners. Separation 5.02 (fs_hot), 5.96 (ff_hot), 6.16 (ss_cold), 6.21 (tt) and 7.41 uA (sf_cold) (run A). M2 transconductance 218 uS at fs_hot, 249 to 351 uS at the other corners (one-device operating point, block simulation).
   * - R6
     - Offset reached 0.26 to 0.29 of separation.
     - serious
     - Root-sum-square budget of 0.22 of the fs_hot separation, reference
       M2 as one finger of the storage M2, mirrors sized at fs_hot.
     - offset at all five corners. See R3. Limit 0.25.
   * - R7
     - Read energy reached 108 pJ with doubling mirrors conducting for a
       whole read.
     - serious
     - Mirror ratio of 1 or less, or mirrored branches that conduct only in
       the sense window.
     - energy (read_energy). 59.1 pJ at tt (run A).
   * - R8
     - Nothing clamped rl during writes, so unselected M2s drew 0.5 to 1 mA
       per column.
     - moderate
     - sense_amp cuts its inputs and clamps rl and rlr to ground outside
       read mode.
     - write and stress (supply current and pair voltages during writes),
       function benches. Largest nfet_01v8 pair during writes 1.63 V at ss_cold (run A). The stress row at ff_hot is missed (2.033 V) and stands in signoff/pending.
   * - R9
     - A host write to row 16 or 17 corrupted a reference row.
     - serious
     - The host addresses rows 0 to 15 only, and the sequencer writes the
       reference rows after every reset before raising ready.
     - logic bench, func_typ and func_corners from reset with every
       reference junction in its wrong state. 128 of 128 bits at all five corners (func_corners, run A), and 512 of 512 bits in func_typ at tt (`signoff sim` after run A).
   * - R10
     - The write current is weakest at fs_hot (220 to 234 uA).
     - moderate
     - M1 and the drivers are sized for 240 uA at fs_hot too.
     - write at fs_hot, run outside CI. 266 uA at fs_hot (write bench through signoff sim) and 276 uA at ss_cold (run A).
   * - R11
     - The CI CPU budget did not close.
     - moderate
     - One DC operating point and a short latch transient search per offset
       sample, func_typ limited to 45 minutes, 150 core-minutes in all.
     - CI run time, recorded in the README. Run A took 45 min of wall time and 269 CPU-minutes on 8 cores and ended at func_typ's 45-minute time-out, so the 150 core-minute budget is missed. The times are in the README.
   * - C1
     - Power-up with VDDH up and VDD rising can leave a word line and the
       write drivers on before reset acts, so a stored word is lost.
     - serious
     - Not built yet. The rule is that word-line and write drivers must
       hold their lines idle, without a clock, until both supplies and
       reset are valid, shown by a bench that writes, cycles both supplies
       and reads.
     - listed as open in signoff/pending
   * - C2
     - The host could not tell when read data was valid, and a request made
       during a write was lost.
     - moderate
     - jewra_ctrl drives valid for one cycle when dout holds the requested
       word, and takes a request only when req and ready are both high at
       a clock edge, with ready low whenever it cannot take one.
     - logic bench, and the function benches, whose host uses only the
       handshake. Logic bench 0 failures over 40,000 cycles, every function bench reads through valid (run A).
   * - C3
     - One latch transient per mismatch sample gives a decision, not an
       offset, so the latch's own offset could pass unseen.
     - serious
     - Each offset sample finds, by bisection over short transients, the
       input current difference at which the latched decision flips.
     - offset (read_offset). Offset over separation 0.143 to 0.180 (run A).

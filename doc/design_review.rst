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
2026-12-20, which ran `signoff run signoff/jewra.toml` on the schematic. Run B
is `.ci/run` on a clean clone on 2026-12-21, with the read core drawn and
extracted in every bench of the macro. Run C is `.ci/run` on a clean clone of
commit 9e9f96e on 2026-12-21, held to two cores, after the clock of the
whole-macro benches became digital events (design notes, section 4.15); its
table is the README's, section 2. Against run B it moved only read access
(7.9605 against 7.954 ns at ss_cold, 6.976 against 7.0041 ns at the fastest
corner, 7.2518 against 7.2448 ns at tt) and the read energy (69.669 against
69.68 pJ); every other figure of the table is the same. Run D is `.ci/run` on
a clean clone of commit 6d0270e, held to two cores, after the read bench
moved to the corner's worst junctions (design notes, section 1.17).
Run E is `.ci/run` on a clean clone of commit 3ecc1b7, held to two cores,
with the model and flow benches, the slower sl edge of the write driver
(design notes, section 2.11) and the slower rsl fall of the row driver at
read-mode exit (section 2.9). Run F is `.ci/run` on a clean clone of
commit 640ae09, held to two cores, with the read path of the offset and
model benches in one file. Its figures are those of run E, and its table is
the README's, section 2.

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
     - CI run time, recorded in the README. Run A took 45 min of wall time and 269 CPU-minutes on 8 cores and ended at func_typ's 45-minute time-out, so the 150 core-minute budget is missed. Run B took 30 minutes and 157.8 CPU-minutes on 8 cores. Run C, held to two cores, took 53 minutes and 104.3 CPU-minutes, run D 58 minutes and 112.9 CPU-minutes, run E, with the model and flow benches added, 61 minutes and 117.4 CPU-minutes, and run F 58 minutes and 113.1 CPU-minutes, within CI's 120 minutes and over the budget of 100 CPU-minutes, which stays missed; func_typ took 16.2 CPU-minutes against 25. The times and what was tried are in the README, section 6, and the design notes, sections 4.8 to 4.16.
   * - C1
     - Power-up with VDDH up and VDD rising can leave a word line and the
       write drivers on before reset acts, so a stored word is lost.
     - serious
     - The input en from a power-good of both supplies gates every row
       enable and the write pulse in enable_gate and holds jewra_ctrl in
       reset with a synchronised release. power_hold pulls every word line
       to 0 from VDDH while VDD is below 0.82 to 0.98 V.
     - power_cycle (worst states forced, both supply orders) and the reset
       test's logic_enable. No junction changed state at any of the five
       corners, and 0 enable violations (run B).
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

2. Review of the revision
-------------------------

The revision of the plan after the first circuit (architecture, section 9)
was reviewed in the same way, and the first circuit's netlists, waveforms
and benches were read again. The following table lists each finding with its
fix and the run that covers it. Figures marked run B come from the whole
sign-off run of README, section 2. The others name their `signoff sim` runs,
made on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The sense amplifier tripped 3.60 uA toward P at tt, 3.46 uA at
       fs_hot and 1.69 uA at ss_cold with mismatch off, 69 % of the worst
       separation at fs_hot, because se stepped the sources of the mirror
       outputs and kicked rlr, with two drains, more than rl, with sixteen.
     - serious
     - The mirrors run for the whole of read mode from one hvt switch, the
       latch is held in reset until se, and rlr carries two off M2 fingers
       for each storage row and runs beside rl. The drawn core brings both
       latch outputs through the centre of the mirror row between shield
       lines (design notes, 6.7).
     - offset with mismatch off (``signoff sim signoff/jewra.toml offset
       --corner C --samples 0``) on the extracted core: 0.075 uA at tt,
       ss_cold, sf_cold and fs_hot and 0.125 uA at ff_hot, 0.010 to 0.021 of
       the worst separation against the rule of 0.1. read_margin: mean plus
       and minus three sigma from -0.652 to 0.633 of the worst separation
       (ss_cold, run B).
   * - R13
     - The offset bench divided each trip by that sample's nominal
       separation, so four samples at fs_hot gave 0.30 of the worst
       separation where the bench reported less.
     - serious
     - The bench finds the corner's worst separation (R_P at plus and minus
       3 sigma, both states) with mismatch off in the same run, and divides
       each trip by it.
     - read_offset and read_margin at the five corners, 30 samples each:
       read_offset 0.151 to 0.214 (ss_cold) against 0.25 (run B).
   * - R14
     - read_bias never turned off: 1.21 to 1.27 mA in standby and 1.6 to
       1.76 mA in writes.
     - serious
     - The input diode and one replica unit stay on, and the other units
       switch with rd through low-voltage cascode mirrors that restart
       within read-mode entry.
     - idle_current 33.9 to 55.4 uA (ff_hot) against 100 uA, and the read
       bench's first read after read-mode entry, which is the slowest read
       at every corner: 7.00 (ff_hot) to 7.95 ns (ss_cold) (run B).
   * - R15
     - The sequencer switched rd and the reference rows' wl_on on one edge,
       so the P reference's word line reached 2.9 V for 3 ns at ss_cold and
       carried 290 uA.
     - hazard
     - The reference rows' wl_on rise one cycle after rd and fall one cycle
       before it.
     - logic bench, which checks that rd never changes while a wl_on is
       high: 0 failures (run B).
   * - R16
     - Unselected junctions followed the 0.2 ns bit-line edges of a write
       of 0 at up to 190 uA at ff_hot, 94 % of the switching current, and
       the read-bias switch put about 200 uA through each AP cell at
       read-mode entry.
     - serious
     - The write driver slews bl and sl through current-limited stages and
       turns the read-bias switch on through a Miller capacitor.
     - disturb, the project's row at 100 uA: 55.8 (ss_cold) to 91.2 uA
       (ff_hot), all of it in writes of 0. Read-mode entry gives 17.6 to
       29.3 uA (run B).
   * - V1
     - A fully gated I_rd mirror needs about 12 ns to restart from 30 uA.
     - serious
     - One unit stays on, as R14.
     - read bench, first read after read-mode entry (see R14).
   * - V2
     - en did not reach jewra_ctrl, and a power-good of VDD alone let the
       reference writes run with VDDH at 0.
     - serious
     - en holds the sequencer in reset and covers both supplies, as C1.
     - power_cycle and logic_enable (see C1).
   * - V3
     - A selected word line drawn from wlr droops it, which could slow the
       reference cells.
     - moderate
     - none in the plan
     - separation at fs_hot measures the currents at the se instant: wlr
       dips 48 to 49 mV during the access and stands 10.7 mV above its
       level before the access at se, because it is still rising from
       read-mode entry (run B). It settles within 0.5 mV about 35 ns after
       rd (design notes, 1.10).
   * - V4
     - Read-mode entry and exit cost far more than a read in a burst.
     - moderate
     - The row keeps its burst definition. The energy of entry, exit and a
       16-word boot read belongs in the datasheet.
     - read_energy 69.7 pJ at tt (run B). The energy bench also measures
       read-mode entry, 77.3 pJ over 9.6 ns, and exit, 68.2 pJ over 7.8 ns,
       around its first read, and the datasheet, section 8.1, gives a
       16-word boot read of 1260.3 pJ computed from them (``signoff sim
       signoff/jewra.toml energy --corner tt``, 2026-12-21).
   * - V5
     - A 1.2 ns edge at 1.98 V puts 132 uA through each unselected junction.
     - moderate
     - The slope rule of 1.25 V/ns covers bl, sl and the read-bias switch.
     - disturb (see R16) and the row edge_rate, which holds the fastest
       20 to 80 % edge of bl and sl at ff_hot. With CSU at 9.7 um square
       (design notes, 2.11) sl rises at 0.71 to 1.22 V/ns and bl at 0.77 to
       1.18 V/ns over the corners (disturb bench, one run at each corner).
       The read-bias switch at read-mode entry is held by its junction
       current (entry_ua, 16.6 to 29.3 uA), not by a measured rate. Read-mode
       exit carried 78 to 109 uA (run B). With the slower rsl fall of the
       row driver (design notes, 2.9) it carries 22.4 to 63.1 uA, and the
       disturb row now covers it.


3. Review of the revision after the drawn core
----------------------------------------------

The revision of the plan after the drawn core (architecture, section 10)
was reviewed in the same way, with the read path's failing cases measured on
the drawn core of run F. The following table lists the cases of this
revision, with the fix or the reason for none and the rows that cover
them. Run G is
`.ci/run` on a clean clone of commit bb935a1, with the core drawn as the
bottom slice of one column and the wire loads of the drawn tiles, and its
table is the README's, section 2. The rows named below give their figures
there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sense latch, an NMOS pair charged only by the mirror currents,
       needed 2.0 to 2.4 ns at ss_cold to split by 0.5 V within a 2.47 ns
       sense enable. With 4.2 uA injected into every rl, about the offset
       that read_margin accepts at its 3-sigma edge, the first P read of the
       read bench kept the previous word in 10 of 16 bits. The offset bench
       judged the split at 1.1 ns and the read bench had no offset, so no
       row saw it.
     - serious
     - Open. The row sense_time (se to a settled dout with 0.15 of the
       worst separation against the data, 1.0 ns) now measures the case at
       every corner and is missed. A regenerating comparator on integrating
       ramps met it on the schematic but not with its drawn ramp wiring,
       and misread back-to-back reads, so it was not kept (design notes,
       section 5.3).
     - sense_time, missed and listed in signoff/pending (run G). The
       offset bench's decision at dout is listed there too
       (offset_at_dout).
   * - S2
     - With V_b at 0.99 V one read in five failed at ss_cold, at 0.95 V
       every read kept the previous word, and at 0.90 V the same happened
       at fs_hot. The latch nodes peaked at 0.27 to 0.58 V, below the NOR
       latch's threshold, although the right node was the higher one.
     - serious
     - Open with S1. The read is specified over V_b 0.95 to 1.05 V and must
       decide right at 0.90 V, which the row read_vb measures.
     - read_vb (one column, P and AP reads from the other word at V_b 0.90
       and 1.05 V, dout checked, every corner), missed and listed in
       signoff/pending, and separation_vb, met (run G). The whole-macro
       read at the V_b ends is the make target vb_ends (README, section
       2.2).
   * - S3
     - The drawn core was 57.9 by 38.1 um with a 34.9 um wide sense
       amplifier, while the wire loads assumed a 7.0 um column pitch, and
       its side-by-side cells gave couplings that no array has (rl to rslp
       2.63 fF).
     - serious
     - A storage tile and a reference tile at 8.3 by 7.1 um, and the core
       drawn as the bottom slice of one column with the sense amplifier
       folded to the pitch below the reference rows. The column's wire
       loads come from an extraction of the drawn storage tiles.
     - core_separation (drawn core alone), separation and separation_vb
       with the new loads, every row of run G. The loads' reader has its
       tests (tests/test_levels.py).
   * - S4
     - rl and rlr differed by 9 % in the drawn core (46.2 and 50.4 fF).
     - moderate
     - Every tile puts two equal drains on each line, and the two lines
       are mirrored about the tile's centre line (design notes, section
       1.19).
     - read_margin, the mean offset plus and minus three sigma (run G),
       and the systematic trip with mismatch off at the crossings (README,
       section 2.1).
   * - S5
     - At read-mode exit wlr rose from 1.085 to 1.288 V because the
       replica's sl pull-down turned off before its output switch.
     - moderate
     - The pull-down is driven from rd and rd_n, so it turns off only once
       the output switch is off (design notes, section 1.18).
     - disturb, which covers read-mode exit, and read_tracking (run G).
   * - W3
     - At V_b 1.10 V at sf_cold rl falls to 0.44 V and the idle M2s leak
       8.2 uA into it, so the worst P separation falls from 8.8 to 3.6 uA.
     - serious
     - The read bias is specified from 0.95 to 1.05 V.
     - separation_vb at fs_hot, ss_cold and sf_cold, the one-column worst
       separation at V_b 0.95 and 1.05 V (run G).
   * - W5
     - Separation at two more V_b values on whole-macro benches, and the
       whole-macro reads at the V_b ends, would add 26 to 41 CPU-minutes.
     - serious
     - separation_vb, read_vb and sense_time are one-column benches of
       seconds a run, and the whole-macro reads at the V_b ends are the make
       target vb_ends outside CI.
     - the CPU time of run G, README, section 6. The whole CI is still
       above its 100 CPU-minute budget (signoff/pending, ci_cpu_budget).
   * - W8
     - A PMOS cross-coupled pair over a latch held reset to ground is fully
       on through read mode, about 10 mA over 16 columns.
     - moderate
     - The present latch has no PMOS pair. The comparator of the attempt in
       S1 precharged its decide nodes high while se was low and opened its
       tail only with se, which a regenerating stage must keep.
     - idle_current and read_energy (run G).
   * - S6
     - V_b was given as 1.0 V alone, and through 50 ohm reads fail.
     - moderate
     - The datasheet, section 4.1, and the README give a source of 10 ohm
       or less.
     - Every bench of the macro drives V_b through 10 ohm.
   * - S7
     - A P read right after an AP read, P reference at R_P - 3 sigma, kept
       the previous word at fs_hot.
     - serious
     - rl and rlr are equalized as each access starts (design notes, 1.20).
     - read_bits_after_ap and read_access_after_ap, every corner.

# JEWRA

JEWRA is a 16-word by 16-bit embedded STT-MRAM macro in SKY130. It keeps a
network chip's link settings (link configuration, equalizer settings, port
identity) through power loss and returns them within one control-path cycle
at boot. Every bit is a two-transistor, one-MTJ cell with a current-mode
read: a thick-oxide access transistor M1 carries the write current and, in a
read, sinks a replica of the bench read current through the junction, and a
thin-oxide read transistor M2, gated by the node between junction and M1,
turns the 75 mV step between P and AP into a read current. Each column has a
reference pair at half the storage width and a latching current sense
amplifier, which shorts its two read lines together as each access starts,
so that every read of a burst starts from one level. The cell and read scheme follow "A Spin-Torque Transfer MRAM in
90nm CMOS" (MASc thesis, University of Toronto, 2011), chapter 3.

Sign-off is by `signoff`, a tool the project needs and does not contain
(`signoff help` describes it). Only a run whose last line is SIGNOFF PASS is
signed off. Until then the open items stand in `signoff/pending`, which CI
prints.

## 1. Block diagram

The diagram shows one of the 16 columns and the blocks that serve all of them.

```
 ird --> read_bias --wlr (x31 replica, decoupled)--+          vddh (3.0-3.6 V)
                                                   v
 jewra_ctrl --wl_on, rsl_on, rd--> wordline_driver x18 --wl[r], rsl[r]--+
   clk 400 MHz, addr[3:0], din,      (rows 0-15 storage, 16 ref P, 17 ref AP)
   req, we, ready, valid, en         power_hold on vddh --> every wl    v
   |--wr, wdata[c], rd--> write_driver --bl, sl--> column c: 16 storage_cell
   |                      vb --> (read bias on bl)   | rl    + 2 reference_cell
   +--se, rd-----------------------------------> sense_amp --> dout[c]
                          read_core = storage rows 0-1, reference pair, sense_amp
```

Inside the macro, `en` gates each row enable and the write pulse in an
`enable_gate` ahead of the drivers.

### 1.1 Ports

The analog macro `jewra` has the ports in the following table. `jewra_ctrl`
drives every logic input except `en`, and takes `en` itself as well.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V core supply and ground |
| vddh | supply | 3.0 to 3.6 V word-line supply |
| vb | input | read bias of the bit lines, 1.0 V from 10 ohm or less (datasheet, section 4.1) |
| ird | input | read current reference, 30 uA into the pin |
| en | input | power-good of both supplies. While it is low, every word line is held at 0 and every write driver is idle, with no clock |
| wl_on[17:0] | input | row enables, rows 16 and 17 are the P and AP references |
| rsl_on[17:0] | input | read-select enables |
| rd | input | read mode |
| wr | input | write pulse |
| se | input | sense enable |
| wdata[15:0] | input | write data |
| dout[15:0] | output | latched read data |

### 1.2 Array and read core layout

The array is drawn as tiles at one pitch, 8.3 um across a row and 7.1 um
along a column (`layout/pitch.tcl`). The storage tile holds one storage cell
and the two off read-transistor fingers that each row adds to rlr, so rl and
rlr carry two equal drains in every row. The reference tile holds one
reference cell and off fingers to the same count. bl, sl, rl and rlr run
along the column, wl and rsl across it, and rl and rlr are mirrored about
the tile's centre line. The read core is drawn as the bottom slice of one
column: the AP and P reference rows, storage rows 0 and 1 above them, and
the sense amplifier folded to the column pitch below them, with bl, sl, rl
and rlr leaving at the top edge, wl and rsl at the sides and dout at the
bottom. The wire loads of rows 2 to 15 come from an extraction of a 3 by 3
array of drawn storage tiles (`layout/tile_loads.tcl`), which
`spice/netlist_levels.py` reads.

## 2. Results

The tables below are written by `doc/results_table.py` from the
`spec/table.md` of the last whole sign-off run of each configuration, and
name that run. That run was `.ci/run` on a clean clone of commit bb935a1 on
eight cores (section 6), and is run G of the design review. The read core
is drawn as the bottom slice of one column, and every bench of the macro
simulates its capacitance-only extraction. The other blocks are simulated
from their schematics with the wire loads of the drawn tiles, which signoff
reports as "on the schematic".

<!-- results begin jewra -->

Every figure in this table comes from `signoff run signoff/jewra.toml` of 2026-12-21 19:55 UTC, verdict FAIL.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read back in all 16 words | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| checkerboard and inverse written and read back in four words | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| word-line enable to latched data, extracted core in the array | at most 10 | 7.9689 | ns | ss_cold | 6.892 | 7.9689 | met on the schematic |
| cell against reference current, both states, R_P at +-3 sigma, other rows holding opposite data | at least 4 | 4.8694 | uA | fs_hot rp_cell_sigma=3 rp_ref_sigma=-3 | 4.8694 | 11.956 | met on the schematic |
| read-path input offset sigma over that corner's worst separation, no trim | at most 0.25 | 0.22154 |  | sf_cold, sigma of 30 samples | 0.15796 | 0.22154 | met on the schematic |
| junction read current, storage and reference cells, both states | at most 40 | 30.931 | uA | ff_hot | 30.931 | 30.931 | met on the schematic |
| one 16-bit read in a burst, every supply and the read bias V_b | at most 90 | 68.546 | pJ | tt | 68.546 | 68.546 | met on the schematic |
| junction current, each direction from its starting state, 3.0 V word line | at least 240 | 234.56 | uA | ss_cold | 234.56 | 234.56 | missed on the schematic |
| largest voltage across any nfet_01v8 terminal pair during writes | at most 1.98 | 2.1846 | V | ff_hot | 2.1846 | 2.1846 | missed on the schematic |
| model current separation against the transistor read path at the same corner | at most 15 | 0.62662 | % | fs_hot | 0.18437 | 0.62662 | met on the schematic |
| self-checking bench of the logic against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs not at 0 or 1 after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the logic in the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 400 MHz, 5% derate | at least 0 | 0.037 | ns | tt | 0.037 | 0.037 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.095 | ns | tt | 0.095 | 0.095 | met |
| word-line enable to latched data after extraction, at typical | at most 6 | 7.2353 | ns | tt | 7.2353 | 7.2353 | missed on the schematic (stretch) |
| log10 of the model bit-error rate | at most -6 | -6.4254 |  | sf_cold | -11.083 | -6.4254 | met on the schematic (stretch) |
| mean read-path offset plus and minus three sigma, over that corner's worst separation | at least -1, at most 1 | 0.74277 |  | sf_cold, 3sigma of 30 samples | -0.58684 | 0.74277 | met on the schematic |
| outputs not at the expected value where valid falls after each of the read bench's five reads | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| one-column worst separation of cell and reference current at V_b 0.95 and 1.05 V, both states, R_P at +-3 sigma | at least 4 | 4.3506 | uA | fs_hot | 4.3506 | 6.2057 | met on the schematic |
| sense enable to dout settled past 90 % of its swing, input 0.15 of the worst separation against the data, both states | at most 1 |  | ns |  |  |  | not measured |
| wrong bits of a P and an AP read of one column at its worst junctions, each from the other word, dout checked | at most 0 | 2 |  | ss_cold vb_level=0.9 | 0 | 2 | missed on the schematic |
| settled junction read current against I_rd, storage and reference cells, both states | at most 2 | 6.3082 | % | ss_cold | 1.3502 | 6.3082 | missed on the schematic |
| fastest 20 to 80 % edge of bl and sl at the write driver, in writes of both data | at most 1.25 | 1.1018 | V/ns | ff_hot | 1.1018 | 1.1018 | met on the schematic |
| model separation of cell and reference current, both states, R_P at +-3 sigma, the specification's separation limit | at least 4 | 4.954 | uA | fs_hot | 4.954 | 7.6534 | met on the schematic |
| standby current of the macro from VDD, VDDH and V_b, without the I_rd input | at most 100 | 55.667 | uA | ff_hot | 34.109 | 55.667 | met on the schematic |
| largest current of a junction not being written or read, in writes of both data, read-mode entry, an access and read-mode exit | at most 100 | 84.664 | uA | ff_hot | 52.859 | 84.664 | met on the schematic |
| junctions that change state over power-down and power-up in both supply orders, with a write stuck on | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| sequencer outputs active while en is low, or released before two clock edges, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |

<!-- results end jewra -->

The drawn read core has a configuration of its own, with DRC in KLayout and
Magic, LVS through Magic and Netgen, and one row on the core alone.

<!-- results begin jewra_core -->

Every figure in this table comes from `signoff run signoff/jewra_core.toml` of 2026-12-21 19:56 UTC, verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| drawn read core alone: cell against reference current, both states, R_P at +-3 sigma, the other storage cell holding opposite data | at least 4 | 5.5534 | uA | fs_hot rp_cell_sigma=3 rp_ref_sigma=-3 | 5.5534 | 14.07 | met |

<!-- results end jewra_core -->

Run G ended SIGNOFF FAIL because write_current, met in earlier runs, was
missed and not yet listed. It now stands in `signoff/pending` with its
cause, the heavier drawn sl line, which slows the write driver's sl edge
into the bench's window. After run G the sense amplifier gained the
equalizer of rl and rlr (design notes, 1.20), so every figure in these
tables is from before it. The open rows are write_current,
nfet_01v8_stress (design notes, section 5.1), read_tracking (section
1.14), and sense_time and read_vb (section 5.3), which the present sense
amplifier misses. Every other row is met, and the drawn core alone ends
SIGNOFF PASS. The planted faults are caught: the half-width replica of
read_bias by read_current, the one-column rsl pull-down of the row driver
by model_separation, the early sense enable by the logic bench and the
reference drain on rl of the drawn core by LVS.

### 2.1 Crossings

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, with `make crossings`, on the tree of commit
93f423c, before the core was redrawn as a slice and the wire loads were
taken from the drawn tiles. `make crossings` has not been run on the present
tree; a start on it was stopped after its first benches to leave the
machine to run G (write_current 265.2 uA, disturb 60.6 uA, edge_rate
0.86 V/ns and sense_time 2.53 ns, missed, at ff_hot_low). The corners are in
`benches/crossings/jewra_crossings.toml`, and the figures are given in the
following table.

| Crossing | Transistors | Resistors and capacitors | Supplies, temperature | write_current (uA, at least 240) | disturb (uA, at most 100) | edge_rate (V/ns, at most 1.25) | read_current (uA, at most 40) | read_tracking (%, at most 2) | power_cycle (at most 0) | idle_current (uA, at most 100) | Systematic trip (uA, offset over separation) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | fast | typical | VDD 1.62 V, VDDH 3.0 V, 105 C | 266.5 | 65.1 | 0.94 | 30.47 | 1.58 | 0 | 44.8 | 0.025 (0.004) |
| ss_cold_low_rc | slow | low | VDD 1.62 V, VDDH 3.0 V, -40 C | 268.1 | 56.1 | 0.87 | 28.45 | 6.56, missed | 0 | 33.8 | 0.075 (0.012) |
| ff_hot_high_rc | fast | high | VDD 1.98 V, VDDH 3.6 V, 105 C | 333.2 | 89.8 | 1.16 | 31.01 | 3.37, missed | 0 | 55.5 | 0.125 (0.020) |

Every block works at the three crossings: each write switched its junction,
no junction flipped over a power cycle, and no row other than read_tracking
is missed. read_tracking misses at two crossings as it does at the corners
(section 2, and the pending row). The junction current at read-mode exit,
now part of the disturb row, is 55.1, 33.4 and 55.9 uA at the three
crossings. The runs were `make crossings` on 2026-12-21 (12:36 to 12:55
UTC), one `signoff sim` a bench and crossing, and the target exits non-zero
because read_tracking misses.

### 2.2 Read at the ends of the read bias

`make vb_ends` runs the whole-macro read bench at V_b 0.90 and 1.05 V at
ss_cold and sf_cold. It was started once on the present tree beside a whole
sign-off run, and the kernel stopped its four simulations for lack of
memory (design notes, section 4.20), so no figure is recorded. The
one-column row read_vb gives the read at the V_b ends in section 2.

## 3. Use

The user's targets are given in the following table. `.ci/run` installs the
Debian packages it uses and calls `make test`.

| Command | What it does |
|---|---|
| `make typ` | Netlists every block and writes and reads a checkerboard and its inverse in all 16 words at typical, on transistors with the logic in the loop |
| `make corners` | The four-word function bench at every corner and the fixed-seed mismatch run of the read path |
| `make core` | Draws the read core with Magic, runs `signoff run signoff/jewra_core.toml` (DRC, LVS, extraction and the core's own row), runs the read bench at typical with the extracted core in the array, and redraws `doc/read_core_layout.png` |
| `make crossings` | The shortest bench of each block at the three crossing corners |
| `make vb_ends` | The whole-macro read bench at V_b 0.90 and 1.05 V at ss_cold and sf_cold, with its wrong bits and access for each case |
| `make model` | Runs the model bench at every corner (block simulations, model fit and the transistor read path) and prints its agreement and bit-error rates |
| `make datasheet` | Runs the write bench at tt, the stress bench at ff_hot and the energy bench at tt into `build/datasheet`, the model bench at every corner, and the separation and offset benches at every corner unless the last whole run in `build/signoff/jewra` holds them, then redraws the plots and refills the tables of `doc/datasheet.rst` |
| `make test` | Runs the Python tests and `signoff run` on both configurations in `signoff/` |

`make datasheet` draws its plots with Debian's matplotlib (`apt-get install
python3-matplotlib`, for `/usr/bin/python3`, which `DOC_PYTHON` names), and
takes about 26 minutes with two simulations at a time when it has to run
the separation and offset benches itself (section 6).

## 4. Tools

The project needs, on the PATH: `signoff`, ngspice 45 with d_cosim and
Icarus Verilog's libvvp, OpenVAF (`openvaf`, for the compiled junction),
xschem, Magic and Netgen (the read core), Icarus Verilog 13, Python 3 with
pytest and numpy, and the SKY130 PDK under `PDK_ROOT` (sky130A). The
datasheet plots need matplotlib in `/usr/bin/python3`. `make core` draws its
picture with a Python that has the `klayout` module (`PYTHON_EXE`). The
OpenROAD flow scripts under `FLOW_HOME` serve the sequencer's flow script.

## 5. Repository

The folders are given in the following table.

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, netlisted into `build/spice` |
| `spice/` | `netlist_levels.py` and the column, array, macro and wire-load levels that it generates (`column.spice`, `array.spice`, `jewra.spice`, `wire_loads.spice`), and the logic's co-simulation wrapper `jewra_logic.spice`, written by hand |
| `rtl/` | `jewra_ctrl` in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice benches, the MTJ bench model, the bench hosts and the stress probe generator |
| `benches/logic/` | Icarus benches of the sequencer: the self-checking bench, its reference model and the reset test |
| `benches/crossings/` | The configuration of the crossing corners that `make crossings` runs |
| `model/` | Python model of the read path and its bench |
| `layout/` | Magic Tcl scripts: the storage and reference tiles, the sense amplifier, the read core that places them, the tile array of the wire loads, the tile pitch and the shared drawing primitives |
| `flow/` | The stock OpenROAD flow on the sequencer |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet (`datasheet.rst`) with its plot and table generators and their plots, design review, design notes, the results-table and layout-picture generators, and the layout picture |
| `tests/` | Python tests, test inputs in `tests/cases/` |
| `tests/faults/` | The planted faults, as patches that signoff applies to a copy |
| `build/` | Everything that the Makefile and signoff write: netlists, layouts, extractions and run folders. It is never committed |

## 6. Run times

Run G, `.ci/run` on a clean clone of commit bb935a1 on all eight cores of
this machine with no other run beside it, took 18 minutes of wall time and
122.9 CPU-minutes, as `.ci/run` printed them (ci_minutes and
ci_cpu_minutes), so it misses the budget of 100 CPU-minutes by 22.9. It was
not repeated on two cores, where the same work needs at least 62 minutes
of wall time. `make test` now gives signoff one simulation for every 3 GB
of memory (seven on this machine), because eight whole-macro simulations
of about 2.6 GB each, with other runs beside them, ran the machine out of
memory. Run H, `.ci/run` on a clean clone of commit a258348 (the pending
list, the documentation and the job cap changed since run G), ended SIGNOFF
OPEN for jewra and SIGNOFF PASS for jewra_core with seven jobs, in 19
minutes and 118.3 CPU-minutes. The runs below come from earlier trees.

The whole run of section 2 (run F) was `.ci/run` on a clean clone of commit
640ae09, held to two cores with `taskset -c 0,1` as on the smallest CI
machine, with the other six cores idle. It took 58 minutes of wall time and
113.1 CPU-minutes, as `.ci/run` printed them (ci_minutes and
ci_cpu_minutes), so it stays within the 120-minute limit of CI and misses the
budget of 100 CPU-minutes by 13.1. Run E, on commit 3ecc1b7 with the same
circuits and benches and other runs on the other six cores, took 61 minutes
and 117.4 CPU-minutes. Against run D (commit 6d0270e, 58 minutes and 112.9
CPU-minutes) these add the model bench and its fault (about 2.5
CPU-minutes), the flow bench (about 5.5) and the logic fault. The same work
moves by several percent with the load of the machine: commit 9e9f96e took
53 minutes and 104.3 CPU-minutes on two cores, and on all eight cores 18
minutes and 117.6 CPU-minutes while one other simulation shared the machine.

The energy bench's entry and exit measures and the waveform files of the
write, stress and energy benches cost no measurable time: the energy bench
at tt took 2.49 CPU-minutes of `signoff sim` before and after them, the write
bench at tt 27.9 and 26.5 s, and the stress bench at ff_hot 28.3 and 27.6 s,
each on 2026-12-21 with the same figures. `make datasheet` ran on 2026-12-21
from 11:21 to 11:47 UTC with no whole run present, while other simulations
shared the machine.

The following table gives the CPU time of single runs. The entries marked
CI were read every 4 s from the ngspice processes of the two-core run of
commit 9e9f96e (the last reading of each process, so up to 4 s short); the
others were measured around one ngspice run on 2026-12-21, in a copy of the
run folder that `signoff sim` or that run wrote, on a core of its own while
other runs shared the machine.

| Run | CPU time | Budget |
|---|---|---|
| func_typ, tt | 16.2 min (512 bits), `signoff sim` | 25 min |
| func_corners, tt | 3.8 min (128 bits) | 5 min |
| func_corners, ff_hot | 4.7 min (128 bits) | 5 min |
| func_corners, sf_cold | 5.2 min (128 bits) | 5 min, missed |
| read, each corner | 2.5 to 2.75 min, CI | 5 min |
| energy, tt | 2.1 min, CI | 5 min |
| separation, four runs at each corner | 3.25 to 3.9 min, CI | 5 min each |
| offset, tt, 30 samples | 5.1 s for one sample, so about 2.5 min | 10 s a sample |
| disturb, each corner | 1.4 to 1.5 min, CI | 5 min |
| idle, each corner | 0.4 to 0.5 min, CI | 5 min |
| power_cycle, each corner | 0.3 to 0.4 min, CI | 5 min |
| write and stress, one corner each | 0.2 to 0.3 min, CI | 5 min |
| `make datasheet` without a whole run | 25.5 min of wall time and 43.1 CPU-minutes, two simulations at a time | none |

The sequencer's flow bench (`signoff sim signoff/jewra.toml flow`, which
runs `flow/run_flow.sh` with NUM_CORES 2, 2026-12-21) took 4.8 minutes of
wall time and 5.8 CPU-minutes (329.6 s user and 19.1 s system, from
`/usr/bin/time -v`) while other runs shared the machine, and 3.9 minutes and
5.5 CPU-minutes on the merged tree. The flow as it
stood before design notes, sections 3.8 to 3.10, took 6.7 minutes and 8.5
CPU-minutes (`flow/run_flow.sh` alone under `/usr/bin/time -v`), most of the
difference being timing repair in global routing. Pin access, which global and detailed routing
each run, and detailed routing take most of what is left. The model bench
takes 13.6 to 17.8 s of CPU at each corner (design notes, section 7).

One offset sample took 5.4 s of CPU at tt in a copy of run D's run folder:
1.1 s to read the kit's models and the netlist, 2.2 s for the four operating
points and 2.2 s for the nine latch transients of the trip search.

The macro holds about 2,800 transistors and 288 junctions, and each Newton
iteration of the whole macro takes about 30 ms, two thirds of it in device
evaluation. The function benches, the read bench and the separation bench
at five corners take about three quarters of CI. Design notes, sections
4.8 to 4.16, give what was tried: the compiled junction, xtrtol and a tmax on
every transient, a shorter read burst, the clock as digital events and
operating points that start in gmin stepping took the whole run from
269 CPU-minutes (run A of the design review, eight cores) to 104.3 to 112.9. The time-outs are doubled
(`patience = 2`), so func_typ has 90 minutes.

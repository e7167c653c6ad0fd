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
amplifier. The cell and read scheme follow "A Spin-Torque Transfer MRAM in
90nm CMOS" (MASc thesis, University of Toronto, 2011), chapter 3.

Sign-off is by `signoff`, a tool the project needs and does not contain
(`signoff help` describes it). Only a run whose last line is SIGNOFF PASS is
signed off. Until then the open items stand in `signoff/pending`, which CI
prints.

## 1. Block diagram

The diagram shows one of the 16 columns and the blocks that serve all of them.

```
 ird --> read_bias --wlr (x32 replica, decoupled)--+          vddh (3.0-3.6 V)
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
| vb | input | read bias of the bit lines, 1.0 V |
| ird | input | read current reference, 30 uA into the pin |
| en | input | power-good of both supplies. While it is low, every word line is held at 0 and every write driver is idle, with no clock |
| wl_on[17:0] | input | row enables, rows 16 and 17 are the P and AP references |
| rsl_on[17:0] | input | read-select enables |
| rd | input | read mode |
| wr | input | write pulse |
| se | input | sense enable |
| wdata[15:0] | input | write data |
| dout[15:0] | output | latched read data |

## 2. Results

The table below is written by `doc/results_table.py` from the `spec/table.md`
of the last whole sign-off run, and names that run. Figures come from the
schematic (transistors with estimated wire loads); nothing is extracted yet.
That run was `.ci/run` on a clean clone, and two of its rows gave no value:
function_typ was stopped at its 45-minute time-out, and three of 150 offset
samples found their trip current outside the search bracket. Both were
changed after it, and their figures come from the separate runs of section 2.1.

<!-- results begin -->

Every figure in this table comes from `signoff run signoff/jewra.toml` of 2026-12-20 20:59 UTC, verdict FAIL.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read back in all 16 words | at least 512 |  | bits |  |  |  | not measured |
| checkerboard and inverse written and read back in four words | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| word-line enable to latched data, extracted core in the array | at most 10 | 6.4046 | ns | fs_hot | 5.8688 | 6.4046 | met on the schematic |
| cell against reference current, both states, R_P at +-3 sigma, other rows holding opposite data | at least 4 | 5.0202 | uA | fs_hot rp_cell_sigma=3 rp_ref_sigma=-3 | 5.0202 | 11.643 | met on the schematic |
| read-path input offset sigma over that corner's worst separation, no trim | at most 0.25 |  |  |  |  |  | not measured |
| junction read current, storage and reference cells, both states | at most 40 | 30.501 | uA | ff_hot | 30.501 | 30.501 | met on the schematic |
| one 16-bit read in a burst, every supply and the read bias V_b | at most 90 | 59.111 | pJ | tt | 59.111 | 59.111 | met on the schematic |
| junction current, each direction from its starting state, 3.0 V word line | at least 240 | 276 | uA | ss_cold | 276 | 276 | met on the schematic |
| largest voltage across any nfet_01v8 terminal pair during writes | at most 1.98 | 2.0328 | V | ff_hot | 2.0328 | 2.0328 | missed on the schematic |
| model current separation against the transistor read path at the same corner | at most 15 |  | % |  |  |  | not measured |
| self-checking bench of the logic against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs not at 0 or 1 after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the logic in the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 400 MHz, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| word-line enable to latched data after extraction, at typical | at most 6 | 6.0844 | ns | tt | 6.0844 | 6.0844 | missed on the schematic (stretch) |
| log10 of the model bit-error rate | at most -6 |  |  |  |  |  | not measured (stretch) |

<!-- results end -->

### 2.1 Runs after the whole run

The following runs were made on the tree after the whole run, each with
`signoff sim signoff/jewra.toml BENCH`.

| Bench, corner | Change since the whole run | Figure |
|---|---|---|
| func_typ, tt | time-outs doubled (`patience = 2`), sequencer output delay 350 ps | function_typ 512 of 512 bits, in 74 min of wall time, most of it beside the whole run |
| offset, ff_hot, 30 samples | trip search bracket widened to 12.8 uA each side | read_offset 0.153 (30 of 30 samples) |
| func_corners, ss_cold | sequencer output delay 350 ps | function_corners 128 of 128 bits |
| read, tt | sequencer output delay 350 ps | read_access 6.05 ns, 9 of 9 reads |

The stress row (nfet_01v8_stress) is missed and stands in `signoff/pending`
with the model, the flow and the layout, which are not built yet.

## 3. Use

Two commands set up and run the project on a fresh machine with the tools
listed in section 4.

| Command | What it does |
|---|---|
| `make typ` | Netlists every block and writes and reads a checkerboard and its inverse in all 16 words at typical, on transistors with the logic in the loop |
| `make test` | Runs the Python tests and `signoff run` on every configuration in `signoff/` |
| `make corners` | The four-word function bench at every corner and the fixed-seed mismatch run of the read path |

`.ci/run` installs the Debian packages it uses and calls `make test`.
`make core`, `make model` and `make datasheet` are not built yet and stop
with an error.

## 4. Tools

The project needs, on the PATH: `signoff`, ngspice 45 with d_cosim and
Icarus Verilog's libvvp, xschem, Icarus Verilog 13, Python 3 with pytest, and
the SKY130 PDK under `PDK_ROOT` (sky130A). The OpenROAD flow scripts under
`FLOW_HOME` serve the sequencer's flow script.

## 5. Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, netlisted into `build/spice` |
| `spice/` | Column, array and macro levels (generated by `spice/netlist_levels.py`) and the logic's co-simulation wrapper |
| `rtl/` | `jewra_ctrl` in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice benches, the MTJ bench model, the bench hosts and the logic benches |
| `flow/` | The stock OpenROAD flow on the sequencer |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes |
| `tests/` | Python tests, test inputs in `tests/cases/` |

## 6. Run times

The whole run of section 2 (`.ci/run` on a clean clone, 8 cores shared by
every run) took 45 min 16 s of wall time and 269 CPU-minutes, and it ended
when func_typ reached its 45-minute time-out. The benches have since been
made faster without moving their figures (design notes, sections 4.8 to
4.12): a compiled MTJ model, trtol restored after the XSPICE devices, a tmax
on every transient, a shorter energy run and, on the function benches only, a
looser charge tolerance.

The following table gives the CPU time of single runs before and after
those changes. Each was measured around `signoff sim signoff/jewra.toml
BENCH --corner CORNER -j 1` on one thread, while other simulations shared the
8 cores, which makes each figure 10 to 25 % longer than on an idle machine.

| Run | Before | After | Budget |
|---|---|---|---|
| func_typ, tt | more than 45 min (stopped) | 21.9 min (512 bits) | 25 min |
| func_corners, tt | 26.3 min | 6.0 min (128 bits) | 5 min, missed |
| read, tt | 14.0 min | 4.3 min | 5 min |
| read, ss_cold | 14.2 min | 4.5 min | 5 min |
| energy, tt | 13.0 min | 3.3 min | 5 min |
| separation, tt, each of 4 runs | 100 s | 37 s | 5 min |
| separation, ss_cold, each of 4 runs | not measured | 46 s | 5 min |
| offset, tt, each of 30 samples | 3.3 s | 2.6 s | 10 s |
| offset, ss_cold, each of 30 samples | not measured | 2.6 s | 10 s |
| write, ss_cold | 22 s | 21 s | 5 min |
| stress, ff_hot | 24 s | 23 s | 5 min |
| readcur, tt | 6 s | 6 s | 5 min |

A whole CI run holds func_typ once, func_corners and read at five corners,
separation at five corners with four parameter sets each, 30 offset samples
at five corners, the single-corner benches and the fault's five readcur runs.
From the table it comes to about 100 CPU-minutes (22 for func_typ, 30 for
func_corners, 22 for read, 14 for separation, 6.5 for offset, 3.3 for energy
and about 2 for the rest). That is the 100-minute budget with no margin on a
shared machine, and 10 to 25 % less on an idle one.

Every whole-macro run holds about 2,500 transistors and 288 junction models.
An idle clock cycle still costs about 22 time points, because ngspice cuts
the step after each corner of the clock (design notes, section 4.11), and a
separation run spends about half its time reading the macro's netlist three
times. The time-outs are doubled (`patience = 2`), so func_typ has 90
minutes.

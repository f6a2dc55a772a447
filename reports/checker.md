# Checker block

## Design

`block/checker/checker.v` (module `checker_block`) is the netlist itself. Every instance is a
named cell of `sg13g2_stdcell` or of finedelay. `block/checker/write_checker.py` writes the
file. The module is not called `checker` because that word is a keyword under `iverilog -g2012`.

| port | direction | use |
|---|---|---|
| CLK | input | pipeline clock, root of the clock tree in the netlist |
| ARM | input | low holds the PRBS at its seed, the mismatch flops reset and FLAG set |
| FLAG | output | 1 while both paths of every pair agree, latched low on any mismatch |

ARM is the only reset. The pipeline flops have RESET_B tied high through one `sg13g2_tiehi`,
the same way the reset-free `fd_dfftgk_1` will be wired once it replaces them.

- A 7-bit PRBS (x^7 + x^6 + 1, XNOR feedback) in `sg13g2_dfrbpq_1` uses ARM as reset. With
  XNOR feedback the all-zero reset state is a valid seed.
- There are two pairs of four-stage pipelines. Pair 0 takes PRBS bit 6 and pair 1 takes bit 3.
  Each stage ends in an `sg13g2_dfrbpq_1`.
- Each short path has two FO2 inverters per stage. Each chain inverter drives the next one and
  a dead-end load inverter. The deep path has 10 FO2 inverters per stage in pair 0 and 6 in
  pair 1.
- Hold cells sit on stage 2 of each short path, `fd_dly2_1` on pair 0 and `fd_dly4_1` on
  pair 1, and on stage 4 of pair 0's short path, `fd_hold_1`.
- An `sg13g2_xor2_1` compares the outputs of each pair. An `sg13g2_dfrbpq_1` registers the
  result and stays reset while ARM is low. An `sg13g2_nor2_1` of the two registered bits drives
  the reset side of a latch made of two cross-coupled `sg13g2_nand2_1`, and ARM drives its set
  side.

## Size

`python block/checker/run.py size` counts device lines per cell from the kit's CDL and from
`cells/*.spice`. A multi-finger device counts once.

| master | instances | transistors |
|---|---|---|
| sg13g2_dfrbpq_1 | 25 | 800 |
| sg13g2_inv_1 | 160 | 320 |
| fd_dly2_1 | 1 | 10 |
| fd_dly4_1 | 1 | 26 |
| fd_hold_1 | 1 | 6 |
| sg13g2_buf_4 | 1 | 4 |
| sg13g2_buf_8 | 1 | 4 |
| sg13g2_dlygate4sd2_1 | 3 | 24 |
| sg13g2_dlygate4sd1_1 | 1 | 8 |
| sg13g2_xnor2_1 | 1 | 10 |
| sg13g2_xor2_1 | 2 | 20 |
| sg13g2_nand2_1 | 2 | 8 |
| sg13g2_nor2_1 | 1 | 4 |
| sg13g2_tiehi | 1 | 4 |
| total | 201 | 1,248 |

`tests/test_checker.py` holds these instance counts against the netlist.

## Clock tree and hold need

CLK drives `clock_root` (`sg13g2_buf_4`), which drives `clock_launch_buffer` (`sg13g2_buf_8`)
for 22 flops. A late branch from the same trunk, made of three `sg13g2_dlygate4sd2_1` and one
`sg13g2_dlygate4sd1_1`, clocks the stage-2 capture flops of both short paths from its end
(`clock_late`) and pair 0's stage-4 capture flop from the tap after its third gate
(`clock_late_node3`). These branches are the stated hold needs. OpenSTA (no wires, propagated
clocks) puts the capture clocks this far behind the launch clock:

| capture clock | typ_1p20V_25C (ns) | slow_1p08V_125C (ns) |
|---|---|---|
| `clock_late`, stage 2 | 0.568 | 0.900 |
| `clock_late_node3`, stage 4 of pair 0 | 0.435 | 0.685 |

We check the hold need with `python block/checker/run.py timing`. This command also times a
second netlist, `build/checker/checker_without_hold_cells.v`, in which each hold cell is
replaced by `sg13g2_buf_1`. All timing uses OpenSTA with no wires, the kit's Liberty and ours
at the same corner, and propagated clocks.

| hold cell | corner | hold slack with it (ns) | with `sg13g2_buf_1` instead (ns) |
|---|---|---|---|
| fd_dly2_1 | typ_1p20V_25C | 0.188 | -0.259 |
| fd_dly2_1 | slow_1p08V_125C | 0.342 | -0.412 |
| fd_hold_1 | typ_1p20V_25C | 0.094 | -0.120 |
| fd_hold_1 | slow_1p08V_125C | 0.196 | -0.190 |
| fd_dly4_1 | typ_1p20V_25C | 2.459 | -0.259 |
| fd_dly4_1 | slow_1p08V_125C | 4.090 | -0.412 |

The worst hold slack in the whole block is 0.094 ns at typ and 0.196 ns at slow, both at
`fd_hold_1`'s stage.

## Periods

The same `run.py timing` run gives these figures.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| minimum period of the whole block (ns) | | 4.401 |
| longest deep stage (ns) | 0.715 | 1.135 |
| largest delay of a clock-tree cell (ns) | 0.201 | 0.316 |
| delay of `fd_dly4_1` in place (ns) | 2.763 | 4.611 |
| nominal period (ns) | 5.10 | 5.10 |
| fast period (ns) | 0.60 | 0.95 |

- **Nominal period.** We take the whole block's minimum period at slow and add a 15 % margin.
  That gives 5.062 ns, which we round up to 5.10 ns in `block/checker/checker.sdc`. The stage
  that sets the period is pair 1's short stage 2 (`fd_dly4_1`), not a deep path.
- **Pulse rule.** The nominal period must also be longer than every hold cell's delay at each
  corner. A one-cycle data pulse shorter than a cell's delay disappears in the Verilog models,
  which use inertial delays.
- **Fast period.** At each corner the fast period is below the 10-inverter deep stage. Half of
  it is still longer than the slowest clock-tree cell, so clock pulses reach the late flops.
- The command fails if any of these rules, the hold rules above or the minimum-pulse-width
  check is broken.

## Icarus runs

`make checker-icarus` runs `run.py timing` and then `run.py icarus`. The whole target takes
0.95 s (measured with `/usr/bin/time -f "%e s" make -s checker-icarus`).

Each run is set up as follows:

- OpenSTA writes an SDF for the corner (`write_sdf -include_typ`), and the bench annotates it
  with `$sdf_annotate`.
- The bench `block/checker/checker_tb.v` holds ARM low for stages + 2 cycles plus the number of
  cycles that `fd_dly4_1`'s delay spans (7 at the nominal period, 11 at 0.60 ns, 11 at 0.95 ns).
- ARM rises on a falling clock edge. The bench then runs 80 rising edges and stops.
- `block/checker/flag_monitor.v` produces the figures:
  - `armed` samples FLAG 100 ps after ARM rises.
  - `checked_cycles` counts rising edges from the first one after ARM.
  - A FLAG dip after arming counts as a fall once it has lasted 10 ps, the post-route bench's
    time step.
  - Any X or Z on FLAG after arming is counted in `flag_unknown`, which fails the run.

| corner | period (ns) | expected | armed | checked_cycles | flag_falls | flag_unknown | result |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 5.10 | no fall | 1 | 80 | 0 | 0 | pass |
| typ_1p20V_25C | 0.60 | falls | 1 | 80 | 1 | 0 | pass |
| slow_1p08V_125C | 5.10 | no fall | 1 | 80 | 0 | 0 | pass |
| slow_1p08V_125C | 0.95 | falls | 1 | 80 | 1 | 0 | pass |

The fault `checker_hold_cell_to_buffer` (`tests/faults/checker_hold_cell_to_buffer.patch`,
listed in `signoff/finedelay.toml`) swaps `fd_dly2_1` for `sg13g2_buf_1` in a copy of the
project. signoff's `faults` check runs `python3 block/checker/run.py icarus` on that copy, and
the run at 5.10 ns sees the flag fall at both corners.

## Icarus workarounds

- Icarus annotates an SDF IOPATH only onto a plain module path, and it refuses `ifnone` on an
  edge-sensitive path. `run.py` therefore compiles a copy of the kit's models,
  `build/checker/sg13g2_stdcell_icarus.v`, in which every path is plain and unconditioned.
  Without this copy every kit cell ran with zero delay.
- Icarus does not support timing checks. A setup or hold violation shows up only as the data a
  flop captures, never as X.
- We remove the VOLTAGE, PROCESS and TEMPERATURE lines from the SDF, because Icarus rejects the
  empty typical value that OpenSTA writes in those fields.

## Routing

`make checker-route` (`block/checker/flow/run.sh`) takes `checker.v` through ORFS (platform
ihp-sg13g2) with our LEF, Liberty and GDS added, and keeps the netlist as written.

- ORFS takes `checker.v` as its synthesised netlist (`SYNTH_NETLIST_FILES`), so Yosys never
  touches it.
- A pre-floorplan hook (`keep_netlist.tcl`) connects VDD and VSS, then puts `set_dont_touch` on
  every instance and signal net. The supplies go first because ORFS's `global_connect` skips
  dont-touch instances.
- `DONT_BUFFER_PORTS = 1`, `GPL_TIMING_DRIVEN = 0` (no `remove_buffers` in global placement),
  `SKIP_CTS_REPAIR_TIMING`, `SKIP_INCREMENTAL_REPAIR`, `SKIP_REPAIR_TIE_FANOUT` and both antenna
  repairs off. `CTS_ARGS = -clk_nets CLK` leaves clock-tree synthesis nothing to do, since CLK
  drives one buffer. Fill cells are `sg13g2_fill_1` and `sg13g2_fill_2` only.
- `masters.py` compares each master's count in the routed database with the RTL. Every count
  matches (201 instances), with 43 `sg13g2_fill_1` and 841 `sg13g2_fill_2` apart.

The figures below are from `make checker-route` on commit e576c93, with the cells as CP-SAT
and z3 draw them. The wall times are from an earlier run on commit d2f7858.

| figure | value |
|---|---|
| core area | 5446.8 um² |
| cell area, utilisation | 2317.0 um², 42.5 % |
| wire length, vias | 1277 um, 521 |
| detailed-router violations | 0 |
| wall time of `make checker-route` | 55 s with 3 threads on 8 cores, 73 s under `taskset -c 0,1` |

The router reached every pin of `fd_dly2_1`, `fd_dly4_1` and `fd_hold_1` on the platform's
tracks. signoff's `routed` check passes on this database and GDS: the block uses every row cell
as drawn, the kit's DRC finds no violation, and LVS matches 1248 devices.

`make checker-route` then runs the Icarus bench on the routed netlist (`6_final.v`), with an
SDF that OpenSTA writes from it and the wires that ORFS extracted (`6_final.spef`, typical RC,
read at both corners). Every run passes as on the RTL: armed, 80 checked cycles, no fall at
5.10 ns and one fall at the fast period, at both corners.

## Post-route ngspice

signoff extracts the routed GDS (`signoff extract signoff/finedelay.toml checker_block`: 1273
transistors, 8675 wire capacitors, C only) and runs two `command` benches on that netlist at
each corner through `benches/checker/flag_bench.py`. The script writes the deck, runs one
single-thread ngspice from a zero start (`uic`; the extraction's floating metal pieces keep
an operating point from converging), saves CLK, ARM and FLAG at a 10 ps maximum step, and
counts from the waveform:

- a fall is FLAG crossing below 0.5 VDD after ARM has risen through 0.5 VDD;
- `armed` is 1 when FLAG stands at or above 0.9 VDD 100 ps after ARM rises;
- `checked_cycles` counts rising CLK edges after ARM rises.

ARM stays low for the same arming cycles as in Icarus (7 at 5.10 ns, 11 at the fast periods).
Figures from `signoff run build/checker/benches/benches.toml --only spec -j 2 -v`, a trial
configuration with the same benches, on the block as routed with the cells of commit d2f7858.
In CI on commit f333f7b, with the cells redrawn by CP-SAT and z3, `signoff run
signoff/finedelay.toml` met all five checker rows again at both corners.

| bench | corner | period (ns) | armed | checked_cycles | flag_falls | CPU minutes |
|---|---|---|---|---|---|---|
| checker_run | typ_1p20V_25C | 5.10 | 1 | 64 | 0 | 23.65 |
| checker_run | slow_1p08V_125C | 5.10 | 1 | 64 | 0 | 24.60 |
| checker_fast | typ_1p20V_25C | 0.60 | 1 | 14 | 1 | 1.29 |
| checker_fast | slow_1p08V_125C | 0.95 | 1 | 14 | 1 | 1.44 |

At the nominal period FLAG never went below 0.999 VDD after arming at slow. At the fast
period the first mismatch comes from pair 1, whose short stage with `fd_dly4_1` is the longest
stage of the block; pair 0's deep path registers its first mismatch later, after the 14
checked cycles.

A 10 ns slice at the slow corner took 21.3 s of CPU on the extraction and 17.8 s on the
schematic. `minutes` is twice the slowest estimate, 37 for `checker_run` and 3 for
`checker_fast`. The same deck took 17.2 CPU minutes in one run and 24.6 in another on a loaded
machine.

## Not run

- The routed block's timing in OpenROAD with a slow RC corner, and antennas.
- Hold at the fast corner.
- A post-route run of the hold-cell fault: the fault runs the Icarus bench on the RTL.

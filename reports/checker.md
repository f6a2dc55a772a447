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

ARM is the only reset. The 16 pipeline flops are our `fd_dfftgk_1` (CLK, D, Q, rising edge, no
reset), so the block needs no tie cell.

- A 7-bit PRBS (x^7 + x^6 + 1, XNOR feedback) in `sg13g2_dfrbpq_1` uses ARM as reset. With
  XNOR feedback the all-zero reset state is a valid seed.
- There are two pairs of four-stage pipelines. Pair 0 takes PRBS bit 6 and pair 1 takes bit 3.
  Each stage ends in an `fd_dfftgk_1`.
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
`cells/fd_*.spice`. A multi-finger device counts once.

| master | instances | transistors |
|---|---|---|
| fd_dfftgk_1 | 16 | 320 |
| sg13g2_dfrbpq_1 | 9 | 288 |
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
| total | 200 | 1,052 |

`tests/test_checker.py` holds these instance counts against the netlist. Our flop has 20
transistors against the kit flop's 32, so the pipeline is 192 transistors smaller than with
`sg13g2_dfrbpq_1`, and the tie cell is gone.

## Clock tree and hold need

CLK drives `clock_root` (`sg13g2_buf_4`), which drives `clock_launch_buffer` (`sg13g2_buf_8`)
for 22 flops. A late branch from the same trunk, made of three `sg13g2_dlygate4sd2_1` and one
`sg13g2_dlygate4sd1_1`, clocks the stage-2 capture flops of both short paths from its end
(`clock_late`) and pair 0's stage-4 capture flop from the tap after its third gate
(`clock_late_node3`). These branches are the stated hold needs.

We check the hold need with `python block/checker/run.py timing`. This command also times a
second netlist, `build/checker/checker_without_hold_cells.v`, in which each hold cell is
replaced by `sg13g2_buf_1`. All timing uses OpenSTA with no wires, the kit's Liberty and ours
at the same corner, and propagated clocks. The capture clock lag is the rising clock arrival at
the capture flop less that at the flop which launches the stage.

| hold cell | corner | hold slack with it (ns) | with `sg13g2_buf_1` instead (ns) | capture clock lag (ns) |
|---|---|---|---|---|
| fd_dly2_1 | typ_1p20V_25C | 0.217 | -0.243 | 0.569 |
| fd_dly2_1 | slow_1p08V_125C | 0.346 | -0.395 | 0.901 |
| fd_hold_1 | typ_1p20V_25C | 0.144 | -0.110 | 0.437 |
| fd_hold_1 | slow_1p08V_125C | 0.215 | -0.181 | 0.688 |
| fd_dly4_1 | typ_1p20V_25C | 2.492 | -0.243 | 0.569 |
| fd_dly4_1 | slow_1p08V_125C | 4.040 | -0.395 | 0.901 |

Every stage fails hold without its hold cell and passes with it, at both corners. The worst
hold slack in the whole block is 0.144 ns at typ and 0.215 ns at slow, both at `fd_hold_1`'s
stage. These and the period figures below come from `make checker-icarus` under
`taskset -c 0-3` on the tree committed with this report, with the Liberty that carries
`fd_dfftgk_1` as drawn with clock inverters of 0.50/0.75 um.

## Periods

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| minimum period of the whole block (ns) | | 4.514 |
| longest deep stage (ns) | 0.800 | 1.259 |
| largest delay of a clock-tree cell (ns) | 0.199 | 0.314 |
| delay of `fd_dly4_1` in place (ns) | 2.747 | 4.566 |
| nominal period (ns) | 5.25 | 5.25 |
| fast period (ns) | 0.60 | 0.95 |

- **Nominal period.** We take the whole block's minimum period at slow and add a 15 % margin.
  That gives 5.191 ns, which we round up to the next 0.05 ns, 5.25 ns in
  `block/checker/checker.sdc`. The stage that sets the period is pair 1's short stage 2
  (`fd_dly4_1`), not a deep path.
- **Pulse rule.** The nominal period must also be longer than every hold cell's delay at each
  corner. A one-cycle data pulse shorter than a cell's delay disappears in the Verilog models,
  which use inertial delays.
- **Fast period.** At each corner the fast period is below the 10-inverter deep stage. Half of
  it is still longer than the slowest clock-tree cell, so clock pulses reach the late flops.
- The command fails if any of these rules, the hold rules above or the minimum-pulse-width
  check is broken.

## Icarus runs

`make checker-icarus` runs `run.py timing` and then `run.py icarus`.

Each run is set up as follows:

- OpenSTA writes an SDF for the corner (`write_sdf -include_typ`), and the bench annotates it
  with `$sdf_annotate`.
- The bench `block/checker/checker_tb.v` holds ARM low for stages + 2 cycles plus the number of
  cycles that `fd_dly4_1`'s delay spans (7 at the nominal period, 11 at 0.60 ns, 11 at 0.95 ns).
- ARM rises on a falling clock edge. The bench then runs 80 rising edges and stops.
- `block/checker/flag_monitor.v` produces the figures:
  - `armed` samples FLAG 100 ps after ARM rises.
  - `checked_cycles` counts rising edges from the first one after ARM.
  - A FLAG dip after arming counts as a fall once it has lasted 10 ps, so that a zero-width
    glitch between two events at one simulation time does not count.
  - Any X or Z on FLAG after arming is counted in `flag_unknown`, which fails the run.
- `fd_dfftgk_1` takes its clock-to-Q from the SDF. Icarus annotates the edge path of
  `verilog/fd_dfftgk_1.v` as it stands, so this model needs no plain copy.

| corner | period (ns) | expected | armed | checked_cycles | flag_falls | flag_unknown | result |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 5.25 | no fall | 1 | 80 | 0 | 0 | pass |
| typ_1p20V_25C | 0.60 | falls | 1 | 80 | 1 | 0 | pass |
| slow_1p08V_125C | 5.25 | no fall | 1 | 80 | 0 | 0 | pass |
| slow_1p08V_125C | 0.95 | falls | 1 | 80 | 1 | 0 | pass |

The fault `checker_hold_cell_to_buffer` (`tests/faults/checker_hold_cell_to_buffer.patch`,
listed in `signoff/finedelay.toml`) swaps `fd_dly2_1` for `sg13g2_buf_1` in a copy of the
project. We ran `python3 block/checker/run.py icarus` on a copy of the tree without `build/`,
with the patch applied, at 5.20 ns on the drawing before the pin-access change. The runs at the
nominal period print `FAIL (FLAG fell)` at both corners, with one fall each, and the fast runs
pass as before. signoff's `faults` check gave the same lines in the whole run below.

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
- `masters.py` compares each master's count in the routed database with the RTL.

The figures below are from `taskset -c 5,6,7 make checker-icarus checker-route` on the tree
committed with this report, with the cells' GDS as `finedelay build` drew them for that commit
(the make run was told to take them as they were).

| figure | value |
|---|---|
| instances, as in the RTL | 200 |
| fill cells | 51 `sg13g2_fill_1`, 831 `sg13g2_fill_2` |
| core area | 5446.8 um² |
| cell area, utilisation | 2338.8 um², 42.9 % |
| wire length, vias | 1157 um, 501 |
| detailed-router violations | 0 |
| wall time of ORFS | 62 s on 3 cores |

The router reached every pin. Metal2 runs vertically on this kit, and the cell's generator
keeps a Metal2 channel from each input pin's grid point up or down to the row's edge, clear of
the cell's own Metal2 joins. In `fd_dfftgk_1` all three joins now lie above y 2.035 um, and
CLK and D are left open below. Detailed routing ended with no violation (`5_2_route.log`).
An earlier drawing, which kept only the Via1 landing clear, left CLK between joins at y 0.925
and 2.035 um. The router then needed 23 iterations and 16 min 35 s to clear Metal2 spacing and
short violations at two CLK pins.

signoff's `routed` check (`taskset -c 5,6,7 signoff run signoff/finedelay.toml --only routed
-v`) passes on this database and GDS in every item of the block itself. The block uses every
row cell as drawn, `fd_dfftgk_1` included, the kit's DRC finds no violation, and LVS matches
1052 devices. The one failing item is the pending row `finedelay:routed:uses/fd_dfftgk_1`,
which signoff asked to remove, as nothing failed under it. It is removed.

`make checker-route` then runs the Icarus bench on the routed netlist (`6_final.v`), with an
SDF that OpenSTA writes from it and the wires that ORFS extracted (`6_final.spef`, typical RC,
read at both corners). Every run passes as on the RTL: armed, 80 checked cycles, no fall at
5.25 ns and one fall at the fast period, at both corners.

## Post-route ngspice

signoff extracts the routed GDS as the `[[cell]]` `checker_block`. In the whole run below the
extraction holds 1077 transistors (538 nmos, 539 pmos), 8178 wire capacitors and 883 resistors
of 1e15 ohm that tie floating pieces to ground. Two `command` benches run on that netlist at
each corner through `benches/checker/flag_bench.py`. `checker_run` checks 64 cycles at the
nominal period, and `checker_fast` checks 14 cycles at the fast period, where FLAG must fall.

The script writes the deck and runs one single-thread ngspice. The run starts from zero
(`uic`) because the extraction's floating metal pieces keep an operating point from
converging. The deck saves CLK, ARM and FLAG, and the script counts from the waveform.

- A fall is FLAG crossing below 0.5 VDD after ARM has risen through 0.5 VDD.
- `armed` is 1 when FLAG stands at or above 0.9 VDD 100 ps after ARM rises.
- `checked_cycles` counts rising CLK edges after ARM rises.

ARM stays low for the same arming cycles as in Icarus (7 at the nominal period, 11 at the fast periods).

| bench | corner | period (ns) | armed | checked_cycles | flag_falls | time points | Newton iterations | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| checker_run | typ_1p20V_25C | 5.20 | 1 | 64 | 0 | 8680 | 46369 | 8.35 |
| checker_run | slow_1p08V_125C | 5.20 | 1 | 64 | 0 | 8229 | 46578 | 8.49 |
| checker_fast | typ_1p20V_25C | 0.60 | 1 | 14 | 1 | 1271 | 6381 | 0.97 |
| checker_fast | slow_1p08V_125C | 0.95 | 1 | 14 | 1 | 1270 | 6300 | 0.99 |

These rows come from the whole sign-off run below, made at 5.20 ns on the drawing before the
pin-access change. Every checker spec row was met at both corners. The clean-clone CI run
runs the same benches again on the block as routed now.

### Solver and time step

The deck holds `.options klu trtol=1` and `.tran 100p STOP 0 1n uic`. ngspice picks its own
time steps up to a TMAX of 1 ns, solves the matrix with KLU in place of Sparse 1.3, and holds
the local truncation error to trtol=1 instead of its default of 7. STOP is 71 periods for
`checker_run`, 372.75 ns at 5.25 ns. For `checker_fast` it is 15 ns at typ_1p20V_25C and 23.75 ns at
slow_1p08V_125C.

The ngspice 45 on this machine is built with KLU and prints `Using KLU as Direct Linear Solver`
when the option takes effect. It skips an option it does not know without a message, so the
script fails a run whose log lacks that line, just as it fails a run with an ngspice error or
a waveform that stops short. The log also holds ngspice's counts of Newton iterations and time
points.

### Step setting with `fd_dfftgk_1`

Once `fd_dfftgk_1` was in the pipeline, we timed `checker_run` under the deck's own steps
against Sparse 1.3 at a fixed 10 ps step, the deck the own steps were first checked against.
`benches/checker/step_trial.py` runs the bench's deck under either setting, also saves the Q of
every flop, and writes the bit each of the 25 flops holds 50 ps before each rising CLK edge
after arming. Its `compare` command names every bit where two such files differ.

Each trial was one `signoff sim build/trial/finedelay_trial.toml trial_own` (or `trial_fixed`)
`--corner CORNER --schematic -j 1` on one core. `build/trial/finedelay_trial.toml` is an
uncommitted copy of `signoff/finedelay.toml` with the two trial benches
(`step_trial.py simulate nominal --setting own` or `--setting fixed`, `--checked-cycles 64`).
These runs simulated the block's schematic from the RTL, not the post-route extraction, at the
nominal period of that time, 5.35 ns (STOP 379.85 ns).

| setting | corner | armed | checked_cycles | flag_falls | time points | Newton iterations | CPU minutes | wall minutes |
|---|---|---|---|---|---|---|---|---|
| own steps, KLU, trtol=1 | typ_1p20V_25C | 1 | 64 | 0 | 9433 | 50224 | 7.10 | 7.14 |
| own steps, KLU, trtol=1 | slow_1p08V_125C | 1 | 64 | 0 | 9107 | 50753 | 6.33 | 6.35 |
| fixed 10 ps, Sparse 1.3 | typ_1p20V_25C | 1 | 64 | 0 | 38776 | 106910 | 15.89 | 15.93 |
| fixed 10 ps, Sparse 1.3 | slow_1p08V_125C | 1 | 64 | 0 | 38775 | 114200 | 22.46 | 22.69 |

At each corner the two settings captured the same bits in all 25 flops over all 64 edges
(`step_trial.py compare` on the two bits files). The own steps took 45 % of the fixed step's
wall time at typ and 28 % at slow, so the product bench keeps KLU with its own steps.

### Earlier trials on the block with kit flip-flops

These trials chose the deck. They ran on the block as it was before `fd_dfftgk_1`, with
25 `sg13g2_dfrbpq_1`, one `sg13g2_tiehi` and a nominal period of 5.10 ns. The base build
(`make library`, `make checker-icarus`, `make checker-route`, then `signoff extract`) routed
and extracted the block from commit 6f359dc. The commits since then, up to 9be25ca, change
Liberty attributes (`dont_use` and footprints), the recipes that write them, the limits and
the hold-repair study. None of these reaches the block's netlist, LEF or GDS.

Each trial is one `signoff sim` of one bench at one corner with its own `--out`, pinned by
`taskset` to one of cores 2 to 7, with up to six running at once. The trials used a copy of
`signoff/finedelay.toml` under `build/trial/` with `patience = 3`, and the script took the
`.tran` arguments and the options from environment variables. The final script has no such
switch. The rows of the chosen setting come from the final script run through
`signoff/finedelay.toml` itself.

| setting | `.options` | `.tran` | TMAX |
|---|---|---|---|
| sparse 10p (old deck) | none | `.tran 10p STOP 0 10p uic` | 10 ps |
| sparse 100p | none | `.tran 100p STOP uic` | 100 ps, as min(TSTEP, STOP/50) |
| klu 10p | `klu` | `.tran 10p STOP 0 10p uic` | 10 ps |
| klu 100p | `klu` | `.tran 100p STOP uic` | 100 ps, as min(TSTEP, STOP/50) |
| klu 1n | `klu` | `.tran 100p STOP 0 1n uic` | 1 ns |
| klu 100p gear | `klu method=gear` | `.tran 100p STOP uic` | 100 ps, as min(TSTEP, STOP/50) |
| klu 1n gear | `klu method=gear` | `.tran 100p STOP 0 1n uic` | 1 ns |
| klu 1n reltol 3e-3 | `klu reltol=3e-3` | `.tran 100p STOP 0 1n uic` | 1 ns |
| klu 1n reltol 1e-2 | `klu reltol=1e-2` | `.tran 100p STOP 0 1n uic` | 1 ns |
| klu 1n trtol 3 | `klu trtol=3` | `.tran 100p STOP 0 1n uic` | 1 ns |
| klu 1n trtol 2 | `klu trtol=2` | `.tran 100p STOP 0 1n uic` | 1 ns |
| klu 1n trtol 1 (chosen) | `klu trtol=1` | `.tran 100p STOP 0 1n uic` | 1 ns |
| reference 2p | `klu trtol=1` | `.tran 1p STOP 0 2p uic` | 2 ps |

In these trials STOP was 362.1 ns for `checker_run`, and `checker_fast` ran with the STOP it
has now.

#### `checker_run` at 5.10 ns, kit flip-flops

| setting | corner | armed | checked_cycles | flag_falls | time points | Newton iterations | CPU minutes |
|---|---|---|---|---|---|---|---|
| sparse 10p (old deck) | typ_1p20V_25C | 1 | 64 | 0 | 37073 | 103578 | 27.76 |
| sparse 10p (old deck) | slow_1p08V_125C | 1 | 64 | 0 | 37073 | 107875 | 28.40 |
| sparse 100p | typ_1p20V_25C | 1 | 64 | 0 | 5328 | 28981 | 8.20 |
| sparse 100p | slow_1p08V_125C | 1 | 64 | 0 | 5044 | 26634 | 7.39 |
| klu 10p | typ_1p20V_25C | 1 | 64 | 0 | 37073 | 103578 | 22.92 |
| klu 10p | slow_1p08V_125C | 1 | 64 | 0 | 37073 | 107875 | 23.53 |
| klu 100p | typ_1p20V_25C | 1 | 64 | 0 | 5328 | 28981 | 5.77 |
| klu 100p | slow_1p08V_125C | 1 | 64 | 0 | 5044 | 26634 | 5.39 |
| klu 1n | typ_1p20V_25C | 1 | 64 | 0 | 3705 | 26046 | 5.12 |
| klu 1n | slow_1p08V_125C | 1 | 64 | 0 | 3386 | 25687 | 5.07 |
| klu 100p gear | typ_1p20V_25C | 1 | 64 | 0 | 6258 | 31373 | 6.22 |
| klu 1n gear | typ_1p20V_25C | 1 | 64 | 0 | 4967 | 28691 | 5.42 |
| klu 1n gear | slow_1p08V_125C | 1 | 64 | 0 | 4628 | 29946 | 5.86 |
| klu 1n reltol 3e-3 | typ_1p20V_25C | failed | failed | failed | | | |
| klu 1n reltol 3e-3 | slow_1p08V_125C | failed | failed | failed | | | |
| klu 1n reltol 1e-2 | typ_1p20V_25C | failed | failed | failed | | | |
| klu 1n reltol 1e-2 | slow_1p08V_125C | failed | failed | failed | | | |
| klu 1n trtol 3 | typ_1p20V_25C | 1 | 64 | 0 | 5183 | 29914 | 6.82 |
| klu 1n trtol 3 | slow_1p08V_125C | 1 | 64 | 0 | 4620 | 27917 | 6.15 |
| klu 1n trtol 2 | typ_1p20V_25C | 1 | 64 | 0 | 6130 | 33553 | 7.59 |
| klu 1n trtol 2 | slow_1p08V_125C | 1 | 64 | 0 | 5664 | 32693 | 7.30 |
| klu 1n trtol 1 (chosen) | typ_1p20V_25C | 1 | 64 | 0 | 8213 | 43767 | 9.74 |
| klu 1n trtol 1 (chosen) | slow_1p08V_125C | 1 | 64 | 0 | 7599 | 41204 | 9.40 |

#### `checker_fast` at 0.60 ns (typ_1p20V_25C) and 0.95 ns (slow_1p08V_125C), kit flip-flops

The first fall is the time of FLAG's first fall after arming, counted from the start of the
run. Time points are the steps that ngspice accepted.

| setting | corner | armed | checked_cycles | flag_falls | first fall (ns) | time points | Newton iterations | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| sparse 10p (old deck) | typ_1p20V_25C | 1 | 14 | 1 | 12.152 | 1811 | 6835 | 2.31 |
| sparse 10p (old deck) | slow_1p08V_125C | 1 | 14 | 1 | 20.192 | 2662 | 8990 | 2.73 |
| sparse 100p | typ_1p20V_25C | 1 | 14 | 1 | 12.784 | 709 | 3457 | 1.31 |
| sparse 100p | slow_1p08V_125C | 1 | 14 | 1 | 21.200 | 732 | 3670 | 1.30 |
| klu 10p | typ_1p20V_25C | 1 | 14 | 1 | 12.152 | 1811 | 6835 | 1.37 |
| klu 10p | slow_1p08V_125C | 1 | 14 | 1 | 20.192 | 2662 | 8990 | 2.03 |
| klu 100p | typ_1p20V_25C | 1 | 14 | 1 | 12.784 | 709 | 3457 | 0.64 |
| klu 100p | slow_1p08V_125C | 1 | 14 | 1 | 21.200 | 732 | 3670 | 0.69 |
| klu 1n | typ_1p20V_25C | 1 | 14 | 1 | 12.784 | 709 | 3457 | 0.81 |
| klu 1n | slow_1p08V_125C | 1 | 14 | 1 | 21.200 | 730 | 3806 | 0.83 |
| klu 1n gear | typ_1p20V_25C | 1 | 14 | 1 | 12.773 | 836 | 4179 | 0.81 |
| klu 1n gear | slow_1p08V_125C | 1 | 14 | 1 | 21.183 | 854 | 4359 | 0.83 |
| klu 1n trtol 3 | typ_1p20V_25C | 1 | 14 | 1 | 12.161 | 889 | 4238 | 1.08 |
| klu 1n trtol 3 | slow_1p08V_125C | 1 | 14 | 1 | 20.210 | 868 | 4303 | 1.08 |
| klu 1n trtol 2 | typ_1p20V_25C | 1 | 14 | 1 | 12.157 | 917 | 4504 | 1.17 |
| klu 1n trtol 2 | slow_1p08V_125C | 1 | 14 | 1 | 20.209 | 930 | 4465 | 1.10 |
| klu 1n trtol 1 (chosen) | typ_1p20V_25C | 1 | 14 | 1 | 12.155 | 1136 | 5557 | 1.33 |
| klu 1n trtol 1 (chosen) | slow_1p08V_125C | 1 | 14 | 1 | 20.200 | 1127 | 5456 | 1.35 |
| reference 2p | typ_1p20V_25C | 1 | 14 | 1 | 12.151 | 7822 | 23320 | 4.45 |
| reference 2p | slow_1p08V_125C | 1 | 14 | 1 | 20.192 | 12170 | 36301 | 6.88 |

CPU minutes are the user and system time of ngspice that the bench prints. They follow the
load on the machine. The chosen deck, run once more through the trial switch, took 8.58 and
8.19 CPU minutes in `checker_run` and 0.98 and 1.01 in `checker_fast` (typ, then slow), with
the same time points and iterations as in the tables. We therefore compare settings by their
Newton iterations, which do not move from run to run.

#### Results of the earlier trials

- KLU leaves the time points and the iterations as they are, and the waveforms agree to
  within 0.2 nV. It cuts the matrix work. In `checker_run` at typ with a 100 ps TMAX, the
  factor time fell from 149 s to 40 s and the solve time from 28 s to 7 s. Loading the matrix,
  which evaluates the devices, now takes most of a run (415 s).
- ngspice's own steps take about a seventh of the old deck's time points at a 100 ps TMAX and
  a tenth at 1 ns. About half of the points that remain in klu 1n at typ lie in the 0.3 ns
  after a clock edge.
- With the default trtol, FLAG's first fall in `checker_fast` comes one clock cycle later than
  in the old deck and in the 2 ps reference, at both corners, whether TMAX is 100 ps or 1 ns
  and with gear too. The figures still agree because the bench counts falls and does not time
  them. trtol=3 and trtol=2 put the fall back in its cycle, up to 18 ps late. trtol=1 keeps it
  within 8 ps of the reference.
- Gear integration took more iterations than the trapezoidal rule at the same TMAX.
- Both looser reltol values stopped `checker_run` with `Timestep too small` at node
  `xchecker.xpair0_short_flop4_net8`, and the bench failed those runs. At reltol=1e-2 the
  waveform up to that point showed a false FLAG fall at the nominal period.
- In every run that finished, FLAG stayed above 0.99 VDD after arming at the nominal period.

We keep klu 1n trtol 1. klu 1n is the cheapest setting whose figures agree with the old deck,
but its fast-period fall moves by a whole cycle, so its timing is not the old deck's. trtol=1
is the tighter of ngspice's two customary values, and the only setting with ngspice's own
steps that keeps that fall within 10 ps of the reference at both corners. `checker_run` still
takes more than 6 CPU minutes a corner with it.

The Icarus flag monitor still counts a dip as a fall once it has lasted 10 ps (`MIN_DIP_PS` in
`block/checker/flag_monitor.v`). That figure came from the old deck's fixed step. The
post-route bench counts every crossing, whatever its width.

#### Not run in the earlier trials

- klu 100p gear at slow_1p08V_125C and in `checker_fast`.
- The two reltol settings in `checker_fast`, after both failed in `checker_run`.
- The 2 ps reference in `checker_run`.

### Inside a whole sign-off run

signoff's time-out is wall time, and it starts its checks together. We ran
`taskset -c 6,7 signoff run signoff/finedelay.toml` once in the working tree, with the block at
5.20 ns on the drawing before the pin-access change, rather than in a clean clone, so the stages
before sign-off were not timed. The run took 23.4 minutes (1404 s) and ended SIGNOFF FAIL, for two reasons outside the
benches. `routed` failed only on the pending row `finedelay:routed:uses/fd_dfftgk_1`, which is
now met, and `faults` gave ERROR because the fault `dfftgk_keeper_wide` could not draw its
patched flop (z3 stopped at its resource limit). `spec` was OPEN on the rows of cells not built
yet, and every bench row passed.

With z3's resource limit raised from 1e9 to 3e9 in `src/finedelay/tracks.py`, a later
`taskset -c 5,6,7 signoff run signoff/finedelay.toml --only faults -v` caught all three faults
in 1926 s. The patched flop drew in about 10.5 minutes and gave 351 failed skewed writes. Most
of the rest was the check's clean copy, which ran every spec bench one at a time.

The end of a bench is the time its slower corner ended, counted from the start of
`signoff run`, from the times of each corner's log under `build/signoff/finedelay/spec/`.

| bench | `minutes` in the configuration | end of its slower corner (minutes) | 2.2 times that |
|---|---|---|---|
| dfftgk_skew | 3 | 0.82 | 1.8 |
| dfftgk_chain | 5 | 1.08 | 2.4 |
| checker_run | 27 | 9.80 | 21.6 |
| checker_fast | 30 | 10.80 | 23.8 |

signoff ran two corners at a time. Both `dfftgk_skew` corners came first, then `dfftgk_chain`,
then the two `checker_run` corners side by side, and each `checker_fast` corner after one
`checker_run` corner had ended. Every bench's `minutes` still holds 2.2 times its end.

#### Earlier runs

The `minutes` of `checker_run` and `checker_fast` in `signoff/finedelay.toml` come from two
earlier runs on the block with kit flip-flops. We ran `.ci/run` twice on a clean clone with an
empty HOME under `taskset -c 0,1`. The first run, on commit 1723566, had the benches' `minutes`
raised to 60 in that clone only, so that no bench could time out. The second, on commit
ca95364, had the `minutes` set from the first. Both ended SIGNOFF OPEN with
the same 13 checks passed as before, and all five checker rows met at both corners. signoff
ran the two `checker_run` corners side by side from its start and each `checker_fast` corner
after one of them had ended.

| bench | corner | CPU minutes | wall minutes of the run | run ends after the start of `signoff run` (minutes) |
|---|---|---|---|---|
| checker_run, 1723566 | typ_1p20V_25C | 9.32 | 9.34 | 9.8 |
| checker_run, 1723566 | slow_1p08V_125C | 8.55 | 8.58 | 9.7 |
| checker_fast, 1723566 | typ_1p20V_25C | 1.19 | 1.20 | 11.1 |
| checker_fast, 1723566 | slow_1p08V_125C | 1.19 | 1.20 | 11.1 |
| checker_run, ca95364 | typ_1p20V_25C | 10.95 | 10.97 | 11.9 |
| checker_run, ca95364 | slow_1p08V_125C | 10.41 | 10.49 | 11.5 |
| checker_fast, ca95364 | typ_1p20V_25C | 1.41 | 1.41 | 13.0 |
| checker_fast, ca95364 | slow_1p08V_125C | 1.34 | 1.35 | 13.3 |
| checker_run, 5e5cb29 | typ_1p20V_25C | 9.79 | 9.80 | 11.6 |
| checker_run, 5e5cb29 | slow_1p08V_125C | 9.65 | 9.68 | 14.3 |
| checker_fast, 5e5cb29 | typ_1p20V_25C | 1.43 | 1.44 | 4.6 |
| checker_fast, 5e5cb29 | slow_1p08V_125C | 1.30 | 1.31 | 3.1 |
| checker_run, 7ccd661 | typ_1p20V_25C | 10.65 | 10.71 | 13.1 |
| checker_run, 7ccd661 | slow_1p08V_125C | 10.20 | 10.21 | 12.5 |
| checker_fast, 7ccd661 | typ_1p20V_25C | 1.76 | 1.77 | 14.2 |
| checker_fast, 7ccd661 | slow_1p08V_125C | 1.67 | 1.68 | 14.8 |

The same deck took 17 % more CPU time in the second run. In the clean-clone run of 5e5cb29,
with `fd_dfftgk_1` in the pipeline, signoff ran `checker_fast` first and `arcs` beside the
benches, so the slow `checker_run` corner started only after both `checker_fast` corners.
In the run of 7ccd661 every stage before sign-off took up to twice as long as in that of
5e5cb29, and signoff ran both `checker_run` corners first. Each bench's `minutes` in
`signoff/finedelay.toml` is at least 2.2 times the latest of its ends, counted from the start
of `signoff run`, so that it holds whether signoff's clock starts with the run or with the
check: 32 for `checker_run` and 33 for `checker_fast`.

## Not run

- The routed block's timing in OpenROAD with a slow RC corner, and antennas.
- Hold at the fast corner.
- A post-route run of the hold-cell fault: the fault runs the Icarus bench on the RTL.
- The step-setting trial on the post-route extraction. It ran on the schematic only.
- `.ci/run` on a clean clone with `fd_dfftgk_1` in the block, so the stage times of a whole CI
  run, the routing stage above included, are not measured on two cores.

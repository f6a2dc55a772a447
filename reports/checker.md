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
  - A FLAG dip after arming counts as a fall once it has lasted 10 ps, so that a zero-width
    glitch between two events at one simulation time does not count.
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

signoff extracts the routed GDS with `signoff extract signoff/finedelay.toml checker_block`,
which gives 1273 transistors and 8675 wire capacitors (C only). Two `command` benches run on
that netlist at each corner through `benches/checker/flag_bench.py`. `checker_run` checks 64
cycles at the nominal period, and `checker_fast` checks 14 cycles at the fast period, where
FLAG must fall.

The script writes the deck and runs one single-thread ngspice. The run starts from zero
(`uic`) because the extraction's floating metal pieces keep an operating point from
converging. The deck saves CLK, ARM and FLAG, and the script counts from the waveform.

- A fall is FLAG crossing below 0.5 VDD after ARM has risen through 0.5 VDD.
- `armed` is 1 when FLAG stands at or above 0.9 VDD 100 ps after ARM rises.
- `checked_cycles` counts rising CLK edges after ARM rises.

ARM stays low for the same arming cycles as in Icarus (7 at 5.10 ns, 11 at the fast periods).

### Solver and time step

The deck holds `.options klu trtol=1` and `.tran 100p STOP 0 1n uic`. ngspice picks its own
time steps up to a TMAX of 1 ns, solves the matrix with KLU in place of Sparse 1.3, and holds
the local truncation error to trtol=1 instead of its default of 7.

The ngspice 45 on this machine is built with KLU and prints `Using KLU as Direct Linear Solver`
when the option takes effect. It skips an option it does not know without a message, so the
script fails a run whose log lacks that line, just as it fails a run with an ngspice error or
a waveform that stops short. The log also holds ngspice's counts of Newton iterations and time
points.

### Trials

The base build (`make library`, `make checker-icarus`, `make checker-route`, then `signoff
extract`) routed and extracted the block from commit 6f359dc. The commits since then, up to
9be25ca, change Liberty attributes (`dont_use` and footprints), the recipes that write them,
the limits and the hold-repair study. None of these reaches the block's netlist, LEF or GDS.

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

STOP is 362.1 ns for `checker_run`. For `checker_fast` it is 15 ns at typ_1p20V_25C and
23.75 ns at slow_1p08V_125C.

#### `checker_run` at 5.10 ns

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

#### `checker_fast` at 0.60 ns (typ_1p20V_25C) and 0.95 ns (slow_1p08V_125C)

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

### Results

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

### Inside a whole sign-off run

signoff's time-out is wall time, and it starts its checks together. We ran `.ci/run` twice on
a clean clone with an empty HOME under `taskset -c 0,1`. The first run, on commit 1723566, had
the benches' `minutes` raised to 60 in that clone only, so that no bench could time out. The
second, on commit ca95364, had the `minutes` set from the first. Both ended SIGNOFF OPEN with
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

The same deck took 17 % more CPU time in the second run. Each bench's `minutes` in
`signoff/finedelay.toml` is at least 2.2 times the latest of its ends, counted from the start
of `signoff run`, so that it holds whether signoff's clock starts with the run or with the
check: 27 for `checker_run` and 30 for `checker_fast`. The stages before sign-off took at most
7.4 minutes in these runs, so they and the largest `minutes` add up to 38 minutes.

### Not run in these trials

- klu 100p gear at slow_1p08V_125C and in `checker_fast`.
- The two reltol settings in `checker_fast`, after both failed in `checker_run`.
- The 2 ps reference in `checker_run`.

## Not run

- The routed block's timing in OpenROAD with a slow RC corner, and antennas.
- Hold at the fast corner.
- A post-route run of the hold-cell fault: the fault runs the Icarus bench on the RTL.

# finedelay

Hold-fix, delay and clocking cells for IHP SG13G2 (the ihp-sg13g2 kit under `$PDK_ROOT`),
generated with KLayout's Python module `klayout.db`. The cells abut `sg13g2_stdcell` rows
(3.78 um high, 0.48 um sites), carry their own well ties, and come with the views a flow needs:
GDS, LEF, Liberty at two corners, Verilog and a SPICE schematic.

## Two commands

    make library    # the main job: every cell's GDS, LEF, extraction, Liberty and Verilog under build/
    make test       # what CI runs: tests, build, extraction, characterisation, report, sign-off

Both set up their own Python environment (`.venv`, from `pyproject.toml`) on first use.
`.ci/run` also installs the system packages they need, then runs `make test`.

## What the project needs on the machine

- `$PDK_ROOT` holding `ihp-sg13g2` (0.3.0). No other kit is accepted.
- Python 3.11 or newer with `venv`; `make`.
- `signoff`, the sign-off tool. It runs the kit's KLayout DRC, Magic and Netgen for LVS and
  extraction, and ngspice.
- OpenSTA (`sta`), Icarus Verilog (`iverilog`, `vvp`), OpenROAD and OpenROAD-flow-scripts
  under `$FLOW_HOME` with its ihp-sg13g2 platform, for the checker block and the hold-repair
  study. `.ci/run` takes `/opt/orfs/flow` where `$FLOW_HOME` is not set.
- `make test` stops with `missing tool: NAME` if one of signoff, magic, netgen, ngspice,
  klayout, sta, iverilog, vvp or openroad is not on `PATH`.

Only a last line `SIGNOFF PASS` from `signoff run signoff/finedelay.toml` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`, which `make test` prints at its end.

## Cells

| cell | function | stages, k x W n / W p x L (um) | width | hold delay, typ |
|---|---|---|---|---|
| fd_dly2_1 | X = A | 2 x 0.15/0.15 x 0.25, 3 x 0.30/0.60 x 0.27 | 7 sites (3.36 um) | 610.4 ps |
| fd_dly4_1 | X = A | 2 x 0.15/0.15 x 0.25, 4 x 0.30/0.30 x 0.38 twice, 3 x 0.30/0.30 x 0.13 | 17 sites (8.16 um) | 2836.2 ps |
| fd_hold_1 | X = A | 1 x 0.15/0.15 x 0.25, 2 x 0.30/0.30 x 0.25 | 5 sites (2.40 um) | 343.4 ps |

A stage of k devices in series per side, all gates on the stage input. Hold delay is the lesser
of rise and fall at 96.6 ps input and 5 fF, on the extracted cell (`make report`,
`reports/area.md`). All three pass signoff's drawn checks and its logic, liberty and arcs checks at
`typ_1p20V_25C` and `slow_1p08V_125C`.

`fd_dfftgk_1` is a transmission-gate flip-flop with uninterrupted weak keepers and no reset,
Q taking D on the rising edge of CLK, 28 sites (13.44 um) wide. It passes signoff's drawn
checks and its logic, liberty and arcs checks at both corners. Four of it in series capture
every bit at the skewed corners (`dfftgk_skew`, `reports/flipflop.md`) and at each corner's
zero-slack period (`dfftgk_chain`). Its Liberty setup is the setup at minimum D-to-Q plus the
clock-to-Q push-out, so that STA, which adds the early-data clock-to-Q, times a chain at zero
slack correctly (`reports/sequential.md`). Per ps of race margin it takes less area than
`sg13g2_dfrbpq_1` (`reports/area.md`).

A flop clocked near its own zero-slack period has short CLK phases. Its master then opens late
after CLK falls, and its slave closes before the write is complete. So we search the setup with
CLK low before the edge and high after it for one phase each. The phase is half the period at
which STA times the flop's Q straight into its own D, from a first characterisation with long
phases. The Liberty gives that phase as both minimum pulse widths, so STA refuses a clock that
gives the flop less time. Clock-to-Q, hold and power come from the runs with long phases.

`fd_hold_1` is the hold buffer, the one cell a tool may insert. On our study block OpenROAD's
`repair_timing -hold` met hold at every endpoint with it in 0.56 times the area of the kit's
`sg13g2_dlygate4sd3_1` (`reports/hold_repair.md`). `fd_dly2_1` and `fd_dly4_1` give several
times the delay a hold fix needs and load the driver more. OpenROAD would insert the
best-ranked of them at every endpoint, and would take them as general buffers too, so both are
`dont_use` in the Liberty and are for delays placed in the RTL. Each cell has a delay-cell
footprint of its own (`FDDLY2`, `FDDLY4`, `FDDLYHOLD`), so that a footprint-matched resize
never swaps one for another or for a kit cell.

## Using finedelay in ORFS

We add the library to a design's `config.mk` as a user would, after `make library`:

    export ADDITIONAL_LEFS     = $(FINEDELAY)/lef/fd_dly2_1.lef $(FINEDELAY)/lef/fd_dly4_1.lef $(FINEDELAY)/lef/fd_hold_1.lef
    export ADDITIONAL_TYP_LIBS = $(FINEDELAY)/lib/finedelay_typ_1p20V_25C.lib
    export ADDITIONAL_GDS      = $(FINEDELAY)/build/gds/fd_dly2_1.gds $(FINEDELAY)/build/gds/fd_dly4_1.gds $(FINEDELAY)/build/gds/fd_hold_1.gds

- The ihp-sg13g2 platform reads only the typical Liberty, and it does not read
  `ADDITIONAL_LIBS`. Hold is therefore repaired at the typical corner.
- `fd_hold_1` needs nothing more. In our user-like run of the study block, CTS's hold repair
  inserted 157 `fd_hold_1` and no step inserted or swapped any other finedelay cell
  (`make hold-repair`, `reports/hold_repair.md`).
- ORFS's timing repair stops with RSZ-0060 once its hold buffers reach 20 % of the instances.
  A small block with many short paths needs more, with our cells or the kit's. The study lifts
  the cap with `-max_buffer_percent 100` (`study/hold_repair/buffer_cap.tcl`).
- `fd_dly2_1` and `fd_dly4_1` go in the RTL by name. ORFS removes buffers in floorplan and in
  timing-driven global placement (`remove_buffers`), and both cells are buffers to it, so give
  each instance `set_dont_touch` before floorplan, as the checker's flow does
  (`block/checker/flow/keep_netlist.tcl`).
- OpenROAD keeps as buffers the cells of the footprint that more than half of the usable
  buffers share, and every buffer when no footprint has that share. The kit's five buffers
  are 5 of the 9 usable buffers with `fd_hold_1` and the kit's three delay cells, a majority
  by one cell. A design that makes any kit buffer
  `dont_use` must make `fd_hold_1` `dont_use` too, or port buffering and `repair_design` take
  `fd_hold_1` as a buffer. With `sg13g2_buf_1` `dont_use`, the study's second user run got
  107 `fd_hold_1` from port buffering and `repair_design` (`reports/hold_repair.md`).
- `fd_dfftgk_1` is `dont_use` as well, and goes in the RTL by name, as the checker's pipeline
  flops do. Yosys maps a design's plain flip-flops to any usable flop of the Liberty, and a
  flow's resizer swaps among them. We keep ours out of both: it has one drive, no reset and no
  scan, and only our two corners, so a flow that times a fast corner would have no hold figure
  for it. Add its LEF, GDS and the typical Liberty as for the other cells.
- The kit's decap fill cells, placed after routing, can break M1.b next to a Via1 pad that the
  router put on a pin. We saw it once, on a kit `sg13g2_and2_1`. Our checker block fills with
  `sg13g2_fill_1` and `sg13g2_fill_2` only, which hold no devices.

## How a cell is drawn

The schematic is the only source of a cell's devices. `finedelay build` draws it in four steps.

1. **Columns.** An `sg13_lv_nmos` and an `sg13_lv_pmos` on the same pair of diffusion nets with
   different gates and one L form a transmission-gate (TG) column. Every other `sg13_lv_nmos`
   is paired with an `sg13_lv_pmos` on the same gate net and L. Within a stack, devices pair
   by their place along it. A device left without a partner stops the build with its name.
2. **Order** (`finedelay.order`). CP-SAT chooses the column order and the source/drain flip of
   every device. It first minimises the nets left without a partner terminal in the other row
   and the crowded joints, then the Activ length, with the joint pitches of our string
   primitives from `rules.toml`, then the distance from straps to the gates they drive. A
   joint is crowded when it is a supply joint between two gates whose other sides both carry
   a strap, so that both contacts would need its gap. Where either row's facing nets differ,
   both rows take one diffusion break. A TG column carries a contact bay on one side, room for
   its two gate contacts side by side, each under a Via1 landing. The solver runs on one worker
   with a fixed seed and a deterministic-time limit, and takes each mirror image once, as brute
   force does. An optimum that is not proved within the limit stops the build. For every cell
   of up to ten transistors, `order.brute_force` finds the same order cost
   (`tests/test_order.py`).
3. **Strings.** The primitives draw both rows, the straps, the rail ties and the bridges over
   breaks.
4. **Tracks** (`finedelay.tracks`). z3 places the gate contacts with their input pads or Metal1
   tracks, and a pin stub on each output. It also places the strings within the cell. The spaces
   are M1.b and Gat.b from the rule table. Shapes of different nets must not touch, a
   constraint of its own. Every pin covers a point of the template's pin grid with room for a
   Via1. On that grid the router reached every pin of our cells in the routed checker block
   (`make checker-route`, signoff's `routed` check). The objective is the least total track span, then strings nearest the centre. A
   resource limit bounds the search. When no assignment fits, a second try lets input pads
   narrow to a Via1 landing, reach down and sit along a track from their contact, and lets
   gate contacts use a third level. When that fails too, the cell grows by a site, at most
   twice, and then the build stops with the nets that do not fit.

A gate whose driver's strap lies behind another net's strap, a TG's gate, and two straps of
one net that the columns leave apart are joined in Metal2: a Metal1 stub from the gate
contact to a Via1, a Metal2 segment, and a Via1 landing on the strap. The LEF carries that
Metal2 as an obstruction, as the kit does in `sg13g2_sdfbbp_1`. Metal2 runs vertically on this
kit, so z3 keeps a Metal2 channel from each input pin's grid point up or down to the row's edge,
one Metal2 space from the joins of other nets. Without it the router took 16 minutes to reach
`fd_dfftgk_1`'s CLK between two joins (`reports/checker.md`). The delay cells use Metal1
only. Cells are drawn again only when their schematic, recipe or the generator changes
(`make gds`), since the flip-flop's tracks take z3 a few minutes.

## Reports

- `reports/sizing.md`: how the cells were sized under the 3.0 fF bound on A.
- `reports/order.md`: CP-SAT's string length for the kit's own small cells beside their drawn
  widths, with solver effort against brute force (`.venv/bin/python study/order/run.py`).
- `reports/area.md`: width, area per ps of hold delay, C_A and energy beside the nearest kit
  cell, with the list of misses (`make report`).
- `reports/hold_repair.md`: what OpenROAD's `repair_timing -hold` does with our cells beside
  the kit's, on a placed block of our own (`make hold-repair`, a few minutes, not part of CI).
- `reports/flipflop.md`: `fd_dfftgk_1`'s circuit, its sizing against writes at the skewed
  corners, and its clock load, clock energy and leakage beside `sg13g2_dfrbpq_1`
  (`.venv/bin/python study/flipflop/size.py`).
- `reports/sequential.md`: `fd_dfftgk_1`'s setup, push-out, hold and race margin at both
  corners, its T_DQ sweep and plot, the cross-checks, and the zero-slack chain with the
  Liberty setup and with setup at minimum D-to-Q alone (`make flop-report`, about two minutes,
  not part of CI).
- `reports/checker.md`: the checker block, pipeline pairs whose mismatch drops a flag, with our
  cells on short paths that need them (`make checker-icarus` for its timing and Icarus runs,
  `make checker-route` for its ORFS run; both are part of `make test`).

## Commands

| command | writes |
|---|---|
| `finedelay build [CELL ...]` | `build/gds/CELL.gds`, `build/lef/CELL.lef` |
| `make tgate` | the one-TG-column test cell `fd_tg1_t`, drawn and run through signoff's drc, abutment, lvs, lef and original checks |
| `signoff extract signoff/finedelay.toml CELL ...` | `build/extracted/CELL.spice`, the netlist every simulation uses |
| `finedelay char --corner C [CELL ...]` | `build/lib/finedelay_C.lib` |
| `finedelay views [CELL ...]` | `build/verilog/CELL.v`, with delays from the typical Liberty |
| `finedelay report` | `reports/area.md` |
| `finedelay flop-report` | `reports/sequential.md` and its plot |
| `make commit-views` | copies the built LEF, Liberty and Verilog over `lef/`, `lib/`, `verilog/` |

Every command fails with one line and a non-zero exit on bad input, and writes each view
through a temporary file, so a failed run leaves no half-written view. signoff's `rebuilt`
check holds the committed views equal to the ones CI builds.

## Layout of the sources

    cells/NAME.spice    schematic, the LVS reference (written by the sizing sweep, never from the layout)
    cells/NAME.toml     recipe: function, pins, footprint
    src/finedelay/      kit access, layers, row template, rule table, SPICE reader, PCells
                        (library 'finedelay'), CP-SAT order, z3 tracks, assembler, LEF writer,
                        hold bench, report, CLI
    src/finedelay/char/ characteriser (combinational, and sequential in one ngspice session per
                        search), corners, Liberty writer and reader
    lef/ lib/ verilog/  committed views, each with a first line naming the command that wrote it
    signoff/            sign-off configuration; finedelay.limits.toml is the locked specification
    benches/sizing/     the sizing sweep
    benches/flipflop/   the flip-flop's chain benches, skewed corners and zero slack
    study/hold_repair/  the hold-repair block, its ORFS set-up and OpenROAD scripts
    study/order/        the order study on the kit's small cells
    block/checker/      the checker block: its generator, RTL, SDC, testbench and ORFS flow
    tests/faults/       planted faults that signoff's faults check applies to a copy
    tools/              generators of the rule table and the row template
    reports/            short study reports
    doc/                design-review cases and where each is covered

Nothing under `build/` is committed.

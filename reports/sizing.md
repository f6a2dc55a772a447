# Sizing of fd_dly2_1 and fd_dly4_1

We size the two X = A delay cells for the most hold delay per area while keeping A a light
load. OpenROAD's hold repair refuses a cell whose input capacitance slows its driver too much
("finedelay — design review", D1), so the Liberty capacitance on A of every cell it may insert
is held to at most 3.0 fF, twice the 1.5 fF of `sg13g2_dlygate4sd3_1` in the kit's Liberty.
The first drawn `fd_dly2_1` (two four-high stacks, every gate on the stage input, 8 sites)
loaded A with 6.60 fF on its extraction and is replaced by the cells below.

## Circuit

Each cell is a chain of stacked-device inverters, X = A: two stages in `fd_dly2_1`, four in
`fd_dly4_1`. A stage has k `sg13_lv_pmos` in series from VDD to its output and k
`sg13_lv_nmos` in series to VSS, all with one W per side and one L. We write a stage as
k × W n / W p × L in um, for example 2 × 0.15/0.15 × 0.25.

- Every gate of a stage is on the stage input. A tied-on stack, where only the rail-end pair
  takes the input and the other gates are held on (NMOS on VDD, PMOS on VSS), was swept too.
- The first stage is the light one. It sets C_A, so it may be shorter, narrower and less deep
  than the rest. W under 0.30 um is drawn with Activ widened around each contact.
- Layout is one string per device type. Two stages sit back to back on a shared supply
  contact, with uncontacted joints inside a stack. `fd_dly4_1` is two such pairs with a
  diffusion break between them.

The schematic and recipe of each cell are written by the sweep script (their first line
names the command) and hold w, l, ng=1 and m=1 only, as an LVS reference.

## Bench

`finedelay.holdbench` is the single-point bench that the sizing study and the area report
share. It wires the cell by port name (A, X, VDD, VSS in any order) and runs one ngspice
thread per worker through `finedelay.spice_run`.

- The typical corner `typ_1p20V_25C` uses `cornerMOSlv.lib` section `mos_tt`, 1.2 V and
  25 C. Runs at `slow_1p08V_125C` (`mos_ss`, 1.08 V, 125 C) are named as such.
- A is a straight ramp with 96.6 ps from 20 % to 80 %, rising at 1 ns and falling at 11 ns.
- X drives 5 fF. `.tran` has a 10 ps maximum step.
- Delays are from A to X at half swing for both edges. "Rise" is X rising, and the hold delay
  is the lesser of rise and fall.
- Transitions of X are 20 % to 80 %.
- C_A is the charge into A over the swing, the mean of the rising half (0.5 ns to 11 ns) and
  the falling half (11 ns to 21 ns).
- E is the energy of one rise and one fall of A together. It is the energy from VDD over both
  halves plus the charge drawn from the driver into A on its rise times VDD. The 5 fF load
  accounts for C V² = 7.2 fJ of it. Leakage over the 20.5 ns window is included.
- A deck fails if the measured input ramp is not 96.6 ps or X is not within 1 % of a rail at
  the end of each half.

## Area

A point's width is what the assembler draws (`finedelay.assemble`), in sites of 0.48 um, and
its area is width times the 3.78 um row. The assembler at the time of the sweep draws
diffusion breaks, a W per device, and W down to Act.a with widened contacts. It does not draw
a column whose NMOS and PMOS gates sit on different nets, so every tied-on point is not
drawable. Its reason is kept in the tables.

- For every point, the assembler's strings give the least width before pin access, which may
  add up to two sites. This bounds the point's ps/um² from above.
- Full pin placement takes seconds for a four-stage cell, so the sweep draws in full only
  the points that a choice or a table depends on. It draws them with `assemble.width_sites`
  and runs signoff's `drc` on the drawings. A point the assembler refuses, or draws with a
  DRC error, is not drawable.
- For a point the assembler refuses, width comes from a formula. The Activ length is
  2 (Cnt.c + Cnt.a + Cnt.f) + Σ k L + Σ (k − 1) Gat.b, plus Cnt.a + 2 Cnt.f for each shared
  supply contact and Act.b for each break. Act.b / 2 on each side is added and the sum is
  rounded up to whole sites.

## Sweep

    .venv/bin/python benches/sizing/sweep.py --jobs 3

The sweep writes `build/sizing/tables.md`, `results_dly2.csv`, `results_dly4.csv`,
`screen.csv` and `kit_cells.csv`. It keeps figures by deck hash in `figures.json` and
drawings by assembler hash in `drawings.json`, so a second run simulates and draws only what
changed. It works in four steps.

1. Screen. We try 96 first stages in front of a fixed second stage (3 × 0.30/0.60 × 0.25) and
   keep the 36 whose C_A is within 5 % of the schematic limit below. The candidates are k 1
   to 3, L 0.13 to 0.35 um, and W n / W p from 0.30/0.30 to 0.40/0.60. Tied-on stacks with
   k 2 to 4 and narrow 0.15/0.15 and 0.15/0.30 stages are also in.
2. `fd_dly2_1` coarse grid. Each kept first stage is followed by k2 in {2, 3, 4} and L2 in
   {0.13, 0.25, 0.50}. W2 is the first stage's W where that is 0.30 or more, else 0.30/0.30
   and 0.30/0.60.
3. `fd_dly4_1` coarse grid. The first stages of the 12 best drawable and the 12 best
   electrical `fd_dly2_1` points are followed by stages 2 and 3 alike with k in {2, 4} and L
   in {0.13, 0.25}, then a last stage with k in {2, 3, 4} and L in {0.13, 0.25}. One W is used
   for stages 2 to 4.
4. Refinement. We take up to four rounds around the best six drawable points, the best six
   by the electrical limits alone, and the repair point. Each round tries k ± 1 and L ± 0.02
   um and ± 0.05 um in each stage. Stack depth stays at most 4 and L within 0.13 to 0.50 um,
   the kit delay cells' longest L.

A run into an empty folder (`--out build/sizing/clean`) made 1,884 ngspice runs, drew 101
points in full and checked them in 27 signoff DRC runs. It took 9 min 27 s on 3 workers,
more than the few minutes we aimed at. A second run with the kept figures and drawings takes
18 s and gives the same tables. A point that fails
in ngspice is listed in the tables and never chosen. None failed in this space, but an
earlier, wider space lost one k = 6 point to a singular matrix inside gmin stepping, which
`finedelay.spice_run` stops on even though source stepping then converged.

## Choice rule

The rule is the same for both cells.

- The point must be drawable as above.
- C_A on the schematic must be at most 2.0 fF. The first pair we drew in this study (6 and
  19 sites, chosen with 10 % held back) gained 0.61 fF and 0.79 fF on A in extraction, on the
  bench commands of "Chosen cells" below. That is the wire on A and its coupling to the first
  stage's output. The 19-site cell read 3.06 fF and missed the bound, so we hold back 1.0 fF
  of the 3.0 fF. The first `fd_dly2_1` read 8 % under its schematic instead, because its
  eight gates on A lose more overlap capacitance to the extraction's `pre_layout=0` than its
  wiring adds. A light first stage has too few gates on A for that.
- Both X transitions at 5 fF must be at most 310.8 ps on the schematic, which is the kit's
  0.3294 ns transition index less 6 %. Extraction added up to 4.9 % on the same pair, and
  the 19-site cell's rise reached 333.7 ps.
- Rise and fall delay must be within a factor of 2.
- Among the passing points we take the most hold delay per area. Among the points within 6 %
  of that figure we take the least C_A (`choose` in the sweep).

## Chosen cells

    .venv/bin/python benches/sizing/sweep.py --write-cell fd_dly2_1 --stages k2n150p150l250_k3n300p600l270
    .venv/bin/python benches/sizing/sweep.py --write-cell fd_dly4_1 --stages k2n150p150l250_k4n300p300l380_k4n300p300l380_k3n300p300l130
    .venv/bin/finedelay build fd_dly2_1 fd_dly4_1
    signoff run build/sizing/sizing.toml --only drc,abutment,lvs,pex,lef,original
    signoff extract build/sizing/sizing.toml fd_dly2_1 fd_dly4_1
    .venv/bin/python benches/sizing/sweep.py --cell-netlist cells/fd_dly2_1.spice --cell-netlist build/extracted/fd_dly2_1.spice
    .venv/bin/python benches/sizing/sweep.py --cell-netlist cells/fd_dly4_1.spice --cell-netlist build/extracted/fd_dly4_1.spice

`build/sizing/sizing.toml` is a trial configuration. It includes the locked limits and has
`[library]` as in `signoff/finedelay.toml` with both cells, reading the GDS from a copy in
`build/sizing/gds`. drc, abutment, lvs, pex, lef and original all passed. The LEFs in `lef/`
are the builds' LEFs. The footprints and the `dont_use` mark are in "What to weigh".

| cell | stages | sites | area um² |
|---|---|---|---|
| fd_dly2_1 | 2 × 0.15/0.15 × 0.25, 3 × 0.30/0.60 × 0.27 | 7 | 12.70 |
| fd_dly4_1 | 2 × 0.15/0.15 × 0.25, 4 × 0.30/0.30 × 0.38, 4 × 0.30/0.30 × 0.38, 3 × 0.30/0.30 × 0.13 | 17 | 30.84 |

Typical corner, 5 fF. The schematic rows are `cells/CELL.spice`, without diffusion areas:

| cell | netlist | rise ps | fall ps | hold ps | tr rise ps | tr fall ps | C_A fF | E fJ | ps/um² |
|---|---|---|---|---|---|---|---|---|---|
| fd_dly2_1 | schematic | 610.4 | 956.3 | 610.4 | 295.0 | 244.5 | 1.71 | 26.37 | 48.06 |
| fd_dly2_1 | extracted | 610.7 | 973.1 | 610.7 | 294.3 | 249.6 | 2.36 | 27.24 | 48.08 |
| fd_dly4_1 | schematic | 2769.6 | 2588.0 | 2588.0 | 299.2 | 259.4 | 1.71 | 52.82 | 83.90 |
| fd_dly4_1 | extracted | 2938.8 | 2832.6 | 2832.6 | 313.6 | 274.6 | 2.37 | 56.90 | 91.83 |

Both extractions meet the bound (2.36 fF and 2.37 fF against 3.0 fF) and the 329.4 ps
transition limit. Extraction added 0.65 fF and 0.66 fF on A. It left the hold delay of
`fd_dly2_1` unchanged and raised that of `fd_dly4_1` by 9.4 %.

At the end of the load grid and at the slow corner, on the extractions:

    .venv/bin/python benches/sizing/sweep.py --load-ff 22 --cell-netlist cells/CELL.spice --cell-netlist build/extracted/CELL.spice
    .venv/bin/python benches/sizing/sweep.py --corner slow_1p08V_125C --cell-netlist cells/CELL.spice --cell-netlist build/extracted/CELL.spice

| cell | run | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ |
|---|---|---|---|---|---|---|---|
| fd_dly2_1 | typ, 22 fF | 1160.6 | 1356.1 | 1008.2 | 633.4 | 2.36 | 52.77 |
| fd_dly2_1 | slow, 5 fF | 969.5 | 1661.9 | 451.2 | 438.4 | 2.26 | 21.45 |
| fd_dly4_1 | typ, 22 fF | 3525.4 | 3232.6 | 1020.4 | 620.3 | 2.37 | 81.80 |
| fd_dly4_1 | slow, 5 fF | 4751.4 | 4752.6 | 519.5 | 450.4 | 2.27 | 44.29 |

## Cell for the hold-repair case: fd_hold_1

OpenROAD pays one cell per endpoint, so for endpoints needing 150 ps to 250 ps the smallest
cell that covers the need saves the most area, and the cell's input capacitance must stay low
enough for OpenROAD's slew test (`reports/hold_repair.md`). The choice went in two steps.

1. The smallest cell whose hold delay reaches 250 ps at typ, then least C_A
   (`choose_for_repair`). We wrote the dly2 and dly4 points with the sweep's schematic and
   recipe writer under other names, built them with `finedelay build --root build/sizing/variants`,
   checked them with a trial configuration (drc, lvs and pex passed), extracted them with
   `signoff extract build/sizing/variants.toml fd_rep2_t fd_rep4_t` and ran them on the bench.
   The dly2 point, drawn as `fd_hold_1`, gave 268.4 ps, too close to the study's 242 ps to
   246 ps needs once the cell drives one D pin and its wire. OpenROAD then put a second cell on
   many endpoints and stopped at its buffer cap (`make hold-repair` on that cell).
2. The best drawable 5-site point in "Best drawable points per width" below, which is the same
   width with more delay. This is the shipped `fd_hold_1`.

| cell | stages | sites | area um² | netlist | rise ps | fall ps | hold ps | C_A fF | E fJ |
|---|---|---|---|---|---|---|---|---|---|
| first step, dly2 | 1 × 0.15/0.15 × 0.13, 2 × 0.30/0.60 × 0.25 | 5 | 9.07 | extracted | 272.2 | 268.4 | 268.4 | 1.20 | 20.80 |
| first step, dly4 | 1 × 0.15/0.15 × 0.13, 3 stages 2 × 0.30/0.30 × 0.13 | 9 | 16.33 | extracted | 434.8 | 397.8 | 397.8 | 1.22 | 26.77 |
| fd_hold_1 | 1 × 0.15/0.15 × 0.25, 2 × 0.30/0.30 × 0.25 | 5 | 9.07 | schematic | 380.7 | 303.9 | 303.9 | 0.94 | 16.65 |
| fd_hold_1 | same | 5 | 9.07 | extracted | 400.0 | 342.6 | 342.6 | 1.58 | 18.75 |

The `fd_hold_1` rows come from

    .venv/bin/python benches/sizing/sweep.py --write-cell fd_hold_1 --stages k1n150p150l250_k2n300p300l250
    .venv/bin/finedelay build fd_hold_1
    signoff extract signoff/finedelay.toml fd_hold_1
    .venv/bin/python benches/sizing/sweep.py --cell-netlist cells/fd_hold_1.spice --cell-netlist build/extracted/fd_hold_1.spice

With it, OpenROAD's hold repair keeps every insertion and meets hold at every endpoint of the
study's block, in 0.56 times the area that the kit's `sg13g2_dlygate4sd3_1` takes there.

## Best drawable points per width

From `build/sizing/tables.md` (schematic with the planned diffusion areas, typ, 5 fF):

| family | sites | stages | hold ps | C_A fF | ps/um² |
|---|---|---|---|---|---|
| dly2 | 5 | 1 × 0.15/0.15 × 0.25, 2 × 0.30/0.30 × 0.25 | 304.5 | 0.94 | 33.57 |
| dly2 | 6 | 1 × 0.15/0.30 × 0.33, 3 × 0.30/0.60 × 0.25 | 495.9 | 1.73 | 45.56 |
| dly2 | 7 | 2 × 0.15/0.15 × 0.30, 3 × 0.30/0.60 × 0.27 | 651.0 | 1.99 | 51.26 |
| dly2 | 8 | 3 × 0.15/0.15 × 0.18, 3 × 0.30/0.60 × 0.27 | 656.3 | 1.89 | 45.22 |
| dly4 | 9 | 1 × 0.15/0.15 × 0.25, then 2 × 0.30/0.30 × 0.13 three times | 400.3 | 0.94 | 24.52 |
| dly4 | 11 | 2 × 0.15/0.15 × 0.18, 2 × 0.30/0.30 × 0.25 twice, 3 × 0.30/0.30 × 0.13 | 759.3 | 1.33 | 38.05 |
| dly4 | 13 | 2 × 0.15/0.15 × 0.18, 3 × 0.30/0.30 × 0.25 twice, 3 × 0.30/0.30 × 0.13 | 1154.0 | 1.33 | 48.93 |
| dly4 | 15 | 2 × 0.15/0.15 × 0.25, 3 × 0.30/0.30 × 0.40 twice, 3 × 0.30/0.30 × 0.13 | 1935.5 | 1.71 | 71.12 |
| dly4 | 18 | 2 × 0.15/0.15 × 0.30, 4 × 0.30/0.30 × 0.40 twice, 3 × 0.30/0.30 × 0.13 | 2923.0 | 1.99 | 89.50 |

The table in `build/sizing/tables.md` lists every width from 9 to 18 sites for dly4. No
tied-on point is among the best eight of either cell by the electrical limits alone, so the
assembler's refusal of them costs nothing at this C_A limit.

## Kit cells on the same bench

Run by the sweep in the same command, from the kit's schematic and from
`signoff extract build/sizing/sizing.toml sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_buf_1 sg13g2_buf_2`.
Width is from the kit's LEF.

| cell | netlist | sites | rise ps | fall ps | hold ps | tr rise ps | tr fall ps | C_A fF | E fJ | ps/um² |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | schematic | 8 | 150.4 | 169.7 | 150.4 | 31.5 | 25.3 | 1.72 | 32.86 | 10.36 |
| sg13g2_dlygate4sd1_1 | extracted | 8 | 159.6 | 180.8 | 159.6 | 33.0 | 26.4 | 2.19 | 35.40 | 11.00 |
| sg13g2_dlygate4sd2_1 | schematic | 8 | 202.6 | 225.9 | 202.6 | 33.2 | 31.7 | 1.72 | 37.47 | 13.95 |
| sg13g2_dlygate4sd2_1 | extracted | 8 | 212.5 | 237.7 | 212.5 | 34.5 | 32.9 | 2.20 | 40.08 | 14.64 |
| sg13g2_dlygate4sd3_1 | schematic | 9 | 383.7 | 398.5 | 383.7 | 42.4 | 44.9 | 1.72 | 50.18 | 23.50 |
| sg13g2_dlygate4sd3_1 | extracted | 9 | 398.1 | 414.8 | 398.1 | 44.2 | 46.3 | 2.24 | 53.11 | 24.38 |
| sg13g2_buf_1 | schematic | 4 | 90.4 | 92.7 | 90.4 | 30.6 | 26.5 | 2.81 | 22.11 | 12.45 |
| sg13g2_buf_1 | extracted | 4 | 90.7 | 92.3 | 90.7 | 31.8 | 27.6 | 2.65 | 22.17 | 12.50 |
| sg13g2_buf_2 | schematic | 5 | 90.0 | 94.5 | 90.0 | 22.4 | 21.0 | 3.30 | 28.98 | 9.93 |
| sg13g2_buf_2 | extracted | 5 | 93.1 | 97.0 | 93.1 | 23.0 | 23.5 | 3.03 | 30.20 | 10.26 |

The bench reads 2.24 fF on the extracted `sg13g2_dlygate4sd3_1`, where the kit's Liberty
lists 1.5 fF. The kit does not state how it characterised A, so the kit's Liberty figure is
context, not a check of our bench.

## Cross-checks

    .venv/bin/python benches/sizing/sweep.py --cell-netlist build/extracted/fd_dly2_1.spice --cell-netlist build/extracted/fd_dly4_1.spice --cross-check

`holdbench.cross_checks` runs three more decks for each netlist and fails on any miss. The
sweep also runs them at both chosen schematic points (`build/sizing/tables.md`).

- `_wave` is the same bench at a 1 ps maximum step, read from the raw waveform (crossings and
  trapezoid integrals, no `.meas`). Times must agree within the larger of 1 ps and 2 %, and
  C_A and E within 2 %.
- `_cin10` adds 10 fF from A to ground. C_A must rise by 10 fF within 0.2 fF, and E by
  10 fF × (1.2 V)² = 14.4 fJ within 2 %, which checks the driver's share of E.
- `_load15` puts 15 fF on X. E must rise by 14.4 fJ within 25 %, since the slower X edge also
  lengthens the last stage's crowbar current.

| netlist | figure | bench | second run | tolerance |
|---|---|---|---|---|
| fd_dly2_1 extracted | tpd_rise_ps, _wave | 610.68 | 610.65 | 12.21 |
| fd_dly2_1 extracted | tpd_fall_ps, _wave | 973.14 | 973.13 | 19.46 |
| fd_dly2_1 extracted | tr_rise_ps, _wave | 294.31 | 294.23 | 5.89 |
| fd_dly2_1 extracted | tr_fall_ps, _wave | 249.62 | 249.51 | 4.99 |
| fd_dly2_1 extracted | cin_ff, _wave | 2.36 | 2.36 | 0.05 |
| fd_dly2_1 extracted | energy_fj, _wave | 27.24 | 27.24 | 0.54 |
| fd_dly2_1 extracted | cin_ff + 10 fF, _cin10 | 12.36 | 12.36 | 0.20 |
| fd_dly2_1 extracted | energy_fj + 14.4 fJ, _cin10 | 41.64 | 41.64 | 0.29 |
| fd_dly2_1 extracted | energy_fj + 14.4 fJ, _load15 | 41.64 | 42.46 | 3.60 |
| fd_dly4_1 extracted | tpd_rise_ps, _wave | 2938.82 | 2937.98 | 58.78 |
| fd_dly4_1 extracted | tpd_fall_ps, _wave | 2832.57 | 2831.92 | 56.65 |
| fd_dly4_1 extracted | tr_rise_ps, _wave | 313.62 | 313.51 | 6.27 |
| fd_dly4_1 extracted | tr_fall_ps, _wave | 274.60 | 274.49 | 5.49 |
| fd_dly4_1 extracted | cin_ff, _wave | 2.37 | 2.37 | 0.05 |
| fd_dly4_1 extracted | energy_fj, _wave | 56.90 | 56.88 | 1.14 |
| fd_dly4_1 extracted | cin_ff + 10 fF, _cin10 | 12.37 | 12.37 | 0.20 |
| fd_dly4_1 extracted | energy_fj + 14.4 fJ, _cin10 | 71.30 | 71.30 | 0.29 |
| fd_dly4_1 extracted | energy_fj + 14.4 fJ, _load15 | 71.30 | 71.61 | 3.60 |

`tests/test_holdbench.py` holds C_A and E to a hand calculation on an ideal cell (2 fF on A,
1 MOhm across the supply) and checks that the kit's and our port orders give the same figures.

## What to weigh

- For `fd_dly4_1` the figure keeps rising with stack depth and L up to the edge of the swept
  space, and the chosen 17-site cell delays 2.8 ns at typ and 4.8 ns at slow. Ranked by
  delay into its own input capacitance per area, OpenROAD puts it first and inserts it at
  every endpoint, even one that needs 150 ps. With a delay-cell footprint it took more area
  than the kit's cells and left endpoints failing the slew test, and so did `fd_dly2_1`
  (`reports/hold_repair.md`). Both are `dont_use` in the Liberty, for delays placed in RTL,
  and carry delay-cell footprints of their own (`FDDLY2`, `FDDLY4`). `fd_hold_1` is the one
  cell a tool may insert (`FDDLYHOLD`, its own footprint, so that a footprint-matched resize
  never swaps it for a kit cell). `benches/sizing/sweep.py` writes the footprints and the
  `dont_use` mark into the recipes.
- The 3.0 fF bound on A is not low enough for OpenROAD's slew test on a flip-flop Q pin that
  drives one D pin: `fd_dly2_1` at 2.36 fF was undone on 18 of 64 such pins, `fd_hold_1` at
  1.58 fF on none.
- At 22 fF both cells' X rise transition is about 1.0 ns, three times the kit's 0.3294 ns
  index but within the kit Liberty's 2.5074 ns `default_max_transition`. The choice rule
  looks at 5 fF only.
- The rise and fall delays of `fd_dly2_1` differ by 1.6 times, inside the factor of 2. Its
  first stage pulls the inner node up through two 0.15 um PMOS in series, so X falls late.
- The schematic limit on C_A holds back 1.0 fF for wiring. It comes from the first drawn
  pair and held for the chosen cells (0.65 fF and 0.66 fF) and the repair points (0.59 fF and
  0.61 fF).

## Not run

- The fast corner, other input slews and loads than those named, and an extraction with wire
  resistance (`parasitics = "rc"`).
- Tied-on stacks cannot be drawn yet, so none was chosen. A W per device inside a stack
  was not swept.
- Stacks deeper than 4 and L over 0.50 um were not swept. First-stage W runs from 0.15 um
  (Act.a) to 0.40/0.60 um, and later stages use 0.30/0.30, 0.30/0.60 or the first stage's W.
- Sizes between the coarse grid and the refinement steps (L ± 0.02 um) may hold slightly
  better points.
- The Liberty of the new cells, and OpenROAD with them, are for the characteriser and the
  hold-repair study.

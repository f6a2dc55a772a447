# fd_dfftgk_1: circuit, sizing and writes at skewed corners

## Design

`fd_dfftgk_1` is a transmission-gate master-slave flip-flop. It has local clock inverters and
uninterrupted weak keepers on both storage nodes ("Low-Power Multi-GHz Circuit Techniques for
On-chip Clocking", §3.1.1, Fig. 3.1). It captures D on the rising edge of CLK and has no reset.
The kit cell we compare it with, `sg13g2_dfrbpq_1`, has an active-low reset (RESET_B) and
clocked feedback in both latches. We tie its RESET_B to VDD on every bench.

| port | direction | use |
|---|---|---|
| CLK | input | clock, Q takes D on its rising edge |
| D | input | data |
| Q | output | the bit captured at the last rising edge of CLK |
| VDD, VSS | supply | row rails |

The schematic `cells/fd_dfftgk_1.spice` has 20 single devices (`ng=1 m=1`). The sizing study
writes it with `.venv/bin/python study/flipflop/size.py write-cell
c300-450_d500-750_o500-750_k150x1500-150x1500`, the command named on the file's first line.

| stage | from -> to | devices | W n um | W p um | L um |
|---|---|---|---|---|---|
| 1 D inverter | D -> DN | XN1, XP1 | 0.50 | 0.75 | 0.13 |
| 2 clock inverter | CLK -> CN | XN2, XP2 | 0.30 | 0.45 | 0.13 |
| 3 clock inverter | CN -> CP | XN3, XP3 | 0.30 | 0.45 | 0.13 |
| 4 master TG | DN - M | XN4 (gate CN), XP4 (gate CP) | 0.50 | 0.75 | 0.13 |
| 5 master inverter | M -> MB | XN5, XP5 | 0.50 | 0.75 | 0.13 |
| 6 master keeper | MB -> M | XN6, XP6 | 0.15 | 0.15 | 1.5 |
| 7 slave TG | MB - S | XN7 (gate CP), XP7 (gate CN) | 0.50 | 0.75 | 0.13 |
| 8 slave inverter | S -> SB | XN8, XP8 | 0.50 | 0.75 | 0.13 |
| 9 slave keeper | SB -> S | XN9, XP9 | 0.15 | 0.15 | 1.5 |
| 10 Q inverter | SB -> Q | XN10, XP10 | 0.50 | 0.75 | 0.13 |

While CLK is low, CN is high and CP low, so the master TG conducts and M follows DN. On the
rising edge the master TG turns off and the slave TG turns on, so the master inverter writes S. The
nodes then hold M = !D, MB = D, S = D, SB = !D and Q = D. Each keeper is an inverter with no
clocked device, so every write to M or S overrides a keeper that is still on. Q hangs on SB
through its own inverter, and D reaches the master TG only through the D inverter.

Every W stays at or under 0.50 um n and 0.75 um p, inside the row's bands of 0.74 and 1.12 um,
so that the bands keep a gap between them. Each TG pairs one nmos and one pmos on the same two
nets with the same L. Each keeper pairs its nmos and pmos under one gate, so they too share one L.

## Layout

`finedelay build` draws the cell as transmission-gate columns with contact bays, and joins the
clock and feedback nets in Metal2. A keeper's nmos and pmos stand in one column under one gate,
which is why a keeper cannot take two lengths. At L = 1.5 um the two keeper columns are about
2.7 um wider than minimum-length keepers would be, 2 x (1.5 - 0.13) um.

Our cell is one site wider than `sg13g2_dfrbpq_1`, although the kit's cell has a reset and ours
has none. Both widths are in the table under "Beside sg13g2_dfrbpq_1".

## Benches

Every run uses the netlists named with its figures, either the schematics or the extractions of
the drawn layouts. It also uses the kit's `cornerMOSlv.lib` sections, one ngspice thread and a
maximum step of 10 ps. CLK and D are straight ramps of 96.6 ps from 20 % to 80 % (the kit's
transition index 0.0966 ns), and Q drives 5 fF. Crossings are at half swing.

- **Setup and clock-to-Q**, at the slow corner (`mos_ss`, 1.08 V, 125 C). The first rising
  edge writes the old bit. D then turns to the new bit T_DC before the second edge. T_CQ runs
  from that edge to Q's last crossing. When Q does not end within 10 % of the new bit's rail
  2 ns after the edge, the point is a non-capture with T_CQ infinite. A golden-section search
  of 12 steps over T_DC from -200 to 500 ps finds the least T_DQ = T_DC + T_CQ. Setup t_s is
  the T_DC there and t_dCQ the T_CQ there. t_cCQ is the T_CQ of early data (T_DC = 1.2 ns),
  and push-out is t_dCQ - t_cCQ. A plain sweep from -60 to 300 ps in steps of 20 ps checks
  the search.
- **Clock load and energy**, at the typical corner (`mos_tt`, 1.2 V, 25 C), with D held at 0
  and at 1. CLK runs at 2 ns. Over the cycle from 2.0 to 4.0 ns, C_CLK is the charge into CLK
  over the swing, the mean of the rising and the falling half. The energy per cycle is the
  energy from VDD plus CLK's charge on its rise times VDD, the same rule as the area report's
  energy.
- **Leakage**, at the typical corner, for each D and with CLK held low or high after one
  rising edge. We take the mean power from VDD from 8 to 10 ns.
- **Skewed chain**, `benches/flipflop/skew_bench.py`, described below.

## Skewed-corner bench

Signoff runs spec rows only at the locked corners and drops a deck's own model sections, so
`dfftgk_skew` is a `command` bench. It reads `$SIGNOFF_HEADER`, puts the core devices'
`cornerMOSlv.lib` section at `mos_sf` or `mos_fs` and keeps the header's other lines. It sets
its own temperature and 1.08 V, and includes `$SIGNOFF_NETLIST`. It runs four points, sf and
fs at -40 C and at 125 C, whichever locked corner calls it.

- Four `fd_dfftgk_1` in series, Q straight into D, wired by port name so that an extraction's
  port order does not matter. The last Q drives 5 fF.
- Flop 1's D is a PWL of PRBS7 (x^7 + x^6 + 1, fixed seed 0b1010110). Each bit arrives on the
  falling edge before its capture edge, so flop 1 has half a period of setup and hold. Flops 2
  to 4 take their D from the previous Q, at the chain's own clock-to-Q.
- The clock period is the slow Liberty's zero-slack period, clock-to-Q plus setup at the
  bench's slew and load, the worse of D rising and falling, rounded up to the picosecond. For
  the cell as drawn now that is 652 ps. The runs below were made at 640 ps, the zero-slack
  period of the earlier drawing in the timing table below. The run spans 44 rising edges and two more periods, in
  which the last writes are judged.
- The flops power up in an unknown state, and flop k carries chain data only from edge k on,
  so the first 4 edges are not checked. Each of the 4 flops is checked at each of the other
  40 edges, 160 writes a point.
- A write is on time when Q is on its expected bit's side of half swing one period after the
  edge. Its capture time is Q's last crossing into that bit, so a glitch does not count as the
  capture. The capture margin is the period less the capture's delay from the edge.
- A write fails when it is not on time. It is late when Q crosses into the bit within the
  following period, and not captured otherwise. Both count in `failed_writes`.
- The bench prints each point's line, then `writes_checked`, `failed_writes` and
  `worst_margin_ps`, the least margin of the writes that crossed. `not_captured` follows when
  it is not zero.
- Any ngspice error line, a non-zero exit, a missing or short waveform, a column that is not
  there, a number that does not parse, a missing netlist, subckt, header line or environment
  variable stops the bench with one line on stderr and exit 1, never a count. A singular first
  matrix of the operating point passes only when ngspice then reports that its gmin or source
  stepping completed.

`tests/test_skew_bench.py` covers the counting and the refusals without ngspice: a
non-capture and a late capture each fail, a capture 10 ps inside the period passes and 10 ps
past it fails, a glitch does not set the capture time, unequal captures in either order give
the later one's margin, the last start-up edge is skipped and the next one is checked, and
each bad input fails with one line.

## Sizing

We size four roles: the two clock inverters, the data path (D inverter, both TGs, master and
slave inverters), the Q inverter and the keepers. All keepers are 0.15 um wide, the least W,
so only their L sets their strength. A keeper's nmos and pmos take one L, as the layout draws
them in one column (`KEEPER_LENGTHS` in `study/flipflop/size.py`). In the layout a long keeper
widens the cell, while any W inside the band costs no width.

The hardest writes are those that the skewed corners weaken. At fs and -40 C the pmos is slow
and cold, and a pmos writer behind a TG must pull M or S up against the keeper nmos. At sf and
-40 C an nmos writer must pull them down against the keeper pmos. A longer keeper gives way
sooner, but it loads MB and SB with more gate, which slows clock-to-Q and lengthens the
period. We hold the clock inverters at 0.30/0.45 um, since the CLK pin sees the first of them,
and the Q inverter at 0.50/0.75 um.

A size passes when all three hold:

- The chain at its own slow-corner zero-slack period fails no write at the four skewed points.
- Its worst capture margin there is at least 25 % of that period. This leaves room for the
  extraction's wiring and diffusion.
- The chain still fails no write with both keepers 1.5 times wider. A fight is won or lost
  outright, so the margin in time alone does not show how near a keeper is to winning.

Among passing sizes we take the shortest keepers, then the least gate area (the sum of W L).
We also ran every size with keepers twice as wide, and no size of the grid passes that. A
wider keeper pulls harder and also loads MB and SB with more gate.

The grid takes the data path at 0.30/0.45, 0.40/0.60 and 0.50/0.75 um and the keeper L at
0.5, 1, 1.5 and 2 um, 12 sizes. A first sweep let the keeper pmos be shorter than its nmos
(0.13 to 0.5 um against 0.5 to 3 um) and chose a 0.13 um keeper pmos. Such a keeper cannot be
drawn as one column, so that sweep's table is not kept here.

The table is from `.venv/bin/python study/flipflop/size.py --out build/flipflop2 --jobs 6
sweep` on the schematic, 480 ngspice runs. A size is written c, d, o and k for the clock,
path, Q and keeper roles, W n - W p in nm, and for the keepers W x L of the nmos, then of the
pmos. Failures are given at sf -40 C, sf 125 C, fs -40 C and fs 125 C.

| size | gate area um^2 | period ps | failed, keepers x1 | worst margin ps, x1 | failed, keepers x1.5 | worst margin ps, x1.5 | failed, keepers x2 | worst margin ps, x2 | passes |
|---|---|---|---|---|---|---|---|---|---|
| c300-450_d300-450_o500-750_k150x500-150x500 | 1.145 | 633 | 0 0 64 0 | 212.5 | 96 0 96 96 | 227.5 | 88 96 96 72 | none | no |
| c300-450_d300-450_o500-750_k150x1000-150x1000 | 1.445 | 634 | 0 0 5 0 | 94.9 | 73 0 96 0 | -468.3 | 88 22 64 68 | -563.4 | no |
| c300-450_d300-450_o500-750_k150x1500-150x1500 | 1.745 | 692 | 0 0 0 0 | 272.7 | 0 0 96 0 | 193.6 | 96 35 64 82 | -574.0 | no |
| c300-450_d300-450_o500-750_k150x2000-150x2000 | 2.045 | 760 | 0 0 0 0 | 336.3 | 0 0 77 0 | -406.2 | 78 47 88 77 | -682.1 | no |
| c300-450_d400-600_o500-750_k150x500-150x500 | 1.307 | 535 | 0 0 64 0 | 202.2 | 96 0 64 0 | 136.1 | 88 22 96 96 | -459.7 | no |
| c300-450_d400-600_o500-750_k150x1000-150x1000 | 1.607 | 555 | 0 0 0 0 | 194.3 | 0 0 64 0 | 164.2 | 96 0 64 55 | -460.6 | no |
| c300-450_d400-600_o500-750_k150x1500-150x1500 | 1.908 | 602 | 0 0 0 0 | 247.3 | 0 0 56 0 | -528.8 | 60 0 64 50 | -590.2 | no |
| c300-450_d400-600_o500-750_k150x2000-150x2000 | 2.208 | 655 | 0 0 0 0 | 289.3 | 0 0 16 0 | -500.7 | 59 14 76 52 | -630.0 | no |
| c300-450_d500-750_o500-750_k150x500-150x500 | 1.470 | 489 | 0 0 0 0 | 114.1 | 0 0 64 0 | 113.2 | 96 0 64 79 | -427.0 | no |
| c300-450_d500-750_o500-750_k150x1000-150x1000 | 1.770 | 509 | 0 0 0 0 | 188.3 | 0 0 55 0 | -495.1 | 55 0 64 0 | -490.7 | no |
| c300-450_d500-750_o500-750_k150x1500-150x1500 | 2.070 | 547 | 0 0 0 0 | 224.0 | 0 0 0 0 | 139.4 | 32 0 70 16 | -541.6 | yes |
| c300-450_d500-750_o500-750_k150x2000-150x2000 | 2.370 | 590 | 0 0 0 0 | 255.6 | 0 0 0 0 | 168.4 | 35 0 74 36 | -554.5 | yes |

The worst margin covers the writes that changed Q, on time or late, so a row with failures
can still show a positive one.

The sweep chose c300-450_d500-750_o500-750_k150x1500-150x1500.

- Every write that a size loses as drawn is lost at fs and -40 C, against the keeper nmos.
  Keepers of 0.5 um lose them with the 0.30/0.45 and 0.40/0.60 um paths, and keepers of 1 um
  with the 0.30/0.45 um path, whose worst margin is also under 25 % of its period.
- With keepers 1.5 times wider, every size fails at fs and -40 C except the 0.50/0.75 um path
  with keepers of 1.5 and 2 um. The 0.5 um keepers of the two narrower paths, and the 1 um
  keepers of the 0.30/0.45 um path, also lose writes at sf and -40 C.
- The 0.50/0.75 um path with 0.5 um keepers fails no write as drawn, but its worst margin is
  23 % of its period, under the 25 % asked.
- At every keeper L a wider data path gives a shorter period.
- Only the 0.50/0.75 um path with keepers of 1.5 and 2 um passes. The 1.5 um keepers are the
  shorter, and they also give less gate area and a shorter period.

## Slow-corner timing and the chain period

The extracted figures in this report are of the drawing of commit e3c8f28. The cell was drawn
again after it, so that the router can land a Via1 on CLK past the cell's Metal2 joins, and its
figures as drawn now are those of `reports/sequential.md` and the Liberty.

From `.venv/bin/python study/flipflop/size.py --out build/flipflop2/extracted2 --jobs 4 measure
--flop build/extracted/fd_dfftgk_1.spice --kit build/extracted/sg13g2_dfrbpq_1.spice`, slow
corner. Both netlists were written by `signoff extract signoff/finedelay.toml fd_dfftgk_1
sg13g2_dfrbpq_1` from the drawn layouts, and carry the devices' diffusion areas and the wiring
capacitance.

| cell | D | t_cCQ ps | setup t_s ps | t_dCQ ps | push-out ps | min T_DQ ps |
|---|---|---|---|---|---|---|
| fd_dfftgk_1 | rise | 413.8 | 177.4 | 461.8 | 47.9 | 639.1 |
| fd_dfftgk_1 | fall | 458.6 | 114.3 | 503.0 | 44.3 | 617.2 |
| sg13g2_dfrbpq_1 | rise | 268.2 | 254.6 | 312.8 | 44.6 | 567.4 |
| sg13g2_dfrbpq_1 | fall | 287.7 | 248.9 | 307.1 | 19.4 | 555.9 |

The chain's period at zero slack is clock-to-Q of early data plus setup plus push-out,
t_cCQ + t_s + (t_dCQ - t_cCQ), which equals the least T_DQ. STA adds the Liberty's clock-to-Q,
which is t_cCQ, to its setup, so the Liberty setup must be t_s plus the push-out. For our
cell that is 225.3 ps for D rising and 158.6 ps for D falling, summed before rounding. The
worse direction, D rising, sets the period, 640 ps rounded up to the picosecond.

Our period is about 72 ps longer than the kit cell's. Our clock-to-Q is the longer and our setup
the shorter in both directions.

On the schematic, from `.venv/bin/python study/flipflop/size.py --out build/flipflop2 --jobs 4
measure` (`cells/fd_dfftgk_1.spice` and the kit's `sg13g2_stdcell.spice`), our t_cCQ is
359.5 ps for D rising and 354.1 ps for D falling, and the period is the sweep's. The
extraction adds about 54 and 105 ps to clock-to-Q and 92 ps to the period. The kit's netlist
already carries its devices' diffusion areas, and the kit cell's period grows by 50.8 ps from
516.6 ps on that netlist. Our schematic carries neither diffusion areas nor wiring, so a
comparison of the two schematic netlists favours our cell.

The plain sweep on the extractions agrees with the search. Its least T_DQ for our cell is
639.2 ps at T_DC = 180 ps for D rising and 617.5 ps at 120 ps for D falling.

| T_DC ps | T_CQ rise ps | T_DQ rise ps | T_CQ fall ps | T_DQ fall ps |
|---|---|---|---|---|
| 40 | inf | inf | 753.7 | 793.7 |
| 60 | inf | inf | 610.0 | 670.0 |
| 80 | inf | inf | 552.2 | 632.2 |
| 100 | 950.7 | 1050.7 | 519.2 | 619.2 |
| 120 | 634.7 | 754.7 | 497.5 | 617.5 |
| 140 | 533.6 | 673.6 | 482.3 | 622.3 |
| 160 | 484.8 | 644.8 | 471.5 | 631.5 |
| 180 | 459.2 | 639.2 | 463.9 | 643.9 |
| 200 | 444.3 | 644.3 | 458.8 | 658.8 |
| 220 | 434.8 | 654.8 | 455.6 | 675.6 |
| 240 | 428.5 | 668.5 | 453.8 | 693.8 |
| 260 | 424.0 | 684.0 | 453.1 | 713.1 |
| 280 | 420.9 | 700.9 | 453.0 | 733.0 |
| 300 | 418.6 | 718.6 | 453.5 | 753.5 |

Every point from -60 to 20 ps is a non-capture in both directions.

## Writes at the skewed corners

The same `measure` run on the extractions runs the bench's four points on
`build/extracted/fd_dfftgk_1.spice`, at that netlist's zero-slack period rounded up, 640 ps:

| process | VDD V | temp C | writes checked | failed | late | not captured | worst capture margin ps |
|---|---|---|---|---|---|---|---|
| sf | 1.08 | -40 | 160 | 0 | 0 | 0 | 269.0 |
| sf | 1.08 | 125 | 160 | 0 | 0 | 0 | 281.5 |
| fs | 1.08 | -40 | 160 | 0 | 0 | 0 | 264.0 |
| fs | 1.08 | 125 | 160 | 0 | 0 | 0 | 276.8 |

No write fails, and the worst capture margin, at fs and -40 C, is 41 % of the period. On the
schematic at its own period the chain also failed no write (the chosen row of the sweep
table). Under signoff the same points run as the `dfftgk_skew` bench on the extraction that
signoff makes, and its `failed_writes` is the figure of the spec row `dfftgk_1_skew_writes`.

## Keeper fault

`tests/faults/dfftgk_keeper_wide.patch` makes the slave keeper (XN9, XP9) four times wider,
0.6 um at the same L of 1.5 um. The slave is written right after each rising edge, so its
keeper's fight lies on the clock-to-Q path that the zero-slack period counts in full.

We applied the patch to a copy of `cells/` and ran the chain on the patched schematic at
640 ps, with `.venv/bin/python study/flipflop/size.py --out build/flipflop2/fault2 --jobs 4
measure --flop <patched copy of the schematic> --period-ps 640`:

| process | VDD V | temp C | writes checked | failed | late | not captured | worst capture margin ps |
|---|---|---|---|---|---|---|---|
| sf | 1.08 | -40 | 160 | 96 | 0 | 96 | none |
| sf | 1.08 | 125 | 160 | 73 | 12 | 61 | -407.5 |
| fs | 1.08 | -40 | 160 | 90 | 0 | 90 | 181.9 |
| fs | 1.08 | 125 | 160 | 92 | 2 | 90 | -309.2 |

351 of the 640 writes fail. "None" means that no write at that point moved Q into its bit, in
time or late. The same run puts the patched schematic's t_cCQ for D rising at 805.5 ps and
its own zero-slack period at 1027.9 ps.

Signoff's faults check applies the same patch, draws the cell again with `make
build/gds/fd_dfftgk_1.gds` and runs the bench on the patched layout's extraction, where
`dfftgk_1_skew_writes` must fail.

## Beside sg13g2_dfrbpq_1

From the `measure` run on the extractions, with the kit cell's RESET_B tied to VDD. Our width
is from `build/lef/fd_dfftgk_1.lef`, which `finedelay build` writes, and the kit cell's from
the kit's LEF.

| figure | corner | fd_dfftgk_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|
| reset | | none | RESET_B, active low |
| width | | 28 sites (13.44 um) | 27 sites (12.96 um) |
| C_CLK, fF | typ | 1.787 | 3.320 |
| clock energy per cycle, D = 0 / D = 1, fJ | typ | 18.88 / 18.83 | 26.23 / 26.28 |
| leakage, D = 0, CLK low / high, nW | typ | 0.488 / 0.540 | 2.509 / 6.972 |
| leakage, D = 1, CLK low / high, nW | typ | 0.544 / 0.450 | 3.801 / 1.669 |

C_CLK is the same with D at 0 and at 1 for both cells. Our CLK pin drives one inverter of
0.30/0.45 um, where the kit's drives 0.74/1.12 um, and our local clock nets load only the four
TG gates and the second inverter.

## Netlists, reruns and what remains

The schematic figures come from `cells/fd_dfftgk_1.spice` and the kit's `sg13g2_stdcell.spice`,
all others from the extractions. After a change to the layout, the extracted figures come
again from:

    signoff extract signoff/finedelay.toml fd_dfftgk_1 sg13g2_dfrbpq_1
    .venv/bin/python study/flipflop/size.py --out build/flipflop2/extracted2 --jobs 4 measure \
        --flop build/extracted/fd_dfftgk_1.spice --kit build/extracted/sg13g2_dfrbpq_1.spice

The skew bench takes its period from the committed slow Liberty, so `finedelay char` at the
slow corner sets it again after a change.
`signoff/finedelay.toml` lists the cell in `[library]` and holds the `dfftgk_skew` bench and
the `dfftgk_keeper_wide` fault.

The sequential characterisation, the Liberty and Verilog views, the zero-slack chain bench
`dfftgk_chain` and the R8 figure, area per ps of race margin, are in `reports/sequential.md`
and `reports/area.md`.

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
c500-750_d500-750_o500-750_k150x1500-150x1500`, the command named on the file's first line.

| stage | from -> to | devices | W n um | W p um | L um |
|---|---|---|---|---|---|
| 1 D inverter | D -> DN | XN1, XP1 | 0.50 | 0.75 | 0.13 |
| 2 clock inverter | CLK -> CN | XN2, XP2 | 0.50 | 0.75 | 0.13 |
| 3 clock inverter | CN -> CP | XN3, XP3 | 0.50 | 0.75 | 0.13 |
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
- The clock period is the one that STA gives the chain at zero slack from the slow Liberty:
  clock-to-Q at the bench's CLK slew into the next D pin, plus setup at the Q transition there,
  the worse of D rising and falling, rounded up to the picosecond. For the cell as drawn now
  that is 644 ps. The study's runs below are at 646 ps, the least T_DQ of its own search in the
  timing table below. The run spans 44 rising edges and two more periods, in which the last
  writes are judged.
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
period. We hold the clock inverters and the Q inverter at 0.50/0.75 um.

The clock inverters take the widest W of the band, although the CLK pin sees the first of them.
In the drawn cell CN and CP run beside MB and couple to it. With clock inverters of 0.30/0.45 um
they are still switching when the next edge comes at the chain's zero-slack period. The master
then opens late after CLK falls, the slave closes before S is fully written, and four such flops
in series miss bits at the period that STA gives them.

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

The table is from `.venv/bin/python study/flipflop/size.py --out build/flipflop3 --jobs 3
sweep` on the schematic, 480 ngspice runs. A size is written c, d, o and k for the clock,
path, Q and keeper roles, W n - W p in nm, and for the keepers W x L of the nmos, then of the
pmos. Failures are given at sf -40 C, sf 125 C, fs -40 C and fs 125 C.

| size | gate area um^2 | period ps | failed, keepers x1 | worst margin ps, x1 | failed, keepers x1.5 | worst margin ps, x1.5 | failed, keepers x2 | worst margin ps, x2 | passes |
|---|---|---|---|---|---|---|---|---|---|
| c500-750_d300-450_o500-750_k150x500-150x500 | 1.275 | 628 | 0 0 96 0 | 216.5 | 88 0 96 96 | 230.9 | 88 96 96 96 | none | no |
| c500-750_d300-450_o500-750_k150x1000-150x1000 | 1.575 | 630 | 0 0 5 0 | 123.3 | 73 0 80 0 | -458.2 | 96 26 96 69 | -592.6 | no |
| c500-750_d300-450_o500-750_k150x1500-150x1500 | 1.875 | 688 | 0 0 0 0 | 274.0 | 0 0 64 0 | 196.8 | 96 35 80 82 | -671.1 | no |
| c500-750_d300-450_o500-750_k150x2000-150x2000 | 2.175 | 756 | 0 0 0 0 | 337.7 | 0 0 81 0 | -395.3 | 80 47 96 75 | -645.1 | no |
| c500-750_d400-600_o500-750_k150x500-150x500 | 1.437 | 528 | 0 0 88 0 | 204.1 | 80 0 96 0 | 141.2 | 96 22 80 96 | -413.0 | no |
| c500-750_d400-600_o500-750_k150x1000-150x1000 | 1.738 | 549 | 0 0 0 0 | 195.0 | 0 0 64 0 | 168.0 | 88 0 64 55 | -447.4 | no |
| c500-750_d400-600_o500-750_k150x1500-150x1500 | 2.038 | 596 | 0 0 0 0 | 247.7 | 0 0 57 0 | -567.2 | 58 0 64 52 | -552.6 | no |
| c500-750_d400-600_o500-750_k150x2000-150x2000 | 2.338 | 649 | 0 0 0 0 | 289.8 | 0 0 18 0 | -491.8 | 60 16 72 52 | -648.5 | no |
| c500-750_d500-750_o500-750_k150x500-150x500 | 1.600 | 480 | 0 0 0 0 | 114.9 | 0 0 64 0 | 119.8 | 88 0 96 75 | -405.4 | no |
| c500-750_d500-750_o500-750_k150x1000-150x1000 | 1.900 | 502 | 0 0 0 0 | 189.1 | 0 0 55 0 | -435.9 | 56 0 80 0 | -468.8 | no |
| c500-750_d500-750_o500-750_k150x1500-150x1500 | 2.200 | 540 | 0 0 0 0 | 224.9 | 0 0 0 0 | 143.8 | 28 0 64 14 | -539.7 | yes |
| c500-750_d500-750_o500-750_k150x2000-150x2000 | 2.500 | 583 | 0 0 0 0 | 256.6 | 0 0 0 0 | 173.5 | 35 0 75 32 | -548.6 | yes |

The worst margin covers the writes that changed Q, on time or late, so a row with failures
can still show a positive one.

The sweep chose c500-750_d500-750_o500-750_k150x1500-150x1500.

- Every write that a size loses as drawn is lost at fs and -40 C, against the keeper nmos.
  Keepers of 0.5 um lose them with the 0.30/0.45 and 0.40/0.60 um paths, and keepers of 1 um
  with the 0.30/0.45 um path, whose worst margin is also under 25 % of its period.
- With keepers 1.5 times wider, every size fails at fs and -40 C except the 0.50/0.75 um path
  with keepers of 1.5 and 2 um. The 0.5 um keepers of the two narrower paths, and the 1 um
  keepers of the 0.30/0.45 um path, also lose writes at sf and -40 C.
- The 0.50/0.75 um path with 0.5 um keepers fails no write as drawn, but its worst margin is
  24 % of its period, under the 25 % asked.
- At every keeper L a wider data path gives a shorter period.
- Only the 0.50/0.75 um path with keepers of 1.5 and 2 um passes. The 1.5 um keepers are the
  shorter, and they also give less gate area and a shorter period.

## Slow-corner timing and the chain period

From `.venv/bin/python study/flipflop/size.py --out build/flipflop3/extracted --jobs 2 measure
--flop build/extracted/fd_dfftgk_1.spice --kit build/extracted/sg13g2_dfrbpq_1.spice`, slow
corner. Both netlists were written by `signoff extract signoff/finedelay.toml fd_dfftgk_1
sg13g2_dfrbpq_1` from the drawn layouts, and carry the devices' diffusion areas and the wiring
capacitance.

| cell | D | t_cCQ ps | setup t_s ps | t_dCQ ps | push-out ps | min T_DQ ps |
|---|---|---|---|---|---|---|
| fd_dfftgk_1 | rise | 406.4 | 184.4 | 461.0 | 54.6 | 645.4 |
| fd_dfftgk_1 | fall | 426.3 | 162.5 | 457.3 | 30.9 | 619.7 |
| sg13g2_dfrbpq_1 | rise | 268.2 | 254.6 | 312.8 | 44.6 | 567.4 |
| sg13g2_dfrbpq_1 | fall | 287.7 | 248.9 | 307.1 | 19.4 | 555.9 |

The chain's period at zero slack is clock-to-Q of early data plus setup plus push-out,
t_cCQ + t_s + (t_dCQ - t_cCQ), which equals the least T_DQ. STA adds the Liberty's clock-to-Q,
which is t_cCQ, to its setup, so the Liberty setup must be t_s plus the push-out. For our
cell that is 239.0 ps for D rising and 193.4 ps for D falling, summed before rounding. The
worse direction, D rising, sets the period, 646 ps rounded up to the picosecond.

This search holds CLK low for 1.5 ns before the edge and high long after it. The Liberty's
setup is searched with CLK low and high for one phase around the edge, the master then opens
later after CLK falls, and its period for the chain is 644 ps with the chain's lighter load
(`reports/sequential.md`).

Our period is about 78 ps longer than the kit cell's. Our clock-to-Q is the longer and our setup
the shorter in both directions.

On the schematic, from `.venv/bin/python study/flipflop/size.py --out build/flipflop3 --jobs 2
measure` (`cells/fd_dfftgk_1.spice` and the kit's `sg13g2_stdcell.spice`), our t_cCQ is
347.4 ps for D rising and 331.5 ps for D falling, and the period is 539.9 ps. The
extraction adds about 59 and 95 ps to clock-to-Q and 106 ps to the period. The kit's netlist
already carries its devices' diffusion areas, and the kit cell's period grows by 50.8 ps from
516.6 ps on that netlist. Our schematic carries neither diffusion areas nor wiring, so a
comparison of the two schematic netlists favours our cell.

The plain sweep on the extractions agrees with the search. Its least T_DQ for our cell is
645.5 ps at T_DC = 180 ps for D rising and 619.8 ps at 160 ps for D falling.

| T_DC ps | T_CQ rise ps | T_DQ rise ps | T_CQ fall ps | T_DQ fall ps |
|---|---|---|---|---|
| -60 | inf | inf | inf | inf |
| -40 | inf | inf | inf | inf |
| -20 | inf | inf | inf | inf |
| 0 | inf | inf | inf | inf |
| 20 | inf | inf | inf | inf |
| 40 | inf | inf | inf | inf |
| 60 | inf | inf | 1021.9 | 1081.9 |
| 80 | inf | inf | 685.1 | 765.1 |
| 100 | 907.0 | 1007.0 | 579.4 | 679.4 |
| 120 | 627.4 | 747.4 | 522.3 | 642.3 |
| 140 | 539.5 | 679.5 | 485.3 | 625.3 |
| 160 | 493.4 | 653.4 | 459.8 | 619.8 |
| 180 | 465.5 | 645.5 | 442.3 | 622.3 |
| 200 | 447.9 | 647.9 | 430.7 | 630.7 |
| 220 | 436.0 | 656.0 | 423.7 | 643.7 |
| 240 | 427.7 | 667.7 | 420.0 | 660.0 |
| 260 | 421.7 | 681.7 | 418.5 | 678.5 |
| 280 | 417.4 | 697.4 | 418.4 | 698.4 |
| 300 | 414.2 | 714.2 | 419.0 | 719.0 |

Every point from -60 to 40 ps is a non-capture in both directions, and D rising is captured
from 100 ps on.

## Writes at the skewed corners

The same `measure` run on the extractions runs the bench's four points on
`build/extracted/fd_dfftgk_1.spice`, at that netlist's zero-slack period rounded up, 646 ps:

| process | VDD V | temp C | writes checked | failed | late | not captured | worst capture margin ps |
|---|---|---|---|---|---|---|---|
| sf | 1.08 | -40 | 160 | 0 | 0 | 0 | 298.8 |
| sf | 1.08 | 125 | 160 | 0 | 0 | 0 | 310.6 |
| fs | 1.08 | -40 | 160 | 0 | 0 | 0 | 278.6 |
| fs | 1.08 | 125 | 160 | 0 | 0 | 0 | 303.6 |

No write fails, and the worst capture margin, at fs and -40 C, is 43 % of the period. On the
schematic at its own period the chain also failed no write (the chosen row of the sweep
table). Under signoff the same points run as the `dfftgk_skew` bench on the extraction that
signoff makes, and its `failed_writes` is the figure of the spec row `dfftgk_1_skew_writes`.

## Keeper fault

`tests/faults/dfftgk_keeper_wide.patch` makes the slave keeper (XN9, XP9) four times wider,
0.6 um at the same L of 1.5 um. The slave is written right after each rising edge, so its
keeper's fight lies on the clock-to-Q path that the zero-slack period counts in full.

We applied the patch to a copy of `cells/` and ran the chain on the patched schematic at
644 ps, the period of the slow Liberty, with `.venv/bin/python study/flipflop/size.py --out
build/flipflop3/fault --jobs 2 measure --flop <patched copy of the schematic> --period-ps 644`:

| process | VDD V | temp C | writes checked | failed | late | not captured | worst capture margin ps |
|---|---|---|---|---|---|---|---|
| sf | 1.08 | -40 | 160 | 96 | 0 | 96 | none |
| sf | 1.08 | 125 | 160 | 73 | 12 | 61 | -358.3 |
| fs | 1.08 | -40 | 160 | 90 | 0 | 90 | 202.0 |
| fs | 1.08 | 125 | 160 | 88 | 4 | 84 | -506.1 |

347 of the 640 writes fail. "None" means that no write at that point moved Q into its bit, in
time or late. The same run puts the patched schematic's t_cCQ for D rising at 789.8 ps and
its own zero-slack period at 1018.9 ps.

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
| C_CLK, fF | typ | 2.470 | 3.320 |
| clock energy per cycle, D = 0 / D = 1, fJ | typ | 25.71 / 25.65 | 26.23 / 26.28 |
| leakage, D = 0, CLK low / high, nW | typ | 0.468 / 0.422 | 2.509 / 6.972 |
| leakage, D = 1, CLK low / high, nW | typ | 0.548 / 0.845 | 3.801 / 1.669 |

C_CLK is the same with D at 0 and at 1 for both cells. Our CLK pin drives one inverter of
0.50/0.75 um, where the kit's drives 0.74/1.12 um, and our local clock nets load only the four
TG gates and the second inverter.

## Netlists, reruns and what remains

The schematic figures come from `cells/fd_dfftgk_1.spice` and the kit's `sg13g2_stdcell.spice`,
all others from the extractions. After a change to the layout, the extracted figures come
again from:

    signoff extract signoff/finedelay.toml fd_dfftgk_1 sg13g2_dfrbpq_1
    .venv/bin/python study/flipflop/size.py --out build/flipflop3/extracted --jobs 2 measure \
        --flop build/extracted/fd_dfftgk_1.spice --kit build/extracted/sg13g2_dfrbpq_1.spice

The skew bench takes its period from the committed slow Liberty, so `finedelay char` at the
slow corner sets it again after a change.
`signoff/finedelay.toml` lists the cell in `[library]` and holds the `dfftgk_skew` bench and
the `dfftgk_keeper_wide` fault.

The sequential characterisation, the Liberty and Verilog views, the zero-slack chain bench
`dfftgk_chain` and the R8 figure, area per ps of race margin, are in `reports/sequential.md`
and `reports/area.md`.

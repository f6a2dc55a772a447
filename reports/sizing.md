# fd_dly2_1 sizing study

The stack depth, W and L of fd_dly2_1, chosen for the most hold delay per area
(finedelay architecture §7, §11). Every figure here is from the schematic (no extraction,
no wiring parasitics) at the typical corner only, except in "The drawn cell", which puts the
extraction of the drawn cell on the same bench. The slow and fast corners, other loads
and input slews were not run.

All figures come from one command, run from the repository root with `PDK_ROOT` set to
the folder holding ihp-sg13g2:

    .venv/bin/python benches/sizing/sweep.py

It takes about a minute on 8 workers (one ngspice 45 thread each). It writes `build/sizing/results.csv`
(every point), `build/sizing/kit_cells.csv` and `build/sizing/tables.md`. Each point's deck
and log are in `build/sizing/worker*/NAME.sp` and `NAME.log`, where NAME is the name in the
tables. A second run gave the same `results.csv`, byte for byte.

## Circuit

Two stacked-device inverters in series, X = A. Stage 1 (A to the inner net) has k1 PMOS in
series from VDD and k1 NMOS in series to VSS. Stage 2 (inner net to X) has k2 of each. Every
gate of a stage is on that stage's input. Devices are the kit's `sg13_lv_pmos` and
`sg13_lv_nmos` with w, l, ng=1, m=1, as the kit's stdcell netlist uses them. W and L are the
same in both stages. Drain and source areas follow the planned string (below): 0.34 um at a
string end, half of 0.38 um on the supply contact shared by the stages, half of 0.18 um on an
uncontacted joint. They are split between two devices as the kit splits a shared diffusion.

## Bench

`benches/sizing/dly2.sp.in` with `benches/sizing/measures.sp.in`:

- models `cornerMOSlv.lib` section `mos_tt`, VDD = 1.2 V, `.temp 25`;
- A a straight ramp, 20-80 % in 96.6 ps (0-100 % in 161 ps); rise at 1 ns, fall at 11 ns;
  every deck also measures the ramp and stops if it does not read 96.6 ps;
- X loaded by 5 fF; `.tran 1p 21n 0 10p` (10 ps maximum step);
- delays A to X at 50 %, both edges; "rise" is X rising. Hold delay = the lesser of the two;
- X transition 20-80 %, both edges;
- C_A = charge into A over swing, the mean of the rising half (0.5 to 11 ns) and the
  falling half (11 to 21 ns);
- E = energy from VDD per transition = 1.2 V x (average VDD current from 0.5 to 21 ns)
  x 20.5 ns / 2. It includes the 5 fF load's share, 0.5 x 5 fF x (1.2 V)^2 = 3.6 fJ;
- every deck stops if X is not within 1 % of its rail at the end of each half.

Runs go through `finedelay.spice_run`: a run folder per worker with the kit's `.spiceinit`
plus `set num_threads=1`, `PDK=ihp-sg13g2`, `ngspice -b`. Any ngspice error line, a
non-zero exit, or a missing or unparsed measure stops the sweep with the deck's name.

## Area

The cell is one shared-diffusion string per device type:
[out1 contact] k1 gates [supply contact] k2 gates [X contact], with uncontacted joints
between stacked gates. The rule values are read from the kit's rule-value file.

    Activ length = 2 Cnt.c + 3 Cnt.a + 4 Cnt.f + (k1 + k2) L + (k1 - 1 + k2 - 1) Gat.b
                 = 2 x 0.07 + 3 x 0.16 + 4 x 0.11 + (k1 + k2) L + (k1 + k2 - 2) x 0.18  um
    width (sites) = ceil((Activ length + 0.24) / 0.48)
    area = sites x 0.48 x 3.78  um^2

Cnt.c is the Activ enclosure of Cont, Cnt.a the Cont width, Cnt.f the space from Cont on
Activ to GatPoly, Gat.b the GatPoly space. The 0.24 um is a margin of 0.12 um from the Activ
to each cell edge. 0.48 um is the kit's site; 3.78 um the row height.
Limits: W >= 0.15 um (Act.a; the kit's models also carry wmin = 0.15 um), L >= 0.13 um
(Gat.a), NMOS W <= 0.74 um and PMOS W <= 1.12 um (the row's device bands). The kit's lv
models state no other W or L limit. Example: k1 = k2 = 1, L = 0.13 um gives 1.32 um of
Activ and 4 sites, the width of sg13g2_buf_1.

## Sweep and choice

440 points: (k1, k2) in {(1,1), (2,2), (3,3), (4,4)} and k1 = 1..4 with k2 = 1 or 2;
W_n in {0.15, 0.30, 0.50, 0.74} um; W_p/W_n in {1, 1.5, 2} with W_p <= 1.12 um;
L in {0.13, 0.18, 0.25, 0.35} um.
Figure of merit: hold delay / area (ps per um^2), larger is better.
Constraints: both X transitions at most 329.4 ps (the kit's transition index 0.3294 ns) and
rise and fall delays at most a factor of 2 apart. 370 points pass. 69 fail on transition and
1 on the ratio (fd_dly2_k41_n740_p740_l350, 2.05).
Choice: among the passing points within 6 % of the best figure of merit, the one with the
least input capacitance on A (`choose` in `benches/sizing/sweep.py`). The schematic does not
tell such points apart (extraction moves them by more), while C_A loads the driver of every
net the cell is put on.

## Chosen point

**k1 = k2 = 4, W_n = 0.30 um, W_p = 0.60 um, L = 0.18 um** (fd_dly2_k44_n300_p600_l180):
rise 705.7 ps, fall 760.9 ps, hold 705.7 ps, transitions 279.0 ps (rise) and 212.3 ps (fall),
C_A 7.23 fF, E 13.51 fJ per transition, 8 sites (3.84 um), 14.52 um^2, 48.62 ps/um^2.

The best figure of merit, fd_dly2_k33_n500_p1000_l350 (9 sites, 51.58 ps/um^2), has 16.42 fF
on A and 24.56 fJ per transition. The chosen point gives up 6 % of the figure for 44 % of that
input capacitance and 55 % of that energy, and is one site narrower.

What to weigh:

- L = 0.35 um is the longest L swept. Longer L was not run.
- C_A is 7.23 fF, 1.4 times the 5 fF load and about 4 times the kit's dlygate4sd1_1. The bench
  drives A from an ideal ramp, so a real driver's slower edge into it is not counted.
- As a bound on C_A: the models' oxide thickness (TOXO 2.2404 nm NMOS, 1.9704 nm PMOS, in
  `sg13g2_moslv_parm.lib`) bounds the gate capacitance of stage 1 from above; at the best
  point (L = 0.35 um) Cox x sum(W L) = 26.5 fF against a measured 16.42 fF (62 %).
- All figures above are from the schematic at the typical corner; the extracted cell is in
  "The drawn cell" below.

Columns: delays and transitions in ps, C_A in fF, E in fJ per transition.

### Top 10 (ps/um^2)

| cell | k1 | k2 | W_n um | W_p um | L um | sites | area um^2 | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ | hold ps | ps/um^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fd_dly2_k33_n500_p1000_l350 | 3 | 3 | 0.5 | 1.0 | 0.35 | 9 | 16.33 | 842.3 | 1054.6 | 292.9 | 209.3 | 16.42 | 24.56 | 842.3 | 51.58 |
| fd_dly2_k42_n300_p600_l350 | 4 | 2 | 0.3 | 0.6 | 0.35 | 9 | 16.33 | 820.8 | 1121.4 | 271.4 | 226.6 | 12.92 | 14.30 | 820.8 | 50.27 |
| fd_dly2_k44_n500_p1000_l250 | 4 | 4 | 0.5 | 1.0 | 0.25 | 10 | 18.14 | 899.9 | 1083.4 | 291.4 | 216.1 | 16.00 | 24.25 | 899.9 | 49.59 |
| fd_dly2_k42_n300_p450_l350 | 4 | 2 | 0.3 | 0.45 | 0.35 | 9 | 16.33 | 798.9 | 1161.4 | 311.9 | 234.6 | 10.82 | 12.59 | 798.9 | 48.92 |
| fd_dly2_k44_n300_p600_l180 | 4 | 4 | 0.3 | 0.6 | 0.18 | 8 | 14.52 | 705.7 | 760.9 | 279.0 | 212.3 | 7.23 | 13.51 | 705.7 | 48.62 |
| fd_dly2_k33_n740_p1110_l350 | 3 | 3 | 0.74 | 1.11 | 0.35 | 9 | 16.33 | 773.5 | 1058.8 | 276.8 | 187.5 | 20.36 | 29.27 | 773.5 | 47.37 |
| fd_dly2_k44_n500_p500_l180 | 4 | 4 | 0.5 | 0.5 | 0.18 | 8 | 14.52 | 677.2 | 793.5 | 319.4 | 175.6 | 8.23 | 14.62 | 677.2 | 46.65 |
| fd_dly2_k42_n500_p1000_l350 | 4 | 2 | 0.5 | 1.0 | 0.35 | 9 | 16.33 | 755.8 | 1099.5 | 210.5 | 186.5 | 21.53 | 21.16 | 755.8 | 46.28 |
| fd_dly2_k44_n740_p1110_l250 | 4 | 4 | 0.74 | 1.11 | 0.25 | 10 | 18.14 | 822.2 | 1086.5 | 274.8 | 190.9 | 19.87 | 28.89 | 822.2 | 45.32 |
| fd_dly2_k32_n300_p450_l350 | 3 | 2 | 0.3 | 0.45 | 0.35 | 8 | 14.52 | 648.5 | 845.4 | 296.7 | 196.9 | 8.25 | 11.87 | 648.5 | 44.68 |

### Best per width in sites

| cell | k1 | k2 | W_n um | W_p um | L um | sites | area um^2 | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ | hold ps | ps/um^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fd_dly2_k11_n150_p225_l250 | 1 | 1 | 0.15 | 0.225 | 0.25 | 4 | 7.26 | 206.1 | 175.7 | 175.2 | 88.3 | 1.17 | 5.34 | 175.7 | 24.21 |
| fd_dly2_k22_n300_p300_l180 | 2 | 2 | 0.3 | 0.3 | 0.18 | 5 | 9.07 | 320.7 | 294.0 | 221.8 | 102.0 | 2.66 | 7.41 | 294.0 | 32.40 |
| fd_dly2_k22_n300_p300_l250 | 2 | 2 | 0.3 | 0.3 | 0.25 | 6 | 10.89 | 424.0 | 403.5 | 289.5 | 127.0 | 3.44 | 8.36 | 403.5 | 37.06 |
| fd_dly2_k22_n300_p450_l350 | 2 | 2 | 0.3 | 0.45 | 0.35 | 7 | 12.70 | 523.0 | 573.2 | 287.0 | 161.2 | 5.66 | 11.19 | 523.0 | 41.18 |
| fd_dly2_k44_n300_p600_l180 | 4 | 4 | 0.3 | 0.6 | 0.18 | 8 | 14.52 | 705.7 | 760.9 | 279.0 | 212.3 | 7.23 | 13.51 | 705.7 | 48.62 |
| fd_dly2_k33_n500_p1000_l350 | 3 | 3 | 0.5 | 1.0 | 0.35 | 9 | 16.33 | 842.3 | 1054.6 | 292.9 | 209.3 | 16.42 | 24.56 | 842.3 | 51.58 |
| fd_dly2_k44_n500_p1000_l250 | 4 | 4 | 0.5 | 1.0 | 0.25 | 10 | 18.14 | 899.9 | 1083.4 | 291.4 | 216.1 | 16.00 | 24.25 | 899.9 | 49.59 |

### Best per stack depth (k1, k2)

| cell | k1 | k2 | W_n um | W_p um | L um | sites | area um^2 | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ | hold ps | ps/um^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fd_dly2_k11_n150_p150_l350 | 1 | 1 | 0.15 | 0.15 | 0.35 | 5 | 9.07 | 322.3 | 234.5 | 301.7 | 113.2 | 1.22 | 5.34 | 234.5 | 25.85 |
| fd_dly2_k12_n300_p600_l350 | 1 | 2 | 0.3 | 0.6 | 0.35 | 6 | 10.89 | 383.7 | 347.4 | 229.7 | 131.1 | 3.63 | 11.89 | 347.4 | 31.91 |
| fd_dly2_k21_n150_p150_l350 | 2 | 1 | 0.15 | 0.15 | 0.35 | 6 | 10.89 | 384.5 | 380.4 | 304.2 | 137.2 | 2.27 | 5.60 | 380.4 | 34.94 |
| fd_dly2_k22_n300_p450_l350 | 2 | 2 | 0.3 | 0.45 | 0.35 | 7 | 12.70 | 523.0 | 573.2 | 287.0 | 161.2 | 5.66 | 11.19 | 523.0 | 41.18 |
| fd_dly2_k31_n150_p150_l350 | 3 | 1 | 0.15 | 0.15 | 0.35 | 7 | 12.70 | 461.2 | 568.2 | 308.6 | 164.6 | 3.31 | 5.88 | 461.2 | 36.31 |
| fd_dly2_k32_n300_p450_l350 | 3 | 2 | 0.3 | 0.45 | 0.35 | 8 | 14.52 | 648.5 | 845.4 | 296.7 | 196.9 | 8.25 | 11.87 | 648.5 | 44.68 |
| fd_dly2_k33_n500_p1000_l350 | 3 | 3 | 0.5 | 1.0 | 0.35 | 9 | 16.33 | 842.3 | 1054.6 | 292.9 | 209.3 | 16.42 | 24.56 | 842.3 | 51.58 |
| fd_dly2_k41_n150_p300_l350 | 4 | 1 | 0.15 | 0.3 | 0.35 | 8 | 14.52 | 555.7 | 768.3 | 216.1 | 185.8 | 6.46 | 7.43 | 555.7 | 38.28 |
| fd_dly2_k42_n300_p600_l350 | 4 | 2 | 0.3 | 0.6 | 0.35 | 9 | 16.33 | 820.8 | 1121.4 | 271.4 | 226.6 | 12.92 | 14.30 | 820.8 | 50.27 |
| fd_dly2_k44_n500_p1000_l250 | 4 | 4 | 0.5 | 1.0 | 0.25 | 10 | 18.14 | 899.9 | 1083.4 | 291.4 | 216.1 | 16.00 | 24.25 | 899.9 | 49.59 |

### Top 5 with C_A at most the 5 fF load

| cell | k1 | k2 | W_n um | W_p um | L um | sites | area um^2 | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ | hold ps | ps/um^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fd_dly2_k42_n150_p300_l250 | 4 | 2 | 0.15 | 0.3 | 0.25 | 8 | 14.52 | 588.9 | 715.2 | 296.2 | 207.8 | 4.79 | 7.80 | 588.9 | 40.57 |
| fd_dly2_k32_n150_p300_l250 | 3 | 2 | 0.15 | 0.3 | 0.25 | 7 | 12.70 | 495.7 | 546.2 | 288.8 | 185.2 | 3.67 | 7.49 | 495.7 | 39.03 |
| fd_dly2_k33_n150_p300_l180 | 3 | 3 | 0.15 | 0.3 | 0.18 | 7 | 12.70 | 508.5 | 492.5 | 329.2 | 192.4 | 2.78 | 7.58 | 492.5 | 38.78 |
| fd_dly2_k32_n300_p300_l250 | 3 | 2 | 0.3 | 0.3 | 0.25 | 7 | 12.70 | 492.1 | 579.6 | 292.6 | 151.8 | 4.97 | 8.76 | 492.1 | 38.74 |
| fd_dly2_k41_n150_p150_l350 | 4 | 1 | 0.15 | 0.15 | 0.35 | 8 | 14.52 | 555.2 | 786.9 | 316.7 | 193.1 | 4.35 | 6.13 | 555.2 | 38.25 |

## Kit cells on the same bench

Run in the same command, from the kit's stdcell SPICE netlist (the schematic, without
parasitics). Width is from the kit's LEF. The kit's Liberty (typ_1p20V_25C) lists A at
2.26 fF for sg13g2_buf_1 and 1.49 fF for sg13g2_dlygate4sd1_1. Its characterisation method
is not stated in the kit, so these are context, not a check.
On this bench the chosen point gives 4.7 times the ps/um^2 of sg13g2_dlygate4sd1_1
(48.62 against 10.36).

| cell | k1 | k2 | W_n um | W_p um | L um | sites | area um^2 | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ | hold ps | ps/um^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | - | - | - | - | - | 8 | 14.52 | 150.4 | 169.7 | 31.5 | 25.3 | 1.72 | 15.19 | 150.4 | 10.36 |
| sg13g2_buf_1 | - | - | - | - | - | 4 | 7.26 | 90.4 | 92.7 | 30.6 | 26.5 | 2.81 | 9.03 | 90.4 | 12.45 |

## Cross-checks at the chosen point

The same command runs three more decks at the chosen point, and stops if a check fails:

- `_wave`: the same bench at a 1 ps maximum step, with no `.meas`. Delays and transitions
  are taken from crossings in the raw waveform. C_A and E come from trapezoid integrals of
  i(vin) and i(vdd) (`finedelay.spice_run.crossing` and `integral`). Tolerance: the larger
  of 1 ps and 2 % for times, 2 % for C_A and E.
- `_cin10`: 10 fF added from A to ground. C_A must rise by 10 fF, within 0.2 fF.
- `_load15`: 15 fF on X instead of 5 fF. E must rise by 0.5 x 10 fF x (1.2 V)^2 = 7.2 fJ,
  within 25 %. It rose by 7.7 fJ (13.51 to 21.19; 20.71 expected): the slower X edge
  lengthens stage 2's crowbar current.
  A factor of 2 or a wrong sign would still fail.

| figure | sweep | second simulation | tolerance | run |
|---|---|---|---|---|
| tpd_rise_ps | 705.73 | 705.05 | 14.11 | fd_dly2_k44_n300_p600_l180_wave: 1 ps step, crossings from the raw waveform |
| tpd_fall_ps | 760.90 | 760.65 | 15.22 | fd_dly2_k44_n300_p600_l180_wave: 1 ps step, crossings from the raw waveform |
| tr_rise_ps | 279.05 | 279.03 | 5.58 | fd_dly2_k44_n300_p600_l180_wave: 1 ps step, crossings from the raw waveform |
| tr_fall_ps | 212.31 | 212.16 | 4.25 | fd_dly2_k44_n300_p600_l180_wave: 1 ps step, crossings from the raw waveform |
| cin_ff | 7.23 | 7.23 | 0.14 | fd_dly2_k44_n300_p600_l180_wave: 1 ps step, integrals of the raw waveform |
| energy_fj | 13.51 | 13.49 | 0.27 | fd_dly2_k44_n300_p600_l180_wave: 1 ps step, integrals of the raw waveform |
| cin_ff + 10 fF | 17.23 | 17.23 | 0.20 | fd_dly2_k44_n300_p600_l180_cin10: 10 fF added on A |
| energy_fj + 7.2 fJ | 20.71 | 21.19 | 1.80 | fd_dly2_k44_n300_p600_l180_load15: 15 fF on X |

`tests/test_spice_run.py` checks the runner on an RC step (1 kOhm, 1 pF) against
ln 2 RC = 0.693 ns, both by `.meas` and from the raw waveform.

## The drawn cell

The committed schematic `cells/fd_dly2_1.spice` and Magic's extraction of the drawn cell,
`build/extracted/fd_dly2_1.spice`, on the sweep's bench. Run from the repository root:

    .venv/bin/finedelay build
    signoff extract signoff/finedelay.toml
    .venv/bin/python benches/sizing/sweep.py --cell-netlist cells/fd_dly2_1.spice \
        --cell-netlist build/extracted/fd_dly2_1.spice

The last command takes about 2 s. It prints one line per netlist; the runs are in
`build/sizing/netlists/worker00` and `worker01`. `--cell-netlist` puts the file's
`fd_dly2_1` subckt (ports A X VDD VSS) on the bench in place of the sweep. It stops with one
line if the file is missing, holds no `fd_dly2_1` subckt or two, or has other ports.

| netlist | rise ps | fall ps | hold ps | tr rise ps | tr fall ps | C_A fF | E fJ |
|---|---|---|---|---|---|---|---|
| schematic, `cells/fd_dly2_1.spice` | 695.0 | 743.0 | 695.0 | 282.8 | 215.8 | 7.21 | 13.38 |
| extracted, `build/extracted/fd_dly2_1.spice` | 657.3 | 708.4 | 657.3 | 277.5 | 212.2 | 6.60 | 12.56 |

Extracted against schematic, as the command prints it: hold delay -5.4 % (rise -5.4 %,
fall -4.7 %), C_A -8.4 %.

This is Magic's C-only extraction: 31 wire capacitances, no wire resistance. It was run at
the typical corner only (mos_tt, 1.2 V, 25 C, 5 fF load, 96.6 ps input). The slow corner,
other loads and slews, and an extraction with wire resistance were not run.

The schematic row is not the sweep's 705.7 ps. The committed schematic gives no ad, as, pd
or ps, so the model takes them as 0 (no junction capacitance); the sweep's netlist carried
the planned diffusion areas.

The extracted cell is faster than its schematic because Magic writes `pre_layout=0` on
every device. In the kit's lv model parameters (`sg13g2_moslv_parm.lib`) this shortens the
overlap length `lov` and `dlq`: it removes device capacitance that the schematic's default,
`pre_layout=1`, carries as an estimate of the layout. One more run splits the change:

    sed 's/ m=1$/ m=1 pre_layout=0/' cells/fd_dly2_1.spice \
        > build/sizing/diag/schematic_pre0.spice
    grep -v '^Cw' build/extracted/fd_dly2_1.spice \
        > build/sizing/diag/extracted_no_wire_c.spice
    .venv/bin/python benches/sizing/sweep.py --out build/sizing/diag \
        --cell-netlist cells/fd_dly2_1.spice \
        --cell-netlist build/sizing/diag/schematic_pre0.spice \
        --cell-netlist build/sizing/diag/extracted_no_wire_c.spice \
        --cell-netlist build/extracted/fd_dly2_1.spice

(`mkdir -p build/sizing/diag` first.)

| netlist | hold ps | C_A fF |
|---|---|---|
| committed schematic (`pre_layout=1`, no diffusion areas) | 695.0 | 7.21 |
| schematic with `pre_layout=0` | 577.5 | 5.44 |
| extraction without its wire capacitances (`pre_layout=0`, Magic's diffusion areas) | 588.6 | 5.46 |
| extraction | 657.3 | 6.60 |

The model switch alone takes 16.9 % off the hold delay and 24.6 % off C_A. Magic's wire
capacitance puts back 68.7 ps (+11.7 %) and 1.14 fF. Whether the C-only extraction holds all
the capacitance that `pre_layout=0` leaves to it was not checked.

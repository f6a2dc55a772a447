# finedelay

Hold-fix, delay and clocking cells for IHP SG13G2 (the ihp-sg13g2 kit under `$PDK_ROOT`),
generated with KLayout's Python module `klayout.db`. The cells abut `sg13g2_stdcell` rows
(3.78 um high, 0.48 um sites) and carry their own well ties.

## Two commands

    make library    # the main job: builds every cell's GDS and LEF under build/
    make test       # what CI runs: tests, build, extraction, sign-off

Both set up their own Python environment (`.venv`, from `pyproject.toml`) on first use.
`.ci/run` also installs the system packages they need, then runs `make test`.

## What the project needs on the machine

- `$PDK_ROOT` holding `ihp-sg13g2` (0.3.0). No other kit is accepted.
- Python 3.11 or newer with `venv`; `make`.
- `signoff`, the sign-off tool. It runs the kit's KLayout DRC, Magic and Netgen for LVS and
  extraction, and ngspice. `make test` stops with `missing tool: NAME` if one of
  signoff, magic, netgen, ngspice or klayout is not on `PATH`.

Only a last line `SIGNOFF PASS` from `signoff run signoff/finedelay.toml` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`, which `make test` prints at its end.

## Cells

| cell | function | width | state |
|---|---|---|---|
| fd_dly2_1 | X = A, two stacked-device inverters, four devices in series per side | 8 sites (3.84 um) | drawn, drawn checks pass in `signoff run`; Liberty and Verilog not built yet |

Sizing of fd_dly2_1: `reports/sizing.md`.

## Layout of the sources

    cells/NAME.spice   schematic, the LVS reference (a source, never derived from the layout)
    cells/NAME.toml    recipe: function, pins, device order
    src/finedelay/     kit access, layers, row template, rule table, SPICE reader,
                       PCells (library 'finedelay'), assembler, LEF writer, CLI
    lef/               committed LEF views; signoff holds them equal to the rebuilt ones
    signoff/           sign-off configuration; finedelay.limits.toml is the locked specification
    tools/             generators of the rule table and the row template
    benches/           ngspice benches
    reports/           short study reports
    docs/review.md     design-review findings and where each is covered

`finedelay build [CELL ...]` writes `build/gds/CELL.gds` and `build/lef/CELL.lef`.
Nothing under `build/` is committed.

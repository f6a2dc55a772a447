# Design review: where each finding is covered

Findings F1-F14 are those of "finedelay — design review" (one round, 2026-12-19). Cases C1-C5
are those of the second review of the plan (issue 4). Each row names the test or run that
covers it, or says that the part is not built yet. A part that is not built yet has its open
row in `signoff/pending`, which CI prints.

| F | finding, in short | covered by | state |
|---|---|---|---|
| F1 | ORFS removes X = A cells and load inverters from the routed checker | the checker block (dont-touch hook, master-count test) | not built yet (`finedelay:routed`) |
| F2 | fd_pgen_1 has no static function | fd_pgen_1 with its pulse bench | not built yet (`brief:cell:fd_pgen_1`) |
| F3 | the routed checker fails LVS against a schematic from the layout | the checker block, schematic written from the RTL | not built yet (`finedelay:routed`) |
| F4 | CI's characterisation stage overruns on two cores | `make test` prints each stage's time (`tools/stage`); one `.ci/run` under `taskset -c 0,1` per issue that adds a flow. Run of 2026-12-19 on a clean clone, `taskset -c 0,1 bash .ci/run`: install 29 s, pytest 6 s, build 1 s, extraction 2 s, sign-off 34 s | built for the stages that exist; the characterisation and block stages are not built yet |
| F5 | contacted gate pitch spaced with Cnt.e instead of Cnt.f | `tests/test_rules.py` (each rule's role against the kit's deck; Cnt.f is Cont on Activ to GatPoly, 0.11 um; the kit's two-finger pitch of 0.51 um read from `sg13g2_inv_2`); `tests/test_pcells.py` (a drawn contacted joint at L = 0.13 um gives 0.51 um) | covered |
| F6 | the checker's flag is never armed | the checker block with ARM and the locked `armed` rows | not built yet (`finedelay:spec:checker_armed`) |
| F7 | an S0/S1 swap in fd_pdly2b_1 passes arcs | fd_pdly2b_1, its code grid and the swap fault | not built yet (`brief:fault:pdly2b_s0_s1_swapped`) |
| F8 | the min-T_DQ search stops on a non-capture | the sequential characteriser | not built yet (`brief:proof:setup_at_min_dq`) |
| F9 | a dropped z3 spacing constraint overlaps nets or changes nothing | z3 tracks and the spacing fault | not built yet (`brief:fault:z3_spacing_dropped`) |
| F10 | a pulse shorter than sg13g2_dlhq_1's slow-corner minimum pulse width | locked limit of 120 ps; fd_pgen_1 and its bench | not built yet (`finedelay:spec:pgen_1_pulse_width`) |
| F11 | the post-route checker run is over the sign-off budget | the checker block, sized from a timed slice | not built yet (`finedelay:routed`) |
| F12 | sequential characterisation runs too long; ngspice starts two threads | `src/finedelay/spice_run.py` copies the kit's `.spiceinit` with `set num_threads=1` (`tests/test_spice_run.py`); the sizing study ran through it | built for the ngspice runner; the sequential searches are not built yet |
| F13 | the first issue was several sessions of work | this step draws fd_dly2_1 in a fixed order through the drawn checks; CP-SAT, z3 and fd_dly4_1 come next | followed |
| F14 | brute force over orders and flips takes hours | `order.py` brute force with a per-row exact pass | not built yet (`brief:proof:cpsat_equals_brute_force`) |

## Second review of the plan (issue 4)

The five cases came from reading the plan; none of the parts they touch is built yet, so no
simulation of them was run in this step. Each case holds for the plan as written. The rule
below is the one the part must follow when it is built; the part's open row in
`signoff/pending` stays until then.

| C | case, in short | rule for the part | state |
|---|---|---|---|
| C1 | Liberty setup at minimum D-to-Q with an early-data clock-to-Q arc hides the push-out; flops in series at zero STA slack fail | At the Liberty setup value, the simulated clock-to-Q must not exceed the Liberty clock-to-Q arc by more than the arcs tolerance (the larger of 5 % and 2 ps); the setup written to Liberty is T_DC at minimum T_DQ plus the push-out, the early-data arc is kept, and T_DC and push-out are reported apart (R6). A bench of four flip-flops in series, each path at zero STA slack, must pass. | not built yet (`brief:proof:setup_at_min_dq`) |
| C2 | keepers sized at ss only; a skewed corner (slow NMOS, fast PMOS) nearly stalls the writer | Every keeper (fd_pdly2b_1's legs, fd_dfftgk_1's keepers) is sized so that the writer wins at the kit's skewed MOS corners `mos_sf` and `mos_fs` (both in `cornerMOSlv.lib`) at 1.08 V, -40 C and 125 C, as well as at tt and ss; a bench there requires full switching for every code and both data values. | not built yet (`brief:cell:fd_pdly2b_1`, `brief:cell:fd_dfftgk_1`) |
| C3 | the XOR drives the SR latch directly; a 40 ps skew glitch clears the flag | Each XOR output is registered in a kit flip-flop on the pipeline clock, held reset while ARM is low; the SR latch takes only the registered mismatch bits; checked cycles count from the first registered comparison. | not built yet (`finedelay:routed`, `finedelay:spec:checker_*`) |
| C4 | fd_pgen_1's pulse width is proven at no stated load and P has no load limit | P and P_N carry a stated `max_capacitance` in Liberty; the pulse bench runs at that load and at a light load, and requires full swing and at least the driven latch's minimum pulse width at the resulting slew. | not built yet (`finedelay:spec:pgen_1_*`) |
| C5 | breaks counted per row let CP-SAT and brute force agree on a wider cell | One break per column boundary where either row's facing nets differ, in CP-SAT and in brute force; brute force runs over both rows together with four flip states per column. The fixed-order assembler already keeps one joint width per column boundary for both rows (`joints_for` in `src/finedelay/assemble.py`); it draws no breaks. | not built yet (`brief:proof:cpsat_equals_brute_force`) |

Design review cases
===================

Every case of "finedelay — design review" (F1 to F14, D1 to D4) and of the second review of the
plan (C1 to C5), with the fix and the test or run that covers it. A part that is not built yet
keeps its row in ``signoff/pending``, which CI prints.

Severity: *high* means a signed-off library or block would be wrong or unusable, *medium* means a
figure or a budget would be wrong, *low* means a cost in area or time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - ORFS removes every X = A cell and the FO2 load inverters from the routed checker
     - high
     - ``set_dont_touch`` on every instance and net before floorplan, master counts compared
       with the RTL
     - ``make checker-route`` (``block/checker/flow/keep_netlist.tcl``, ``masters.py``);
       ``tests/test_checker_route.py`` fails on a routed database with one instance removed;
       signoff's ``routed`` check
   * - F2
     - ``fd_pgen_1`` has no static function, so a Liberty function and a Verilog model made from
       it give no pulse
     - high
     - pulse bench in place of logic and arcs, Verilog pulse width from the bench, generated
       clock on P
     - not built yet (``brief:cell:fd_pgen_1``)
   * - F3
     - the routed checker fails LVS against a schematic written from the layout
     - high
     - frozen structural netlist, schematic written from the RTL
     - ``block/checker/flow/schematic.py`` writes the schematic from ``checker.v``
       (``tests/test_checker_route.py``); signoff's ``routed`` check matches 1248 devices
   * - F4
     - characterisation overruns CI's hour on two cores
     - medium
     - budgets in CPU-minutes, stage times printed by ``tools/stage``, one
       ``taskset -c 0,1`` CI run per issue that adds a flow
     - ``make test`` stage lines. Two-core run on a clean clone of the commit that added the
       checker's post-route benches (``taskset -c 0,1 bash .ci/run``): install 11 s, pytest
       11 s, build 1 s, extraction 1 s, characterisation 73 s, Verilog 0 s, checker timing and
       Icarus 1 s, routing 49 s, report 4 s, sign-off 1011 s, about 20 minutes in all
   * - F5
     - contacted gate pitch spaced with Cnt.e instead of Cnt.f
     - medium
     - Cnt.f in the MOS string, each rule's role checked against the deck
     - ``tests/test_rules.py``, ``tests/test_pcells.py`` (0.51 um pitch at L = 0.13 um)
   * - F6
     - the checker's flag is never armed
     - high
     - ARM input, PRBS held at its seed, ``armed`` figures locked
     - ``make checker-icarus`` prints ``armed`` for the RTL at both corners
       (``tests/test_checker_monitor.py`` holds the counting); the post-route benches print it
       for the locked rows ``checker_armed`` and ``checker_fast_armed``
       (``tests/test_checker_benches.py`` holds the counting)
   * - F7
     - an S0/S1 swap in ``fd_pdly2b_1`` passes arcs
     - high
     - one code step at least twice the arcs tolerance, loads fitted to a hold-fix cell,
       fault build remakes only the layout
     - not built yet (``brief:fault:pdly2b_s0_s1_swapped``)
   * - F8
     - the minimum T_DQ search stops at a non-capture
     - medium
     - non-capture is T_CQ = infinity, last-crossing measures
     - not built yet (``brief:proof:setup_at_min_dq``)
   * - F9
     - a dropped z3 spacing constraint shorts nets or changes nothing
     - medium
     - non-overlap of different nets is a constraint of its own in ``tracks.py``, z3 takes the
       least track span, and the fault drops the M1.b term for every cell, judged on
       ``fd_dly2_1``
     - ``test_without_the_space_nets_still_never_touch`` in ``tests/test_tracks.py``; signoff's
       ``faults`` check, ``z3_spacing_dropped`` (``make gds`` in a copy, ``drc:fd_dly2_1``);
       on a clone of d2fd839 with the patch applied, ``signoff run --only drc,lvs`` found M1.b
       in all three cells and LVS clean for all three
   * - F10
     - a pulse shorter than ``sg13g2_dlhq_1``'s slow-corner minimum pulse width
     - high
     - locked minimum of 120 ps
     - not built yet (``finedelay:spec:pgen_1_pulse_width``)
   * - F11
     - the post-route checker simulation exceeds the sign-off budget
     - medium
     - two pairs of four stages, timed slice before routing
     - the block has 1248 transistors; a 10 ns slice at slow took 21.3 s of CPU on the
       extraction, and ``minutes`` of each bench comes from it (``reports/checker.md``); the two
       ``checker_run`` corners take 16 to 25 CPU minutes each
   * - F12
     - sequential characterisation runs too long, and ngspice starts two threads
     - medium
     - ``set num_threads=1`` in every run folder's ``.spiceinit``, a pool of single-thread
       workers, short searches on a 3 x 3 template
     - ``tests/test_spice_run.py``; ``finedelay char`` runs through the same run folders; the
       sequential searches are not built yet
   * - F13
     - the first step was several sessions of work
     - low
     - the order of work split it, ``fd_dly2_1`` in a fixed order first
     - followed; CP-SAT and z3 came in the fourth step, and they draw the three cells at the
       widths of the fixed order
   * - F14
     - brute force over orders and flips takes hours
     - low
     - orders only, mirror images once, the best flips by one pass along the columns, and a
       count limit
     - ``order.brute_force``; the proof in ``tests/test_order.py`` takes under a second for
       every cell of up to ten transistors (``reports/order.md``)
   * - C1
     - Liberty setup at minimum D-to-Q hides the clock-to-Q push-out
     - high
     - setup in Liberty is T_DC at minimum T_DQ plus the push-out, four flip-flops in series at
       zero slack must pass
     - not built yet (``brief:proof:setup_at_min_dq``)
   * - C2
     - keepers sized at ss only stall the writer at a skewed corner
     - high
     - writers win at ``mos_sf`` and ``mos_fs`` too, at 1.08 V, -40 C and 125 C
     - not built yet (``brief:cell:fd_pdly2b_1``, ``brief:cell:fd_dfftgk_1``)
   * - C3
     - an unregistered XOR glitch clears the checker's flag
     - high
     - XOR outputs registered, held reset while ARM is low
     - ``block/checker/checker.v`` registers each XOR; ``make checker-icarus`` at both corners;
       the post-route ``checker_*`` rows
   * - C4
     - ``fd_pgen_1``'s pulse width is proven at no stated load
     - medium
     - ``max_capacitance`` on P and P_N, bench at that load and a light one
     - not built yet (``finedelay:spec:pgen_1_*``)
   * - C5
     - breaks counted per row let CP-SAT and brute force agree on a wider cell
     - medium
     - one break per column boundary where either row's facing nets differ
     - CP-SAT and brute force share one joint cost, with one break for both rows
       (``test_one_break_is_counted_once_for_both_rows`` in ``tests/test_order.py`` against a
       hand sum; ``test_a_break_needed_in_one_row_is_drawn_in_both`` and
       ``test_a_break_is_counted_once_in_the_cell_width`` in ``tests/test_assemble.py``)
   * - D1
     - OpenROAD refuses insertions of a cell with a large input capacitance
     - high
     - Liberty capacitance on A at most 3.0 fF for every X = A cell. The hold-repair study showed
       3.0 fF is not low enough for a Q pin driving one D pin (``fd_dly2_1`` at 2.36 fF undone on
       18 of 64), so the cell OpenROAD inserts is ``fd_hold_1`` at 1.58 fF and the others carry
       footprints it passes over
     - the sizing study (``reports/sizing.md``); the misses list of ``reports/area.md``, whose
       bound ``test_input_capacitance_bound`` in ``tests/test_report.py`` holds at and just past
       3.0 fF; ``make hold-repair`` (``reports/hold_repair.md``), whose shipped run keeps every
       insertion and meets hold at every endpoint
   * - D2
     - the hold study repairs a block with no hold need, twice in one process, at unread corners
     - medium
     - stated hold need per endpoint, placed database written once, each repair in its own
       OpenROAD process, typical corner only
     - ``make hold-repair`` (``reports/hold_repair.md``)
   * - D3
     - the checker's short paths have no real hold need, and the nominal period is taken from
       the deep path alone
     - high
     - a stated clock-tree delay before each capture flip-flop, period from the whole block at
       slow, a planted fault that swaps a hold cell for a kit buffer
     - ``make checker-icarus``: OpenSTA hold slack of each short path with and without its hold
       cell at both corners, then Icarus at the nominal and fast periods; the fault
       ``checker_hold_cell_to_buffer`` in signoff's ``faults`` check makes the flag fall; the
       post-route row ``checker_flag_holds``
   * - D4
     - OpenROAD resizes a delay cell away on a net of 8 D pins
     - medium
     - ``max_capacitance`` and the load grid's end at least 22 fF for every X = A cell
     - ``test_buffer_grid_ending_just_under_22_ff_fails`` in ``tests/test_char.py`` and
       ``test_max_capacitance_floor`` in ``tests/test_report.py``; the fanout case of
       ``make hold-repair``

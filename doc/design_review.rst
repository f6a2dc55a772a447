Design review cases
===================

Every case of "finedelay — design review" (F1 to F14, D1 to D4, E1 to E4, G1 to G3), of the
second review of the plan (C1 to C5) and of the issues (I12.1, I12.2, I13.1 to I13.4, I14.1 to I14.4, I19.1 to I19.5, I25.1), with the fix and the test
or run that covers it. A part that is not built yet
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
       (``tests/test_checker_route.py``); signoff's ``routed`` check matches 1052 devices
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
     - non-capture is T_CQ = infinity, judged by Q's settled value, and last-crossing measures;
       only an ngspice error or a garbled value stops the characterisation
     - ``tests/test_sequential.py`` (a non-capture inside the window, minima at either end,
       garbled and missing measures); signoff's ``arcs`` check of ``fd_dfftgk_1`` at both
       corners: the cell works at each setup and hold and is disturbed 30 % short of it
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
     - with ``fd_dfftgk_1`` in the pipeline the block has 1052 transistors; ``checker_run``
       keeps KLU with ngspice's own steps, which took 45 % (typ) and 28 % (slow) of the fixed
       10 ps step's time on the schematic with the same captured bits; post-route each
       ``checker_run`` corner took about 8.4 CPU minutes, and each bench's ``minutes`` is at
       least 2.2 times its end in a whole two-core run (``reports/checker.md``)
   * - F12
     - sequential characterisation runs too long, and ngspice starts two threads
     - medium
     - ``set num_threads=1`` in every run folder's ``.spiceinit``, a pool of single-thread
       workers, short searches on a 3 x 3 template
     - ``tests/test_spice_run.py``; ``finedelay char`` runs through the same run folders, and
       the flip-flop's searches run on a 3 x 3 constraint template, about 540 points a corner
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
     - ``test_liberty_setup_is_t_s_plus_the_push_out`` in ``tests/test_sequential.py``; spec row
       ``dfftgk_1_chain_zero_slack`` (``benches/flipflop/chain_bench.py``) at both corners;
       ``make flop-report``: the same chain with setup t_s alone made 19 wrong captures of 160
       at typ and 30 at slow (``reports/sequential.md``)
   * - C2
     - keepers sized at ss only stall the writer at a skewed corner
     - high
     - writers win at ``mos_sf`` and ``mos_fs`` too, at 1.08 V, -40 C and 125 C
     - ``fd_dfftgk_1``: the sizing study in ``reports/flipflop.md`` and the spec row
       ``dfftgk_1_skew_writes`` (as E1); ``fd_pdly2b_1`` not built yet
       (``brief:cell:fd_pdly2b_1``)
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
       18 of 64), so the cell OpenROAD inserts is ``fd_hold_1`` at 1.58 fF and the others are
       ``dont_use``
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
   * - E1
     - the skew row runs only at the locked corners, so sf and fs are never simulated
     - high
     - ``dfftgk_skew`` as a ``command`` bench that writes its own decks from the extraction
       with the kit's ``mos_sf`` and ``mos_fs`` sections and prints each point it ran, the same
       four points at either locked corner, and a fault with one keeper four times wider
     - ``benches/flipflop/skew_bench.py`` with ``tests/test_skew_bench.py``; signoff's spec row
       ``dfftgk_1_skew_writes`` at both corners and the fault ``dfftgk_keeper_wide`` in its
       ``faults`` check
   * - E2
     - a write that completes late at a skewed corner counts as no failed write
     - high
     - wrong captures of the four-flop chain at the slow corner's zero-slack period at each
       skewed point, a Q crossing later than one period counted as one; the same points for
       ``fd_pdly2b_1``
     - as E1 for ``fd_dfftgk_1``, at the period of the slow Liberty; ``fd_pdly2b_1`` not
       built yet
       (``finedelay:spec:pdly2b_1_skew_switches``)
   * - E3
     - the flip-flop's searches overrun the CI budget on two cores
     - medium
     - one ngspice session per search with ``alterparam`` and ``reset``, 5 x 5 clock-to-Q
       tables
     - ``finedelay.char.session``; with four workers the flip-flop took 37 s at typ and 52 s at
       slow for 540 points each (``finedelay char --jobs 4``); ``make test`` prints the
       characterisation stage's time
   * - E4
     - a TG column's gate contacts do not fit at the 0.51 um contacted pitch
     - high
     - a contact bay in the joint-pitch table, charged alike by CP-SAT and brute force, with
       room for both gate contacts side by side, each under a Via1 landing, so that each may
       lead up or down into Metal2: 0.72 um from a 0.13 um gate to the bay's strap contact,
       which puts the next gate 0.99 um away, less than the 1.19 um of the review's estimate
     - ``tests/test_order.py`` (hand sum, both bay sides, the TG latch in both listings);
       ``tests/test_assemble.py`` (one grid step short refused, at the bay drawn); the test
       cell ``fd_tg1_t`` through signoff's drc, abutment, lvs, lef and original (``make
       tgate``); ``fd_dfftgk_1`` in the library
   * - G1
     - OpenROAD takes every buffer of the library as a general buffer once the kit's buffer
       footprint loses its majority of the usable buffers, and one kit buffer made
       ``dont_use`` loses it
     - high
     - ``fd_dly2_1`` and ``fd_dly4_1`` ``dont_use`` from their recipes, so the kit's five
       buffers are 5 of 9 usable; the README tells a user who makes a kit buffer ``dont_use``
       to make ``fd_hold_1`` ``dont_use`` too
     - ``tests/test_recipe.py`` (the Liberty marks exactly the cells whose recipe asks);
       ``make hold-repair``, whose run with ``sg13g2_buf_1`` ``dont_use`` lists 107
       ``fd_hold_1`` from port buffering and ``repair_design`` as misses
       (``reports/hold_repair.md``)
   * - G2
     - the hold study placed its block with the kit alone and unbuffered ports, so it never ran
       the steps that took our cells as buffers
     - medium
     - user-like ORFS runs with ``ADDITIONAL_LEFS``, ``ADDITIONAL_TYP_LIBS`` and
       ``ADDITIONAL_GDS``, ports buffered, through CTS to global routing, listing every
       finedelay cell by step
     - ``make hold-repair`` (run **user**: 157 ``fd_hold_1``, all from CTS's hold repair);
       listing tests in ``tests/test_hold_repair.py``
   * - G3
     - each bench's ``minutes`` followed one machine's speed, measured outside ``signoff run``
     - high
     - a cheaper post-route deck (KLU, ngspice's own steps up to 1 ns, trtol=1), and
       ``minutes`` at least 2.2 times each bench's end inside a whole two-core sign-off run
     - timing trials and the two-core sign-off run in ``reports/checker.md``; the
       ``taskset -c 0,1`` CI run of the closing note
   * - I12.1
     - in a user's ORFS design, port buffering put 53 ``fd_dly4_1`` where the kit alone puts
       ``sg13g2_buf_1`` (setup failed by 1.96 ns), and global-route repair swapped
       ``fd_dly4_1`` for ``fd_dly2_1``
     - high
     - as G1, with delay-cell footprints ``FDDLY2`` and ``FDDLY4``
     - as G1 and G2
   * - I12.2
     - a clean clone under ``taskset -c 0,1`` ended SIGNOFF FAIL twice: ``checker_run`` at typ
       and ``checker_fast`` at slow ran out of their 37 and 3 minutes
     - high
     - as G3
     - as G3
   * - I13.1
     - the order of least length put two gate contacts in one supply joint's gap, between
       straps on both outer sides, where z3 found no room (``fd_cross_t`` and the flip-flop)
     - high
     - such a crowded joint counts as an unpartnered net, and unpartnered nets rank before
       length
     - ``tests/test_order.py`` (crowded pair, both methods); ``tests/test_assemble.py``
       (``fd_cross_t`` takes breaks instead)
   * - I13.2
     - the order may leave two straps of one net apart, and a gate's driver strap behind
       another net's strap, which Metal1 alone cannot join
     - high
     - Metal2 joins: a stub from the contact to a Via1, a Metal2 segment, a Via1 landing on
       the strap, with Mn.c1 taken from the deck
     - ``tests/test_tracks.py`` (Metal2 joins); ``fd_tg1_t`` and ``fd_dfftgk_1`` in the kit's
       DRC and LVS
   * - I13.3
     - the first keeper sizing gave each keeper a 1.5 um nmos and a 0.13 um pmos, which one
       column cannot draw
     - medium
     - a second sweep with one L for both devices of a keeper
     - ``reports/flipflop.md``
   * - I13.4
     - z3's choice among equal optima followed what it had solved before in the same process,
       so a cell built after another could differ from one built alone
     - medium
     - each track model in a z3 context of its own
     - ``test_tracks_do_not_follow_what_z3_solved_before_in_the_process`` in
       ``tests/test_assemble.py``
   * - I14.1
     - each edge started from DC, while the stacked cells' inner nodes settle over
       microseconds, so an edge soon after a toggle is faster and the Liberty of a hold-fix
       cell was optimistic on the side hold depends on
     - high
     - every X = A edge measured from DC and 10 ns after a toggle the other way in one run,
       the lesser delay written, the spread carried in the Liberty's comment
     - ``tests/test_char.py`` (lesser start in both orders, an inverter keeps one start);
       ``reports/area.md``, delay after a toggle: up to 97.6 ps for ``fd_dly4_1`` at slow
   * - I14.2
     - ``spice_run`` stopped on a singular-matrix line inside gmin stepping although source
       stepping then converged
     - medium
     - the operating point is judged by ngspice's final word: a waiting line is cleared by a
       later completed method, and fails when none completes
     - ``tests/test_spice_run.py`` with real ngspice logs in ``tests/cases/spice_run``
   * - I14.3
     - the hold-repair study carried a Liberty parser of its own beside the package's
     - low
     - the study reads every Liberty through ``finedelay.char.liberty``
     - ``tests/test_hold_repair.py``; ``make hold-repair`` on the views of b318a6a gave the
       committed figures with both parsers
   * - I14.4
     - the router found no access point on ``fd_dfftgk_1``'s CLK, which lay between the cell's
       own Metal2 joins; with only a clear Via1 landing it needed 16 minutes to route CLK
     - high
     - z3 keeps a vertical Metal2 channel from each input pin's grid point up or down to the
       row's edge, one Metal2 space from other nets' joins; its resource limit rose from 1e9
       to 3e9 for the wide-keeper fault's drawing
     - ``tests/test_tracks.py``, a vertical Metal2 channel at every input pin of the committed
       LEF views and the check on hand geometry; ``make checker-route`` in about a minute with no
       router violation (``reports/checker.md``)
   * - I19.1
     - no case built a cell whose tracks need more sites than ``MAX_EXTRA_SITES`` allows, so a
       wider limit went unseen
     - low
     - cases at the limit and one site past it; the refusal names the cell and the sites
       tried
     - ``tests/test_assemble.py``, widening for tracks
   * - I19.2
     - no case had two straps of one net at unequal distances from a gate group, so the
       farther strap could be taken
     - low
     - the pick is ``nearest_strap``, a tie going to the left strap
     - ``tests/test_assemble.py``, strap for a gate group, both orders
   * - I19.3
     - no case placed a PCell through KLayout's library and measured it against the rule
       table, so a contact row one enclosure too wide went unseen
     - low
     - a case per registered PCell on ``Cnt.a``, ``Cnt.b``, ``Cnt.c``, ``Cnt.f``, ``M1.c``,
       ``M1.c1``, ``Gat.a``, ``Gat.c``, ``Act.a``, ``Act.c``, ``M1.a`` and ``pSD.c1``; the
       contact row's Activ is the least around its contacts
     - ``tests/test_pcells.py``, PCells against the rule table
   * - I19.4
     - the Liberty reader had no case of a table with ``index_1`` only, as the kit's
       ``min_pulse_width`` tables are
     - medium
     - cases of a one-axis table, a scalar table and a one-axis row one value short
     - ``tests/test_liberty.py``, tables on fewer axes
   * - I19.5
     - no hold delay short enough for the 2 ps floor of the report's cross-check to decide
     - medium
     - a 30 ps Liberty delay with bench figures just inside and just past the floor, both
       sides
     - ``tests/test_report.py``
   * - I25.1
     - four ``fd_dfftgk_1`` in series miss bits at the period STA gives them
     - high
     - clock inverters 0.50/0.75 um; setup searched with CLK phases of half the loop period,
       written as ``min_pulse_width``
     - spec row ``dfftgk_1_chain_zero_slack``; ``tests/test_sequential.py``

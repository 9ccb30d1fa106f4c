Design review
=============

The design review of the tisym architecture found fourteen ways in which the
plan would fail (R1 to R14). Each was answered by a change to the design. The
table gives every failing case with its severity, the fix, the state of the
code at the end of the first implementation issue and the test or run that
covers it. A finding whose part is not built yet stays on the sign-off pending
list until the part is built and covered.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - State
     - Covered by
   * - R1
     - An exact mirror rule makes every edge on the axis its own image, so a
       cross-coupled pair (the arbiter's latch nodes, the crossbar's cross
       gates) can never cross the axis and the route is unsat. Leaving the
       latch nodes undeclared lets a small capacitance imbalance move the
       arbiter's switching point beyond ±1 ps.
     - high
     - Exact mirror outside a crossing window of two columns on the axis.
       Inside it a pair may cross, with equal wire length on each layer and
       an equal via count. The latch nodes are declared as a pair.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as a route test of pufsw_x2_1 and
       pufarb_sr_wn with all pairs declared, and the 2 % symmetry rows.
   * - R2
     - Mirror routing on the block router's met1 tracks
       (x = 0.17 + 0.34 m). They meet the li1 columns only every 17 sites
       and have no mirror image in most widths, so cells get almost no mcon
       sites and mirrored nets cannot use met1.
     - high
     - Vertical li1 and met1 on the li1 columns (x = 0.23 + 0.46 k),
       horizontal on y = 0.17 + 0.34 j. met1 stays off the pin columns.
     - Built.
     - ``tests/test_route.py`` checks the grid's mirror symmetry for widths
       of 3 to 20 sites. Pin access in the block is not covered yet.
   * - R3
     - The crossbar's C inverter drawn as one finger on the axis. Its source
       and drain face each other across the axis, so the self-mirrored
       output has no legal image.
     - high
     - A self-mirrored device is two mirrored fingers that share the output
       diffusion on the axis. A lone finger on the axis is forbidden, so the
       device is at least 2 x 0.42 um wide in the schematic.
     - The placer refuses a lone finger on the axis. Mirrored placement is
       not built yet and stays on the pending list.
     - ``tests/test_place.py`` for the refusal. Placement of pufsw_x2_1 is
       not covered yet.
   * - R4
     - The plan first gave the arbiter Q = QB = 1 at S = R = 0 and an
       S-rise-to-Q-fall arc, while the cell with its output inverters idles
       at Q = QB = 0. Sign-off's logic and arc checks would fail.
     - high
     - Idle Q = QB = 0. S first gives Q = 1 and R first gives QB = 1. The
       race arcs are S rise to Q rise (R low) and R rise to QB rise (S low),
       and the Liberty, the Verilog model and the bias bench use these
       senses.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as a simulation of S first and R first on
       the extracted arbiter against the Liberty function, and sign-off
       logic.
   * - R5
     - A symmetry bench that sums the extraction under ``build/`` instead of
       ``$SIGNOFF_NETLIST``. A fault copy is then judged on the clean
       extraction and arbiter_arm_wider is never caught. Two missing net
       names would give 0 against 0 and pass.
     - high
     - Benches read only ``$SIGNOFF_NETLIST`` and ``$SIGNOFF_HEADER``. A
       declared net with no capacitor fails the bench.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as the arbiter_arm_wider fault caught by its
       spec row, and a test with a missing net.
   * - R6
     - z3 can run past its rlimit, and with no wall-clock bound CI hangs
       without a report. Unpinned solvers can break ties differently on
       another machine, so the rebuilt check fails on unchanged sources.
     - medium
     - Exact version pins in ``pyproject.toml``. Versions and limits are
       recorded in ``place.json`` and ``route.json``. A watchdog of ten
       times the longest solve only turns a hang into an error and never
       picks a result.
     - Built.
     - ``tests/test_route.py`` gives a tiny rlimit and expects a clear
       error. Sign-off's rebuilt check compares the committed views with
       rebuilt ones in CI.
   * - R7
     - ``make corners`` followed by ``make views`` commits an ff Liberty that
       CI never rebuilds, so the rebuilt check fails or the file goes stale.
       ff in the main configuration makes every cell fail at ff.
     - medium
     - ff is a variant of the same configuration (``-D corners=ff``) that
       adds the corner, its Liberty and its rebuilt pair. A corner's views
       are copied only once that corner is signed off.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as a ``make corners`` run at each review.
   * - R8
     - The Pintra test read out on one behavioural instance. Its challenges
       share one set of stage delays, so the readouts are not independent
       trials and the closed form is missed far more often than four
       standard errors allow.
     - medium
     - At least 100 instances with fresh stage delays, the count stated,
       and the limit of four binomial standard errors kept.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as a pytest on the statistics code.
   * - R9
     - pufmux2_1 mirrored with A0:A1 while S stays fixed. The A0 gate is
       driven by SB where its image is driven by S, so no symmetric order
       exists.
     - medium
     - The mux is not mirrored inside. Both mux instances of a MUX PUF
       stage take the same input for a challenge, and each line's load is
       one A0 plus one A1. The mux has no symmetry row in the locked limits.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as the block's skew report for the MUX PUF
       rows.
   * - R10
     - ORFS placement removes buffers that are only PLACED, so the delay
       buffers and drivers of a row can disappear from the block.
     - medium
     - Row cells are placed FIRM and marked dont_touch before the flow's
       placement stage.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as a check that the routed block holds
       every instance of the generated Verilog.
   * - R11
     - z3 routing of the crossbar (35 sites, 10 nets) over the whole grid
       with exact distances gives no answer within the build's share of the
       CI budget.
     - high
     - Each net's variables are confined to its terminals' bounding box
       widened by two columns, and a net that cannot route there gets a
       wider box on a second solve. A mirrored cell is solved as one half
       plus the crossing window. Feasibility comes first, then wire length
       under the same rlimit, and the best route at the limit is reported
       as not proven minimal.
     - The router confines each net to its bounding box widened by two
       columns, and a second solve widens it. The crossbar is not built
       yet.
     - The benchmark page of this manual gives place and route seconds and
       solver counts for each cell. The crossbar's measurement is not
       covered yet.
   * - R12
     - Characterisation as one ngspice process per table point. Loading the
       kit's models dominates, so the tables of all cells take about two
       hours on two cores, and ngspice starts extra OpenMP threads.
     - high
     - One process per cell and corner loops over every point with
       ``alter`` and ``tran``. Stop time and maximum step follow from slew
       and load, and ngspice runs with ``OMP_NUM_THREADS=1``.
     - Built as planned (``tisym/char/``, "Characterisation" below).
     - char's time in CI's log, 73 s for both corners against 15 minutes
       at 1952b24. Sign-off's arcs check passes for pufdly_buf_wn at tt
       and ss, and ``tests/test_char.py`` compares one table point with a
       second simulation of its own.
   * - R13
     - The Δt20 % sweep over two arbiters, two corners and two edge rates
       with a 1 ps noise step takes about two hours on two cores, or gets
       too few seeds per point to tell Δt20 % from twice its value.
     - high
     - A 5 ps noise step, runs that end once the decision resolves
       (2.5 ns), a probit fit over 5 points and 34 seeds, one ngspice
       process per configuration, and Δt20 % at tt only.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as a bench test against a probit of known
       σ, and the sweep's time in CI's log.
   * - R14
     - A Wn choice capped at twice the width of the ``_1`` cell allows at
       most two fingers (Wn up to 1.26 um), so the 2.52 and 3.36 um points
       can never win.
     - medium
     - The smallest Wn that reaches 90 % of the best figure of merit is
       chosen, and its width is reported beside it.
     - Not built yet, on the pending list.
     - Not covered yet. Planned as the Wn study table from ``make study``.

Second review
-------------

Two further cases came from a later reading of the plan. Nothing was simulated
for them, and both concern parts that are not built yet, so each is stated as
a rule for the part when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 45 35 15

   * - Case
     - Failing case
     - Rule for the design
     - State
   * - 1
     - In the Wn study bench, each ``trnoise`` source is fixed at the
       density 4kTγgm of the switching threshold and stays on while its
       transistor is off. In the buffer's second inverter with the output
       rising, the noise of the off nfet is therefore counted. gmn/gmp
       grows with Wn (about 1.7 at 0.42 um to 4.9 at 3.36 um), so the
       modelled noise power is overstated by a factor that grows with Wn.
       σN gains a false factor of about 1.5 across the sweep, and wide Wn
       points are wrongly rejected. A ``.noise`` comparison at the
       switching threshold cannot show this, because both channels conduct
       at that bias.
     - Each channel's unit ``trnoise`` source is scaled by the channel's
       instantaneous noise density as a function of its terminal voltages.
       A ``.noise`` comparison is added with the output held high and the
       nfet off.
     - Not built yet, on the pending list.
   * - 2
     - The arbiter's statetable and Verilog model go from S = R = 0
       (Q = QB = 0) straight to H H, which holds, so both outputs stay 0
       when S and R rise at the same time. This happens in simulations of
       the MUX PUF rows 4 and 5, whose two lines have equal specify delays.
       The real latch resolves to one side, and which side cannot be
       predicted.
     - A statetable entry takes H H from Q = QB = 0 to unknown (X), and
       the Verilog model drives both outputs to X when S and R rise
       together. A test covers that case.
     - Not built yet, on the pending list.

Changes while building
----------------------

The first build changed the plan in six places. Each change was then reviewed by
a reviewer who had no part in it, with the plan, the code and sign-off's drawn
checks on probe cells. The reviewer's findings and what was done with them are
in the second table.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - What changed
     - Reason
   * - 1
     - A used outermost diffusion column has its contact moved 0.05 um
       inwards, and the next gate, contact and gate follow by 0.035, 0.02
       and 0.005 um. A cell of 5 sites or more can do this on both sides.
     - A contact on the outermost li1 column leaves its diffusion 0.085 um
       from the side, where difftap.3 needs 0.135 um. Without the move every
       cell lost a site at each side (the buffer took 7 sites, now 5).
   * - 2
     - The router picks row 3 or row 4 for each poly contact. Row 4 serves
       only while every p finger is 0.635 um or less.
     - With one contact row the gate pads took most of row 3, and nets that
       join the n and p rows had to use met1, which the pins' columns
       forbid.
   * - 3
     - The p row holds fingers of up to 0.975 um instead of 1.0 um.
     - A row-3 poly contact must keep 0.235 um from the pdiff (licon.9 with
       psdm.5a), which sign-off's Magic rules found on the first probe.
   * - 4
     - npc is the kit's band across the cell, plus what the contacts need
       beyond it, kept npc.2 inside the sides. psdm starts licon.9 above the
       highest contact row in use.
     - Both must meet the kit cells' implants at an abutment.
   * - 5
     - A placement with no route is routed again with 1, 2 and 3 spare
       sites, split between the sides. A feasibility check that reaches its
       count limit moves on to the next width, and only when every width
       fails is it an error.
     - The pulled-in placements of the buffer and the folded NAND2 test
       netlist have no route at their placed width.
   * - 6
     - Each net is a tree with no stubs, and mcons never sit on vertically
       adjacent nodes.
     - A met1 ring failed m1.7 in the first sign-off run, and ct.2 forbids
       the adjacent mcons.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A row-4 poly contact lay inside the full-width psdm stripe, and a
       row-3 contact sat 0.08 um from it (licon.9 asks 0.11 um). Neither
       Magic's rules nor the KLayout deck checks licon.9, so sign-off passed
       it.
     - high
     - psdm starts licon.9 above the highest contact row in use, and emit
       stops when a poly contact comes within licon.9 of psdm.
     - The emitter's own check on every cell it draws.
   * - C2
     - The npc beyond the kit's band stopped 0.135 um inside the sides,
       while buf_1, clkbuf_1, decap_3 and dfstp_1 draw npc to their sides
       above the band. npc.2 failed against them, and the default abutment
       sample missed it.
     - high
     - The extra npc stays npc.2 (0.27 um) inside the sides, and those four
       kit cells join inv_1, nand2_1 and dfxtp_1 in the abutment sample.
     - Sign-off's abutment check with ``library.abuts``; a test of the inset
       in ``tests/test_emit.py``.
   * - C3
     - A 12-device MUX stage and an unmirrored crossbar found no route at
       any width within the counts, and larger counts did not help. The
       router's encoding is the bottleneck.
     - high
     - Not fixed. Both cells come in later issues, and the encoding must be
       measured and changed first.
     - Not covered yet, on the pending list.
   * - C4
     - The error named the rlimit of the whole solve when every check had
       stopped at the feasibility limit, and only the last width's outcome
       was kept.
     - medium
     - The message lists every width's outcome with the limit reached or
       the nets of the unsat core.
     - ``tests/test_route.py``.
   * - C5
     - Spare sites split 0 and 1, or 1 and 2, move a mirrored placement
       half a site off its axis.
     - medium
     - Not fixed. Mirrored cells must take spare sites in pairs, split
       evenly, which comes with mirrored placement.
     - Not covered yet, on the pending list.
   * - C6
     - The pins of two ports on adjacent rows of one column, where the block
       router's mcons on both would break ct.2.
     - medium
     - Pins of different ports in one column keep a row between them.
     - ``tests/test_route.py``.
   * - C7
     - A cell's route can take up to seven feasibility checks and the
       optimisation, 2 to 3.5 minutes, so eight cells may pass the build's
       8-minute share.
     - medium
     - The cells are built two at a time in ``make check``, and each
       cell's time is in CI's log. One count budget across all widths came
       with the kit-pitch template (change 17 below).
     - CI's log, the benchmark page and ``tests/test_route.py``.
   * - C8
     - A feasibility check that reached its limit on the narrow search box
       skipped the whole-cell box, while the README said the whole cell was
       tried second.
     - low
     - The README says what the code does: only a proof of no route on the
       narrow box leads to the whole-cell box.
     - Reading.
   * - C9
     - Mirror pairs were read and then ignored by place and route.
     - low
     - place stops with an error when pairs are given, until mirrored
       placement is built.
     - ``tests/test_place.py``.
   * - C10
     - Poly contacts of different nets on adjacent gates stay forbidden, so
       minimum-size cells such as a buffer or a tie cell take 5 sites where
       the kit's take 3.
     - low
     - Fixed by the kit-pitch template (R15 below): pads sit on their gate
       or on the column beside it, and the placer keeps them apart.
     - ``tests/test_kit_cells.py``: the kit's inv_1, nand2_1 and nor2_1
       route at 3 sites.
   * - C11
     - The rule table said spare sites go on the right.
     - low
     - The comment says they are split between the sides.
     - Reading.

Changes after the newcomer's trial
----------------------------------

A trial of the library as a new user would run it (a fresh clone, the README's
two commands, the command line on netlists of the user's own and on bad input)
found seven faults in the command line and the Makefile. Their repair changed
the flow in the places below. Each is covered by ``tests/test_cli.py``, whose
cases failed on the code before the repair.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - What changed
     - Reason
   * - 7
     - emit checks Magic, ``PDK_ROOT`` and the kit's Magic start-up file
       first, writes the .mag, the LEF and the GDS into ``build/X/emit/``,
       and copies them beside their targets and renames them only once
       Magic has written the GDS.
     - emit wrote ``mag/X.mag`` and ``lef/X.lef`` before it looked for Magic,
       so a run without ``PDK_ROOT`` changed the committed views and then
       failed.
   * - 8
     - ``place.json`` records a digest of the netlist (name, ports, devices
       and mirror pairs), of the loaded rule table with its kit edges, and
       of tisym's sources. ``route.json`` records both and a digest of the
       ``place.json`` it read. route and emit stop when any of them differs,
       naming the step to run again.
     - A placement made from a netlist with Wn = 2.0 um was routed and
       emitted for a netlist of the same name with Wn = 0.42 um, and only
       sign-off's LVS found it.
   * - 9
     - route refuses mirror pairs as place does, until mirrored routing is
       built, and ``route.json`` records the pairs it honoured.
     - route took ``--mirror`` and dropped the pairs without a word.
   * - 10
     - A template is the name of a rule table in ``tech/``. A name with a
       path separator is refused with the folder and the names it holds, and
       ``make TEMPLATE=...`` with no such table says that the file does not
       exist.
     - ``--template ../tech/hd272`` was read as a path, and make said only
       "No rule to make target".
   * - 11
     - Errors carry one prefix, the command's, and ``tisym char`` takes
       ``--build`` as every other command does.
     - Messages read "tisym place: place: ...", and ``tisym char --build``
       was refused although the README promised it.

A reviewer who had no part in changes 7 to 11 worked cases against them with
the plan, the README, the diff and the command line, running the cases marked
below in a scratch folder and reading the rest. The findings and what was done
with them follow.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C12
     - ``make -B library`` ran the recipe of the new ``tech/%.toml`` rule,
       which said that ``tech/hd272.toml`` did not exist. Run.
     - medium
     - The template is checked when the Makefile is read, and the one rule
       left, for the kit edges, tests for its file before it complains.
     - ``tests/test_cli.py`` runs ``make -B`` with a stand-in Python.
   * - C13
     - ``make -j2 TEMPLATE=nokit`` first named the kit edges file and
       ``make kit-edges``, and an empty ``TEMPLATE`` still gave "No rule to
       make target". Run.
     - low
     - The same check when the Makefile is read names the missing rule table
       for any goal.
     - ``tests/test_cli.py`` with ``-j2``, an empty template and
       ``hd272_kit``.
   * - C14
     - ``--template hd272_kit`` ended in a traceback, because the kit edges
       file was read as a rule table. Run.
     - medium
     - A template must be one of the rule tables in ``tech/`` (files not
       ending in ``_kit``), and a table without its sections is refused.
     - ``tests/test_cli.py``.
   * - C15
     - ``tisym emit --mirror A:Y`` after a good route said that the
       placement was stale, and place refused the pairs, so a user went
       round in a loop. Run.
     - low
     - route and emit refuse mirror pairs before they read the placement.
     - ``tests/test_cli.py`` for route on an empty build folder and for
       emit.
   * - C16
     - A directory in the place of ``lef/X.lef`` let emit replace the .mag
       and then end in a traceback, with hidden temporaries left behind.
       Run.
     - low
     - Every target must be a file or absent before anything is renamed, and
       the temporaries are removed on any failure. A rename that fails after
       that check, which needs the folder to change under the run, can still
       leave the views that were renamed before it.
     - ``tests/test_cli.py``.
   * - C17
     - Two emits of one cell shared ``build/X/emit``, so the first to finish
       could delete the other's files under Magic. Read only.
     - low
     - Each emit stages in a folder of its own, removed whether it passes or
       fails.
     - ``tests/test_cli.py`` runs two emits at once.
   * - C18
     - A changed pin direction, or a changed route limit or watchdog, made
       route call the placement stale, although place reads none of them.
       The direction case was run.
     - low
     - The digests leave out pin directions, line numbers, the file's path
       and the watchdog, and place's leaves out the route settings.
     - ``tests/test_digest.py``.
   * - C19
     - The digests did not cover tisym's own sources, so after a change to
       route.py the command line took an old ``route.json``. Read only.
     - low
     - Both results record a digest of the package's sources.
     - ``tests/test_digest.py`` and ``tests/test_cli.py``.
   * - C20
     - The stale tests would pass if the rule table digest ignored the
       table, since they only overwrote the recorded value.
     - medium
     - Unit tests change every rule table section and every netlist field
       and expect a new digest.
     - ``tests/test_digest.py``.
   * - C21
     - A hung Magic ended in a traceback after 300 s. Read only.
     - low
     - The watchdog and a Magic that cannot start are emit errors.
     - ``tests/test_cli.py`` with a lowered watchdog.
   * - C22
     - ``make pictures`` rendered a GDS that had not passed the drawn
       checks, so a committed picture could show a layout other than the
       committed .mag.
     - low
     - ``make pictures`` runs the same drawn checks as ``make views``
       first.
     - Reading of the Makefile.

The kit-pitch template
----------------------

The kit sweep and the newcomer's trial showed cells 1.3 to 2.3 times as wide as
the kit's and five small cells with no route. The plan's template and router were
then rewritten to the kit's device pitch (see "Why the first grid was replaced"
in the plan), and a second round of the plan's review (R15 to R21) came from
that rewrite. R15 to R17 concern the template built here; R18 to R21 concern the
split-gate pad rows of the transmission-gate cells, which are not built yet and
stay with pending row ``review:route_encoding``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - ID
     - Failing case
     - As built
     - Covered by
   * - R15
     - Pads of four neighbouring gates on different nets at 0.42 um
       pitch: a pad jogged towards a gate 0.42 um away leaves 0 um to its
       poly, and two pads on their gates 0.42 um apart are 0.15 um apart
       (poly.2 needs 0.21).
     - The placer holds the x of every gate and column and a pad for each
       contacted gate, on its gate or on the column beside it. A pad keeps
       0.42 um from every other net's gate, 0.50 um from other pads (poly.2
       between the 0.27 um pads, and li.3 between their 0.33 um li1) and
       0.25 um from the sides. A fourth neighbour therefore gets a wider
       pitch (ks_nand4_1 places its pads at 0.26, 0.89, 1.39 and 2.02 um).
       The router chooses among the same columns and emit refuses a pad
       within poly.2 of another net's poly.
     - ``tests/test_place.py`` (the nand4 of the kit places under the
       checker's pad rule), ``tests/test_kit_cells.py`` (it routes), and
       the pad guard cases in ``tests/test_emit.py``.
   * - R16
     - nand2's pad beside the output's n contact: two stacked licons end
       that contact's li1 at 0.925 um, 0.15 um from the pad's li1.
     - The router plans every n signal contact with one licon under li1
       that ends at 0.905 um. emit then gives it two licons where the li1
       that they need keeps li.3 from every other net: under li1 0.33 um
       wide ending at 0.905 um as the kit draws them, or under 0.17 um li1
       running to 0.925 um away from pads. A p contact's li1 starts at
       1.415 um.
     - ``tests/test_kit_cells.py`` (nand2 of the kit at 3 sites, its output
       contact beside B's pad, li1 of every two nets apart by li.3) and
       ``tests/test_template.py``; drc of every swept cell.
   * - R17
     - The outermost contact kept licon.5c sideways, so a nand2 took four
       sites.
     - The outer contact sits 0.26 um from the side (half of difftap.3,
       licon.5a, half a licon), and its licons keep licon.5c at their ends
       instead. A nand2 is 1.36 um, three sites.
     - ``tests/test_template.py`` and ``tests/test_kit_cells.py``.

Building the template changed the plan in these places.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - What changed
     - Reason
   * - 12
     - Two pads of different nets keep 0.50 um between their centres, not
       the 0.48 um that poly.2 alone asks, and a pad keeps 0.25 um from a
       side rather than 0.24 um.
     - The pads' li1 is 0.33 um wide, so li.3 between two of them, and half
       of li.3 across an abutment, ask for more than poly.2 does.
   * - 13
     - After the least width, the placer lowers the number of pads, the
       pads within 0.42 um of another signal net's diffusion contact, the
       nets' spans along the row, and the x of every gate and column, each
       as a further solve at that width.
     - Among placements of equal width, the first solution was often one
       whose pads sat over the output's contacts (the kit's inv_2 and
       nand2 placed with the p row flipped and found no route at 3 sites).
       The objective's first two terms stay breaks, then width.
   * - 14
     - The track grid has five rows (y = 0.48, 0.82, 1.16, 1.50 and 1.84
       um). A sixth at 2.18 um was measured and left out.
     - The plan left the row set to measurement. Over twelve kit cells the
       sixth row made none narrower and added no mcon, saved met1 edges on
       one (nor3_1), and took 1.2 to 2.6 times the rlimit count ("Row set"
       in ``doc/kit_sweep.rst``).
   * - 15
     - The router plans n signal contacts with one licon, and emit adds the
       second where the li1 has room.
     - R16 asks the router to choose the stack. A choice in the model
       changes which nodes a contact blocks, and the same result comes from
       choosing after the route, against the drawn li1 of every other net.
   * - 16
     - No met1 node or mcon of the cell comes within m1.2 of a rail's met1.
     - An mcon's met1 on the lowest row came 0.125 um from VGND's met1, which
       sign-off's drc found on five swept cells.
   * - 17
     - One rlimit count of 150 million covers a cell's whole route. A
       feasibility check may use up to 30 million of it, and the
       optimisation of the route found 30 million.
     - Pending row ``review:route_budget`` (finding C7), now removed. K4
       below found that the optimisation alone could take the whole
       count.
   * - 18
     - A cell with no route at its width gets its spare sites between
       pads and the contacts that they block, 0.21 um at a time, left to
       right, and what is left on the right, instead of split between its
       sides. ``route.json`` records the x of every gate and column that the
       route was made on, and emit draws those.
     - Spare sites at the sides only add tracks where no net needs them.
       Once mcons were kept off the lowest row (K1), the kit's a21oi_1
       found no route with up to three spare sites at the sides; stretched,
       it routes at 5 sites.

A reviewer who had no part in the change worked cases against it with the plan,
the rule decks and the kit's layouts, building cells in a scratch copy and
running sign-off's drc and lvs on 18 of them. The findings and what was done
with them follow.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - An mcon on the lowest row (y 0.48 um) has met1 down to 0.365 um,
       0.125 um from VGND's met1 (m1.2 asks 0.14 um). Six swept cells
       failed Magic's met1.2 and the KLayout deck's m1.2, and pins on that
       row could not take the block router's mcon either.
     - high
     - The router keeps every mcon's and met1 node's met1 m1.2 from the
       rails, and puts no pin where the block router's mcon would break
       m1.2 against a rail (change 16). Cells that used the lowest row
       grew: nand3_1, nor3_1 and a21oi_1 from 4 to 5 sites.
     - ``tests/test_route.py`` (an mcon on the lowest row is unsat); drc
       of every swept cell.
   * - K2
     - Tracks beyond the device array reach to 0.17 um from a side, and an
       mcon there puts its met1 0.045 um from the side, closer than half of
       m1.2 to a neighbour.
     - medium
     - No met1 node or mcon of the cell comes within half of m1.2 (0.07 um)
       of a side.
     - ``tests/test_route.py`` (an mcon on the outermost track is unsat).
   * - K3
     - Spacing between two shapes of one net was never checked: emit's
       better stacks compared li1 only with other nets (a 0.15 um gap to
       the net's own pad li1), the pad guard and the router skipped pads of
       one net, and two nodes of one net 0.21 um apart could stand without
       their edge (a 0.04 um notch in li1).
     - medium
     - emit checks li.3, m1.2 and poly.2 over the whole drawn cell,
       whatever the nets, notches included, before it writes anything, and
       picks better stacks by the same check. Pads of one net keep their
       spacing in the router. Two nodes of one net closer than li.3 or
       m1.2 on one row use their edge, and two mcons of one net whose met1
       comes within m1.2 need the met1 between them.
     - ``tests/test_emit.py`` (two li1 pieces of one net 0.165 um apart
       fail), ``tests/test_route.py`` (nodes on neighbouring columns
       join).
   * - K4
     - Each width took two feasibility solves of up to 40 million, so the
       150 million count never reached two or three spare sites, and the
       optimisation had no share of its own: a 6-site buffer spent the whole
       count there, 5 minutes 51 seconds.
     - medium
     - Feasibility checks take up to 30 million and the optimisation up to
       30 million, within the one count. A route that the optimisation's
       share stops is recorded as not proven minimal. The attempts still
       go margin first, then the whole cell, at each width, so that the
       narrowest width with a route is the one found.
     - ``tests/test_route.py`` (the budget tests); route seconds in the
       benchmark page and the kit sweep.
   * - K5
     - The pad guard's test between pads overlapped a gate, so it would
       pass with pads left out of the guard, and the kit cell tests checked
       only li1 between different nets, so they passed on layouts that
       failed met1.2.
     - low
     - The guard's test places two pads in free space 0.205 and 0.21 um
       apart. The kit cell tests check li.3, m1.2 and poly.2 on the built
       layout, whatever the nets.
     - ``tests/test_emit.py``, ``tests/test_kit_cells.py``.
   * - K6
     - The README and the kit sweep report still gave the figures of the
       first grid, and the mux2i_1 test named a pending row that did not
       exist.
     - low
     - The kit sweep's route set was run again at commit 20e7ee0, with
       sign-off's drawn checks on the cells that routed; the README, the
       report and the pending rows follow it.
     - ``doc/kit_sweep.rst``; ``signoff/pending``.

The reviewer did not check sign-off's abutment check on the swept cells, the
block router's pin access, mirrored cells or the transmission-gate pad rows, and
antenna rules.

Mirrored place and route
------------------------

The first mirror issue (R1, R3, R4 and R5) changed the plan in these places.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - What changed
     - Reason
   * - 19
     - A mirrored cell is placed for each span of gate positions from the
       least that holds a row's fingers up to three more. Each span fixes
       the axis, so the mirror is a set of linear equalities: a finger on
       position g has its partner on the image position with its nets read
       the other way, gates and columns sum to twice the axis, which lies
       on the 5 nm grid, and the pads of paired gate nets jog in mirrored
       directions. The fewest breaks and then the least width are taken
       over the spans, and the tie-break solves follow on the chosen span.
       Such a placement is reported as not proven optimal, since only those
       spans are tried. The array is centred in the cell.
     - The plan's image column n - 1 - c depends on n, which the model
       chooses; fixing it per span keeps the model linear.
   * - 20
     - Devices are matched to their mirror partners by a search that
       backtracks, with the pairs and the ports fixed. Every other net
       (a stack's inner node) takes the image that the matching gives it,
       and ``place.json`` records those pairs after the netlist's. A device
       may be its own partner, with every net its own image (a
       self-mirrored device, whose fingers pair about the axis) or with
       drain and source exchanged.
     - The issue names only S:R, Q:QB and the latch nodes. A declared inner
       node would need a capacitor of its own in the symmetry bench, and an
       uncontacted shared diffusion has none.
   * - 21
     - The crossing window is the two tracks either side of the axis, or
       the track on the axis and its two neighbours.
     - The plan's two columns were sites of the first grid. On the device
       columns, an axis on a shared contact has a track of its own, which
       both nets of a crossing pair must pass.
   * - 22
     - A mirrored cell that needs spare width takes it in the gaps of its
       left half that change 18 picks and in their images, and what is
       left goes on both sides, so that the axis stays on the centre.
     - Pending row ``review:spare_sites_mirror`` (finding C5), now removed.
   * - 23
     - The arbiter's NAND nfets (Wn = 1.26 um) are written as two parallel
       stacks of 0.63 um, one per finger.
     - Folded into one stack each, the inner node of the two fingers is
       drawn twice and must be joined by a route across the output's
       contact; as two stacks, each inner node is one shared diffusion.

What the tests of this change show (``tests/test_mirror.py``):

- The two mirrored inverters of ``tests/cases/mirror/tsinv_pair.cdl`` place
  at 3 sites and route mirrored at 6 sites (two kit inv_1 cells), after
  three narrower widths with no route; the reviewer's run without the pairs
  routed them at 5. The two NAND2 gates with a shared enable of
  ``tsenable.cdl`` route mirrored at 9 sites. Outside the window both routes
  are their own images with the nets exchanged, and each pair has equal
  length per layer and equal mcon counts.
- Inner nodes, parallel devices, a device that is its own image with drain
  and source exchanged, and devices listed in another order on the two
  sides are matched (``tsenable``, ``tspar_inv``, ``tsequal``, ``tsorder``
  and ``tsgreedy``).
- The minimum latch of ``tests/cases/mirror/tslatch.cdl`` finds no mirrored
  route with up to three spare sites. Its placement puts the cross-coupled
  gates at the outer ends, so both latch nodes run the whole cell and must
  cross on the axis, where the supply contacts block li1 in both rows and
  the pads of S and R block the pad row.
- pufarb_sr_wn places mirrored at 13 sites with two breaks (the 0.42 um
  inverter fingers may not share diffusion with the 0.63 um stack fingers
  until R18's pitch is built) and eight pads, which fill the pad row, and
  finds no route with up to three spare sites.

- The self-mirrored inverter on the axis of ``tscinv.cdl``, the crossbar's
  structure, places at 5 sites with its pad on the axis and finds no
  mirrored route with up to three spare sites: its pad, its output's
  contacts and both of their pins must share the three tracks of the
  window.

These cases are the expected failures of ``tests/test_mirror.py`` and stand
in pending rows ``review:mirror_crossing``, ``review:mirror_axis`` and
``brief:cell:pufarb_sr_wn``.

A reviewer who had no part in changes 19 to 23 worked cases against them with
the plan and the code, placing and routing 15 netlists of its own in a scratch
copy, running sign-off's drc, abutment, lvs, lef and original checks on two
mirrored layouts, probing the placement model with CP-SAT, and running
mutated copies against the tests. The findings and what was done with them
follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - Id
     - Case
     - Severity
     - Done
   * - M1
     - A net that no pair names counted as its own image, so a stack
       beside a shared enable was refused as a lone finger on the axis, or
       placed unmirrored while its pair was recorded.
     - high
     - Change 20: net images come from the matching, and only then is a
       device self-mirrored. ``tests/test_mirror.py`` (``tsenable``).
   * - M2
     - Parallel devices made the model infeasible: twins kept one order
       across devices while images reverse it per device.
     - medium
     - Twin order is not imposed under a mirror. ``tspar_inv``.
   * - M3
     - The matching was greedy and order-dependent, and a device could not
       be its own image with drain and source exchanged.
     - medium
     - Change 20's search backtracks. ``tsorder``, ``tsgreedy``,
       ``tsequal``.
   * - M4
     - The pad of a gate net that is its own image was neither mirrored
       nor on the axis, in place or route.
     - medium
     - Such a pad has its image pad or sits on the axis in place, and is
       held mirrored outside the window in route.
       ``test_pad_of_a_net_that_is_its_own_image_is_mirrored_or_on_the_axis``.
   * - M5
     - The crossbar's axis inverter (``tscinv``) finds no mirrored route,
       and the mirrored stretch never widened the gaps that end on the
       axis.
     - high
     - Those gaps now grow with the others. The route failed until the
       track rows of change 24; it now routes mirrored at 7 sites
       (``test_axis_inverter_routes`` in ``tests/test_mirror.py``).
   * - M6
     - Under a mirror, packing no longer pushes x onto the 5 nm grid.
     - medium
     - Every gate and column x of a mirrored model is a multiple of the
       grid. ``test_images_are_found_by_matching`` checks it.
   * - M7
     - With the equal-length sums deleted, the tests still passed, since
       no routed case has a pair's wire in the window; the expected
       failures passed on any exception.
     - medium
     - The expected failures now require ``RouteError``. No routed case
       uses the window for a pair yet, so the equal-length sums have no
       case that fails without them; pending row
       ``review:mirror_crossing`` says so.
   * - M8
     - The first draft of this section said that tsinv_pair found no route
       at 5 sites without the mirror; the reviewer's run routed it there.
     - low
     - Corrected above.
   * - M9
     - The Verilog model decided a tie of two rises at one time by the
       order of the simulator's events.
     - low
     - The model records each input's rise time, and rises at one time
       from idle give x in either order. ``tests/test_arbiter_model.py``.
   * - M10
     - The expected failures take about three minutes of pytest.
     - low
     - Kept: each is a listed miss that must run. pytest's time is printed
       in CI's log.
   * - M11
     - A port that is its own image has one pin, which can only lie in the
       window, where its keep-out bars the crossing pairs' met1.
     - low
     - Stated in ``route.py``; no failing run yet.

Grid capacity and alternative placements
----------------------------------------

The third round of the plan's review (R22 to R26) came from the kit-pitch
router's misses: nand3_1, nor3_1 and a21oi_1 proven unsat at the kit's 4
sites, xor2_1 and mux2i_1 with no route, and no cross-coupled cell routed
mirrored. R24 and R25 concern the grid and the placements and are built
here. R22, R23 and R26 concern the crossing window and stay with pending row
``review:mirror_crossing`` and the arbiter's issue.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - ID
     - Failing case
     - As built
     - Covered by
   * - R24
     - Four placements with two feasibility solves each would take 240
       million of a 150 million budget, so a cell that reaches its limit
       never gets a spare site or an optimisation, and swapping two equal
       stacks gives a new finger order with the same geometry.
     - place writes up to three alternatives of the least breaks and width
       (``solvers.place.alternatives`` = 4 in all), ranked by the
       tie-break solves and excluded by CP-SAT no-goods on the canonical
       form (gate and diffusion nets per row, internal nets alike, the
       reflection of an unmirrored cell the same). route tries the next
       placement only after an unsat proof over the whole cell, pays its
       feasibility checks from ``solvers.route.alternatives_rlimit`` (30
       million, beside the 150 million of ``rlimit``), and ends the
       alternatives at a width when a check stops at its count.
     - ``tests/test_alternatives.py`` (one legal placement, the first
       unsat and the second routed, the count reached and no fifth tried,
       the share spent, two equal stacks swapped); the kit sweep's route
       set (``doc/kit_sweep.rst``).
   * - R25
     - Three of the pads with li1 0.33 um across and the output's crossing
       need 1.84 um, the whole of nand3_1's 4 sites; the kit's upright pad
       li1 needs 1.36 um.
     - Upright pad li1 (0.17 by 0.33 um, y 0.995 to 1.325) is a pad
       choice in route, and another net's contact beside it is short (li1
       ending at 0.825 um in the n row, starting at 1.495 um in the p row).
       On the track rows of the time it brought no cell to the kit's width,
       because a node 0.21 um from a pad is within li.3 of either pad
       shape. What brought nand3_1 and nor3_1 to 4 sites is change 24.
     - ``tests/test_route_groups.py`` (the limits, an upright pad beside a
       short contact drawn clean); ``tests/test_kit_cells.py`` (nand3_1
       and nor3_1 at 4 sites, a21oi_1 as an expected failure).

Building R24 and R25 changed the design in these places. Each was measured on
the kit sweep's route set (``doc/kit_sweep.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - What changed
     - Reason
   * - 24
     - The track rows are at y = 0.40, 0.74, 1.16, 1.58 and 1.92 um, not
       0.48, 0.82, 1.16, 1.50 and 1.84. The rows beside the pad row lie li.3
       from an upright pad's li1, where the kit's contacts end their li1.
     - On the old rows, met1 beside the pad row came within m1.5 and m1.2
       of the block router's mcon on a pin in the pad row, so nets that had
       to cross the pad row found no way past the pins. Routed with
       ``tools/row_sets.py`` from a clean clone at ccad2d0, the new rows
       brought nand3_1 and nor3_1 from 5 sites to the kit's 4 and o21ai_1
       from 6 to 5. In the row-set run at 0b20bc5 (``doc/kit_sweep.rst``)
       they bring nor3_1 to 4 sites and xor2_1 to a route at 7, where the
       old rows give 5 and none, and a sixth row at 2.26 um narrows no cell
       and costs 1.30 to 2.39 times the rlimit.
   * - 25
     - A supply contact in the p row may stop its li1 li.3 above the row
       beside the pad row, with fewer licons, and leave that row to other
       nets, as the kit's nand3_1 draws its VPWR contact. The route lowers
       met1 and mcons first, then the number of such short contacts, then
       wire length; the plan's objective has no middle term.
     - A short contact loses a licon, so it is taken only where it saves
       met1 or is needed. nand3_1 routed at 4 sites with 6 met1 edges and 3
       mcons at ccad2d0, before this change, and routes with 2 and 2 at
       0b20bc5.
   * - 26
     - The placer's tie-break solves run with the right edge held to the
       width in sites, not to the least right edge in nm, so they may use
       the slack in the last site.
     - The plan's objective is the least width in sites. The kit's xor2_1
       then routes at its 7 sites, where it found no route before.
   * - 27
     - A pad closer than poly.2 to a gate line of its own net, and apart
       from it, has the gap filled with poly at the pad's height.
     - Such a pair leaves a notch above and below the bar that joins them
       (the kit's xor2_1 at 7 sites, 0.10 um), which emit's spacing guard
       refuses. ``tests/test_emit.py`` has a gap just under poly.2 and one
       at it.
   * - 28
     - route's constraints sit in groups (spacing, pads, pins, sides, rows,
       mirror), each under a guard, and the unsat core names the groups
       with the nets. A placement whose model can't be built (a contact
       with no track node, a pad with no column, a port with no pin node in
       its box) counts as a proof and the next is tried.
     - The plan's capacity bullet asks for the groups. Dropping one group
       at a time shows which rule stops a cell: a21oi_1 at 4 sites routes
       without the rows group alone (the li1 kept for contacts).

   * - 29
     - A poly pad may sit by any gate of the run that its bar joins, on the
       gate or on a column beside it, not only by the gate that the placer
       gave the contact.
     - With change 26 the placer may hand the contact to another gate of a
       run, and ``tsnand2_fold`` then routed with 5 mcons and 18 met1 edges
       instead of 3 and 8 (finding G1 below, G3). route's choice over the
       run gives 3 and 8 again.
   * - 30
     - A mirrored cell's reflection counts as the same placement too.
     - Read from the right, a symmetric placement is its own image with the
       pairs' nets exchanged, and its route is the mirror image, so it can't
       route where the first could not (finding G2).
   * - 31
     - The placements after the first go straight to the check over the
       whole cell, and only a supply contact in the p row may be short
       without an upright pad beside it.
     - An alternative is tried for a proof, and a check in the search boxes
       proves nothing over the cell (G6). A short VGND contact frees no row
       and loses a licon (G5).

With these changes, the self-mirrored inverter of ``tscinv.cdl`` (finding M5)
routes mirrored at 7 sites and the two mirrored inverters of
``tsinv_pair.cdl`` at 5 (were 6); the cross-coupled latch and the arbiter
still find no mirrored route.

A reviewer who had no part in changes 24 to 28 worked cases against them with
the plan, the code and both decks, routed the kit's netlists and the mirrored
cases in a scratch copy, and ran sign-off's drc, lvs and abutment on ten of
the routed cells (upright pads and short supply contacts among them). The
findings and what was done with them follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - Id
     - Case
     - Severity
     - Done
   * - G1
     - An upright pad 0.04 um from li1 of its own net on the next column
       (``tsorder.cdl`` routed at 7 sites) leaves a notch above and below
       their join that fails li.3; emit's guard refused it.
     - high
     - emit fills the gap at the pad's height. ``tests/test_emit.py`` has a
       gap of 0.04 um and one of li.3.
   * - G2
     - Every mirrored test cell got its own image as an alternative, and
       route spent the alternatives' count proving the image unsat again.
     - medium
     - Change 30. ``tests/test_alternatives.py`` checks that the two
       mirrored inverters have no alternative.
   * - G3
     - With change 26 the placer moved A's pad of ``tsnand2_fold`` to
       another gate of its run, and the route took 5 mcons and 18 met1
       edges where it had 3 and 8.
     - medium
     - Change 29.
   * - G4
     - pytest took 12 minutes on two workers, against 5.6 before the
       change, on a loaded machine: the expected failures of the arbiter,
       the latch and mux2i_1 now reach their counts instead of proving
       unsat early, and the placer's alternatives triple its time.
     - medium
     - Changes 32 to 36 ("Route budget and pytest's time" below) cut it
       to 187 s in CI's log at e363a9d (a count of 40 million, with other
       work running) and 213 to 323 s at b25b5ca, 45d7718 and 58604f5 (60 million, the same tests), and to 196 to 231
       s held to two cores, still over the line. The expected
       failures must run; pending row ``review:pytest_time`` gives the
       time measured in CI's log.
   * - G5
     - A short VGND contact frees no row and loses a licon, but the route
       could keep it when its optimisation stops at the count.
     - low
     - Change 31.
   * - G6
     - An alternative's check in the search boxes can spend the whole
       alternatives' count without a proof.
     - low
     - Change 31.
   * - G7
     - The canonical form writes every internal net alike, where the issue
       asks for internal nets renamed by position. Two split internal nets
       could then be taken for each other; no case was found.
     - low
     - Not mended. An internal net that is drawn uncontacted lies in one
       column, so writing it alike there names it by its position.
   * - G8
     - The plan lacks the new rows, the short supply contacts and the
       objective's middle term, and ``doc/benchmark.rst`` and the README's
       figures were from an older commit.
     - low
     - The README, ``doc/benchmark.rst`` and ``doc/kit_sweep.rst`` were
       made again at the commit they name. The plan's text is not the
       project's to change; changes 24 to 31 stand here.

Route budget and pytest's time
------------------------------

Finding G4 left pytest at 364 to 612 s on two workers in CI's log, against its
line of 3 minutes on 2 cores. Most of that time went to the three expected
failures (the arbiter, the cross-coupled latch and mux2i_1), each of which
spends the whole route count, and to building the route model in Python. The
changes below were measured outside the repository on the working tree
between e31a8d2 and e363a9d, one cell at a time with one thread, on an 8-core
machine whose speed varied by up to half between runs.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - What changed
     - Reason
   * - 32
     - One route count of 60 million, not 150 million, with up to 25
       million a feasibility check, not 30, and 25 million for the
       alternatives, not 30. The optimisation keeps its 30 million, within
       what is left of the count.
     - A route whose checks reach their caps spends its whole count, and
       the plan's budget lines (pytest 3 minutes and 8 minutes for place,
       route, emit and extract of 8 cells, both on 2 cores) hold no room
       for three such routes of 1 to 2 minutes each. The count stays above
       what the project's cases need (B1 and B3 below): the largest check
       that ended sat or unsat is the cross-coupled latch's at 8 sites
       (22.4 million), its proof over all four widths takes 51.1 million,
       and the largest route, the symmetry bench's mirrored latch, 44.4
       million to be proven minimal. Every cell that routed before routes
       at the same width. The arbiter and mux2i_1, whose checks reach their
       caps, now try their placed width and part of the next (the arbiter
       none of its three alternatives), where 150 million took them two
       widths further. The count is to be measured again when the crossbar
       and the arbiter route (plan, "CI and budgets").
   * - 33
     - Each alternative placement comes from one CP-SAT solve of the
       tie-break terms, each weighted above the greatest weighted sum of
       the terms after it, not from the chain of four solves.
     - The chain presolved the model four times for each alternative, and
       presolve took most of a solve's time (1.1 s of 1.6 s in xor2_1's
       first solve). The weighted solve ranks as the chain ranks;
       among placements of equal rank it may pick another than the chain
       would. ``tests/test_alternatives.py`` checks the weights and that
       the two reach the same term values on one cell.
   * - 34
     - The route model's terms are made through z3's C interface, and its
       constraints asserted one by one, instead of through z3's Python
       functions and operators.
     - The Python functions' coercions and checks made the build take 3 to
       4 times as long: 2.5 to 6.4 s a model for xor2_1 against 0.8 to 1.9
       s now. The terms are the same, so the routes are the same: the
       constraints' text of six cells at two widths and two margins each
       was the same, and so was the route (``route.json`` without its
       solver record) of xor2_1, a21oi_1, nand3_1, pufdly_buf_wn, tscinv
       and tsenable. ``tests/test_route.py`` compares each kind of term
       with z3's own.
   * - 35
     - A mirrored pair's equal wire length on each layer and equal mcon
       count are pseudo-Boolean equalities, not sums of Int terms.
     - z3 takes them more cheaply: the latch's failing route took 30 s
       against 42 s, and tscinv, tsenable and the two inverters route at
       the same widths as before. Their routes may differ.
   * - 36
     - pytest gives each worker whole test files (``--dist loadfile``),
       ``tests/test_cli.py`` places and routes its two cells once and gives
       each test a copy, and ``tests/test_mirror.py`` and
       ``tests/test_route.py`` place the arbiter and the buffer once.
     - A module's cached placements and routes were made again on the other
       worker when its tests were split between workers.

A reviewer who had no part in the change worked cases against e363a9d, which
had a count of 40 million with 20 million a check, in a scratch copy: place
and route of 40 netlists at e363a9d and at e31a8d2 with each check's count
logged, the route model's constraint text of nine cells at both commits, the
weighted solve against the chain after each of its 88 solves, 600 random
pseudo-Boolean cases against the Int sums and a brute-force answer, and
pytest on two workers. Emit, extraction, sign-off and the kit sweep were not
run. The findings and what was done with them follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - Id
     - Case
     - Severity
     - Done
   * - B1
     - With the pseudo-Boolean sums the cross-coupled latch
       (``tslatch.cdl``) is unsat at all four widths, but its two checks
       at 8 sites take 21.1 and 22.4 million, past a cap of 20 million and
       a count of 40 million. The rule table's basis (twice the largest
       check that ended) held only for the Int sums.
     - medium
     - Change 32 now gives 25 million a check and a count of 60 million,
       and the latch's expected failure ends with an unsat proof at every
       width.
   * - B2
     - With the count at twice the cap, a cell whose checks reach their
       cap spends the count at its first width: the arbiter never tries
       a spare site or its alternatives, while the error still says "up
       to 3 spare sites and 4 placements". The arbiter's pending row said
       its checks at 14 and 15 sites stopped at their caps under 150
       million; at 15 sites one check ran and stopped at 2.9 million when
       the count ran out.
     - medium
     - The error now says how many spare sites and placements it reached,
       and ``tests/test_route.py`` holds it. The README says the widths
       are tried while the count lasts. The arbiter's pending row is
       mended. The count still gives the arbiter only one width and a
       half; the arbiter's issue measures it again.
   * - B3
     - The symmetry bench's mirrored latch (``tests/cases/symmetry/
       latch.cdl``) routes at 40 million but not proven minimal, with a
       short contact and 8.08 um of wire, where 44.4 million prove 0 short
       contacts and 7.40 um.
     - low
     - Change 32's count of 60 million covers it.
   * - B4
     - pytest on two workers took 267 and 240 s with ``--dist loadfile``
       and 214 and 193 s with xdist's default, on a machine shared with
       other work.
     - medium
     - Runs on two cores held to pytest alone (``taskset``) gave 196 s with
       loadfile and 210 s with the default, so loadfile stays. pytest is
       still over its line; pending row ``review:pytest_time``.
   * - B5
     - The README and rule table cited change 32 before it was written,
       and "a route that finds nothing spends the whole count" is false of
       ``tsequal.cdl``, which proves every width unsat in 11.4 million.
     - low
     - The words are now "a route whose checks reach their caps".
   * - B6
     - At deterministic time limits of 0.12 to 0.17 s the weighted solve
       of the arbiter's first alternative ends with nothing where the
       chain returns a placement; both reach the optimum at 0.19 s.
     - low
     - Not mended: the rule table's 20 s leaves about 100 times that.
   * - B7
     - ``Terms`` passed pseudo-Boolean coefficients and bounds through C
       ints, so one past 2^31 - 1 wrapped to a negative value where z3's
       own functions refuse it.
     - low
     - ``Terms`` refuses them; ``tests/test_route.py`` has the greatest
       one that passes and three just past it.
   * - B8
     - The symmetry bench's latch routes mirrored at 8 sites with both
       latch nodes through the crossing window, and without the
       equal-length and equal-mcon sums at 7 sites with unequal lengths,
       so the sums decide its width. Pending row ``review:mirror_crossing``
       said no such case existed (finding M7).
     - low
     - The pending row now names the case. No test routes it yet, since
       its route takes 44 million; it stays with the arbiter's issue.

Characterisation
----------------

``tisym char`` follows the plan's char section and R12. Building it settled
the points below, which the plan leaves open.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - What changed
     - Reason
   * - 37
     - Each output's function comes from a switch-level evaluation of the
       extracted transistors in every input state. The operating point of
       each state, which gives its leakage, must put the outputs where the
       evaluation does.
     - The Liberty function and arcs then describe the netlist that is
       simulated, and sign-off's logic check still compares them with the
       Verilog model, which is written as a source.
   * - 38
     - An input has one arc for each sense in which an output follows it,
       each with the states of the other inputs that give that sense. The
       slowest state stands for the arc, separately for delay, slew and
       energy. A related pin with two senses has one internal_power group
       with the larger energy of the two.
     - The kit's mux2_1 writes its select as two timing groups without
       ``when``, one positive and one negative. Sign-off asks for the
       slowest side state that a timing group allows.
   * - 39
     - The settling time after an edge is five times a 60 kohm drive into
       the load, at least 0.5 ns. The maximum step is a tenth of the input
       ramp or of a 2 kohm drive into the load, whichever is shorter,
       between 1 and 10 ps. Every output must be within 2 % of the level
       that the function gives at the end of each edge, and the outputs
       that the arc does not move take the smallest load.
     - A point whose edge has not ended would be measured wrong without an
       error. With a step bound by the input ramp alone, the fall slew at
       122 ps and 8.1 fF was 1.8 % above a 0.2 ps simulation.
   * - 40
     - The energy of an edge is the supplies' energy less the leakage over
       the edge's window, less the load's CV2 when the output rises.
     - Rise plus fall is then the internal energy that sign-off's arcs
       check measures. The kit splits the CV2 between the two edges
       instead, so only the sum compares with the kit.
   * - 41
     - ``cells/X.v`` stays the model written as a source. ``tools/specify.py``
       writes ``build/verilog/X.v`` with the specify delays, which
       sign-off reads, and ``verilog/X.v`` is its committed copy under a
       ``[[rebuilt]]`` pair.
     - The specify delays follow the Liberty, which follows the layout,
       so they are generated and never edited.
   * - 42
     - Inputs and outputs take the kit's transition limit of 1.5 ns at both
       corners. An output's max_capacitance is the load at which its
       slowest edge, from an input within the limit, reaches it.
     - The kit writes 1.5 ns at tt and ss and derives max_capacitance so
       (0.0815 pF for buf_1 at ss). The largest table slew, first written
       here, would have let the block flow accept 10 ns edges.

A reviewer who had no part in the change worked cases against 1952b24 with
the plan, the code, sign-off's description of its models checks and seven
ngspice probes outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - ID
     - Failing case
     - Severity
     - Answer
   * - C1
     - In a cell with two outputs, the output that an arc does not move
       kept the load of the last point, up to 130 fF, and was not checked
       for settling. With the buffer's inner node as a second output, the
       supply energy of a point moved from 9.8 to 49.1 fJ.
     - medium
     - Mended by change 39. ``tests/test_char.py`` holds a second output
       0.1 V off its level, which stops char.
   * - C2
     - A negative delay stopped char. The buffer with Wn = 2.52 or 3.36 um,
       candidates of the Wn study, crosses its switching point before the
       input's 50 % on the 5 ns ramp at ss (-10.6 and -68.3 ps).
     - medium
     - Mended: a delay may be negative, and a slew of zero or less still
       stops char. Tested on printed values.
   * - C3
     - The tie cell pufconb_1 has no input. The switch-level evaluation
       leaves its gate-tied nets undriven, and char finds no arc.
     - medium
     - Not mended. Pending row ``brief:char:tie``.
   * - C4
     - A 10 ps step at slow inputs and light loads put the fall slew at
       122 ps and 0.5 fF 4.9 % above a 0.5 ps simulation.
     - low
     - Mended by change 39. The second simulation now also compares the
       fall slew within 1 %, which the old step missed.
   * - C5
     - The outputs' max_transition was the largest slew in the tables
       (10.8 ns at ss) and max_capacitance the last load.
     - low
     - Mended by change 42.
   * - C6
     - Most of the reported leakage is the current of ngspice's gmin (14.2
       pW at tt, 4.4 pW at a gmin of 1e-15 S), and the kit comparison gave
       its ratio of 12 without a word.
     - low
     - The comparison's text and the README say so. The figure stays at
       the default gmin, at which sign-off judges it.
   * - C7
     - The fall slew, the energies and the input charge were compared with
       no simulation, so a slew measured on the wrong edge or a charge
       integrated on the wrong source passed pytest. No test runs a deck
       with two inputs.
     - low
     - The second simulation now compares both slews, the energy of both
       edges and the input charge. A deck with two inputs is not run in
       pytest, since no drawn cell has two inputs; the switch-level cases
       of a NAND2 and a transmission-gate mux cover the side states.
   * - C8
     - An aborted simulation was not treated as a failure, and
       ``doc/kit_compare.rst`` could go stale after ``make models``.
     - low
     - ngspice's "simulation(s) aborted" and "timestep too small" stop
       char. A failed operating point was not forced, so that case is not
       tested. ``tests/test_kit_compare.py`` regenerates the comparison
       from the committed Liberty and compares it with the document.

The reviewer also noted that the side states multiply the points of an arc,
which the char line's basis (46 tables) does not count. The line is to be
measured again when a cell with side states is drawn.

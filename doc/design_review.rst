Design review
=============

The table holds every failing case that a review of the design raised, with its
severity, the fix or the reason for none, and the test, run or pending row that
covers it. Rows R1 to R31 are the findings of the plan's review (Design review
of the tisym architecture), R1 to R14 from its first round, R15 to R21 from the
second, R22 to R26 from the third and R27 to R31 from the fourth. Rows S1 and
S2 are the two cases of a later reading of the plan, for which nothing was
simulated. The other rows come from a review of each change made while
building: C1 to C11 of the first build, C12 to C22 of the command line's
repair, K1 to K6 of the kit-pitch template, M1 to M11 of mirrored place and
route, G1 to G8 of the grid capacity and alternative placements, B1 to B8 of
the route budget and CH1 to CH9 of characterisation. A1 to A4 come from a
review of the whole project at 4f65c0e, and D1 to D11 from a review of the
changes made for A1, A3 and A4. Where the part is not
built yet, the row names the pending row of ``signoff/pending`` that stands for
it. The reasons of the design are given where each step is described in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 32 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - An exact mirror rule makes every edge on the axis its own image, so a
       cross-coupled pair (the arbiter's latch nodes, the crossbar's cross
       gates) can never cross the axis and the route is unsat. Left
       undeclared, a small capacitance imbalance on a latch node moves the
       arbiter's switching point beyond ±1 ps.
     - high
     - The mirror holds exactly outside a crossing window on the axis. Inside
       it a pair may cross, with equal wire length on each layer and equal
       mcon counts. The arbiter declares its latch nodes as the pair a:b. No
       cross-coupled cell routes mirrored yet.
     - ``tests/test_mirror.py`` (``test_route_outside_the_window_is_its_own_image``,
       ``test_pairs_have_equal_length_on_each_layer_and_equal_vias``, and
       ``test_cross_coupled_latch_routes`` as an expected failure). Pending
       rows ``review:mirror_crossing`` and ``brief:cell:pufarb_sr_wn``.
   * - R2
     - Mirror routing on the block router's met1 tracks (x = 0.17 + 0.34 m).
       They meet the li1 columns only every 17 sites and have no mirror image
       in most widths, so cells get almost no mcon sites and mirrored nets
       cannot use met1.
     - high
     - In-cell li1 and met1 run on the cell's own track grid, which has a
       track on every contact and gate position and every 0.21 um beyond the
       device array and is symmetric about the centre of a mirrored cell. A
       pin's column stays open to the cell's met1 outside the keep-out around
       the block router's mcon on the pin.
     - ``tests/test_template.py`` (``test_centred_tracks_are_mirror_images``,
       3 to 20 sites) and ``tests/test_route.py``
       (``test_pin_keepout_is_local``). Pin access in the block waits for
       pending row ``brief:block:rows``.
   * - R3
     - The crossbar's C inverter drawn as one finger on the axis. Its source
       and drain face each other across the axis, so the self-mirrored
       output has no legal image.
     - high
     - A self-mirrored device folds into an even number of fingers that pair
       about the axis and share the output diffusion there. A device that
       cannot do so stops place with "lone finger on the axis".
     - ``tests/test_place.py`` (``test_lone_finger_on_axis``,
       ``test_paired_fingers_on_axis``) and ``tests/test_mirror.py``
       (``test_axis_inverter_routes``, the crossbar's structure in
       ``tscinv.cdl``). pufsw_x2_1 itself waits for pending row
       ``brief:cell:pufsw_x2_1``.
   * - R4
     - The plan first gave the arbiter Q = QB = 1 at S = R = 0 and an
       S-rise-to-Q-fall arc, while the cell with its output inverters idles
       at Q = QB = 0. Sign-off's logic and arc checks would fail.
     - high
     - Idle Q = QB = 0, S first gives Q = 1 and R first gives QB = 1. The race
       arcs are S rise to Q rise (R low) and R rise to QB rise (S low). The
       netlist and the Verilog model use these senses. The Liberty and the
       bias bench are not built.
     - ``tests/test_arbiter_model.py`` (``test_model_senses``). Pending rows
       ``brief:cell:pufarb_sr_wn``, ``brief:proof:bias`` and
       ``brief:fault:arbiter_s_r_swapped``.
   * - R5
     - A symmetry bench that sums the extraction under ``build/`` instead of
       ``$SIGNOFF_NETLIST``. A fault copy is then judged on the clean
       extraction and arbiter_arm_wider is never caught. Two missing net
       names would give 0 against 0 and pass.
     - high
     - The symmetry bench reads only ``$SIGNOFF_NETLIST``, and it fails when
       the variable is unset or a declared net has no capacitor.
     - ``tests/test_symmetry.py`` (``test_missing_nets_fail``,
       ``test_one_missing_net_fails``, ``test_unset_netlist_variable_fails``).
       The fault waits for pending row ``brief:fault:arbiter_arm_wider``.
   * - R6
     - z3 can run past its rlimit, and with no wall-clock bound CI hangs
       without a report. Unpinned solvers can break ties differently on
       another machine, so the rebuilt check fails on unchanged sources.
     - medium
     - Exact version pins in ``pyproject.toml``, with the versions and limits
       recorded in ``place.json`` and ``route.json``. A watchdog
       (``watchdog_seconds``) only turns a hung solve into an error and never
       picks a result.
     - ``tests/test_route.py`` (``test_tiny_rlimit_is_a_clear_error``,
       ``test_two_routes_are_identical``), and sign-off's rebuilt check in
       ``make check``.
   * - R7
     - ``make corners`` followed by ``make views`` commits an ff Liberty that
       CI never rebuilds, so the rebuilt check fails or the file goes stale.
       ff in the main configuration makes every cell fail at ff.
     - medium
     - Planned as a variant of the same configuration (``-D corners=ff``)
       that adds the corner, its Liberty and its rebuilt pair, with a
       corner's views copied only once that corner is signed off. Not built.
     - Pending row ``brief:corner:ff``.
   * - R8
     - The Pintra test read out on one behavioural instance. Its challenges
       share one set of stage delays, so the readouts are not independent
       trials and the closed form is missed far more often than four
       standard errors allow.
     - medium
     - Planned with at least 100 instances with fresh stage delays, the count
       stated, and the limit of four binomial standard errors kept. Not
       built.
     - Pending row ``brief:proof:pintra``.
   * - R9
     - pufmux2_1 mirrored with A0:A1 while S stays fixed. The A0 gate is
       driven by SB where its image is driven by S, so no symmetric order
       exists.
     - medium
     - The mux is not mirrored inside. Both mux instances of a MUX PUF stage
       take the same input for a challenge, and each line's load is one A0
       plus one A1. The locked limits hold no symmetry row for the mux.
     - Pending rows ``brief:cell:pufmux2_1`` and ``brief:block:skew``.
   * - R10
     - ORFS placement removes buffers that are only PLACED, so the delay
       buffers and drivers of a row can disappear from the block.
     - medium
     - Planned with the row cells placed FIRM and marked dont_touch before
       the flow's placement stage. Not built.
     - Pending row ``brief:block:rows``.
   * - R11
     - z3 routing of the crossbar (35 sites, 10 nets) over the whole grid
       with exact distances gives no answer within the build's share of the
       CI budget.
     - high
     - Each net's variables lie within its terminals' columns widened by two
       tracks, and the whole cell is tried when that finds no route.
       Feasibility comes first and then the optimisation under the same
       count, and a route found at the limit is recorded as not proven
       minimal. A mirrored cell is solved whole, with every node outside the
       window held to its image.
     - The Place and route benchmark and the time of each place and route in
       CI's log. The crossbar waits for pending row ``brief:cell:pufsw_x2_1``.
   * - R12
     - Characterisation as one ngspice process per table point. Loading the
       kit's models dominates, so the tables of all cells take about two
       hours on two cores, and ngspice starts extra OpenMP threads.
     - high
     - One ngspice process per cell and corner loops over every point with
       ``alter`` and ``tran``, with ``OMP_NUM_THREADS=1``. Stop time and
       maximum step follow from slew and load.
     - char's time in CI's log (73 s for both corners against 15 minutes at
       1952b24), sign-off's arcs check of pufdly_buf_wn at tt and ss, and
       ``tests/test_char.py`` (``test_one_point_against_a_second_simulation``,
       ``test_step_and_settling_follow_slew_and_load``).
   * - R13
     - The Δt20 % sweep over two arbiters, two corners and two edge rates
       with a 1 ps noise step takes about two hours on two cores, or gets
       too few seeds per point to tell Δt20 % from twice its value.
     - high
     - Planned with a 5 ps noise step, runs that end once the decision
       resolves (2.5 ns), a probit fit over 5 points and 34 seeds, one
       ngspice process per configuration, and Δt20 % at tt only. Not built.
     - Pending row ``brief:proof:bias``.
   * - R14
     - A Wn choice capped at twice the width of the ``_1`` cell allows at
       most two fingers (Wn up to 1.26 um), so the 2.52 and 3.36 um points
       can never win.
     - medium
     - Planned as the smallest Wn that reaches 90 % of the best figure of
       merit, with its width reported beside it. Not built.
     - Pending row ``brief:study:wn``.
   * - R15
     - Pads of four neighbouring gates on different nets at 0.42 um pitch. A
       pad jogged towards a gate 0.42 um away leaves 0 um to its poly, and
       two pads on their gates 0.42 um apart are 0.15 um apart, where poly.2
       asks 0.21 um.
     - high
     - The placer holds the x of every gate and column and a pad for each
       contacted gate, on its gate or on the column beside it, 0.42 um or
       more from another net's gate, 0.50 um from other pads and 0.25 um from
       the sides. A fourth neighbour therefore gets a wider pitch (ks_nand4_1
       places its pads at 0.26, 0.89, 1.39 and 2.02 um). The router chooses
       among the same columns, and emit refuses a pad within poly.2 of
       another net's poly.
     - ``tests/test_place.py`` (``test_four_input_nand_pads``),
       ``tests/test_kit_cells.py`` (``test_four_input_nand_routes``) and
       ``tests/test_emit.py`` (``test_pad_guard_just_past_poly2_fails``,
       ``test_pad_guard_between_pads``).
   * - R16
     - nand2's pad beside the output's n contact. Two stacked licons end that
       contact's li1 at 0.925 um, 0.15 um from the pad's li1.
     - medium
     - The router plans every n signal contact with one licon. emit then
       gives it two where the li1 that they need keeps li.3 from all other
       li1, under li1 0.33 um wide ending at 0.905 um as the kit draws them,
       or under 0.17 um li1 running to 0.925 um away from pads. A p signal
       contact's li1 starts at 1.415 um.
     - ``tests/test_kit_cells.py`` (``test_nand2_contact_beside_a_pad_keeps_li3``),
       ``tests/test_template.py`` (``test_n_signal_contact_stays_below_the_pad_row``,
       ``test_p_signal_contact_ends``), and sign-off's drc of the kit sweep's
       route set.
   * - R17
     - The outermost contact kept licon.5c sideways, so a nand2 took four
       sites.
     - low
     - The outer contact sits 0.26 um from the side (half of difftap.3,
       licon.5a, half a licon), and its licons keep licon.5c at their ends
       instead. A nand2 is 1.36 um, three sites.
     - ``tests/test_template.py`` (``test_pitches_from_the_rules``) and
       ``tests/test_kit_cells.py`` (``test_minimum_cells_route_at_three_sites``).
   * - R18
     - A transmission-gate p finger drawn mid-row (y 1.87 to 2.29) shares
       diffusion with a rail-aligned p finger at 0.42 um pitch. poly.7
       carries the rail finger's diffusion 0.25 um towards the gate, 0.02 um
       from the short finger's end-cap, where poly.4 asks 0.075 um.
     - high
     - Planned with short fingers kept against their rails and a gate gap of
       0.325 um (pitch 0.475 um) at a junction of fingers of different
       heights, charged by the placer. Not built. Until then the placer lets
       only fingers of one height share a column.
     - ``tests/test_place.py`` (``test_unequal_widths_do_not_share_a_column``)
       for the rule that stands in. Pending rows ``review:route_encoding``
       and ``kit:width:buf_2``.
   * - R19
     - Upper pads in neighbouring columns 0.48 um apart. Each psdm notch is
       0.39 um wide, so 0.09 um of psdm is left between them (psdm width
       asks 0.38 um), and npc raises 0.635 um apart leave 0.265 um (npc.2
       asks 0.27 um).
     - high
     - Planned with psdm notches closer than 0.38 um merged into one, and npc
       raises closer than 0.27 um too. Upper pads are not built.
     - Pending row ``review:route_encoding``.
   * - R20
     - An upper pad on the outermost column leaves 0.275 um of psdm at the
       cell side, which fails alone and beside tapvpwrvgnd_1, buf_1,
       clkbuf_1, decap_3 and the flip-flops.
     - medium-high
     - Planned with upper pads only where the contact is 0.49 um or more from
       a side. Not built.
     - Pending row ``review:route_encoding``.
   * - R21
     - A lower pad at the licon.14 clearance beside an n contact whose li1
       ends at 0.885 um. The two li1 shapes come 0.15 um apart, where li.3
       asks 0.17 um.
     - medium
     - Planned with the n li1 ending at 0.645 um or below beside a lower pad,
       and the p li1 starting at 1.88 um or above beside an upper pad, unless
       the two are 0.17 um apart sideways. Not built.
     - Pending row ``review:route_encoding``.
   * - R22
     - The window rule as first planned (lengths within one track pitch,
       mcons within one) does not bound the 2 % limit. A latch node is about
       1 fF, so 2 % is 11 to 20 aF, while one extra track of li1 is 21 aF,
       17 aF more beside another net at li.3, and a met1 crossing over a
       third net's li1 17.4 aF. Lengths alone leave out the coupling that the
       bench sums.
     - high
     - Planned as a route constraint on the pair's estimated capacitance
       difference, in integer aF from the deck's coefficients, bounded by
       half of 2 % of the pair's estimated total and lowered before wire
       length. Not built. The route holds equal lengths on each layer and
       equal mcon counts in its place.
     - Pending rows ``review:mirror_crossing`` and
       ``tisym:spec:symmetry_pufarb_sr_wn``.
   * - R23
     - Every end of a crossing pair in the window is on li1, so mcon counts
       have equal parity and "within one" means "equal". The simple crossing
       (one net on li1, the other bridging on met1 with two mcons, about 2 aF
       apart) is refused, and what is left needs four mcons in a window
       already too narrow.
     - medium
     - Planned with the length and mcon rules replaced by R22's bound. Not
       built.
     - Pending row ``review:mirror_crossing``, with the minimum latch
       (``test_cross_coupled_latch_routes``) as an expected failure.
   * - R24
     - Four placements with two feasibility checks each would take 240
       million of a count of 150 million, so a cell that reaches its limit
       never gets a spare site or an optimisation. Swapping two equal stacks
       gives a new finger order with the same geometry.
     - high
     - place writes up to three alternatives of the least breaks and width,
       excluded by CP-SAT no-goods on a canonical form (gate and diffusion
       nets per row, internal nets alike, the reflection the same). route
       tries the next placement only after an unsat proof over the whole
       cell, pays its checks from a share of their own, and ends the
       alternatives at a width when a check stops at its count.
     - ``tests/test_alternatives.py`` (``test_one_placement_routes_alone``,
       ``test_first_placement_unsat_second_routes``, ``test_count_limit``,
       ``test_no_fifth_placement_is_tried``,
       ``test_alternatives_share_runs_out``,
       ``test_equal_stacks_swapped_are_one_placement``), and the kit sweep's
       route set (Kit netlist sweep, Route set).
   * - R25
     - In nand3_1, three pads with li1 0.33 um across and the output's
       crossing need 1.84 um, the whole of its 4 sites, where the kit's
       upright pad li1 needs 1.36 um.
     - medium
     - Upright pad li1 (0.17 by 0.33 um) is a pad choice in route, and
       another net's contact beside it is short. With the track rows beside
       the pad row li.3 from an upright pad's li1, nand3_1 and nor3_1 route
       at 4 sites. Tracks between the device columns are not built, and
       a21oi_1 takes 5 sites.
     - ``tests/test_route_groups.py`` (``test_upright_limits``,
       ``test_upright_pad_beside_a_short_contact_is_drawn_clean``) and
       ``tests/test_kit_cells.py`` (``test_three_input_cells_route_at_four_sites``,
       and ``test_a21oi_routes_at_four_sites`` as an expected failure).
       Pending row ``kit:width:a21oi_1``.
   * - R26
     - Crossing gates in the crossbar. With each output's transmission gates
       beside its output inverter, the crossing nets land on
       transmission-gate contacts, not gates, so a term over gates that pulls
       crossing nets to the axis is zero for the arrangement that it cannot
       steer.
     - medium
     - Planned as a placement term over every terminal (pad or contact) of a
       net with terminals in both halves, as its distance from the axis. Not
       built.
     - Pending rows ``review:mirror_crossing`` and ``brief:cell:pufsw_x2_1``.
   * - R27
     - The route tries the narrowest width first. At 13 sites the arbiter's
       two checks spend their 25 million caps with no room to cross, and the
       first check at 14 sites gets the 9.6 million left, against the 482
       million measured at 18 sites, so a guide would have to save 48 times
       before it could help.
     - high
     - Planned with a maze-route guide run at every width first, z3 started
       at the narrowest width with a legal guide, narrower widths tried from
       a share of their own, and a width whose proof runs out reported as not
       proven narrowest. Not built.
     - Pending rows ``brief:cell:pufarb_sr_wn`` and
       ``review:mirror_crossing``.
   * - R28
     - The probes that dropped the per-layer sums had no capacitance bound in
       their place. One unmatched 0.21 um li1 edge is 20.8 aF, past the
       bound, so the latch's 8-site route and every count measured without
       the sums are unproven under the rule that will ship.
     - high
     - Planned: every mirrored route is measured again once the bound of R22
       is built, with its estimated difference beside its count. Not built.
     - Pending row ``review:mirror_crossing``.
   * - R29
     - At 1.15 million counts a second, one check of 482 million takes 419 s,
       most of the 8-minute build line, and the arbiter test in pytest would
       route it again, while pytest already takes 253 s.
     - high
     - Planned: the arbiter's whole route, guide included, fits 60 million and
       60 s on one core, and pytest does not route the arbiter again when the
       build has. Not built.
     - Pending rows ``review:pytest_time`` and ``brief:cell:pufarb_sr_wn``.
   * - R30
     - With shared literals for a net and its image, a used edge is justified
       by any parent link on its literal, so a net's tree and its partner's
       image tree can each break a different edge of one met1 ring, leaving
       a hole that fails m1.7.
     - medium
     - Planned with parent links keyed by net and edge, not by the shared
       literal. Shared images are not built, and the route holds each image
       by an equality.
     - Pending row ``review:mirror_crossing``.
   * - R31
     - With shared images the mirror guard guards nothing, so an unsat core
       cannot name the mirror group, and a setting outside the rule table
       escapes the digest.
     - medium
     - Planned as a ``[solvers.route]`` key for the encoding, recorded in
       ``route.json`` and the digest. An unsat shared check is checked again
       with held images from the count that is left, and that core is
       reported. Not built.
     - Pending row ``review:mirror_crossing``.
   * - S1
     - In the Wn study bench, each ``trnoise`` source is fixed at the density
       4kTγgm of the switching threshold and stays on while its transistor
       is off, so the noise of the off nfet is counted in the buffer's second
       inverter with the output rising. gmn/gmp grows with Wn (about 1.7 at
       0.42 um to 4.9 at 3.36 um), so σN gains a false factor of about 1.5
       across the sweep and wide Wn points are wrongly rejected. A ``.noise``
       comparison at the switching threshold cannot show this, because both
       channels conduct at that bias.
     - not rated
     - Each channel's unit ``trnoise`` source is to be scaled by the
       channel's instantaneous noise density as a function of its terminal
       voltages, and a ``.noise`` comparison added with the output held high
       and the nfet off. Not built.
     - Pending row ``brief:study:wn``.
   * - S2
     - The arbiter's statetable and Verilog model go from S = R = 0
       (Q = QB = 0) straight to H H, which holds, so both outputs stay 0 when
       S and R rise at the same time, as they do in the MUX PUF rows 4 and 5,
       whose two lines have equal specify delays. The real latch resolves to
       one side that cannot be predicted.
     - not rated
     - The Verilog model drives both outputs to x when S and R rise together
       from idle (M9). The statetable is to take H H from Q = QB = 0 to X,
       and is not built, since tisym char stops at a cell with feedback.
     - ``tests/test_arbiter_model.py`` (``test_model_senses``, the tie
       cases). Pending row ``review:arbiter_tie``.
   * - C1
     - A poly contact in the upper of two pad rows lay inside the full-width
       psdm stripe, and one in the lower row sat 0.08 um from it, where
       licon.9 asks 0.11 um. Neither Magic's rules nor the KLayout deck
       checks licon.9, so sign-off passed it.
     - high
     - psdm starts at the kit's edge or licon.9 above the pads' licons,
       whichever is higher, and emit stops when a poly contact comes within licon.9 of
       psdm.
     - emit's check on every cell it draws (``tisym/emit/shapes.py``). No
       pytest case draws a failing cell.
   * - C2
     - The npc beyond the kit's band stopped 0.135 um inside the sides, while
       buf_1, clkbuf_1, decap_3 and dfstp_1 draw npc to their sides above
       the band. npc.2 failed against them, and the default abutment sample
       missed it.
     - high
     - npc beyond the kit's band stays npc.2 (0.27 um) inside the sides, and
       those four kit cells join inv_1, nand2_1 and dfxtp_1 in the abutment
       sample. The pads of the kit-pitch template lie within the band, so no
       such npc is drawn today.
     - Sign-off's abutment check (``library.abuts`` in
       ``signoff/tisym.toml``) and ``tests/test_emit.py``
       (``test_mag_carries_bbox_hints_and_port_order``, the inset).
   * - C3
     - A 12-device MUX stage and an unmirrored crossbar found no route at any
       width within the counts, and larger counts did not help.
     - high
     - Not fixed. A probe at 6c31fcf found that the grid, not the encoding,
       stops the MUX stage, whose transmission gates need the split columns
       and pad rows of R18 to R21.
     - Pending row ``review:route_encoding``.
   * - C4
     - The error named the rlimit of the whole solve when every check had
       stopped at the feasibility limit, and only the last width's outcome
       was kept.
     - medium
     - The message lists every attempt with the count reached or the groups
       and nets of the unsat core, and says how far the count reached.
     - ``tests/test_route.py`` (``test_one_budget_covers_every_width``,
       ``test_tiny_rlimit_is_a_clear_error``) and ``tests/test_kit_cells.py``
       (``test_unsat_core_names_groups_and_nets``).
   * - C5
     - Spare sites split 0 and 1, or 1 and 2, move a mirrored placement half
       a site off its axis.
     - medium
     - A mirrored cell takes its spare width in the stretched gaps of its
       left half and their images, and what is left on both sides.
     - ``tests/test_mirror.py``
       (``test_stretched_mirrored_placement_stays_symmetric``).
   * - C6
     - The pins of two ports on adjacent rows of one column, where the block
       router's mcons on both would break ct.2.
     - medium
     - Pins of two ports keep room for two block-router mcons and their met1
       (0.37 um along one axis).
     - ``tests/test_route.py`` (``test_pins_of_two_ports_keep_room_for_two_mcons``).
   * - C7
     - A cell's route can take up to seven feasibility checks and the
       optimisation, 2 to 3.5 minutes, so eight cells may pass the build's
       8-minute share.
     - medium
     - One count covers a cell's whole route. ``make check`` builds two cells
       at a time and prints the time of each step.
     - CI's log, the Place and route benchmark, and ``tests/test_route.py``
       (``test_one_budget_covers_every_width``,
       ``test_budget_is_shared_between_solves``).
   * - C8
     - A feasibility check that reached its limit on the narrow search box
       skipped the whole-cell box, while the README said the whole cell was
       tried second.
     - low
     - Since K4 the whole cell is tried after the search boxes whether the
       check there proved that no route exists or reached its cap, while the
       count lasts, and the README says so.
     - Reading of ``tisym/route.py``. ``tests/test_alternatives.py``
       (``test_first_placement_unsat_second_routes``) for the unsat case, and
       mux2i_1 in the kit sweep's route set, whose checks at 9 sites stop at
       their count in the boxes and over the whole cell.
   * - C9
     - Mirror pairs were read and then ignored by place and route.
     - low
     - Mirrored placement and routing are built. The pairs are part of the
       netlist's digest, so route and emit stop on a placement or route made
       without them.
     - ``tests/test_mirror.py`` and ``tests/test_cli.py``
       (``test_route_refuses_pairs_that_the_placement_lacks``,
       ``test_emit_refuses_pairs_that_the_route_lacks``).
   * - C10
     - Poly contacts of different nets on adjacent gates stayed forbidden, so
       minimum-size cells took 5 sites where the kit's take 3.
     - low
     - Fixed by the kit-pitch template (R15), whose pads sit on their gate or
       on the column beside it and are kept apart by the placer.
     - ``tests/test_kit_cells.py`` (``test_minimum_cells_route_at_three_sites``,
       inv_1, nand2_1 and nor2_1 at 3 sites).
   * - C11
     - The rule table said that spare sites go on the right.
     - low
     - The comment on ``spare_sites`` says that they go between pads and the
       contacts that they block, as route puts them.
     - Reading of ``tech/hd272.toml``.
   * - C12
     - ``make -B library`` ran the recipe of the ``tech/%.toml`` rule, which
       said that ``tech/hd272.toml`` did not exist. The case was run.
     - medium
     - The template is checked when the Makefile is read, and the one rule
       left, for the kit edges, tests for its file before it complains.
     - ``tests/test_cli.py`` (``test_make_forced_rebuild_passes_the_rule_table``,
       with a stand-in Python).
   * - C13
     - ``make -j2 TEMPLATE=nokit`` first named the kit edges file and
       ``make kit-edges``, and an empty ``TEMPLATE`` still gave "No rule to
       make target". The case was run.
     - low
     - The same check when the Makefile is read names the missing rule table
       for any goal.
     - ``tests/test_cli.py`` (``test_make_names_the_missing_rule_table``,
       with ``-j2``, an empty template and ``hd272_kit``).
   * - C14
     - ``--template hd272_kit`` ended in a traceback, because the kit edges
       file was read as a rule table. The case was run.
     - medium
     - A template must be one of the rule tables in ``tech/`` (names not
       ending in ``_kit``), and a table without its sections is refused.
     - ``tests/test_cli.py`` (``test_unknown_template_is_refused``,
       ``test_a_table_without_its_sections_is_refused``).
   * - C15
     - ``tisym emit --mirror A:Y`` after a good route said that the placement
       was stale, and place refused the pairs, so a user went round in a
       loop. The case was run.
     - low
     - place takes pairs since mirrored placement is built, and says when
       the devices have no mirror image under them. route and emit with
       pairs that the placement or route lacks stop as stale and name the
       step to run again, and route with no placement says so.
     - ``tests/test_cli.py`` (``test_route_refuses_pairs_that_the_placement_lacks``,
       ``test_route_with_pairs_needs_a_placement``,
       ``test_emit_refuses_pairs_that_the_route_lacks``,
       ``test_place_refuses_a_pair_with_no_mirror_image``).
   * - C16
     - A directory in the place of ``lef/X.lef`` let emit replace the .mag
       and then end in a traceback, with hidden temporaries left behind. The
       case was run.
     - low
     - Every target must be a file or absent before anything is renamed, and
       the temporaries are removed on any failure. A rename that fails after
       that check, which needs the folder to change under the run, can still
       leave the views that were renamed before it.
     - ``tests/test_cli.py`` (``test_emit_with_a_view_in_the_way_keeps_views``).
   * - C17
     - Two emits of one cell shared ``build/X/emit``, so the first to finish
       could delete the other's files under Magic. The case was read, not
       run.
     - low
     - Each emit stages in a folder of its own, removed whether it passes or
       fails.
     - ``tests/test_cli.py`` (``test_two_emits_at_once``).
   * - C18
     - A changed pin direction, or a changed route limit or watchdog, made
       route call the placement stale, although place reads none of them.
       The direction case was run.
     - low
     - The digests leave out pin directions, line numbers, the file's path
       and the watchdog, and place's leaves out the route settings.
     - ``tests/test_digest.py`` (``test_what_place_and_route_do_not_read_is_left_out``,
       ``test_solver_settings_count_for_their_own_steps``).
   * - C19
     - The digests did not cover tisym's own sources, so after a change to
       ``route.py`` the command line took an old ``route.json``. The case was
       read, not run.
     - low
     - Both results record a digest of the package's sources.
     - ``tests/test_digest.py`` (``test_code_counts``) and
       ``tests/test_cli.py`` (``test_route_refuses_a_placement_of_another_rule_table``,
       its code case).
   * - C20
     - The stale tests would pass if the rule table's digest ignored the
       table, since they only overwrote the recorded value.
     - medium
     - Unit tests change every rule table section and every netlist field and
       expect a new digest.
     - ``tests/test_digest.py`` (``test_every_rule_table_section_counts``,
       ``test_every_device_field_counts``, ``test_name_ports_and_pairs_count``).
   * - C21
     - A hung Magic ended in a traceback after 300 s. The case was read, not
       run.
     - low
     - The watchdog and a Magic that cannot start are emit errors.
     - ``tests/test_cli.py`` (``test_emit_with_a_hung_magic_stops``, with a
       lowered watchdog).
   * - C22
     - ``make pictures`` rendered a GDS that had not passed the drawn checks,
       so a committed picture could show a layout other than the committed
       .mag.
     - low
     - ``make pictures`` runs the same drawn checks as ``make views`` first.
     - Reading of the Makefile.
   * - K1
     - An mcon on the lowest track row puts its met1 0.125 um from VGND's
       met1, where m1.2 asks 0.14 um. Six swept cells failed Magic's met1.2
       and the KLayout deck's m1.2, and pins on that row could not take the
       block router's mcon either.
     - high
     - No met1 node or mcon of the cell comes within m1.2 of a rail's met1,
       and no pin sits where the block router's mcon would. nand3_1, nor3_1
       and a21oi_1 then took 5 sites, until the present track rows brought
       nand3_1 and nor3_1 back to 4.
     - ``tests/test_route.py`` (``test_met1_keeps_m12_from_the_rails``), and
       sign-off's drc of the kit sweep's route set.
   * - K2
     - Tracks beyond the device array reach to 0.17 um from a side, and an
       mcon there puts its met1 0.045 um from the side, closer than half of
       m1.2 to a neighbour.
     - medium
     - No met1 node or mcon of the cell comes within half of m1.2 (0.07 um)
       of a side.
     - ``tests/test_route.py`` (``test_met1_keeps_half_m12_from_the_sides``).
   * - K3
     - Spacing between two shapes of one net was never checked. emit's
       better stacks compared li1 only with other nets (a 0.15 um gap to the
       net's own pad li1), the pad guard and the router skipped pads of one
       net, and two nodes of one net 0.21 um apart could stand without their
       edge (a 0.04 um notch in li1).
     - medium
     - emit checks li.3, m1.2 and poly.2 over the whole drawn cell, whatever
       the nets, notches included, before it writes anything, and picks
       better stacks by the same check. Pads of one net keep their spacing
       in the router. Two nodes of one net closer than li.3 or m1.2 on one
       row use their edge. The mcons of one net are refined in row A1.
     - ``tests/test_emit.py`` (``test_spacing_guard_is_blind_to_nets``) and
       ``tests/test_route.py``
       (``test_nodes_of_one_net_on_neighbouring_columns_join``).
   * - K4
     - Each width took two feasibility checks of up to 40 million, so the
       count of 150 million never reached two or three spare sites, and the
       optimisation had no share of its own. A 6-site buffer spent the whole
       count there, in 5 minutes 51 seconds.
     - medium
     - A feasibility check and the optimisation each have a cap within the
       one count. A route that the optimisation's cap stops is recorded as
       not proven minimal. At each width the search boxes come first and
       then the whole cell, so that the narrowest width with a route is the
       one found.
     - ``tests/test_route.py`` (``test_one_budget_covers_every_width``,
       ``test_budget_is_shared_between_solves``), and the route seconds of
       the Place and route benchmark and the Kit netlist sweep.
   * - K5
     - The pad guard's test between pads overlapped a gate, so it would pass
       with pads left out of the guard, and the kit cell tests checked only
       li1 between different nets, so they passed on layouts that failed
       met1.2.
     - low
     - The guard's test places two pads in free space 0.205 and 0.21 um
       apart. The kit cell tests check li.3, m1.2 and poly.2 on the built
       layout, whatever the nets.
     - ``tests/test_emit.py`` (``test_pad_guard_between_pads``) and
       ``tests/test_kit_cells.py`` (every routed cell).
   * - K6
     - The README and the kit sweep report still gave the figures of the
       first grid, and the mux2i_1 test named a pending row that did not
       exist.
     - low
     - The kit sweep's route set was run again, last at 7435cb9, with
       sign-off's drawn checks on the cells that routed, and the README and
       the pending rows follow it. The mux2i_1 test names
       ``kit:route:mux2i_1``.
     - Kit netlist sweep (Route set) and ``signoff/pending``.
   * - M1
     - A net that no pair names counted as its own image, so a stack beside
       a shared enable was refused as a lone finger on the axis, or placed
       unmirrored while its pair was recorded.
     - high
     - Net images come from the matching of devices, and only then is a
       device self-mirrored.
     - ``tests/test_mirror.py`` (``test_images_are_found_by_matching``,
       ``tsenable``).
   * - M2
     - Parallel devices made the model infeasible, since twins kept one order
       across devices while images reverse it per device.
     - medium
     - Twin order is not imposed under a mirror.
     - ``tests/test_mirror.py`` (``test_images_are_found_by_matching``,
       ``tspar_inv``).
   * - M3
     - The matching was greedy and order-dependent, and a device could not
       be its own image with drain and source exchanged.
     - medium
     - The matching is a search that backtracks, and a device may be its own
       image with drain and source exchanged.
     - ``tests/test_mirror.py`` (``test_images_are_found_by_matching``,
       ``tsorder``, ``tsgreedy`` and ``tsequal``).
   * - M4
     - The pad of a gate net that is its own image was neither mirrored nor
       on the axis, in place or route.
     - medium
     - Such a pad has its image pad or sits on the axis in place, and is held
       mirrored outside the window in route.
     - ``tests/test_mirror.py``
       (``test_pad_of_a_net_that_is_its_own_image_is_mirrored_or_on_the_axis``,
       ``test_route_outside_the_window_is_its_own_image``).
   * - M5
     - The crossbar's axis inverter (``tscinv``) found no mirrored route, and
       the mirrored stretch never widened the gaps that end on the axis.
     - high
     - Those gaps grow with the others. With the present track rows the
       inverter routes mirrored at 7 sites.
     - ``tests/test_mirror.py`` (``test_axis_inverter_routes``).
   * - M6
     - Under a mirror, packing no longer pushes x onto the 5 nm grid.
     - medium
     - Every gate and column x of a mirrored model is a multiple of the grid.
     - ``tests/test_mirror.py`` (``test_images_are_found_by_matching``).
   * - M7
     - With the equal-length sums deleted, the tests still passed, since no
       routed case has a pair's wire in the window, and the expected failures
       passed on any exception.
     - medium
     - The expected failures require ``RouteError``. The symmetry bench's
       latch is a case whose width the sums decide (B8), and no test routes
       it yet.
     - Pending row ``review:mirror_crossing``.
   * - M8
     - A first draft of the mirror section said that tsinv_pair found no
       route at 5 sites without the mirror, where a run routed it there.
     - low
     - Corrected. The two inverters route mirrored at 5 sites.
     - A route at 4f65c0e outside the repository (unsat at 3 and 4 sites,
       routed at 5).
   * - M9
     - The Verilog model decided a tie of two rises at one time by the order
       of the simulator's events.
     - low
     - The model records each input's rise time, and rises at one time from
       idle give x in either order.
     - ``tests/test_arbiter_model.py`` (``test_model_senses``).
   * - M10
     - The expected failures take about three minutes of pytest.
     - low
     - Kept, since each is a listed miss that must run. pytest's time is
       printed in CI's log.
     - Pending row ``review:pytest_time``.
   * - M11
     - A port that is its own image has one pin, which can only lie in the
       window, where its keep-out bars the crossing pairs' met1.
     - low
     - None yet. No failing run is known.
     - ``tests/test_mirror.py`` (``test_route_outside_the_window_is_its_own_image``,
       the pin in the window). Pending row ``review:mirror_crossing``.
   * - G1
     - An upright pad 0.04 um from li1 of its own net on the next column
       (``tsorder.cdl`` routed at 7 sites) leaves a notch above and below
       their join that fails li.3, which emit's guard refused.
     - high
     - emit fills the gap at the pad's height.
     - ``tests/test_emit.py`` (``test_upright_pad_beside_its_own_wire_leaves_no_notch``,
       a gap of 0.04 um and one of li.3).
   * - G2
     - Every mirrored test cell got its own image as an alternative, and
       route spent the alternatives' count proving the image unsat again.
     - medium
     - A mirrored cell's reflection counts as the same placement.
     - ``tests/test_alternatives.py`` (``test_mirrored_image_is_no_new_placement``).
   * - G3
     - Once the tie-breaks could use the slack in the last site, the placer
       moved A's pad of ``tsnand2_fold`` to another gate of its run, and the
       route took 5 mcons and 18 met1 edges where it had 3 and 8.
     - medium
     - A pad may sit by any gate of the run that its bar joins, and the cell
       routes with 3 mcons and 8 met1 edges again.
     - A route at 4f65c0e outside the repository (3 mcons and 8 met1 edges),
       and the mcons of the Place and route benchmark. No test holds the
       count.
   * - G4
     - pytest took 12 minutes on two workers, against 5.6 before the change,
       on a loaded machine. The expected failures of the arbiter, the latch
       and mux2i_1 reached their counts instead of proving unsat early, and
       the placer's alternatives tripled its time.
     - medium
     - The route count fell to 60 million (B1), each alternative comes from
       one weighted CP-SAT solve, the route model is built through z3's C
       interface, a pair's sums are pseudo-Boolean, and pytest gives each
       worker whole files (B4). Measured one cell at a time on the working
       tree between e31a8d2 and e363a9d, presolve took 1.1 s of 1.6 s in
       xor2_1's first placement solve, xor2_1's route model took 0.8 to 1.9 s
       to build against 2.5 to 6.4 s through z3's Python functions, and the
       latch's failing route 30 s against 42 s with Int sums. pytest took
       187 s in CI's log at e363a9d with a count of 40 million, and is still
       over its line.
     - Pending row ``review:pytest_time``, with the times of later runs.
   * - G5
     - A short VGND contact frees no row and loses a licon, but the route
       could keep it when its optimisation stopped at the count.
     - low
     - Only a supply contact in the p row may be short without an upright
       pad beside it.
     - Reading of ``tisym/route.py``. Every short contact in the kit sweep's
       route set is a VPWR contact in the p row. No test holds it.
   * - G6
     - An alternative's check in the search boxes can spend the whole
       alternatives' count without a proof.
     - low
     - The placements after the first go straight to the check over the
       whole cell.
     - ``tests/test_alternatives.py`` (``test_first_placement_unsat_second_routes``,
       ``test_no_fifth_placement_is_tried``).
   * - G7
     - The canonical form writes every internal net alike, where internal
       nets renamed by position were asked for. Two split internal nets could
       then be taken for each other.
     - low
     - Not mended. An internal net that is drawn uncontacted lies in one
       column, so writing it alike there names it by its position.
     - Nothing. No case is known.
   * - G8
     - The plan lacked the new track rows, the short supply contacts and the
       objective's middle term, and the benchmark page and the README's
       figures came from an older commit.
     - low
     - The rules stand in the README, and the Place and route benchmark and
       the Kit netlist sweep name the commit of each run.
     - Reading of the README and both documents.
   * - B1
     - With the pseudo-Boolean sums the cross-coupled latch (``tslatch.cdl``)
       is unsat at all four widths, but at e363a9d its two checks at 8 sites
       took 21.1 and 22.4 million, past a cap of 20 million in a count of 40
       million. The rule table's basis (twice the largest check that ended)
       held only for the Int sums.
     - medium
     - A check may use 25 million of a count of 60 million, so the latch's
       expected failure ends with an unsat proof at every width. Its proof
       over the four widths then took 51.1 million.
     - ``tests/test_mirror.py`` (``test_cross_coupled_latch_routes``, an
       expected failure). A route at 4f65c0e outside the repository proved it
       unsat at 5 to 8 sites in 51.7 million, the largest check 22.5 million
       at 8 sites.
   * - B2
     - With the count at twice the cap, a cell whose checks reach their cap
       spends the count at its first width, so the arbiter never tries a
       spare site or its alternatives, while the error still said "up to 3
       spare sites and 4 placements". The arbiter's pending row said that its
       checks at 14 and 15 sites stopped at their caps under 150 million,
       where at 15 sites one check ran and stopped at 2.9 million when the
       count ran out.
     - medium
     - The error says how many spare sites and placements it reached, the
       README says that the widths are tried while the count lasts, and the
       pending row is mended. The count still gives the arbiter only its
       placed width and part of the next.
     - ``tests/test_route.py`` (``test_tiny_rlimit_is_a_clear_error``).
       Pending row ``brief:cell:pufarb_sr_wn``.
   * - B3
     - The symmetry bench's mirrored latch (``tests/cases/symmetry/latch.cdl``)
       routed at a count of 40 million but not proven minimal, with a short
       contact and 8.08 um of wire, where 44.4 million prove no short contact
       and 7.40 um.
     - low
     - The count of 60 million covers it.
     - A route at 4f65c0e outside the repository (8 sites, 44.4 million,
       proven minimal, 7.40 um, no short contact). No test routes it, see
       pending row ``review:mirror_crossing``.
   * - B4
     - pytest on two workers took 267 and 240 s with ``--dist loadfile`` and
       214 and 193 s with xdist's default, on a machine shared with other
       work.
     - medium
     - On two cores held to pytest alone (``taskset``) loadfile took 196 s
       and the default 210 s, so ``make test`` keeps loadfile, which also
       keeps each module's cached placements and routes on one worker.
       pytest is still over its line.
     - Pending row ``review:pytest_time``.
   * - B5
     - The README and the rule table cited the count's basis before it was
       written, and "a route that finds nothing spends the whole count" is
       false of ``tsequal.cdl``, which proves every width unsat in 11.4
       million.
     - low
     - The words are now "a route whose checks reach their caps".
     - Reading of the README (route) and ``tech/hd272.toml``.
   * - B6
     - At deterministic time limits of 0.12 to 0.17 s the weighted solve of
       the arbiter's first alternative ends with nothing where the chain
       returns a placement. Both reach the optimum at 0.19 s.
     - low
     - Not mended, since the rule table's 20 s leaves about 100 times that.
     - ``tests/test_alternatives.py`` (``test_one_weighted_solve_ranks_as_the_chain``)
       at the rule table's limit.
   * - B7
     - ``Terms`` passed pseudo-Boolean coefficients and bounds through C
       ints, so one past 2^31 - 1 wrapped to a negative value where z3's own
       functions refuse it.
     - low
     - ``Terms`` refuses them.
     - ``tests/test_route.py`` (``test_terms_are_z3s_own``, the greatest
       value that passes and three just past it).
   * - B8
     - The symmetry bench's latch routes mirrored at 8 sites with both latch
       nodes through the crossing window, and without the equal-length and
       equal-mcon sums at 7 sites with unequal lengths, so the sums decide
       its width. Pending row ``review:mirror_crossing`` said that no such
       case existed (M7).
     - low
     - The pending row names the case. No test routes it yet, since its route
       takes 44 million.
     - Pending row ``review:mirror_crossing``.
   * - CH1
     - In a cell with two outputs, the output that an arc does not move kept
       the load of the last point, up to 130 fF, and was not checked for
       settling. With the buffer's inner node as a second output, the supply
       energy of a point moved from 9.8 to 49.1 fJ.
     - medium
     - Outputs that the arc does not move take the smallest load, and every
       output must end each edge within 2 % of its level.
     - ``tests/test_char.py`` (``test_an_output_that_the_arc_does_not_move_must_hold_its_level``,
       a second output 0.1 V off its level, and
       ``test_output_must_settle_within_two_percent``).
   * - CH2
     - A negative delay stopped char. The buffer with Wn = 2.52 or 3.36 um,
       candidates of the Wn study, crosses its switching point before the
       input's 50 % on the 5 ns ramp at ss (-10.6 and -68.3 ps).
     - medium
     - A delay may be negative, and a slew of zero or less still stops char.
     - ``tests/test_char.py`` (``test_negative_delay_stands_and_negative_slew_stops``,
       on printed values).
   * - CH3
     - The tie cell pufconb_1 has no input. The switch-level evaluation leaves
       its gate-tied nets undriven, and char finds no arc.
     - medium
     - Not mended.
     - Pending row ``brief:char:tie``.
   * - CH4
     - A 10 ps step at slow inputs and light loads put the fall slew at
       122 ps and 0.5 fF 4.9 % above a 0.5 ps simulation.
     - low
     - The maximum step is a tenth of the ramp or of a 2 kohm drive into the
       load, whichever is shorter, between 1 and 10 ps. With the ramp's bound
       alone, the fall slew at 122 ps and 8.1 fF was still 1.8 % above a
       0.2 ps simulation. The second simulation also compares the fall slew
       within 1 %.
     - ``tests/test_char.py`` (``test_step_and_settling_follow_slew_and_load``,
       ``test_one_point_against_a_second_simulation``).
   * - CH5
     - The outputs' max_transition was the largest slew in the tables
       (10.8 ns at ss), which would let the block flow accept such edges, and
       max_capacitance was the last load.
     - low
     - Inputs and outputs take the kit's transition limit of 1.5 ns, and
       max_capacitance is the load at which the slowest edge reaches it, as
       the kit derives it (0.0815 pF for buf_1 at ss).
     - ``tests/test_char.py`` (``test_max_capacitance_takes_the_slower_edge``,
       ``test_max_capacitance_leaves_out_inputs_slower_than_the_limit``).
   * - CH6
     - Most of the reported leakage is the current of ngspice's gmin (14.2 pW
       at tt, 4.4 pW at a gmin of 1e-15 S), and the kit comparison gave its
       ratio of 12 without a word.
     - low
     - Replaced by row A3: char and sign-off take every simulation at
       gmin = 1e-15 S.
     - ``tests/test_char.py``
       (``test_leakage_against_a_second_simulation_at_the_settings_gmin``).
   * - CH7
     - The fall slew, the energies and the input charge were compared with no
       simulation, so a slew measured on the wrong edge or a charge
       integrated on the wrong source passed pytest. No test runs a deck with
       two inputs.
     - low
     - The second simulation compares both slews, the energy of both edges
       and the input charge. A deck with two inputs is not run in pytest,
       since no drawn cell has two inputs.
     - ``tests/test_char.py`` (``test_one_point_against_a_second_simulation``,
       and for the side states ``test_nand_arcs_and_function`` and
       ``test_transmission_gate_mux_takes_a_timing_group_for_each_sense_of_its_select``).
   * - CH8
     - An aborted simulation was not treated as a failure, and the Comparison
       with the kit could go stale after ``make models``.
     - low
     - ngspice's "simulation(s) aborted" and "timestep too small" stop char.
       A failed operating point was not forced, so that case is not tested.
       The comparison is made again from the committed Liberty and compared
       with the document.
     - ``tests/test_char.py`` (``test_aborted_simulation_stops``) and
       ``tests/test_kit_compare.py`` (``test_committed_comparison_is_current``).
   * - CH9
     - The side states multiply the points of an arc, which the basis of the
       char line (46 tables) does not count.
     - not rated
     - The char line is to be measured again when a cell with side states is
       drawn.
     - char's time against its 15-minute line in ``make check``. No drawn
       cell has side states yet.
   * - A1
     - An mcon's met1 (0.29 by 0.23 um) is wider and taller than a wire. One
       track of 0.29 um from a wire of its own net that climbs a column, it
       leaves a notch of 0.075 um, and two mcons of one net 0.42 um apart
       joined by a wire leave one of 0.13 um. The router took both as legal,
       so emit refused the routes of the kit's a21bo_1, nand4bb_1 and
       nor4bb_1 netlists.
     - medium
     - met1 of the mcon's net in its row within m1.2 of the mcon's met1 is
       joined to it, and where it turns up or down, or is another mcon's,
       emit fills the gap at the mcon's height, a fill that the router keeps
       from other nets, the rails, the sides and the pins (row D2). In
       another row such met1 may not be there.
     - ``tests/test_kit_emit.py`` and ``tests/test_kit_emit_bb.py`` (the
       three netlists) and ``tests/test_route.py``
       (``test_met1_beside_an_mcon_of_its_own_net_is_joined``).
   * - A2
     - The design review held the log of the changes made while building,
       later reviews and measurements beside its findings, so whether a
       finding was covered could only be read from the project's history.
     - low
     - This table, one row a finding. The reasons of the design stand in the
       README where each step is described, and measurements in the
       benchmark, kit sweep and kit comparison documents with their runs.
     - This document.
   * - A3
     - Leakage taken at ngspice's default gmin of 1e-12 S was mostly gmin's
       current (9.7 of the buffer's 14.15 pW at tt and 37 % at ss, in a probe
       at 4f65c0e).
     - medium
     - tisym char and sign-off take every simulation at gmin = 1e-15 S, from
       ``[run] gmin`` in ``tech/char/sky130.toml`` and the ``[spice]``
       options of ``signoff/tisym.toml``.
     - ``tests/test_char.py``
       (``test_leakage_against_a_second_simulation_at_the_settings_gmin``,
       ``test_settings_need_gmin``); sign-off's liberty and arcs checks.
   * - A4
     - The kit's Liberty does not come back on the kit's own cells. In a
       probe at 4f65c0e, buf_1 leaks 6.8 pW at ss on its extracted netlist
       against the Liberty's 4,394 pW, and its middle-point delays at tt are
       160.5 and 157.0 ps against 144.0 and 146.5 ps. The Liberty also
       splits an arc's energy between the edges differently, so ratios
       against it compare unlike figures.
     - medium
     - The kit comparison characterises the kit cell with tisym char on the
       netlist that ``signoff extract`` writes from the kit's layout, with
       our models, corners, index, driver and gmin, and compares energy as
       the sum of an arc's two edges. The kit's Liberty stands in a column
       of its own.
     - ``tests/test_kit_char.py`` (one point of buf_1 against a second
       simulation) and ``tests/test_kit_compare.py``.
   * - D1
     - A p contact of three licons starts its li1 at y = 1.455 um, 0.04 um
       under the li1 of the node that it covers. A wire of its own net that
       leaves it sideways and turns down on the next column faces that end
       0.04 um away. Forced in buf_2's model, the route was sat and emit
       refused it. No route found without forcing had it.
     - medium
     - No li1 of the contact's net may face an end of its strip beyond the
       nodes that it covers closer than li.3, in the form (full or short)
       in which the strip is drawn.
     - ``tests/test_route.py``
       (``test_li1_beside_a_contact_end_of_its_own_net_is_refused``).
   * - D2
     - The first rule of A1 refused a wire that turns beside an mcon and two
       joined mcons 0.36 to 0.42 um apart, which a fill at the mcon's height
       makes legal, and so cost nor4bb_1 a site (9 against the kit's 8).
     - medium
     - emit draws the fill (``Tracks.mcon_fills``), and the router requires
       the join and keeps the fill from other nets' met1 and mcons, the
       rails, the sides and the block router's mcon on a pin. nor4bb_1
       routes at the kit's 8 sites (kit sweep at 9464ecd).
     - ``tests/test_route.py``
       (``test_a_wire_turning_beside_an_mcon_takes_a_fill``,
       ``test_two_mcons_joined_in_their_row_take_a_fill``) and
       ``tests/test_kit_emit_bb.py``.
   * - D3
     - Spacing is taken as a square reach, so two shapes offset on both axes
       are kept apart even where their corners are further apart than the
       rule (two mcons of one net 0.42 by 0.34 um apart have met1 corners
       0.17 um apart).
     - low
     - None. The square reach stands for every spacing of the router, of one
       net and between nets, and no cell is known to lose width by it.
     - Nothing. The kit sweep's widths would show a cost.
   * - D4
     - A1's exception for a node with an mcon of its own that touches the
       first mcon's met1 could never hold, since ct.2 keeps two mcons of one
       row 0.36 um apart, where their met1 no longer touches.
     - low
     - Gone with D2's fill.
     - ``tests/test_route.py``
       (``test_two_mcons_joined_in_their_row_take_a_fill``).
   * - D5
     - The rule of A1 was covered only by three whole routes, which pass as
       long as z3 happens to avoid a notched route.
     - low
     - Tests on the route model and on the fill's geometry.
     - ``tests/test_route.py`` (D1 and D2's tests).
   * - D6
     - Tracks 0.18 um apart put a node two tracks from a pad 0.36 or 0.39 um
       from it, 0.11 or 0.14 um from the pad's li1 across, which no rule of
       one net covers. Forced on xnor2_1's four placements, the model was
       unsat each time, so the case was not reproduced.
     - low
     - None yet. emit's spacing guard refuses such a cell before anything is
       written.
     - ``tests/test_emit.py`` (``test_spacing_guard_is_blind_to_nets``).
   * - D7
     - gmin stood in four places (the char settings, sign-off's ``[spice]``
       options and two test decks) with nothing to hold them equal, so
       sign-off's transients could run at another gmin than char's.
     - low
     - A test holds sign-off's option equal to ``[run] gmin``, and the test
       decks take it from the char settings.
     - ``tests/test_char.py`` (the gmin tests).
   * - D8
     - No test covered an operating point that fails, which a lower gmin
       makes more likely.
     - low
     - ngspice 45 ends a failed operating point with "op simulation(s)
       aborted", which char's failure pattern already stops on. With
       ngspice's default options a circuit with no DC solution can still
       print "Transient op finished successfully" and values, which no
       pattern can tell from a good run.
     - ``tests/test_char.py`` (``test_failed_operating_point_stops``).
   * - D9
     - The test of the kit comparison checked each ratio against the
       document's own columns only, so an edited kit column with its ratio
       to match passed.
     - medium
     - The kit cell's Liberty by tisym char is committed in ``doc/kit/``
       with the digests of its netlist, settings and code, and the test
       rebuilds the whole document from committed files and compares it line
       for line. The document's first line may not name uncommitted changes.
     - ``tests/test_kit_compare.py``
       (``test_committed_comparison_is_current``,
       ``test_an_edited_kit_column_is_stale``).
   * - D10
     - A char result recorded neither its run settings nor the code that made
       it, so a kit result made with another driver, step or char code passed.
     - low
     - Each char result records ``[run]`` and a digest of tisym's char code,
       and the kit comparison refuses a result or a kit Liberty that differs
       from the settings and code in use.
     - ``tests/test_kit_compare.py``.
   * - D11
     - The kit comparison compared thresholds only between our Liberty and
       the kit's, not with the kit cell's Liberty by tisym char.
     - low
     - The same check runs on all three.
     - ``tests/test_kit_compare.py``.


Kit netlist sweep
=================

``tisym place`` reads the kit's own CDL as well as the project's form, and on
any netlist it either gives a placement or stops with a one-line error.
``tools/kit_sweep.py`` checks this over every subcircuit of
``sky130_fd_sc_hd.cdl``. It writes each subcircuit to a file of its own, runs
``tisym place`` (and with ``--route`` also ``tisym route`` and ``tisym emit``)
in a subprocess per cell, and sorts the outcome into placed, clear error, crash
and hang. A hang is a call that passes the tool's own wall-clock guard (900 s
for place), which bounds the sweep and not the solvers.

The run below placed all 437 subcircuits with 6 jobs in 33 minutes, at commit
f16e420 with uncommitted changes in emit, route and the template (the placer
and the reader were as committed). The reader and the placer have changed
since: a multiplier that is not finite, a device wider than 1000 um with its
multipliers, and a cell of more than 64 fingers now stop with an error, where
two probe netlists outside the kit crashed before, and the placer now holds
the kit-pitch geometry and solves four more stages at the least width. The
whole sweep was not run again on the kit-pitch placer. A start at 20e7ee0 with
6 jobs ran for 77 minutes on an 8-core machine that was doing other work, wrote
placements for 321 subcircuits, and was stopped while the flip-flops, latches
and the cells after them were still to come; its count of clear errors was not
read. The figures below are therefore those of the first placer.

======================== =====
Outcome                  Cells
======================== =====
placed                   326
clear error              111
crash                    0
hang                     0
======================== =====

========================================================= =====
Clear error                                               Cells
========================================================= =====
unknown device special_nfet_01v8 or special_pfet_01v8_hvt 67
L other than 0.15 um                                      15
port VPWR touches no device (the lpflow kapwr cells)      15
subcircuit without devices (fill, tap, diode)             10
resistor                                                  3
subcircuit instance                                       1
========================================================= =====

Place took 31.7 s per cell at the median and 190 s at the most (mux4_1).

Route set
---------

Sixteen small combinational cells are taken on through route and emit with
``tools/kit_sweep.py --route``: thirteen that route at or near the kit's width,
and a21bo_1, nand4bb_1 and nor4bb_1, whose routes emit refused at 4f65c0e for a
notch between an mcon's met1 and a wire of its own net (design review, row
A1). The run below was made at commit 9464ecd, with no uncommitted changes and
the packages that ``pyproject.toml`` pins, by this command from the
repository's root::

    OMP_NUM_THREADS=1 .venv/bin/python tools/kit_sweep.py --route --jobs 4 \
        --prefix ks_ --work WORK inv_1 inv_2 nand2_1 nor2_1 nand3_1 or2_1 \
        o21ai_1 buf_2 nor3_1 and2_1 a21oi_1 xor2_1 mux2i_1 a21bo_1 \
        nand4bb_1 nor4bb_1

The run took about 4 minutes of wall-clock time, four cells at a time, on an
8-core machine that was running other work beside it. Fifteen cells routed.
mux2i_1 stopped with "no route with up to 3 spare sites and 1 placement within
the route budget of rlimit 60000000".

Widths are in sites of 0.46 um. The kit's width is the FIXED_BBOX of the kit
cell's ``.mag`` view. A routed width above the placed one holds spare sites put
between pads and the contacts that they block. The Placement column gives the
placement that routed, counted from 1 as route's messages count them
(``placement`` in ``route.json`` counts from 0), and the number of placements
that the placer gave. The rlimit column is the whole route's count
(``solver.rlimit_used``), and the Alternatives column the part of it that the
placements after the first used (``solver.alternatives_rlimit_used``), out of
their own share of 25 million on top of the route budget of 60 million. The
Met1, mcons column gives the met1 edges and the mcons of the route that was
kept (the last entry of ``solver.attempts`` in ``route.json``). The route
seconds are wall-clock seconds of the whole route step over every width and
placement tried.

========= ==== ====== ====== ===== ========= ========= ============ =========== ========= ========================================
Cell      Kit  Placed Routed Ratio Placement rlimit    Alternatives Met1, mcons Route (s) Outcome
========= ==== ====== ====== ===== ========= ========= ============ =========== ========= ========================================
inv_1     3    3      3      1.00  1 of 4    200756    0            0, 0        1.1       routed, li1 only
inv_2     3    3      3      1.00  1 of 4    337787    0            0, 0        1.3       routed, li1 only
nand2_1   3    3      3      1.00  1 of 2    638917    0            0, 0        1.3       routed, li1 only
nor2_1    3    3      3      1.00  1 of 2    556143    0            0, 0        1.5       routed, li1 only
nand3_1   4    4      4      1.00  1 of 2    1706234   0            2, 2        4.0       routed
or2_1     5    5      5      1.00  1 of 4    1343392   0            0, 0        2.4       routed, li1 only
o21ai_1   4    5      5      1.25  1 of 4    2287676   0            4, 2        5.1       routed
buf_2     4    5      5      1.25  1 of 4    1135853   0            0, 0        2.4       routed, li1 only
nor3_1    4    4      4      1.00  1 of 2    3676207   0            6, 3        4.7       routed
and2_1    5    5      5      1.00  1 of 4    1192589   0            0, 0        2.6       routed, li1 only
a21oi_1   4    4      5      1.25  1 of 2    5705419   1441912      0, 0        10.4      routed with 1 spare site, li1 only
xor2_1    7    7      7      1.00  1 of 4    22038117  0            35, 9       29.0      routed
mux2i_1   8    9      none   miss  none of 1 60237099  0            none        86.0      no route, limit
a21bo_1   8    9      9      1.12  1 of 4    35580169  0            10, 3       45.5      routed, not proven minimal
nand4bb_1 9    8      8      0.89  1 of 4    40020043  0            16, 7       44.3      routed, not proven minimal
nor4bb_1  8    8      8      1.00  2 of 4    65609081  24454700     22, 9       133.5     routed on its second placement, not proven minimal
========= ==== ====== ====== ===== ========= ========= ============ =========== ========= ========================================

Every routed cell but nor4bb_1 routed on its first placement. The placements
after the first go straight to the check over the whole cell. a21oi_1 tried its
second placement there at its placed 4 sites before the spare site, and
nor4bb_1, whose first placement is unsat at its placed 8 sites in the search
boxes and over the whole cell, routed on its second there. The other thirteen
routed in the search boxes of their first placement at their placed width. The
routes of the first twelve are proven minimal (``solver.proven_minimal``), and
those of a21bo_1, nand4bb_1 and nor4bb_1 are not, since their optimisation
reached its share of the count. Six cells use upright pads: o21ai_1 on A1, or2_1
and and2_1 on A and B, a21bo_1 on A1 and B1_N, nand4bb_1 on A and nor4bb_1 on
C_N and D_N. The VPWR contacts in the p row that are short with no upright pad
beside them (one in nand3_1, or2_1 and a21oi_1, two in and2_1 and xor2_1) leave
the row beside the pad row to other nets. mux2i_1 used the whole route budget,
in its two checks at its placed 9 sites and the first at 10, and nothing of the
alternatives' share, since the placer gave it one placement. Its rlimit count
is the sum of the three checks in its message, since a route that fails writes
no ``route.json``.

The median width ratio of the fifteen routed cells is 1.00. Four of them
(o21ai_1, buf_2, a21oi_1 and a21bo_1) are wider than the kit's, and nand4bb_1
is one site narrower. Counting mux2i_1, which has no route, as a miss that
sorts above every ratio, the median of all sixteen is 1.00 as well. The first
thirteen route at the same widths as in the run at 7435cb9, before the rules of
rows A1, D1 and D2, with other rlimit counts and, in nand2_1, nand3_1, nor3_1
and o21ai_1, other upright pads.

Sign-off
~~~~~~~~

The fifteen routed cells, under their ``ks_`` names, passed sign-off's drc,
abutment, lvs, lef and original checks, run with signoff 1.6c and ``--only
drc,abutment,lvs,lef,original`` on one configuration of the fifteen outside the
repository, with the kit cells of ``signoff/tisym.toml``'s ``abuts`` list, on
the views of the run at 9464ecd. It ended with SIGNOFF PARTIAL and "5 passed",
since the other checks were left out, and no item failed. The abutment check
laid 500 of the 885 side-by-side junctions. The drc check noted that density
rules run only on cells with ``density = true`` and that antenna rules are not
run.

Misses and wider cells
~~~~~~~~~~~~~~~~~~~~~~

"unsat" means that z3 proved that no route exists, in the search boxes (margin
2) or over the whole cell, and "limit" that a check reached its share of the
rlimit count. The route names the constraint groups and the nets of each unsat
core. The groups are spacing (li.3, m1.2 and ct.2 between nets), pads (the li1
kept free beside a poly pad, and pads that exclude each other), pins (one pin
node a port and the room kept around it for the block router's mcons), sides
(met1 and mcons kept from the cell's sides) and rows (the li1 reserved for
contacts, and met1 kept from the rails).

xor2_1 routes at the kit's 7 sites on the first of its four placements, with 35
met1 edges and 9 mcons. Its placement changed with commit 664fc64, whose
tie-break solves run at the width in sites and so may use the slack in the last
site. The same commit has emit fill the gap between a pad and a gate line of
its own net closer than poly.2, and the kit's xor2_1 at 7 sites has such a gap
(0.10 um).

mux2i_1 places at 9 sites, one more than the kit's 8, so no route was tried at
the kit's width and the run gives no unsat core there. At 9 sites both of its
checks reached their count of 25 million, and the first at 10 sites the 9.8
million left of the budget of 60 million. It
places with no diffusion break, with the n and p gates of A0, A1 and Sb in
different columns, so that seven of its eight gates take pads.

a21oi_1 is unsat at the kit's 4 sites in both of its placements, with the
groups spacing, pads, pins and rows and the nets A1, A2, B1, Y and pndA. Its
first placement is unsat in the search boxes and over the whole cell, and its
second over the whole cell. It routes with one spare site on its first
placement. A run at 4f65c0e outside the repository checked both placements over
the whole cell at 4 sites with one constraint group left out at a time. Each
routes without the rows group or without the pins group, and stays unsat
without any one of the others. o21ai_1 places with one diffusion break at 5
sites, one more than the kit's, and routes there. buf_2 places with two breaks
at 5 sites, since its input inverter's fingers (0.42 and 0.64 um) differ in
height from the driver's (0.65 and 1.0 um) and the placer lets only fingers of
one height share a column. Each miss and each cell wider than the kit's has a
row in ``signoff/pending`` (``kit:route:X`` and ``kit:width:X``).

a21bo_1 places with three diffusion breaks at 9 sites, one more than the
kit's, because its input inverter's 0.42 um fingers may not share a column
with the 0.65 and 1.0 um fingers beside them, as in buf_2. nor4bb_1 routes at
the kit's 8 sites on its second placement. Its first is unsat there with the
groups spacing, pads, pins and rows and all seven nets.

Row set
-------

The template's track rows lie at y = 0.40, 0.74, 1.16, 1.58 and 1.92 um, with
the pad row at 1.16 um. The rows beside the pad row lie li.3 from an upright
pad's li1, so that the li1 of the row at 0.74 um ends at 0.825 um and that of
the row at 1.58 um starts at 1.495 um, which are the kit's contact li1 limits.
Met1 on these rows then keeps clear of the mcon that the block router puts on a
pin in the pad row, whose keep-out reaches m1.5 + m1.2 = 0.20 um from the mcon.
Met1 on the rows at 0.74 and 1.58 um ends 0.265 um from that mcon. The earlier
rows beside the pad row, at 0.82 and 1.50 um, lay 0.34 um from it, and their
met1 came within 0.185 um of the mcon, inside the keep-out. The outer rows lie
li.1 + li.3 (0.34 um) further out.

``tools/row_sets.py`` routed thirteen cells of the kit with three row sets. Set
A is the earlier five rows (0.48, 0.82, 1.16, 1.50 and 1.84 um), set B the
template's five, and set C those of B with a sixth row at 2.26 um, li.1 + li.3
above the row at 1.92 um. The run was made at commit 0b20bc5 from the same clean
clone, one process for each cell and four at a time, with this command::

    OMP_NUM_THREADS=1 .venv/bin/python tools/row_sets.py \
        --rows 0.48,0.82,1.16,1.5,1.84 --rows 0.4,0.74,1.16,1.58,1.92 \
        --rows 0.4,0.74,1.16,1.58,1.92,2.26 tests/fixtures/kit/ks_X.cdl

It took 5 minutes 11 seconds of wall-clock time on the same machine, which was
running no other work, with a load average of 1.3 left from the route set when
it started. xor2_1 took 311 seconds of it, 195 of them in its route on set A.
Each cell is placed once and routed once with each set. The rlimit count is the
whole route's, and the met1 edges and mcons are those of the route that was
kept. Widths are in sites of 0.46 um.

========= ==== ====== ========== ===================== ======== ======== ========
Cell      Kit  Placed Routed     Met1, mcons           rlimit   rlimit   rlimit
                      A, B, C    A / B / C             A        B        C
========= ==== ====== ========== ===================== ======== ======== ========
inv_1     3    3      3, 3, 3    0, 0 / 0, 0 / 0, 0    225169   191369   393004
inv_2     3    3      3, 3, 3    0, 0 / 0, 0 / 0, 0    348994   325051   604056
nand2_1   3    3      3, 3, 3    0, 0 / 0, 0 / 0, 0    602328   548517   714465
nor2_1    3    3      3, 3, 3    0, 0 / 0, 0 / 0, 0    544866   521493   870255
buf_2     4    5      5, 5, 5    0, 0 / 0, 0 / 0, 0    814372   849585   1549360
or2_1     5    5      5, 5, 5    0, 0 / 0, 0 / 0, 0    1031241  1303891  2201797
nand3_1   4    4      4, 4, 4    4, 2 / 2, 2 / 2, 2    3698403  1352474  1874515
nor3_1    4    4      5, 4, 4    4, 2 / 6, 3 / 6, 3    12022968 3607905  8504183
and2_1    5    5      5, 5, 5    0, 0 / 0, 0 / 0, 0    1313973  1153088  1829325
o21ai_1   4    5      5, 5, 5    4, 2 / 4, 2 / 4, 2    2532170  2378371  3822240
nand4_1   5    5      5, 5, 5    4, 2 / 2, 2 / 2, 2    3205486  2930624  4197209
a21oi_1   4    4      5, 5, 5    0, 0 / 0, 0 / 0, 0    3362730  5056007  7238840
xor2_1    7    7      none, 7, 7 none / 35, 9 / 35, 9  none     23984983 57266903
========= ==== ====== ========== ===================== ======== ======== ========

Set B brings nor3_1 to the kit's 4 sites, where set A takes 5, and routes
xor2_1 at the kit's 7 sites, where set A finds no route. Every other cell routes
at the same width on all three sets. Ten of the thirteen cells route at the
kit's width on sets B and C, and eight on set A. buf_2, o21ai_1 and a21oi_1 take
5 sites against the kit's 4 on every set. Set B also saves two met1 edges on
nand3_1 and nand4_1 against set A. On set B the twelve cells of the route set
route as above, with the same rlimit counts. Set B took less rlimit than set A
on nine of the twelve cells that route on both, and more on buf_2, or2_1 and
a21oi_1. The sixth row of set C made no cell narrower and changed no cell's
met1 edges or mcons. It took 1.30 to 2.39 times the rlimit count of set B, the
most on xor2_1, whose route took 68.3 seconds on set C against 32.8 on set B.
The template keeps set B.

``tools/row_sets.py`` cuts a message at 60 characters, so xor2_1 was routed
once more on set A alone, at the same commit, for the whole message. At 7 sites
its first placement was unsat in the search boxes and over the whole cell, and
its second and third over the whole cell, with the groups spacing, pads, pins
and rows and the nets A, B, X, inor and pmid. The check of the fourth over the
whole cell used up what was left of the alternatives' share. At 8 sites the
first placement was unsat in both checks, with the sides group as well, and
with the share spent no other placement was tried. At 9 and 10 sites both
checks of the first placement reached the limit, and route tries no more than
three spare sites.

At commit ccad2d0, before a supply contact could be short with no upright pad
beside it, set A took 5 sites for nand3_1 and 6 for o21ai_1, and set B 4 and 5
(a check of these two cells alone). nand3_1 routed there with 6 met1 edges and
3 mcons, where with its short VPWR contact it takes 2 and 2 on set B above. A
run at 20e7ee0 routed the twelve cells other than xor2_1 on set A and with a
sixth row at 2.18 um, where the sixth row made no cell narrower, added no mcon
and took 1.2 to 2.6 times the rlimit count.

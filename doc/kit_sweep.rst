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

Thirteen small combinational cells are taken on through route and emit with
``tools/kit_sweep.py --route --jobs 4 --prefix ks_`` and the cell names. The
run below was made at commit 20e7ee0 from a clean clone, on the kit-pitch
template. Eleven cells routed and two stopped with "no route with up to 3 spare
sites within the route budget". The eleven routed cells, renamed, passed
sign-off's drc, abutment, lvs, lef and original checks (signoff 1.6c with
``--only`` and a configuration of their own, outside the repository). Widths are
in sites of 0.46 um, and a routed width above the placed one holds spare sites
put between pads and the contacts that they block. The route seconds are
wall-clock seconds of the whole route step over every width tried, four cells at
a time on an 8-core machine that was running other work.

========= ==== ====== ====== ===== ========= ==========================
Cell      Kit  Placed Routed Ratio Route (s) Outcome
========= ==== ====== ====== ===== ========= ==========================
inv_1     3    3      3      1.00  0.8       routed, li1 only
inv_2     3    3      3      1.00  1.4       routed, li1 only
nand2_1   3    3      3      1.00  1.8       routed, li1 only
nor2_1    3    3      3      1.00  1.6       routed, li1 only
nand3_1   4    4      5      1.25  4.6       routed with 1 spare site
or2_1     5    5      5      1.00  1.6       routed
o21ai_1   4    5      6      1.50  12.3      routed with 1 spare site
buf_2     4    5      5      1.25  1.9       routed, li1 only
nor3_1    4    4      5      1.25  9.3       routed with 1 spare site
and2_1    5    5      5      1.00  2.1       routed
a21oi_1   4    4      5      1.25  9.3       routed with 1 spare site
xor2_1    7    7      .      .     153.8     no route, unsat then limit
mux2i_1   8    9      .      .     174.4     no route, limit
========= ==== ====== ====== ===== ========= ==========================

The median width ratio of the eleven routed cells is 1.00, and five of them are
wider than the kit's. Counting the two cells with no route as misses, the median
of all thirteen is 1.25. "unsat" means that z3 proved that no route exists in
the search boxes, and "limit" that a feasibility check reached its share of 30
million of the rlimit count. xor2_1 has no route at its placed width or one site
wider and reaches the limit at the wider ones; mux2i_1 reaches it at 9, 10 and
11 sites, and the budget ends there. mux2i_1 places with no diffusion break at 9 sites,
where its n and p gates of one net can't share a column, so seven of its gates
take pads; the kit's mux2i_1 has breaks, bends its poly between the rows and
has four pads. Cells wider than the kit's lose a site where the kit's layout
puts a pad between columns, bends a gate, or has a route on li1 that our grid
can't draw in the pad row, or where it shares diffusion between fingers of
different heights: buf_2's input inverter has 0.42 and 0.64 um fingers beside
the driver's 0.65 and 1.0 um ones, and the placer lets only fingers of one
height share a column, so it places buf_2 with two breaks. The pitch that such
a junction needs (0.475 um, R18 of the plan's review) comes with the
transmission-gate cells. At commit 728c1c3, before finding K1 of
``doc/design_review.rst``, nand3_1 and nor3_1 routed at the kit's 4 sites with
mcons on the lowest row, and their met1 failed m1.2 against the ground rail.
Every miss is on the pending list.

Row set
-------

The plan left the number of track rows to measurement. ``tools/row_sets.py``
routed twelve cells of the kit with five rows (y = 0.48, 0.82, 1.16, 1.50 and
1.84 um) and with a sixth at 2.18 um, the highest that keeps li.3 from the
VPWR rail's li1. The run was made at commit 20e7ee0 from a clean clone, four
processes at a time. The rlimit count is the whole route's.

=========== ======= ====== ====== ====== ========== ==========
Cell        Placed  Routed Routed mcons, met1 edges rlimit
                    (5)    (6)    (5 / 6)           (5 / 6)
=========== ======= ====== ====== ================= ==========
inv_1       3       3      3      0, 0 / 0, 0       108069 / 127532
inv_2       3       3      3      0, 0 / 0, 0       143518 / 169171
nand2_1     3       3      3      0, 0 / 0, 0       273431 / 333766
nor2_1      3       3      3      0, 0 / 0, 0       297564 / 368575
buf_2       5       5      5      0, 0 / 0, 0       279686 / 345247
or2_1       5       5      5      2, 3 / 2, 3       801721 / 978843
nand3_1     4       5      5      2, 4 / 2, 4       1782423 / 2435078
nor3_1      4       5      5      2, 9 / 2, 2       5330403 / 13759839
and2_1      5       5      5      2, 5 / 2, 5       608710 / 907529
o21ai_1     5       6      6      2, 4 / 2, 4       4942057 / 10811460
nand4_1     5       6      6      2, 4 / 2, 4       3946536 / 5216161
a21oi_1     4       5      5      2, 4 / 2, 4       1895715 / 2693880
=========== ======= ====== ====== ================= ==========

The sixth row made no cell narrower and added no mcon. It saved met1 edges on
one cell (nor3_1, 2 against 9) and took 1.2 to 2.6 times the rlimit count on
every cell. The template keeps five rows.

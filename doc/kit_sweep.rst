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
two probe netlists outside the kit crashed before.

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
``tools/kit_sweep.py --route --jobs 2 --prefix ks_`` and the cell names. The
run below was made at commit 8f564ac from a clean clone. Eight cells routed and
five stopped with "no route with up to 3 spare sites", the same split as in the
first run at f16e420. The eight routed cells, renamed, passed sign-off's drc,
abutment, lvs, lef and original checks (signoff 1.6c with ``--only`` and a
configuration of their own, outside the repository). Widths are in sites of
0.46 um. The route seconds are wall-clock seconds of the whole route step over
every width tried, two cells at a time on a 2-core machine that was running
other work.

========= ==== ====== ====== ===== ========= ==========================
Cell      Kit  Placed Routed Ratio Route (s) Outcome
========= ==== ====== ====== ===== ========= ==========================
inv_1     3    4      4      1.33  0.7       routed
inv_2     3    5      5      1.67  1.1       routed
nand2_1   3    5      5      1.67  1.0       routed
nor2_1    3    5      7      2.33  21.1      routed with 2 spare sites
nand3_1   4    7      7      1.75  17.2      routed
or2_1     5    8      8      1.60  12.8      routed
o21ai_1   4    8      9      2.25  14.8      routed with 1 spare site
buf_2     4    8      8      2.00  18.7      routed
nor3_1    4    9      .      .     16.9      no route, limit
and2_1    5    8      .      .     13.3      no route, unsat then limit
a21oi_1   4    7      .      .     16.0      no route, unsat then limit
xor2_1    7    11     .      .     19.3      no route, limit
mux2i_1   8    13     .      .     20.3      no route, limit
========= ==== ====== ====== ===== ========= ==========================

"unsat" means that z3 proved that no route exists in the search boxes, and
"limit" that the feasibility check reached its rlimit of 15 million. and2_1 and
a21oi_1 have no route at their placed width and reach the limit at the wider
ones. The median width ratio of the routed cells is 1.71. The reasons are given in
the README: contacts of different nets can't sit on adjacent gates, gates sit
on site edges, and every 1.0 um pfet folds into two fingers.

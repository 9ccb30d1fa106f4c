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

Place took 31.7 s per cell at the median and 190 s at the most (mux4_1). Of 13
small combinational cells taken on through route and emit, 8 routed (inv_1,
inv_2, nand2_1, nor2_1, nand3_1, or2_1, o21ai_1, buf_2) and 5 stopped with
"no route with up to 3 spare sites" (nor3_1, and2_1, a21oi_1, xor2_1,
mux2i_1). Five of the routed cells, renamed, passed sign-off's drc, abutment,
lvs, lef and original checks. The placed widths are larger than the kit's (for
example nand2_1 in 5 sites against 3, and xor2_1 in 11 against 7), for the
reasons given in the README.

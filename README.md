# tisym

tisym turns a transistor netlist into a SKY130 standard cell that abuts sky130_fd_sc_hd in 2.72 um rows. A cell starts as a CDL subcircuit in `cells/`, which is also the schematic for LVS. `tisym place` folds and orders the devices with CP-SAT, `tisym route` connects them on an in-cell track grid with z3, and `tisym emit` draws the cell in Magic's sky130A types and writes the .mag, the LEF abstract and, through Magic, the GDS. The first library holds the cells of an arbiter PUF. The sign-off command `signoff` judges the built views.

## Layout template hd272

Every number below comes from the rule table `tech/hd272.toml`, where each spacing carries the kit's rule name. The well and implant edges are read from the kit's hd GDS by `tech/read_kit_edges.py` into `tech/hd272_kit.toml`.

| Item | Value |
|---|---|
| Height, site | 2.72 um, unithd (0.46 um) |
| Rails | met1 0.48 um and li1 0.17 um, centred on y = 0 (VGND) and y = 2.72 (VPWR), with an mcon at every site's centre |
| Device pitch | 0.42 um between gates with a diffusion contact between them (licon.1 0.17, twice licon.11 0.05, poly 0.15), 0.36 um between gates that share an uncontacted diffusion (poly.2), 0.52 um between the end contacts of two strips across a break (difftap.3) |
| Outer contact | 0.26 um from the side: half of difftap.3, licon.5a sideways (R17), half a licon |
| Devices | nfet_01v8 in the lower row, pfet_01v8_hvt in the upper row, L = 0.15 um, fingers of 0.42 um or more |
| Row heights | n fingers up to 0.65 um from y = 0.235, p fingers up to 1.0 um down from y = 2.485, as in the kit |
| Poly pads | licon at y 1.075 to 1.245, poly 0.27 by 0.33 um, li1 0.33 by 0.17 um across the pad or 0.17 by 0.33 um upright (y 0.995 to 1.325), on the gate or jogged onto the column beside it |
| Track grid | vertical tracks on every contact and gate position, and every 0.21 um beyond the device array; rows at y = 0.40, 0.74, 1.16 (the pad row), 1.58 and 1.92 |
| Wells and implants | nwell y 1.305 to 2.91 beyond both sides by 0.19 um, full-width nsdm, psdm and hvtp stripes and the kit's npc band, written as `MASKHINTS_*` properties |

Gates and diffusion contacts alternate along each row, as in the kit's cells. Inside `areaid.standardc` Magic's deck allows 0.05 um from a diffusion contact to a gate ("Diffusion contact to standard cell gate", licon.11), so a contacted pitch is 0.42 um, and gates no longer sit on site edges. The placer chooses the x of every gate and column. The device array starts at the left side and the cell's width is its right end rounded up to whole sites. A nand2 takes 0.26 + 4 x 0.21 + 0.26 = 1.36 um, three sites, as the kit's does.

A poly pad sits on its gate or is jogged onto the diffusion column beside it. Its poly keeps poly.2 (0.21 um) from every other net's gate and from other pads, and its li1 keeps li.3 (0.17 um) from other pads, so two pads are 0.50 um apart or more and a pad is 0.42 um or more from another net's gate. Among gates at 0.42 um pitch, three neighbours of different nets can carry pads (the outer two jogged outwards); a fourth needs more pitch, which the placer gives it (R15). A pad keeps 0.25 um from a side, half of li.3 beyond its li1. The pad row keeps licon.14 (0.19 um) from the n row and licon.9 with psdm.5a (0.235 um) from the p row, so both rows keep the kit's height.

A diffusion contact's li1 under or beside a pad stops li.3 below the pad's li1 (n, at y = 0.905) or starts li.3 above it (p, at y = 1.415) (R16). The pad's li1 may also be upright, 0.17 um wide and 0.33 um tall (li.6's area, with li.5 beyond the licon above and below), as the kit draws its pads (R25). Another net's contact beside an upright pad is then short: its li1 ends at y = 0.825 (n) or starts at 1.495 (p). The track rows beside the pad row (0.74 and 1.58) lie exactly li.3 from an upright pad's li1, so their met1 also keeps out of the block router's keep-out around a pin in the pad row. A supply contact in the p row may also be short, starting its li1 at 1.835 with two licons, and leave the row at 1.58 to other nets, as the kit's nand3_1 draws its VPWR contact. The router plans with an n signal contact of one licon under 0.17 um li1 from y = 0.255 to 0.825. emit then gives a contact more licons where the li1 they need keeps li.3 from every other net: two licons under li1 0.33 um wide ending at 0.905 as the kit draws them, or two under 0.17 um li1 running to 0.925 away from pads. A p contact takes three licons, or two at an outer column, where its ends keep licon.5c.

The npc layer is the kit's band (y 0.975 to 1.345) across the whole cell, which encloses the pads' licons by licon.15 (0.1 um). Sign-off's abutment check takes the kit cells inv_1, nand2_1, dfxtp_1, buf_1, clkbuf_1, decap_3 and dfstp_1. Sign-off does not check licon.9, so the emitter refuses a cell whose psdm comes within 0.11 um of a poly contact, and one whose npc does not enclose a poly contact by 0.1 um. Where a pad's poly comes within poly.2 of a gate line of its own net without touching it, the gap is filled at the pad's height, so that no notch is left. It also refuses a pad whose poly comes within poly.2 of another net's poly, pad, bar or gate, and, before it writes anything, any li1, met1 or poly that comes within li.3, m1.2 or poly.2 of other li1, met1 or poly, whatever the nets, notches included.

### place

A device of width W becomes nf equal fingers, nf the least count whose finger fits its row, is 0.42 um or more and lies on the 5 nm grid. A width that no count fits stops with `infeasible fold`, the device, W and the row height. The CP-SAT model orders the fingers of both rows over the gate positions, flips them so that neighbours share diffusion of one net and one height, lets an n and a p finger share a poly line only when they share a gate net, and chooses one poly contact for each run of joined gates. It also holds the x of every gate and column in nm under the pitches above and the pad rule, so it never returns a placement whose pads can't be drawn. It minimises diffusion breaks first, then the cell's right edge, and then, at that width in sites (so that the slack in the last site may be used), the number of pads, the pads that sit over another signal net's contact, the nets' spans along the row, and the x of every gate and column, each as a solve of its own. The pad terms come before the packing because, among placements of equal width, one whose pads sit over the output's contacts can leave the router no li1 to join the nets on, and then no route at that width. OR-Tools runs with one worker, seed 1 and a deterministic time limit, and a greedy Euler-path ordering is passed as a hint. `place.json` records the x of every gate and column and a legal side for each pad. With mirror pairs (the netlist's `*.MIRROR` line or `--mirror`), each device's fingers take the positions that mirror its partner's about the cell's centre, with their nets read the other way, and the pads of a pair jog in mirrored directions. A device whose nets all map onto themselves must fold into an even number of fingers, and otherwise stops with `lone finger on the axis`; devices with no matching under the pairs stop with `the devices have no mirror image`. Devices are matched to their partners by a search that backtracks; nets that no pair names, such as a stack's inner node, take the image that the matching gives them, and `place.json` records those pairs after the netlist's. Inner nodes are left to the matching rather than declared, because every declared net needs a capacitor of its own in the symmetry bench, and an uncontacted shared diffusion has none. A device may be its own image, with its nets its own or with drain and source exchanged. The pad of a gate net that is its own image has its image pad or sits on the axis, and every x of a mirrored placement lies on the 5 nm grid. The model is solved for each span of gate positions from the least that holds a row's fingers up to three more, because the span fixes the axis and, with it, the image of every position, which keeps the mirror a set of linear equalities. Only those spans are tried, so a mirrored placement is reported as not proven optimal. The array is centred in the cell. A series stack folded into several fingers draws its inner node in more than one column, which the route must then join, so a wide stack is written as parallel stacks of one finger each, whose inner nodes are each one uncontacted shared diffusion (the arbiter's NAND nfets are two stacks of 0.63 um).

A placement can be optimal and still have no route, so place also writes up to three alternatives (`solvers.place.alternatives` = 4 placements in all) with the same breaks and width in sites, each found by one solve of the tie-break terms, weighted so that they rank in the order of the first placement's tie-break solves (R24). One weighted solve takes the place of the chain of solves because presolve takes most of each solve's time. Each differs from those before it in canonical form: per row, the gate net at each position and the diffusion net at each column, with every internal net written alike, and the reflection of both rows counted as the same placement, so that two equal stacks swapped are no new placement. For a mirrored cell the reflection is its own image with the pairs' nets exchanged, whose route is the mirror image. CP-SAT no-goods exclude the forms found so far. `place.json` holds the alternatives under `alternatives`, and its solver record says how many were found and whether the count, a proof that none is left, or the limit ended them.

### route

Each signal net is a tree of li1 and met1 edges and mcons on the track grid, rooted at one of its contacts. Tracks 0.21 um apart are closer than li1 allows, so a node keeps out every other net's node, contact and pad whose li1 would come within li.3, and the same holds for met1 (m1.2) and for mcons (ct.2, diagonals included). The model gives every used node a parent nearer the root, so no net has islands or rings (a met1 ring breaks m1.7), and a wire ends only on a contact, a pad or the pin. The router picks each pad's column, by any gate of the run that the pad's bar joins, and its li1 (across or upright) among those that keep poly.2 from other nets' gates, li.3 from their contacts and poly.2 and li.3 from every other pad, and an upright pad makes the contacts of other nets beside it short. No other contact is short except a supply contact in the p row, which may be short to leave the row beside the pad row to other nets. A short VGND contact would free no row and lose a licon. Every port gets a li1 pin 0.17 um or more from the sides. No met1 of the cell comes within m1.5 and m1.2 of the mcon that the block router would put there, and no mcon within ct.2, but the rest of the pin's column stays open to the cell's met1. Pins of two ports keep room for two such mcons and their met1 (0.37 um along one axis). Each net's variables cover its terminals' columns widened by two tracks. When the check in those boxes finds no route, because z3 proves that none exists or the check reaches its cap, the whole cell is tried before the next width. The grid has five track rows. A sixth was measured and left out, because it makes no cell narrower and costs more of the count (Kit netlist sweep, Row set).

met1 and mcons keep m1.2 from the rails' met1, so there is no mcon on the lowest row, and half of m1.2 from the sides. Two nodes of one net closer than li.3 or m1.2 on one row use their edge, so that no notch is left between them. An mcon's met1 (0.29 by 0.23 um, m1.5 across the columns and m1.4 along them) is wider and taller than a wire. met1 of its own net in its row that comes within m1.2 of it is joined to it, and where that met1 turns up or down, or is another mcon's, emit fills the gap beside the join at the mcon's height, which would otherwise leave a notch above and below the wire. The router holds each fill that it allows m1.2 from other nets' met1 and mcons, the rails, the sides and the block router's mcon on a pin. met1 of the mcon's net in another row within m1.2 of it may not be there (row A1). In the same way a contact's li1 may end beyond the nodes that it covers, as a p contact of three licons starts at y = 1.455 um, 0.04 um under its node's li1, and no li1 of its own net may face that end closer than li.3 (row D1).

One rlimit count of 60 million covers a cell's whole route: every width tried, the feasibility checks and the optimisation. A feasibility check may use up to 25 million of it, and the optimisation of the route found up to 30 million of what is left. A route whose checks reach their caps spends the whole count, so the count is sized to CI's budget lines, above what the project's cases need (Design review, rows B1 and B3). At each width the placements are tried in turn. The next placement is tried only after z3 has proven the one before it unsat over the whole cell, and it is checked over the whole cell at once, with no search boxes, since it is tried for a proof and a check in the boxes proves nothing over the cell. The feasibility checks of the alternatives draw on a count of their own (`alternatives_rlimit`, 25 million), so that the spare sites and the optimisation keep theirs. A check that stops at its count ends the alternatives at that width. A placement whose pads or contacts can't be drawn at a width, or whose port has no pin node in its search box, counts as proven to have no route there, and the next is tried. A cell with only one placement stops with that error. When no placement routes at a width, the cell is tried again with one more site, up to three, while the count lasts; the error says how far it got. The extra width goes between pads and the contacts that they block, 0.21 um at a time from the left, and what is left stays on the right, because width at the sides only adds tracks where no net needs them. `route.json` records every attempt with the count it used, the spare sites and the x of every gate and column that the route was made on, and emit draws the cell from those. The route found is then improved, first in met1 edges and mcons, because in-cell met1 blocks the block router's tracks, then in the number of short contacts, which may lose licons, then in wire length, and a route found when the count or the share runs out is recorded as not proven minimal. A watchdog bound only turns a hung solve into an error. The model's terms are made through z3's C interface and asserted one by one, because the coercions and checks of z3's Python functions and operators make the same model take several times as long to build (`tests/test_route.py` compares each kind of term with z3's own). The constraints are grouped (spacing, pads, pins, sides, rows and mirror), each group under a guard of its own, so that z3's unsat core names the groups in conflict as well as the nets. When no width gives a route, the command stops with the budget and, for each attempt, its placement and the groups and nets of the unsat core or the count reached. `route.json` records which placement routed, the upright pads and the short contacts. With mirror pairs, every node, edge, mcon, pad and pin of a net outside the crossing window (the two tracks either side of the axis, or the track on the axis and its two neighbours) is the image of its partner's, the two nets of a pair have equal wire length on each layer and equal mcon counts, written as pseudo-Boolean equalities, which z3 takes more cheaply than sums of integers, and short contacts come in mirrored places. The window holds the track on the axis where there is one, such as over a shared contact on the axis, because both nets of a crossing pair must pass it. A mirrored cell takes its spare width in the stretched gaps of its left half and their images, and what is left on both sides, so that the axis stays on the cell's centre. `route.json` records the pairs and the window.

### emit

The emitter draws the devices as `scnmos` and `scpmoshvt` with their diffusion, contacts and poly, adds the routes and rails, and labels the ports in the netlist's order (signals on li1, VPB on nwell, VNB on pwell, VGND and VPWR on met1 with `abutment`). The .mag has `FIXED_BBOX` and a timestamp of 0, so a rebuild is byte-identical. The LEF reads the same geometry: a PIN for every port with all li1 and met1 of its net, the rails as supply pins, and OBS over the rest. `tisym/emit/write_gds.tcl` has Magic write the GDS from the .mag.

emit chooses each contact's licons after the route, checked against all the drawn li1 whatever its net. A choice in the route model would change which nodes a contact blocks, and choosing afterwards gives the same stacks. psdm starts at the kit's edge or licon.9 above the pads' licons, whichever is higher. npc that the pads need beyond the kit's band stays npc.2 inside the sides, because kit cells such as buf_1 and dfstp_1 draw npc to their sides above the band. The pads of hd272 need none.

emit checks Magic, `PDK_ROOT` and the kit's Magic start-up file before it writes anything. It writes the .mag, the LEF and the GDS into a folder of its own under `build/X/` first, and only when Magic has written the GDS are all three copied beside their targets and renamed into place. A failed emit therefore leaves the committed views and the last GDS unchanged, and two emits of one cell at once do not share files.

### Stale results

`place.json` records a digest of the netlist's name, ports, devices and mirror pairs, one of the loaded rule table with its kit edges, and one of tisym's own sources. The rule table's digest leaves out what the step does not read (place leaves out the route settings, and neither takes the watchdog). `route.json` records the same three and a digest of the `place.json` it was made from. route stops with `placement is stale, run tisym place` when the placement was made from another netlist, rule table or version of tisym, and emit stops with that message or with `route is stale, run tisym route`. The Makefile's dependencies rebuild both in the usual case, and the digests catch a netlist edited between steps run from the command line.

### Simulation

ngspice takes several seconds (6 to 9 s on an 8-core machine) to load the kit's models in each process, so every bench and characterisation runs all points of one cell and corner in one ngspice session, looping with `alter` and `tran`, with `OMP_NUM_THREADS=1`.

### char

`tisym char cells/X.cdl --corners tt,ss` characterises the netlist that `signoff extract` writes for the cell (`build/extracted/X.spice`), which is the one that sign-off's arcs check simulates again, with the kit's models from `libs.tech/combined/sky130.lib.spice`. The corners are those of the specification:

| Corner | Process | VDD | Temperature | Library |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | `lib/tisym__tt_025C_1v80.lib` |
| ss | ss | 1.60 V | 100 C | `lib/tisym__ss_100C_1v60.lib` |

The function of each output comes from a switch-level evaluation of the extracted transistors for every input state, and the same states are simulated at their operating point, which gives the leakage of each state and must give the output levels that the evaluation found. The Liberty function and arcs then describe the netlist that is simulated, while sign-off's logic check compares them with the Verilog model, which is written as a source. An input has an arc to an output where the output follows it in some state of the other inputs, one arc for each sense in which it does, as the kit writes the two timing groups of a mux's select. A table point is simulated in every such state, and the slowest state stands for the arc, taken separately for delay, slew and energy, because sign-off asks for the slowest side state that a timing group allows. A cell with feedback, a cell with no input (the tie cell) and a pin that is neither input nor output stop char, so the arbiter's statetable is not built yet. The tables are 7 by 7 on the index of the nearest kit cell at the same corner (`tech/char/sky130.toml`, for example sky130_fd_sc_hd__buf_1 for the delay buffer). Each point drives the input with a straight ramp, up and then down, whose 20 to 80 % time is the table's slew, and measures delay at 50 % and slew from 20 to 80 %, as the kit's Liberty states. Outputs that the arc does not move take the smallest load. The settling time after each edge is five times a 60 kohm drive into the point's load, at least 0.5 ns, and the maximum time step is a tenth of the ramp or of a 2 kohm drive into the load, whichever is shorter, between 1 and 10 ps. Every output that has not come within 2 % of the level that the function gives by the end of an edge stops char, since a point whose edge has not ended would otherwise be measured wrong without an error. A delay may be negative, where a slow ramp crosses the switching point before its 50 % point. Pin capacitance is the charge from the input source over the swing, at the fourth slew and the smallest load. The energy of an edge is what the supplies deliver, less the leakage over the edge's window, and less the load's CV2 for a rising output, so that rise plus fall is the internal energy as sign-off measures it. The kit splits the CV2 between the two edges instead, so only the sum compares with the kit. Every deck runs at gmin = 1e-15 S (`[run] gmin`), where ngspice's default of 1e-12 S would put more current through the cell's nodes than the cell leaks, and sign-off's `[spice]` options take the same value, so that its arcs check judges the leakage at the gmin at which char took it. A failed or aborted ngspice run, a missing or garbled extracted netlist and a measurement that ngspice does not print stop char with an error, and no result is written.

`tisym liberty --corners tt,ss CELL...` writes one library per corner into `build/lib/` in the kit's header conventions (units, thresholds, operating conditions, voltage maps), with the area from the cell's LEF. Inputs and outputs take the kit's transition limit of 1.5 ns at both corners, and an output's max_capacitance is the load at which its slowest edge, from an input within that limit, reaches it, as the kit derives it. The largest output slew of the tables would let the block flow accept edges of about 10 ns. A related pin with two senses has one internal_power group, with the larger energy of the two. `tools/specify.py` copies each Verilog model from `cells/` into `build/verilog/` with `specify` delays taken from the middle of the tt tables (the larger of a select's two senses, on a path with no polarity), and `make models` copies both over the committed `lib/` and `verilog/`. The specify delays follow the Liberty, which follows the layout, so they are generated and never edited, and `cells/X.v` stays the model written as a source. For pufdly_buf_wn, char simulates 49 points at each corner. `tests/test_char.py` compares one table point (delays, slews, the energy of both edges and the input charge) with a second simulation of its own.

`doc/kit_compare.rst` (`make kit-compare`, `tools/kit_compare.py`) sets the buffer beside sky130_fd_sc_hd__buf_1 characterised by tisym char like for like. The target has `signoff extract` write buf_1's netlist from the kit's layout into `build/kit/`, cuts buf_1's subcircuit out of the kit's CDL for its ports and pin directions, and characterises it at tt and ss on its own Liberty index, with the models, driver, thresholds and gmin of our cells, before it writes the document. The buffer's figures are read from the committed Liberty. The kit's own Liberty, whose origin is unknown, stands in a column of its own, since its figures do not come back on buf_1's extracted netlist. Energy is compared as the sum of an arc's rise and fall energy, because the kit's Liberty takes half of the load's CV2 from each edge where tisym char takes all of it from the rising edge, and a sum that changes with the load by more than a tenth of V2 per unit load stops the comparison. tisym char takes every simulation of both cells, leakage included, at gmin = 1e-15 S (`[run] gmin` in `tech/char/sky130.toml`), which the tool reads back from the kit cell's deck; at which gmin the kit's Liberty was taken is unknown. In the document made at 9464ecd, the buffer's rise delay at tt's middle point is 233 ps against 161 ps for buf_1 characterised here (144 ps in the kit's Liberty), because its pfets keep Wp = 0.42 um while its nfets are 1.26 um wide; its fall delay is 190 ps against 157 ps, its energy per cycle 1.27 times buf_1's, and its leakage 4.4 pW against 2.8 pW (the kit's Liberty gives 1.2 pW at tt and 4,394 pW at ss, where buf_1 leaks 6.8 pW here). `tests/test_kit_char.py` compares one table point of buf_1 by tisym char (both delays, the energy of both edges and the leakage of both states) with a second simulation of its own. The target is not part of `make check`. The target also writes buf_1's Liberty from tisym char into `doc/kit/`, one file a corner, which is committed; its header records the run settings and the digests of the extracted netlist, of `tisym/char/*.py` and of the tables, and the document takes the kit cell's column from it. `tests/test_kit_compare.py` rebuilds the whole document from committed files (ours from `lib/`, buf_1's from `doc/kit/`, the kit's Liberty from `PDK_ROOT`) and compares it line for line, all but the commit in its first line.

## Cells

| Cell | Function | Devices | Width | Nearest kit cell | Layout |
|---|---|---|---|---|---|
| pufdly_buf_wn | delay buffer, X = A through two equal inverters | Wn = 1.26 um (two 0.63 um fingers each), Wp = 0.42 um | 5 sites, 2.30 um | sky130_fd_sc_hd__buf_1, 3 sites, 1.38 um | ![pufdly_buf_wn](doc/cells/pufdly_buf_wn.png) |
| pufarb_sr_wn | SR-latch arbiter: a = NAND(S, b), b = NAND(R, a), Q = not a, QB = not b; idle Q = QB = 0, S first gives Q = 1 | Wn = 1.26 um as two stacks of 0.63 um, Wp = 0.42 um, minimum output inverters; pairs S:R, Q:QB, a:b | places at 13 sites (5.98 um), no route yet | two sky130_fd_sc_hd__nand2_1, 6 sites, 2.76 um | none yet |

The buffer is 2 sites wider than buf_1. Each inverter's 1.26 um nfet folds into two fingers in the 0.65 um n row, so the cell has four gates where buf_1 has two. Wn = 1.26 um stands until the Wn study sets it.

The arbiter's netlist (`cells/pufarb_sr_wn.cdl`) and Verilog model (`cells/pufarb_sr_wn.v`, tested against the arbiter's senses with Icarus Verilog in `tests/test_arbiter_model.py`) are built. It places mirrored at 13 sites, where two nand2_1 take 6: each NAND's nfets take four fingers, the output inverters add two gates, and the inverters' 0.42 um fingers may not share diffusion with the 0.63 um stack fingers, which costs two breaks. It finds no mirrored route yet, so it has no layout or sign-off entry (pending rows `brief:cell:pufarb_sr_wn` and `review:mirror_crossing`, and rows R27 and B2 of the design review). The other cells of the library are on the pending list.

The mirror-net symmetry bench (`python3 -m tisym.puf.symmetry CELL`, a sign-off `[[bench]]` named `symmetry_CELL`) reads the pairs from the cell's `*.MIRROR` line and the capacitors from `$SIGNOFF_NETLIST` only. For each declared net it sums every capacitor that touches it, prints each pair and its difference as a share of the larger, lists the pairs over the specification's limit (read from the spec row in `signoff/tisym.limits.toml`) and prints `worst_pct`. A declared net with no capacitor, or a netlist it cannot read, fails the bench.

The pictures are generated by `make pictures` (`tools/pictures.py`), which renders each cell's GDS from `build/gds/` to `doc/cells/X.png` with KLayout in batch mode. Layers are drawn in the kit's colours from `sky130A.lyp`, and the legend names each one as the kit does (`li1.drawing 67/20`). Implants, wells other than nwell and the standard-cell marker are left out. For a closer look, open the GDS with the kit's layer properties or the .mag in Magic:

    klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/X.gds
    cd mag && magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc X.mag

### What routes today

Most small cells route at the kit's width. In the kit sweep's route set (`doc/kit_sweep.rst`, run at commit 9464ecd), inv_1, inv_2, nand2_1 and nor2_1 route at the kit's 3 sites on li1 alone, nand3_1 and nor3_1 at the kit's 4, or2_1 and and2_1 at the kit's 5, xor2_1 at the kit's 7 and nor4bb_1 at the kit's 8, nand4bb_1 at 8 sites against the kit's 9, and o21ai_1, a21oi_1, buf_2 and a21bo_1 one site wider than the kit's; all fifteen pass sign-off's drawn checks. The median width ratio of the sixteen, with mux2i_1 counted as a miss, is 1.00. mux2i_1 places at 9 sites with seven pads and finds no route within the route budget (pending row `kit:route:mux2i_1`), and transmission-gate cells, such as a mux or the crossbar, are not built (pending row `review:route_encoding`). Of the mirrored test cells (`tests/cases/mirror/`), two inverters route at 5 sites, one fewer than two kit inv_1 cells, two NAND2 gates with a shared enable at 9, and the crossbar's C inverter on the axis between two mirrored inverters at 7; the cross-coupled latch and the arbiter find no mirrored route (pending rows `review:mirror_crossing` and `brief:cell:pufarb_sr_wn`).

## Set-up

The machine needs Magic, Netgen, ngspice, KLayout, Icarus Verilog (`iverilog` and `vvp`), GNU make and the sign-off command `signoff` on PATH, and `PDK_ROOT` pointing at a tree holding sky130A. `make setup` makes `.venv` and installs tisym into it with OR-Tools 9.15.6755, z3-solver 5.5.0.0, klayout 0.30.12, pytest 9.2.0 and pytest-xdist 3.9.0, at exactly these versions, because solver counts and tie-breaks are reproducible only within one build. It therefore needs the package registry (PyPI, or a mirror that pip is set up for). The other tools are not installed by the project.

This revision was built, tested and signed off with these versions, in the kit sweep's route set and in `.ci/run`:

| Tool | Version |
|---|---|
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| KLayout | 0.30.8 (program), 0.30.12 (Python module in `.venv`) |
| signoff | 1.6c |
| Icarus Verilog | 13.0 |

After `make setup` the command is `.venv/bin/tisym`. Activate the environment (`. .venv/bin/activate`) to call it as `tisym`. The Makefile calls `.venv/bin/python -m tisym.cli` and needs neither.

Build the library into `build/`:

    make setup library

Run the tests, rebuild every cell from source, sign off and print the pending list (this is what `.ci/run` calls):

    make setup check

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. `make check` fails when sign-off fails.

## Command line

| Command | Reads | Writes |
|---|---|---|
| `tisym place cells/X.cdl --template hd272 --solver ortools` | netlist, rule table | `build/X/place.json` |
| `tisym route cells/X.cdl --solver z3 [--mirror A:B,...]` | netlist, placement | `build/X/route.json` |
| `tisym emit cells/X.cdl [--views build]` | netlist, placement, route | `mag/X.mag`, `lef/X.lef` (with `--views build`: `build/mag/`, `build/lef/`), `build/gds/X.gds` |
| `tisym char cells/X.cdl --corners tt,ss` | netlist, `build/extracted/X.spice`, the kit's models and Liberty | `build/char/X/CORNER.json` |
| `tisym liberty --corners tt,ss X...` | `build/char/X/CORNER.json`, `build/lef/X.lef` | one library per corner, `build/lib/tisym__tt_025C_1v80.lib` and `build/lib/tisym__ss_100C_1v60.lib` |

Every command takes `--build DIR` (default `build`). A template is the name of a rule table in `tech/` (`hd272` for `tech/hd272.toml`), and a path is refused. Errors are one line, prefixed with the command (`tisym place: ...`), and exit with status 1. A netlist names its ports in the order A..., outputs, VGND VNB VPB VPWR, with a `*.PININFO` line and, for a mirrored cell, a `*.MIRROR` line. The reader also takes the kit's own CDL (bare device names, `m`, `mult`, `+` continuation lines). A missing file, an unknown device, a size with no unit, a floating net or a port that touches no device stops it with the line number, and nothing is written.

## Adding a cell

1. Write `cells/X.cdl`, one subcircuit in the form above, with `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` devices of L = 0.15 um and W of 0.42 um or more. The netlist is the schematic for LVS, so it is written as a source and never taken from a layout.
2. Write `cells/X.v`, a Verilog model with the same ports, the supplies under `USE_POWER_PINS`, as in `cells/pufdly_buf_wn.v`. Sign-off's logic check simulates the cell's transistors in ngspice and compares them with this model.
3. Build it on its own and look at it:

       .venv/bin/tisym place cells/X.cdl --build build
       .venv/bin/tisym route cells/X.cdl --build build
       .venv/bin/tisym emit cells/X.cdl --views build --build build
       .venv/bin/python tools/pictures.py --out build/pictures build/gds/X.gds

4. Sign it off on its own while it is drawn. `signoff/cell.toml` is a configuration for one cell, named with `-D`:

       signoff run signoff/cell.toml --only drc,lvs,lef,original -D cell=X

   Its last line is SIGNOFF PARTIAL, which is never a sign-off. It only says that the checks named were run and passed.
5. Add X to `CELLS` in the Makefile and to `library.cells` in `signoff/tisym.toml`, and its nearest kit cell to `[nearest]` in `tech/char/sky130.toml`. Run `make library signoff` for the whole sign-off with abutment against the kit's cells, then `make views`, `make models` and `make pictures`, and commit `cells/X.*`, `mag/X.mag`, `lef/X.lef`, `lib/*.lib`, `verilog/X.v` and `doc/cells/X.png`.
6. Every item that still fails gets a row in `signoff/pending` with its reason, and the cell's `brief:cell:X` row is narrowed to what is left.

## Pending list

`signoff/pending` holds one row for every figure that is not met and for every cell, proof, fault and later item of the specification that is not built yet, with the reason after the key. `make check` prints it at the end, and no release is cut while it holds a row.

| Key | Meaning |
|---|---|
| `tisym:CHECK` or `tisym:CHECK:ITEM` | sign-off's own key for an item of the configuration `tisym` (for example `tisym:liberty` or `tisym:spec:symmetry_pufarb_sr_wn`). The item still runs and is printed, and while every failing item has a row the run ends SIGNOFF OPEN instead of FAIL. A row under which nothing fails must be removed. |
| `brief:...` | the project's key for a part of the specification not built yet: a cell (`brief:cell:X`), characterisation, a corner, the study, a proof, a fault, the block, a comparison with the kit, or a next-release item |
| `review:...` | the project's key for a design review finding that is not fixed yet (see `doc/design_review.rst`) |
| `kit:...` | the project's key for a cell of the kit sweep's route set that finds no route (`kit:route:X`) or is wider than the kit's (`kit:width:X`), and for the sweep's median width ratio (`kit:median`), with the figure (see `doc/kit_sweep.rst`) |

A reason that starts with `tool:` says that sign-off itself can't judge the item yet, and names the project's own check that stands in.

## Make targets

| Target | Does |
|---|---|
| `setup` | makes `.venv` and installs the pinned packages |
| `library` | place, route and emit of every cell, with the views in `build/`, then `char` |
| `char` | extraction by `signoff extract`, char of every cell at tt and ss, the Liberty files and the Verilog models with `specify` delays, in `build/` |
| `models` | copies `build/lib` and `build/verilog` over the committed `lib/` and `verilog/` |
| `kit-compare` | extracts and characterises the kit's nearest cells into `build/kit/`, writes their Liberty into `doc/kit/`, then writes `doc/kit_compare.rst` |
| `views` | copies `build/mag` and `build/lef` over the committed `mag/` and `lef/` once they are signed off |
| `pictures` | renders `doc/cells/X.png` from each cell's GDS |
| `test` | pytest on `JOBS` workers (pytest-xdist), a test file to a worker, each worker in a temporary folder of its own |
| `signoff` | `signoff run signoff/tisym.toml` |
| `check` | test, place, route and emit of every cell, char (its time printed against its 15-minute line), signoff, and the pending list |
| `benchmark` | writes `doc/benchmark.rst`, the place and route seconds and solver counts of each netlist |
| `kit-edges` | rewrites `tech/hd272_kit.toml` from the kit's GDS |

## Repository

| Path | Contents |
|---|---|
| `tisym/` | `netlist.py`, `rules.py`, `place.py`, `route.py`, `digest.py`, `emit/`, `char/`, `cli.py` |
| `tech/` | the rule table, the kit-edge reader and `char/sky130.toml` (corners and nearest kit cells) |
| `cells/` | CDL schematics and Verilog models |
| `mag/`, `lef/`, `lib/`, `verilog/` | committed views, Liberty and Verilog with `specify`, equal to the rebuilt ones |
| `signoff/` | `tisym.toml`, the locked `tisym.limits.toml`, `pending`, and `cell.toml` for one cell on its own |
| `tests/` | pytest, `cases/` (inputs written here), `fixtures/`, `faults/` |
| `tools/` | the benchmark, the kit sweep, the cell pictures, `specify.py` and `kit_compare.py` |
| `doc/` | `design_review.rst`, `benchmark.rst`, `kit_sweep.rst`, `kit_compare.rst`, `kit/` (the kit cells' Liberty by tisym char), `cells/` (pictures) |

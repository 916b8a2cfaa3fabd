ERDIV Cell Library Datasheet
============================

1 Design
--------

ERDIV cells are drawn by the project's generator from their circuit
definitions. A circuit definition gives every device with its width in
multiples of the minimum device (W = 0.15 um, L = 0.13 um, sg13_lv_nmos and
sg13_lv_pmos). The generator writes the schematic from it, then reads that
schematic back to draw the layout, so LVS checks the placer and the router
against the circuit. The LEF abstract is written from the drawn GDS and the
Verilog model from the circuit definition.

1.1 Cell frame
~~~~~~~~~~~~~~

The frame is read from the kit's standard cells at every build and is not
typed into the code. The table gives the values read from sg13g2_stdcell in
the ihp-sg13g2 kit on this machine.

.. list-table:: Frame read from the kit
   :header-rows: 1

   * - Fact
     - Source
     - Value (um)
   * - site
     - SITE CoreSite of the cell LEF
     - 0.48 x 3.78
   * - rails
     - Metal1 pins of sg13g2_inv_1
     - 0.44 wide, centred on y = 0 and y = 3.78
   * - NWell
     - GDS of sg13g2_inv_1
     - y from 1.75 to 4.17, 0.24 past each side
   * - pSD
     - GDS of sg13g2_inv_1
     - tie from -0.18 to 0.18, PMOS from 1.76 to 3.60, 0.07 past each side
   * - tie diffusion
     - GDS of sg13g2_inv_1
     - -0.15 to 0.15 and 3.63 to 3.93, full width, contacts every 0.48
       from x = 0.16
   * - pin tracks
     - tech LEF, Metal1 and Metal2 PITCH and OFFSET
     - Metal2 columns every 0.48, Metal1 rows every 0.42, from the origin

1.2 Rows and gate pitch
~~~~~~~~~~~~~~~~~~~~~~~

Rule values are read from the kit's DRC deck by the layout rules document's
names. The rows are those of sg13g2_nand2_1, read from the kit's GDS at every
build. NMOS diffusion spans y = 0.59 to 1.33 um and PMOS diffusion 2.06 to
3.18 um, so a finger is at most 0.74 um wide in the NMOS row and 1.12 um in
the PMOS row. An NMOS finger sits on the row's floor and a PMOS finger under
its ceiling. Both rows share one column grid from the same left edge.

Columns alternate diffusion and gate. A gate stands 0.255 um from a contact
beside it (half the gate, Cnt.f and half the contact), so two gates with a
contact between them are 0.51 um apart. Two gates with uncontacted diffusion
between them, the inner node of a chain, stand at the poly pitch of 0.31 um
(Gat.a plus Gat.b) where the pads of both fit, and at 0.51 um otherwise. Two
contacts across a diffusion break are 0.51 um apart (twice Cnt.c and half the
contact, and Act.b). A contact beside a finger narrower than a contact's
least diffusion (0.30 um) moves 0.03 um further out, so that the wider
diffusion around the contact keeps Gat.d from that finger's gate. The first
contact lies 0.26 um from the left cell side and the last keeps the same
margin from the right side (half a contact, its Activ enclosure and 0.11 um,
so that the pSD that runs 0.07 um past the side encloses PMOS Activ by
pSD.c). The cell width is rounded up to whole sites.

A contacted diffusion column is as tall as the shorter finger beside it, so
that no diffusion stands beside the poly endcap of the shorter finger, and a
finger's diffusion runs at least Act.c (0.23 um) past its gate. Source and
drain contacts are placed where the routed net reaches the column and then
added one pitch at a time along the column while their Metal1 clears other
nets, so another net's Metal1 may cross the rest of the diffusion.

A gate contact sits on a poly pad 0.30 um square. A pad may be pushed to
either side of its gate so that its edge meets the gate's edge, which lets
two gates at 0.31 um each take a pad (pushed apart), and a lone gate may take
its pad on a second row above the first where the fingers beside it leave
0.92 um of height. Neighbouring gates of one net are bridged in poly in the
gap and share one pad. Where the PMOS and NMOS gates of one column belong to
different nets (a split column), the poly is cut and the two pads stand at
least 0.48 um apart in y. A dynamic programme over the gate columns chooses
the pitch at each uncontacted node, and the pad of each gate, for the least
width that keeps Gat.b between the poly of any two nets. Among choices of one
width it puts the pads of a net that has several on one row, so that one
straight wire joins them, and pushes pads away from a contact column whose net
has diffusion in both rows, so that its Metal1 can cross the gap.

1.3 Placement and routing
~~~~~~~~~~~~~~~~~~~~~~~~~

A series stack wider than the NMOS row is written in the circuit definition as
parallel chains, each no wider than the row, and the schematic holds them as
such. The pull-down stack of the Domino AND2 and the DOE NAND2 (1.5 um) is
three chains of 0.50 um, MN_a_k, MN_b_k and MN_foot_k with inner nodes s1_k
and s2_k. A chain's inner nodes are uncontacted diffusion that needs no wire.
Electrically the chains are the single stack, because their inner nodes sit at
equal potentials. Any other device wider than its row is folded into equal
fingers.

Each row is ordered from its diffusion graph, in which nets are vertices and
fingers are edges. A trail through the graph is a run of fingers that share
diffusion, so the fewest diffusion breaks of a row is one less than the least
count of trails that cover its edges. That count is half the odd vertices of
each connected part, and at least one for each part. The placer builds such
covers as Euler trails and enumerates alternatives only up to fixed counts
(64 covers of each connected part, 64 combinations of them in a row, and 64
orders and flips of one row's trails), and keeps 24 orders of each row. Every
limit is a count, never a time, so a netlist always gives the same layout.

Every PMOS order is paired with every NMOS order and its mirror at every even
lane offset that keeps the rows overlapping, up to 20000 pairs. The pairs are
ranked by their split columns, their lane count and their channel density
(the most nets that span any one column), and the best 120 are laid out in
columns as in section 1.2. The placer also places the cell's stages side by
side: a stage is a group of devices joined by signal diffusion (the dynamic
stage, a static NAND2, an inverter), the stages are ordered so that those
sharing a net stand together, and two neighbouring stages share their rail
diffusion where they can. All these placements are ranked by width.

The router works on a grid over the whole cell. Metal1 runs horizontally on
rows 0.17 um apart over both diffusion rows and the gap, from the lowest
contact of the NMOS row and the highest of the PMOS row, with one more row on
each side that still clears the rails, and vertically on the contact, gate
and pad columns. Metal2 runs only vertically on the block's column
centrelines (every 0.48 um from the cell origin) and is reached by a Via1_YY.
Because the columns are 0.255 or 0.31 um apart and the rows 0.17 um, closer
than the Metal1 pitch, a grid point that a net takes blocks every point whose
wire or via pad would come closer than the spacing rule for other nets, and
such a conflict counts as congestion while each route is searched. A point
within the spacing rule of another net's fixed Metal1 (a rail strap or a gate
pad) is closed to every other net, and points beside another net's terminal
cost more. Each net is a tree that grows from its first terminal to the
nearest one left. Nets are routed one at a time, shortest first, then again
with the cost of every shared point raised by its history and by a present
factor that grows by half at each pass (negotiated congestion, after
PathFinder), at most 20 passes. Where a terminal cannot be reached the router
stops with the net's name and the grid point, and where points are still
shared after the last pass it stops with the net and the shared points.

A rail contact is strapped to its rail and contacts are added up its column
while they clear other nets. Same-net pieces closer than the spacing rule are
joined over the gap between them where the join clears other nets, and a
Metal1 piece under the area rule M1.d is lengthened. Each input port's pad
farthest from other nets' Metal1 is drawn at the kit's input pin size, 0.29 by
0.43 um, and every Metal1 shape of a port is its pin. The generator's own
check then looks for Metal1, Metal2, Via1, Cont and GatPoly pairs of different
nets closer than their spacing rule, same-net pieces that do not touch and
lie closer, Metal1 pieces under M1.d, and ports without a Via1 site whose
Metal1 landing clears other nets' Metal1 by M1.b and whose centre keeps other
nets' Metal2 0.62 um away (half the 0.42 um pitch of the platform's Metal2
tracks for a jog either way, the Metal2 width and M2.b). Where the route or the check fails, the diffusion
column nearest the fault is moved 0.085 um away from its gates on both sides
and the placement is routed again, at most eight times, for up to six
placements. The narrowest clean cell is kept. A cell of more than 20 devices
is to be split into stages by its circuit definition, so only one placement is
routed once and its failure reported.

``make`` writes one line for each cell to build/reports/tracks.txt with the
width, the area, the grid passes, the Metal2 pieces, the split columns, the
placements tried, the total gate width from the schematic and the area per um
of gate width.

The generator benchmark (``make bench``, not run in CI) draws every netlist of
tests/cases/bench in one process on one core and writes the seconds, the
candidates routed, the width in sites, the area, the total gate width and the
area per um of gate width of each to build/reports/bench.txt. It then runs the
drawn checks of signoff on the cases with their own configuration,
signoff/bench.toml. The table gives the run of ``make bench`` on this machine
on 2026-12-21 (started 02:03 UTC), with the engine of this section. The cases
are the netlists of the benchmark as written for the channel style, so their
stacks are single folded devices and not chains. The three cases that draw
pass drc, abutment, lvs, pex, lef and original in that run.

.. list-table:: Generator benchmark
   :header-rows: 1

   * - Case
     - Devices
     - Seconds
     - Candidates
     - Sites
     - Area (um2)
     - um2 per um of gate width
   * - bench_domino_and2
     - 7
     - 20.34
     - 26
     - 9
     - 16.33
     - 4.73
   * - bench_doe_nand2
     - 13
     - 34.15
     - 22
     - 13
     - 23.59
     - 4.37
   * - bench_tspc_dff
     - 11
     - 15.06
     - 13
     - 10
     - 18.14
     - 3.90
   * - bench_domino_or8
     - 13
     - 273.46, not drawn
     - 54
     -
     -
     -
   * - bench_doe_nor8
     - 19
     - 473.72, not drawn
     - 54
     -
     -
     -
   * - bench_tspc_prescaler23
     - 24
     - 7.90, not drawn
     - 1
     -
     -
     -
   * - bench_doe_adder
     - 35
     - 24.40, not drawn
     - 1
     -
     -
     -

Every case that draws is over its 10 s limit, most of the time going to
placements whose pins lack a Via1 site 0.62 um from other nets' Metal2 and
are routed again with a stretch. The OR8 and NOR8 do not route, each of their
54 placements and stretches leaving CLK on grid points shared with another
net, and the prescaler and the adder slice, which are to be split into stages
by their circuit definitions, fail on their one placement. Each of these
misses stands in signoff/pending with the router's report.

1.4 Abstract and pin access
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LEF writer reads the drawn GDS and traces each signal pin's net through
diffusion, GatPoly, Cont, Metal1, Via1 and Metal2. Each signal pin carries the
gate area that it drives (GatPoly over Activ) as ANTENNAGATEAREA and the
diffusion on its net (Activ outside the gates) as ANTENNADIFFAREA, both on
Metal1 with ANTENNAMODEL OXIDE1, in the order and format of the kit's LEF. A
line is written only where its figure is above zero, as in the kit, so an
input has no diffusion line and an output that drives no gate has no gate
line. A signal pin whose net reaches neither a gate nor a diffusion stops the
writer with an error. The table gives the figures of ``make`` on this machine
on 2026-12-21 (run started 01:05 UTC), whose gate areas equal the sums of W
times L in the schematics.

.. list-table:: Table 1.5. Antenna areas of the signal pins (um2)
   :header-rows: 1
   :widths: 34 12 27 27

   * - Cell
     - Pin
     - ANTENNAGATEAREA
     - ANTENNADIFFAREA
   * - erdiv_domino_and2_p5k1_1
     - A, B, CLK
     - 0.195, 0.195, 0.2925
     - none
   * -
     - X
     - 0.0195
     - 0.444
   * - erdiv_tspc_dff_1
     - D, CLK
     - 0.0975, 0.2145
     - none
   * -
     - Q
     - none
     - 0.306

A user's block routes on the platform's stock tracks, so pin access is
checked there. ``make pin-access`` (block/pin_access.tcl) reads the
platform's tech LEF, the kit's cell LEF and every built ERDIV LEF, lays the
tracks with the platform's own make_tracks.tcl (Metal2 every 0.42 um from the
die's origin), places each cell at seven sites whose offsets to the first
Metal2 track are 0, 0.06 and so on to 0.36 um, and runs OpenROAD's pin
access analysis. A pin without an access point fails the test
(tests/test_pin_access.py), and so does a missing LEF, an OpenROAD error or a
report line it cannot read. No pin must catch a track at every offset,
because OpenROAD reaches a pin off the track with a Via1 and a short Metal2
jog, as it reaches the kit's own pins. The table gives the run of
2026-12-21 at 01:18 UTC on the views of the ``make`` above. On marks an
access point on a Metal2 track, off one reached off the tracks, and every
signal pin of every cell has one at every offset.

.. list-table:: Table 1.6. Pin access at each offset of the stock Metal2 tracks
   :header-rows: 1
   :widths: 30 8 9 9 9 9 9 9 8

   * - Cell
     - Pin
     - 0
     - 0.06
     - 0.12
     - 0.18
     - 0.24
     - 0.30
     - 0.36
   * - erdiv_doe_nand2_p5k1_1
     - A, B, CLK
     - on
     - on
     - on
     - on
     - on
     - on
     - on
   * -
     - CLKD
     - off
     - on
     - on
     - on
     - on
     - off
     - off
   * -
     - Y
     - off
     - on
     - on
     - on
     - off
     - off
     - off
   * - erdiv_domino_and2_p5k1_1
     - A
     - off
     - on
     - on
     - on
     - on
     - off
     - off
   * -
     - B, CLK, X
     - on
     - on
     - on
     - on
     - on
     - on
     - on
   * - erdiv_tspc_dff_1
     - D
     - on
     - on
     - off
     - off
     - on
     - on
     - on
   * -
     - CLK
     - on
     - off
     - off
     - off
     - off
     - on
     - on
   * -
     - Q
     - off
     - off
     - off
     - on
     - on
     - on
     - off
   * - erdiv_tspc_div2_1
     - CLK
     - on
     - off
     - off
     - off
     - off
     - on
     - on
   * -
     - Q
     - off
     - off
     - off
     - on
     - on
     - on
     - off

2 Cells
-------

2.1 erdiv_domino_and2_p5k1_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A footed Domino AND2 with keeper. It precharges its dynamic node while CLK is
low, with X low, and evaluates while CLK is high, so X = A & B & CLK while the
inputs only rise during evaluation. The table gives its ports.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - data, monotonic rising while CLK is high
   * - CLK
     - input
     - precharge while low, evaluate while high
   * - X
     - output
     - high once the node has discharged, until CLK falls
   * - VDD, VSS
     - supply
     - 1.20 V and ground

The devices are given in the table below, as the circuit definition sets them.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - precharge
     - PMOS
     - 0.75 (5 x minimum)
     - VDD to node, gate CLK
   * - keeper
     - PMOS
     - 0.15 (1 x minimum)
     - VDD to node, gate X
   * - A, B, foot
     - NMOS
     - 1.50 each (10 x minimum)
     - node to VSS in series, foot gate CLK
   * - output pull-up
     - PMOS
     - 1.80 (12 x minimum)
     - VDD to X, gate node, strong for the rising evaluation edge
   * - output pull-down
     - NMOS
     - 0.30 (2 x minimum)
     - X to VSS, gate node

The precharge and keeper multiples are the parameters of the cell's name. The
pull-down, foot and output inverter multiples were chosen by the sizing sweep
(``make sizing``), whose report is Sizing of the Domino AND2. It drew,
extracted and simulated the cell at 210 points of pull-down multiple 3 to 12,
output PMOS 4 to 16 and output NMOS 2 to 4. Its rule takes the smallest area
whose CLK to X delay into 5 fF is at most that of the kit's sg13g2_and2_1
from A in the same run, and whose keeper holds at ss. No drawn point met it,
so the fastest point that holds was taken, and the miss stays open in
signoff/pending. The table gives the chosen point beside the first sizing
(pull-down 3, output 6 and 2) and sg13g2_and2_1, from the ``make sizing``
run of 2026-12-19 on this machine at tt, with 50 ps clock and input edges
from 10 to 90%.

.. list-table:: Sizing at tt
   :header-rows: 1

   * - Cell
     - CLK to X, 5 fF (ps)
     - NOD_E (ps)
     - OUT_E (ps)
     - NOD_P (ps)
     - OUT_P (ps)
     - T (ps)
     - Cin CLK (fF)
     - Area (um2)
   * - chosen: pull-down 10, output 12 and 2
     - 96.3
     - 103.8
     - 114.3
     - 127.5
     - 208.0
     - 415.9
     - 5.16
     - 36.29
   * - pull-down 6, output 10 and 2
     - 106.5
     - 118.2
     - 121.0
     - 91.2
     - 155.2
     - 363.1
     - 2.95
     - 18.14
   * - first sizing: pull-down 3, output 6 and 2
     - 205.6
     - 220.5
     - 220.1
     - 65.3
     - 125.0
     - 661.6
     - 2.18
     - 12.70
   * - sg13g2_and2_1, A to X with B high
     - 80.8
     - --
     - --
     - --
     - --
     - --
     - --
     - 9.07

The four delays are measured with the chain load on X (the input A of a
second copy in precharge, plus 2 fF), and follow the criteria of the paper,
Robust Dynamic Logic Pipelines, Section IV. T is the shortest period of a
three-phase pipeline of such stages, the largest of the paper's five bounds.
The chosen point is 1.19 times as slow as sg13g2_and2_1 and 4.0 times as
large, so it is listed as a miss, not a result. Its weak output NMOS makes
OUT_P set its period, so pull-down 6 with output 10 and 2 gives a shorter
period at half the area. The rule looks at neither, and the design review
(Table 5) lists both as open. Drawn on the kit's rows, the chosen point takes
89.7 ps from CLK to X against 80.8 ps for sg13g2_and2_1 on the
``signoff extract`` netlists of both, from ``make density`` on 2026-12-21.
The precharge is slower than at the first sizing, because the same precharge
device now lifts a larger node. With the extracted wiring capacitance
removed, the chosen devices take 69.9 ps from CLK to X. A hand estimate of the node discharge in tests/test_sizing.py puts
about a third of the charge that the stack removes on its two inner nodes,
which are precharged through A and B. In the hold bench at ss, with one input
at 0.25 V for 20 us and CLK parked high, X moved 7.6 mV at worst, on the
clock edge. Ramped slowly at ss, A moves X past 10% of VDD at 607 mV, against
819 mV at the first sizing.

The figures below are from ``make`` on this machine on 2026-12-21 (run
started 01:05 UTC, build/reports/tracks.txt) and the run of
``signoff run signoff/erdiv.toml`` after it. The cell is 6.24 um wide
(13 sites) with an area of 23.59 um2, against 9.07 um2 for the kit's static
sg13g2_and2_1 (2.40 by 3.78 um in the kit's LEF), and spends 3.14 um2 for
each um of its 7.50 um of gate width, against 1.88 for sg13g2_and2_1. The
stack is three chains of 0.50 um, mirrored about their shared VSS and dyn
contacts (dyn A B CLK VSS CLK B A dyn A B CLK VSS), with the inner nodes at
the poly pitch. Each input's pads lie on one row of their own, so one straight
Metal1 wire joins them. The PMOS row holds the precharge device, the keeper
and the output PMOS in two fingers of 0.90 um over the right end of the
stack. The first placement routed clean in two grid passes with 78 pieces of
Metal2. drc, abutment, lvs, pex, lef, original and logic pass in that run.

2.2 erdiv_doe_nand2_p5k1_1
~~~~~~~~~~~~~~~~~~~~~~~~~~

A Delayed Output Evaluation (DOE) NAND2 with keeper. Its dynamic stage is the
Domino AND2's, with the keeper driven by a feedback inverter of the node. A
static NAND2 of the node and CLKD drives an output inverter, so
Y = CLKD & !(A & B) while the inputs only rise during evaluation. Y is low
while CLKD is low, and once CLKD rises Y is high exactly when the node did not
discharge. CLKD must never be high while CLK is low, because the precharge
would then lift a discharged node while the NAND still sees CLKD high. The
table gives its ports.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - data, monotonic rising while CLK is high
   * - CLK
     - input
     - precharge while low, evaluate while high
   * - CLKD
     - input
     - delayed clock, high only while CLK is high
   * - Y
     - output
     - low while CLKD is low, then high unless the node discharged
   * - VDD, VSS
     - supply
     - 1.20 V and ground

The devices are given in the table below, as the circuit definition sets them.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - precharge
     - PMOS
     - 0.75 (5 x minimum)
     - VDD to node, gate CLK
   * - keeper
     - PMOS
     - 0.15 (1 x minimum)
     - VDD to node, gate fb
   * - A, B, foot
     - NMOS
     - 1.50 each (10 x minimum)
     - node to VSS in series, foot gate CLK
   * - feedback inverter
     - PMOS, NMOS
     - 0.30, 0.15
     - fb from the node
   * - NAND2
     - PMOS, NMOS
     - 0.30 each, 0.45 each
     - nd from the node and CLKD, NMOS in series
   * - output inverter
     - PMOS, NMOS
     - 0.90, 0.45
     - Y from nd

The figures below are from the same ``make`` and signoff run as those of
section 2.1. The cell is 8.64 um wide (18 sites) with an area of 32.66 um2,
and spends 3.75 um2 for each um of its 8.70 um of gate width. It is drawn in
four stages side by side, the dynamic stage as in the AND2, then the feedback
inverter, the static NAND2 and the output inverter, each sharing its rail
diffusion with the next. The row pairs placed as one took 9.12 um and did not
route, because the dynamic node, CLK and the inputs then all crossed the join
of the stack and the static gates. drc, abutment, lvs, pex, lef, original and
logic pass in that run at tt and ss.

The logic check runs this cell on a stated sequence of inputs, given in
signoff/erdiv.toml. Its own walk keeps every input monotonic while CLK is
high and never lets CLKD be high while CLK is low, so it never raises CLKD,
which could then neither fall nor let CLK fall. The sequence takes each input
state through evaluation with CLKD low and high, raises inputs during
evaluation, drops them after a discharge, and lowers CLKD before CLK.

The DOE NAND2 is slower and larger than sg13g2_nand2_1, the static cell it
replaces, and that miss stands in signoff/pending. The bench
benches/compare_doe_nand2.sp runs both cells on their ``signoff extract``
netlists into 5 fF, with 50 ps edges from 10 to 90% and CLKD 100 ps after
CLK, and two stretch rows of signoff/erdiv.toml print the ratios of their
delays in every sign-off run without gating it. The table gives the figures
of a run of ``signoff sim signoff/erdiv.toml compare_doe_nand2`` on this
machine on the earlier drawing of the cell (38.10 um2), before the cells were
drawn on the kit's rows.

.. list-table:: DOE NAND2 beside sg13g2_nand2_1
   :header-rows: 1

   * - Cell
     - Rising Y, tt (ps)
     - Falling Y, tt (ps)
     - Rising Y, ss (ps)
     - Falling Y, ss (ps)
     - Area (um2)
   * - erdiv_doe_nand2_p5k1_1
     - 105.5 (CLKD)
     - 174.9 (A), 138.5 (CLKD)
     - 166.0 (CLKD)
     - 282.2 (A), 218.2 (CLKD)
     - 38.10
   * - sg13g2_nand2_1
     - 41.4 (A)
     - 52.4 (A)
     - 57.0 (A)
     - 78.2 (A)
     - 7.26

The same delays measured from the waveforms of a separate deck, with the
project's own crossing code, agreed to 0.1 ps at both corners. In the
sign-off run of 2026-12-21 on the cells drawn on the kit's rows, the ratio of
the DOE NAND2's rising Y (from CLKD) to that of sg13g2_nand2_1 was 2.21 at tt
and 2.48 at ss, and the ratio of its falling Y (from A) was 3.34 at tt and
3.61 at ss.

2.3 Hold bench
~~~~~~~~~~~~~~

The hold bench (``python -m erdiv.characterise.hold CELL``) shows that a
central cell keeps its output while its clock is parked in evaluation and an
input that should be off sits at a noise level. It precharges the cell with
CLK low, raises CLK (and CLKD 100 ps later) and parks them high, and holds one
input at 0.25 V with the other at VDD for 20 us, then the other way round.
The Domino X must stay within 10% of VDD of VSS from the middle of the clock
edge on, so the edge's coupling onto X counts. The DOE Y must stay within 10%
of VDD of VDD from 1 ns after CLKD is high. The transient uses Gear
integration, because trapezoidal steps of up to 2 ns rang by 21 mV on Y. The
bench writes its instances by port name from the netlist's own subcircuit
line. Sign-off runs it as a bench on the netlists of ``signoff extract`` at tt
and ss for the rows domino_and2_p5k1_holds and doe_nand2_p5k1_holds. The
table gives the worst output of each cell from the sign-off run of
``.ci/run`` on a clean clone of commit 1a24ef4 on this machine. Both rows
also pass in the sign-off run of 2026-12-21 on the cells drawn on the kit's
rows.

.. list-table:: Worst held output
   :header-rows: 1

   * - Cell
     - tt (mV)
     - ss (mV)
   * - erdiv_domino_and2_p5k1_1, X from VSS
     - 3.91
     - 8.63
   * - erdiv_doe_nand2_p5k1_1, Y from VDD
     - 0.003
     - 0.029

The DOE figure shows little of the keeper's margin, because the static NAND2
holds Y until the node falls past its switching level. A hand estimate in
tests/test_hold.py, from the stack's off current at ss against the keeper's
current, gives a node droop of 0.77 mV for the AND2 with its stack as three
chains, against 0.77 mV in the bench.

The keeper fault removes the Cont of the keeper's gate pad in the generator
(tests/faults/keeper_contact.patch), so the keeper's gate floats. ``signoff
extract`` writes no netlist for such a layout, so the fault's command
(``python -m erdiv.characterise.keeper CELL``) extracts the faulty cell with
Magic (erdiv/magic/extract.tcl, devices and wiring capacitance) and runs the
same hold bench on that netlist at tt and ss. The script makes every label a
port, because Magic reads a label that lies over a gate contact, as the input
labels of the cells drawn on the kit's rows do, as a plain label, and the
first sign-off run of 2026-12-21 found the intact cells' Magic netlists
without their signal ports. In the run of ``signoff run signoff/erdiv.toml
--only faults`` on 2026-12-21 (started 01:45 UTC) all five faults were
caught. In a run of the keeper command on the faulty AND2 the same day, X
moved by the whole supply (1200 mV at tt and 1080 mV at ss), and the intact
cell held within 10.30 mV at ss.

2.4 erdiv_tspc_dff_1
~~~~~~~~~~~~~~~~~~~~

A rising-edge true single-phase clock (TSPC) D flip-flop with a static output
inverter. Its first stage follows D onto n1 (inverted) while CLK is low, its
second stage precharges n2 while CLK is low and evaluates it from n1 once CLK
rises, and its third stage drives n3 from n2 while CLK is high and holds it
while CLK is low. Q is the inverse of n3, so Q takes the level that D had at
the rising edge of CLK. Every stage holds its node dynamically, so the cell
has a lowest clock rate (section 2.6). The table gives its ports.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data, taken in at the rising edge of CLK
   * - CLK
     - input
     - clock, with a max_transition of 1.263 ns
   * - Q
     - output
     - D of the last rising edge of CLK
   * - VDD, VSS
     - supply
     - 1.20 V and ground

The devices are given in the table below, as the circuit definition sets them.
Every device has the minimum length of 0.13 um.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - first stage
     - PMOS, PMOS, NMOS
     - 0.45, 0.45, 0.30
     - n1 from D, the PMOS pair in series with CLK on the PMOS by n1
   * - second stage
     - PMOS, NMOS, NMOS
     - 0.30, 0.45, 0.45
     - n2 precharged by CLK, pulled low by n1 and CLK in series
   * - third stage
     - PMOS, NMOS, NMOS
     - 0.45, 0.45, 0.45
     - n3 pulled high by n2, pulled low by CLK and n2 in series
   * - output inverter
     - PMOS, NMOS
     - 0.60, 0.30
     - Q from n3

The figures below are from the same ``make`` and signoff run as those of
section 2.1. The cell is 4.80 um wide (10 sites) with an area of 18.14 um2,
against the goal of 26.31 um2 (half of sg13g2_dfrbp_1's 52.62 um2), and
spends 3.90 um2 for each um of its 4.65 um of gate width. At 9 sites the
divide-by-2's CLK pin had clear Via1 windows only between Metal2 of other
nets 0.47 and 0.49 um away, and OpenROAD found no access point at three of
the seven stock track offsets. The generator now keeps other nets' Metal2
0.62 um from a pin's Via1 site, which both TSPC cells meet at 10 sites.
drc, abutment, lvs, pex, lef, original and logic pass in that run at tt and
ss.

2.5 erdiv_tspc_div2_1
~~~~~~~~~~~~~~~~~~~~~

A TSPC divide-by-2. It is the flip-flop of section 2.4 with n3, the inverse
of Q, fed to the gates of its first stage, so Q toggles at every rising edge
of CLK. The devices are those of the flip-flop. The cell has no reset. It is
characterised and signed off from the state with n3 at VDD, so Q low
(``start = {n3 = "vdd"}`` in signoff/erdiv.toml), which Liberty takes as
state 0 and the Verilog model as its initial value. In a circuit it comes up
in either state. The table gives its ports.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, with a max_transition of 1.263 ns
   * - Q
     - output
     - CLK divided by 2, toggling at every rising edge of CLK
   * - VDD, VSS
     - supply
     - 1.20 V and ground

The cell is 4.80 um wide (10 sites) with an area of 18.14 um2, drawn as the
flip-flop is. drc, abutment, lvs, pex, lef, original and logic pass in the
same run at tt and ss. The first drawing of the flip-flop in the channel style
had D's only Via1 site 0.175 um from Q's Metal1, and the flow could not reach
that pin (DRT-0073). The generator keeps a pin's Via1 site only where a
Via1_YY or a Via1_XX clears other nets' Metal1 by M1.b, and other nets'
Metal2 stays 0.62 um from it.

2.6 Divider bench and lowest clock rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider bench (``python -m erdiv.characterise.divider erdiv_tspc_div2_1``)
runs the TSPC divide-by-2 beside sg13g2_dfrbp_1 with Q_N fed to D and
RESET_B high, each on its ``signoff extract`` netlist, from one ideal clock
with ramps of 31 ps from 0 to 100% (a quarter period where that is shorter)
and with 5 fF on each Q. Each rate runs 4 input cycles to settle and 16
judged ones. A divider works at a rate when every judged clock period holds
exactly one 50% crossing of Q, every output edge swings past 10% and 90% of
VDD, and rising output edges are two periods apart within a quarter period.
The bench runs the listed rates 0.5 GHz times the square root of 2 to the
power k, k = 0 to 9, and then 5 bisection steps on a log scale between the
highest listed rate that works with every lower one and the next, which
brings the two within 2%. Sign-off runs it as a bench at tt and ss for the
rows tspc_div2_1_divides and tspc_div2_1_rate_ratio. The bench also runs the
divider with the clock's 20 to 80% slew at the stated CLK max_transition of
its Liberty and at 1.3 times it, with a period of four ramps, and measures the
energy per input cycle at 1 GHz, with the load's C V\ :sup:`2` in it. The
table gives the figures of the sign-off run of ``make test`` in ``.ci/run`` on
a clean clone on this machine on 2026-12-21 (started 09:42 UTC), on the cells
as now drawn on the kit's rows (4.80 um wide). The maximum input rates hold
into 5 fF on Q and fall as its load grows, so a larger load is driven through
a buffer.

.. list-table:: Table 2.1. Divider bench
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Limit
   * - erdiv_tspc_div2_1, maximum input rate (GHz)
     - 4.41
     - 2.74
     -
   * - sg13g2_dfrbp_1 with Q_N to D, maximum input rate (GHz)
     - 3.22
     - 1.96
     -
   * - rate ratio
     - 1.37
     - 1.40
     - at least 1.5
   * - divides at every listed rate up to the maximum
     - 1
     - 1
     - 1
   * - energy per input cycle at 1 GHz, erdiv_tspc_div2_1 (fJ)
     - 14.6
     - 11.9
     -
   * - energy per input cycle at 1 GHz, sg13g2_dfrbp_1 (fJ)
     - 60.2
     - 48.5
     -
   * - divides with a clock slew of 1.263 ns, and of 1.64 ns
     - 1, 1
     - 1, 1
     -

In that run the TSPC divider was 1.37 times as fast as the kit's flip-flop
divider at tt and 1.40 times at ss, at 34% of its area (18.14 against
52.62 um2) and 24% of its energy per cycle at tt. The row
tspc_div2_1_rate_ratio, whose limit is 1.5, fails at both corners and stands
in signoff/pending.

A TSPC node leaks away when the clock is slow. The study
``python -m erdiv.study.lowest_rate`` (``make study``, outside CI) runs both
cells at 125 C on every process corner of the kit's models, at 1.08 V for ss
and 1.20 V for the others, with clock edges of 50 ps and CLK high for 25%, 50%
and 75% of the period. The flip-flop runs with D toggling at every falling
clock edge and with D toggling 0.2 ns after every rising edge, which leaves
n1 floating while CLK is high. A cell works when Q toggles (divider) or
follows D one period later (flip-flop) with full swings. A fixed list of
rates from 100 MHz down by decades is followed by 7 bisection steps on a log
scale. The clock and data are straight-line sources, and the study fails if
ngspice steps over any of their edges, which it did on a pulse source in 46
edges of an earlier run. Its report (doc/study/lowest_rate.rst) gives all 45
cases, names the run and the hash of every schematic and netlist it used,
and a test fails when a schematic changes. The table gives the worst case of
each cell at each corner from that report, whose run on this machine on
2026-12-21 (01:26 UTC) used the netlists of ``make`` on 2026-12-21 (run
started 01:05 UTC).

.. list-table:: Table 2.2. Lowest clock rate at 125 C, worst case of each corner
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Cell
     - tt
     - ss
     - ff
     - sf
     - fs
   * - erdiv_tspc_div2_1
     - 638 kHz
     - 89.8 kHz
     - 3.59 MHz
     - 1.13 MHz
     - 505 kHz
   * - erdiv_tspc_dff_1
     - 1.07 MHz
     - 146 kHz
     - 6.04 MHz
     - 2.02 MHz
     - 594 kHz

The published lowest clock rate is the worst over all corners and cases,
3.59 MHz for the divider (ff, CLK high 50% of the period) and 6.04 MHz for the
flip-flop (ff, CLK high 75% of the period, D changing after the rising edge).
At 50% duty with D changing at the falling edge the flip-flop works down to
1.43 MHz at ff.

The TSPC cells need a running clock whose edges meet these conditions:

* The CLK slew is at most 1.263 ns at tt (25 C) and ss (125 C). In the review
  of these cells (Design Review, finding 61) the divider stopped at slews
  from 1.07 ns (tt, 125 C) down to 0.42 ns (ff, 125 C, 1.32 V), so a clock
  for other conditions must be faster.
* The clock must not dip toward the other rail between edges. At tt with a
  slew of 1.263 ns a dip to 50.6% of VDD toggled the divider.
* The clock must not be parked where a state must be kept. Section 2.7 gives
  the states that a parked TSPC cell loses, after how long, and what it draws
  once parked.

2.7 Standby leakage
~~~~~~~~~~~~~~~~~~~

In standby the clock is parked for an unbounded time, so the standby figure of
a cell is the power it draws at the steady state that it reaches once parked.
The study ``python -m erdiv.study.leakage`` (``make leakage``, also run by
``make study``, outside CI) writes every state with clock and input edges,
parks the clock, reads the power after 10 us by a transient with Gear
integration, and then finds the steady state by a DC operating point whose
inner nets start from the end of that transient. A second transient of 5 ms
gives the time that each state takes to settle and the time at which an
output first leaves its level. The power counts the supply and the input
sources, so an input held high adds the gate leakage of its devices, as the
kit's Liberty does. Every drawn ERDIV cell runs beside sg13g2_dfrbp_1 and
sg13g2_and2_1, on the netlists that ``signoff extract`` wrote, at tt (1.20 V,
25 C) and at ff (1.32 V, 125 C). Every state is also taken to its steady
state on the tt, ss, ff, sf and fs models at -40, 0, 25, 85 and 125 C, all at
1.32 V. Its report, Standby Leakage, gives all 57 states of the six cells at
both corners and the greatest entry of each cell over the scan, names its run
and the hash of every netlist it used, and a test fails when a netlist
changes.

The table gives the least and greatest steady entry of each cell from the run
of ``python -m erdiv.study.leakage`` on this machine on 2026-12-21 (01:25 UTC),
on the netlists of ``make`` on 2026-12-21 (run started 01:05 UTC).

.. list-table:: Table 2.3. Least and greatest standby power
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - tt least
     - tt greatest
     - ff least
     - ff greatest
   * - erdiv_domino_and2_p5k1_1
     - 116.0 pW
     - 217.2 pW
     - 24.03 nW
     - 50.78 nW
   * - erdiv_doe_nand2_p5k1_1
     - 105.3 pW
     - 258.1 pW
     - 29.37 nW
     - 46.54 nW
   * - erdiv_tspc_dff_1
     - 98.33 pW
     - 668.1 nW
     - 26.82 nW
     - 595.8 nW
   * - erdiv_tspc_div2_1
     - 30.89 nW
     - 6.466 uW
     - 104.5 nW
     - 24.4 uW
   * - sg13g2_dfrbp_1
     - 432.0 pW
     - 592.3 pW
     - 91.95 nW
     - 155.1 nW
   * - sg13g2_and2_1
     - 105.9 pW
     - 163.8 pW
     - 23.72 nW
     - 41.78 nW

At tt and at ff the Domino and DOE cells draw about as much as sg13g2_and2_1
in every state. The TSPC cells do not. Their nodes float with the clock parked and settle
where the leakage balances, which leaves stages half on. The divider parked
with CLK high draws 6.466 uW at tt, about 11,000 times the kit's flip-flop,
and the flip-flop parked with CLK and D high draws 668.1 nW. The figure 10 us
after the park is no guide to this, because a TSPC state stays near its
written figure for tens of microseconds (the divider drew 148.6 pW after
10 us in the state that settles at 30.89 nW, 545 us later).

The next table gives, for each cell, what a park in each phase keeps and
costs at tt. A lost output settles at the other level, and the Liberty's
leakage_power of that state is the steady power of the state the cell
reaches.

.. list-table:: Table 2.4. Parking the clock, at tt
   :header-rows: 1
   :widths: 24 38 38

   * - Cell
     - CLK parked low
     - CLK parked high
   * - erdiv_domino_and2_p5k1_1
     - Every state holds (116.0 to 140.7 pW).
     - The node holds high (149.4 to 217.2 pW). After a discharge, X holds
       while A and B stay high (202.2 pW), and is lost 168 to 344 us after an
       input falls.
   * - erdiv_doe_nand2_p5k1_1
     - Every state holds (105.3 to 130.0 pW).
     - The node holds high (138.7 to 216.3 pW). After a discharge it floats
       up once an input falls, and with CLKD high Y rises 165 to 264 us
       later.
   * - erdiv_tspc_dff_1
     - Q = 0 holds (6.67 nW). Q = 1 is lost after 133 to 155 us.
     - Q follows D. Q = 0 with D low holds (98.33 pW), Q = 1 with D high
       holds (668.1 nW). Q = 1 is lost 36.4 us after D falls, and Q = 0
       266 us after D rises.
   * - erdiv_tspc_div2_1
     - Q = 0 holds (30.89 nW). Q = 1 is lost after 163 us.
     - Q = 1 holds (6.466 uW). Q = 0 is lost after 265 us.

At ff (1.32 V, 125 C) the same states are lost, each within 1 us.

A floating node settles where the leakage into it balances the leakage out
of it, and that balance moves with process and temperature, so the cells
with a floating node do not draw most at ff and 125 C. The next table gives
the greatest steady entry of each cell over the scan at 1.32 V.

.. list-table:: Table 2.5. Greatest standby power over process and temperature at 1.32 V
   :header-rows: 1
   :widths: 28 22 28 22

   * - Cell
     - Greatest
     - State
     - Corner
   * - erdiv_domino_and2_p5k1_1
     - 11.13 uW
     - !A&B&CLK, node low
     - fs, -40 C
   * - erdiv_doe_nand2_p5k1_1
     - 2.595 uW
     - A&!B&CLK&CLKD, node low
     - fs, 0 C
   * - erdiv_tspc_dff_1
     - 9.289 uW
     - !CLK&D&Q
     - fs, -40 C
   * - erdiv_tspc_div2_1
     - 24.4 uW
     - CLK&!Q
     - ff, 125 C
   * - sg13g2_dfrbp_1
     - 155.1 nW
     - !CLK&!D&RESET_B&Q&!Q_N
     - ff, 125 C
   * - sg13g2_and2_1
     - 41.78 nW
     - A&B
     - ff, 125 C

The kit's cells draw most at ff and 125 C, and the Domino and DOE cells draw
most at 125 C on every process but fs. A discharged Domino or DOE node whose inputs have fallen settles part
way up on the fs models, which leaves the output inverter half on, and a
TSPC node does the same on fs and tt when cold. The flip-flop's state
!CLK&D&Q draws 6.677 nW at tt 1.20 V 25 C, the figure of the tt Liberty, and
9.289 uW at fs 1.32 V -40 C, so the Liberty of tt 25 C is no bound on the
TSPC standby power below 25 C.

A block in standby must therefore park the Domino and DOE cells with CLK
low, which keeps every state and drives every node. A TSPC cell keeps one stored level in each phase and loses
the other, so a divider's count is lost in standby. The parked-clock variants
of the second release add a keeper and static feedback for these cases, and
each state that cannot be parked stands in signoff/pending until they exist.

3 Verilog models
----------------

A Domino model keeps its dynamic node as state. The node is set while CLK is
low, cleared when CLK is high and the pull-down network conducts, and held
otherwise, and X is its inverse. Under the precharge rule this equals
X = A & B & CLK, and in a three-phase pipeline it holds its result through
the next stage's evaluation, as the circuit does. An unknown clock or input
makes the node unknown only where the precharge, hold and discharge outcomes
differ. A ten-stage chain of the AND2 model on three overlapping phases
(benches/model_chain_domino_and2.v, run by erdiv.characterise.chain in Icarus
Verilog) carries every bit of its input pattern, and the sign-off run plants
a combinational model as a fault that this chain must catch.

A DOE model keeps the same node and gives Y = CLKD & node. Y is 0 whenever
CLKD or the node is 0, follows the node while CLK and CLKD are both 1, and is
unknown otherwise, which includes CLKD high while CLK is low. A ten-stage
chain of the NAND2 model (benches/model_chain_doe_nand2.v) raises each
stage's CLKD a quarter phase after its CLK and lowers it with CLK, and
carries every bit of its pattern, inverted at every other stage. A
combinational foil with no held node loses the pattern from stage 2. When
CLKD falls one step after CLK, the model makes the lost bits unknown, never a
wrong level, and that case is a listed miss until the delayed-clock cell's
lag is characterised.

Each model carries a specify block whose path delays are read from the typical
Liberty file (section 4) at the middle point of the cell's index, an input
slew of 0.1 ns and a load of 0.01 pF. A path with a rise and a fall table
gives both delays, and a path with one table (A and B to X, A and B to Y)
gives that delay for both edges. The first line of each model names the
Liberty file and the point. The precharge still takes no time in the models
(listed as open in signoff/pending).

The TSPC models keep n3 as their state. The flip-flop's model sets it from D
at each rising edge of CLK, and the divider's model inverts it at each rising
edge, from n3 high (Q low) at power-up. An unknown D at the edge makes the
flip-flop's Q unknown, and an edge to or from an unknown CLK does so where D
and Q differ. Such an edge makes the divider's Q unknown for good, since it
has no reset. The flip-flop's specify block carries the CLK to Q delays at
the middle of the delay index (0.3 ns, 0.01 pF) and a $setuphold whose setup
and hold are read from the constraint tables at a slew of 0.3 ns on both
pins, the greater of the rise and fall constraint each. Icarus Verilog does
not run timing checks, so the model also checks that window itself and makes
Q unknown on a violation. The TSPC models use realtime and zero-delay
statements, so they are for simulation only, and Yosys does not read them.

4 Liberty
---------

4.1 Characterisation
~~~~~~~~~~~~~~~~~~~~

The Liberty files lib/erdiv_tt_1p20V_25C.lib and lib/erdiv_ss_1p08V_125C.lib
are written by ``python -m erdiv.characterise.library`` (``make lib``) from the
netlists that ``signoff extract`` writes, with the kit's models at the two
corners of the specification. Units and thresholds are the kit's: time in ns,
capacitance in pF, leakage in pW, internal energy in pJ, 50% for delay and 20%
and 80% for slew. Each cell has its own index, given in the table below.

.. list-table:: Table 4.1. Index of each cell
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Input slew (ns)
     - Load (pF)
   * - erdiv_domino_and2_p5k1_1
     - 0.0186, 0.05, 0.1, 0.2, 0.4
     - 0.001, 0.004, 0.01, 0.02, 0.04
   * - erdiv_doe_nand2_p5k1_1
     - 0.0186, 0.05, 0.1, 0.2, 0.4
     - 0.001, 0.004, 0.01, 0.02, 0.04
   * - erdiv_tspc_dff_1, erdiv_tspc_div2_1
     - 0.0186, 0.1, 0.3, 0.6, 1.263
     - 0.001, 0.004, 0.01, 0.02, 0.04

Every pin of the Domino and DOE cells states a max_transition of 0.4 ns, the
last slew of the index. The CLK pin of the TSPC cells states 1.263 ns, a point
of the kit's index, because the divider toggled twice in a cycle with a clock
slew of 2.5 ns at tt. The flip-flop's D states 2.5074 ns, the last data slew
of its constraint grid. Each
output's max_capacitance is the largest load at which none of its transition
tables exceeds that max_transition, read by straight lines between the loads
of the index. It is 0.04 pF for both outputs at tt and for Y at ss, and
0.0279 pF for X at ss, whose precharge fall is the slowest edge of the library
(0.553 ns at an input slew of 0.2 ns into 0.04 pF).

Each arc and side state is one ngspice deck. The deck holds every point of the
index and runs them one after the other with ``alter`` on the input sources
and the load, so the models load once for 25 points. An input edge is a
straight ramp whose 20 to 80% time is the slew. The edges that lead up to the
measured one (the clock of a data arc, for example) have a slew of 18.6 ps and
1 ns to settle. A measured edge has a window of its ramp plus
(0.4 ns + 40 kohm times the load), half as long again at ss. The slowest
edge, the X fall at ss into 0.04 pF, crosses 10% of VDD about 1.5 ns after
its input starts, in a window of 3.7 ns. The time step is at most a
tenth of the input ramp and 20 ps, and ngspice's truncation error control
(gear integration, reltol 1e-4, trtol 1) refines it along the output edge.
A run fails, and no Liberty is written, when the output does not start at its
rail, has not settled within 10% of VDD at the end of its window, or lacks a
crossing. The sign-off run plants a Liberty writer that swaps the rise and
fall tables of the clock arcs (tests/faults/swapped_clock_edges.patch) and
characterises again, and signoff's arcs check must catch it. Runs are spread over a pool of ``-j`` workers, each in its own
folder with one ngspice thread.

The table lists the arcs.

.. list-table:: Table 4.2. Timing arcs
   :header-rows: 1
   :widths: 26 20 18 36

   * - Cell
     - Arc
     - Type and sense
     - Run
   * - erdiv_domino_and2_p5k1_1
     - CLK to X, rise and fall
     - combinational, positive
     - A and B high, CLK rises (evaluation) and falls (precharge)
   * - erdiv_domino_and2_p5k1_1
     - A to X and B to X, rise
     - combinational, positive
     - the other input high, CLK high, the input rises
   * - erdiv_doe_nand2_p5k1_1
     - CLKD to Y, rise and fall
     - combinational, positive
     - each of the three input states that leave the node high, CLK high,
       CLKD rises and falls
   * - erdiv_doe_nand2_p5k1_1
     - A to Y and B to Y, fall
     - combinational, negative
     - the other input high, CLK and CLKD high, the input rises
   * - erdiv_tspc_dff_1
     - CLK to Q, rise and fall
     - rising_edge, non-unate
     - one clock cycle at 18.6 ps stores the other level, D moves, and CLK
       rises
   * - erdiv_tspc_div2_1
     - CLK to Q, rise and fall
     - rising_edge, non-unate
     - from n3 high, CLK rises (Q rises); after one more cycle, CLK rises
       again (Q falls)

Where several input states give one arc, each state is its own run, and every
table point takes the state with the greatest delay, with that state's slew
and energy. The sign-off check compares a table with the slowest state that
its conditions allow, in the same way.

The DOE NAND2 holds its node as a latch (IQ) in Liberty, and Y is CLKD & IQ.
The latch is open with data 1 while CLK is low and with data 0 while A and B
are high (enable !CLK | (A & B), data_in !CLK), and it holds otherwise, as the
node does. An input that falls after the node has discharged, which happens
in a three-phase pipeline while the previous stage precharges, leaves Y low
until the next precharge, and the combinational function CLKD & !(A & B)
would give Y = 1 there (signoff's logic check failed on it). The A and B arcs
stay combinational, so that OpenSTA times them. OpenSTA's vectorless power
gives Y no activity through the latch, so the power of a block with DOE cells
needs activities from simulation. The Domino AND2 keeps the combinational
function CLK & A & B. It has no arc from a falling input, so its timing is the
same as that of a held node. Findings 42 to 50 of the project's Design Review
give the cases behind these choices.

The flip-flop carries setup and hold of D against the rising edge of CLK as
4 x 4 tables on the kit's constraint grid, with the kit's data slews (0.0186,
0.51636, 1.263 and 2.5074 ns) and clock slews up to the CLK max_transition
(0.0186, 0.2, 0.51636 and 1.263 ns). Both TSPC cells carry the minimum high
and low pulse widths of CLK as tables on the same clock slews. Each value is
the least that works, found by bisection (erdiv/characterise/sequential.py).
The trial at the upper bound runs first, then the one at the lower bound,
and then 9 steps halve every interval, so each answer lies within 4.1 ps of
the boundary for setup and hold (bounds of -0.6 and +1.5 ns from the clock
edge) and within 2 to 6 ps for the pulse widths (bounds of no pulse at all
and 1 ns). All 16 points of one step run in one deck, with a time step of at
most 20 ps. A trial works when Q crosses 50% toward its new level no more
than 10% later than in the trial at the upper bound, and when, 1 ns after the
last edge (1.5 ns at ss), Q is within 10% of VDD of that level and each of
n1, n2 and n3 within 25% of VDD of a rail, below the threshold of the device
it drives. A capture near the boundary can leave a node between the rails
with Q still correct, and Q then drifts over the next nanoseconds. In the
review of these cells, at tt with D falling 44.5 ps before a clock edge of
18.6 ps, n1 stayed at 0.46 V and Q fell 4.6 ns after the edge. A setup trial stores the other level first and moves
D before the clock edge, and a hold trial moves D after it, so that a trial
that works shows an output edge. A pulse shorter than its ramp is a triangle
that peaks short of the rail. A pulse width holds for either stored level,
so the table gives the greater of the two.

Internal energy is the supply energy over the window of a measured edge, less
the load's C V\ :sup:`2` on a rising output. An input pin's energy is taken
from edges that move no output. The Domino CLK pin's figure holds while the
pull-down is off (when !(A & B)), since X switches otherwise. The DOE CLK
pin's figure is that of a cycle whose node discharges and is precharged again,
the larger case, because at the falling CLK edge the pins cannot show whether
the node discharged. A cycle whose node stays high takes 21.6 fJ less at ss,
so the figure is an upper bound (listed as open in signoff/pending). The
TSPC divider's Q moves at every rising clock edge, so that edge's energy is
in the CLK to Q arc, and its CLK pin gives the falling edge's energy alone.
Leakage is the standby figure of section 2.7, the steady state that the cell
reaches with its clock parked. Each state is written with clock edges and
parked for 10 us, and a DC operating point whose inner nets start from the
end of that park gives the power that the supply and the input sources
deliver, so an input held high adds the gate leakage of its devices. The run
fails where Q is more than 10% of VDD from its state's level when the clock
parks. In half of the TSPC states Q does not keep its level at the steady
state (section 2.7), and the state's leakage_power is then the power of the
state that the cell reaches. signoff's arcs check compares the states whose
output its own DC point keeps, and notes the others as not compared.
tests/test_tspc_leakage.py compares every TSPC state at tt and ss with a 5 ms
transient written apart from the characteriser.

4.2 Figures
~~~~~~~~~~~

The table gives each arc's delay at the middle point of the index (0.1 ns,
0.01 pF), with the input capacitance and the mean leakage, from ``make`` on
this machine on 2026-12-21 (run started 01:05 UTC), which wrote the committed
Liberty. The Verilog models carry the tt delays.

.. list-table:: Table 4.3. Delays at 0.1 ns and 0.01 pF
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell and arc
     - tt (ps)
     - ss (ps)
     - ss / tt
   * - AND2, CLK to X rise
     - 124.9
     - 185.0
     - 1.48
   * - AND2, CLK to X fall
     - 210.5
     - 317.9
     - 1.51
   * - AND2, A to X rise
     - 118.8
     - 168.9
     - 1.42
   * - AND2, B to X rise
     - 122.3
     - 177.8
     - 1.45
   * - NAND2, CLKD to Y rise
     - 132.9
     - 197.8
     - 1.49
   * - NAND2, CLKD to Y fall
     - 169.2
     - 251.1
     - 1.48
   * - NAND2, A to Y fall
     - 221.1
     - 341.6
     - 1.55
   * - NAND2, B to Y fall
     - 224.8
     - 350.7
     - 1.56

At tt the input capacitance is 2.73 fF on A, 2.15 fF on B and 4.04 fF on CLK
of the AND2, and 2.75, 2.18, 4.69 and 1.32 fF on A, B, CLK and CLKD of the
NAND2. The mean leakage is 154.9 pW (AND2) and 166.5 pW (NAND2) at tt, and
825.2 and 668.0 pW at ss.

The next table gives the TSPC cells' figures. Their delays are at the middle
point of their own index (0.3 ns, 0.01 pF), and their setup, hold and pulse
widths at the fastest slews of the grid (18.6 ps on D and CLK).

.. list-table:: Table 4.4. TSPC cells at 0.3 ns and 0.01 pF, and their constraints
   :header-rows: 1
   :widths: 46 18 18 18

   * - Cell and figure
     - tt (ps)
     - ss (ps)
     - ss / tt
   * - flip-flop, CLK to Q rise
     - 194.3
     - 284.4
     - 1.46
   * - flip-flop, CLK to Q fall
     - 250.5
     - 387.5
     - 1.55
   * - flip-flop, setup of D rising, and falling
     - 11.1, 97.3
     - 19.3, 150.6
     -
   * - flip-flop, hold of D rising, and falling
     - 31.6, -50.4
     - 52.1, -79.1
     -
   * - flip-flop, CLK high and low pulse width
     - 73.7, 103.9
     - 116.0, 162.3
     -
   * - divider, CLK to Q rise
     - 222.2
     - 316.5
     - 1.42
   * - divider, CLK to Q fall
     - 268.3
     - 415.3
     - 1.55
   * - divider, CLK high and low pulse width
     - 105.9, 114.0
     - 162.3, 178.4
     -

The largest setup is 573.0 ps at tt (D falling with a slew of 2.5074 ns and
CLK with 1.263 ns), and the largest pulse width 478.5 ps (low, with a clock
slew of 1.263 ns). In the sign-off run of 2026-12-21 on this Liberty, the
arcs check found that the cells worked at each setup, hold and pulse width
that it tried and were disturbed 30% short of it. That check judges a trial within a few nanoseconds, while a TSPC capture
near its hold can lose Q later with CLK high, so tests/test_tspc_hold_long.py
runs the hold of D falling at tt with CLK held high for 20 ns after the trial.
In its run on the Liberty of 2026-12-20, Q held at that table's -34.0 ps and
was lost 14 ps short of it. At tt the input capacitance is 1.49 fF on D and
3.08 fF on CLK of the flip-flop and 3.61 fF on CLK of the divider. The mean
leakage is 170.4 nW (flip-flop) and 3.248 uW (divider) at tt, and 16.50 nW
and 1.275 uW at ss, most of it in the states parked with CLK high
(section 2.7).

In the sign-off run of 2026-12-21 on the committed Liberty, every delay and
slew of the arcs check lay within its limit of 5% or 2 ps. The largest
differences from its own ngspice runs were +0.61% (tt) and +0.73% (ss) on the
NAND2's B to Y fall, and -0.44% (tt) on the slew of the AND2's A and B to X
rise and -0.40% (ss) on the slew of the NAND2's B to Y fall. Where the check
gives a range of ngspice values for one point, the difference is taken to the
nearest value of the range. The flip-flop's CLK to Q rise gave such a range,
77.94 to 85.26 ps at tt against the table's 77.99 ps, and 300.9 to 326.3 ps
at ss against 300.6 ps. The cause of the larger difference on the B arc was
not studied.

The characterisation runs 64 jobs. Twenty-four of them hold the 600 delay
points, 75 at each corner for the AND2, 125 for the NAND2, whose CLKD arc has
three side states, and 50 for each TSPC cell. Sixteen hold the input toggles
and the leakage states, one deck of each for every cell at every corner. The
other 24 are the constraint searches of the TSPC cells, each of 11 decks of
16 or 4 trials, 2,112 trials in all. In a .ci/run on a clean clone under
``taskset -c 0,1``, before the upper bound of setup and hold was raised from
0.6 to 1.5 ns, it took 560.3 s on 2 workers, against 66.3 s for the 24 jobs of
the two central cells alone. Each leakage state also takes a DC operating
point of its own, 64 in all. In the .ci/run of the steady-state leakage
change on a clean clone under ``taskset -c 0,1`` (2026-12-20), the
characterisation took 342.6 s and the whole ``make test`` 1,213 s. Every
.ci/run prints the figure of its own run.

5 Routed block
--------------

5.1 Design
~~~~~~~~~~

The block erdiv_block (block/erdiv_block.v) is a structural netlist that
uses every row cell of the library. It holds a ten-stage chain of
erdiv_domino_and2_p5k1_1, a ten-stage chain of erdiv_doe_nand2_p5k1_1 and a
divider chain of the two TSPC cells.
Stage k of each chain is clocked by phase k mod 3, so stages 1, 4, 7 and 10
run on PH1, stages 2, 5 and 8 on PH2, and stages 3, 6 and 9 on PH3. Each DOE
stage takes CLKD from the port of its phase (PH1D, PH2D, PH3D) until the
delayed-clock cell exists. Input A of stage 1 comes from DOMINO_IN or DOE_IN,
A of every later stage from the output of the stage before, and stage 10
drives DOMINO_OUT or DOE_OUT. Input B of every stage is held high by its own
sg13g2_tiehi.

The divider chain runs on its own clock, DIV_CLK. An erdiv_tspc_div2_1
(divider) halves DIV_CLK, and its Q drives D of an erdiv_tspc_dff_1
(retimer), which takes it at the next rising edge of DIV_CLK and drives
DIV_OUT. The divider has no reset, so DIV_OUT can start in either phase.

The table lists the ports.

.. list-table:: Table 5.1. Ports of erdiv_block
   :header-rows: 1
   :widths: 30 14 56

   * - Port
     - Direction
     - Function
   * - PH1, PH2, PH3
     - input
     - phase clocks of period T and 50% duty, each T/3 after the one before
   * - PH1D, PH2D, PH3D
     - input
     - CLKD of the DOE stages on each phase, rising after the phase and
       falling with it
   * - DOMINO_IN, DOE_IN
     - input
     - input A of stage 1 of each chain
   * - DIV_CLK
     - input
     - clock of the divider chain
   * - DOMINO_OUT, DOE_OUT
     - output
     - output of stage 10 of each chain
   * - DIV_OUT
     - output
     - DIV_CLK divided by 2, retimed

5.2 Flow set-up
~~~~~~~~~~~~~~~

``make block`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform in
build/block-flow, with block/config.mk as its design configuration and the
views that the same ``make`` has just built (build/lef, build/gds and
build/lib). It copies 6_final.odb and 6_final.gds to build/block, where the
routed check of signoff reads them. The set-up differs from the platform's
defaults as the table gives.

.. list-table:: Table 5.2. Flow settings of erdiv_block
   :header-rows: 1
   :widths: 32 30 38

   * - Setting
     - Value
     - Reason
   * - ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS
     - the tt Liberty, the ss Liberty, the ss Liberty
     - The platform builds its Liberty lists from these and ignores
       ADDITIONAL_LIBS. The ss file serves the fast list until an ff corner
       is characterised.
   * - ADDITIONAL_LEFS, ADDITIONAL_GDS
     - every ERDIV cell's LEF and GDS
     - The routed GDS holds the cells as now drawn.
   * - DONT_USE_CELLS
     - every ERDIV cell, added to the platform's list
     - Synthesis and repair never map static logic onto a Domino or DOE
       gate.
   * - DIE_AREA, CORE_AREA
     - 94.08 by 94.50 um, core from (17.76, 18.90) to (76.32, 75.60) um
     - The die and the core are whole sites (0.48 um) wide and whole rows
       (3.78 um) high, and the core starts a whole number of sites and rows
       from the die's origin. The block is routed on the platform's own
       tracks, as a user's design is.
   * - PRE_FLOORPLAN_TCL
     - dont_touch on the six phase nets
     - A buffer on a CLKD net alone delays its fall past CLK's.
   * - PRE_CTS_TCL, POST_CTS_TCL
     - the phase clocks taken away for the tree step, then read again
     - The phases stay ideal. The tree builder otherwise buffers the phase
       nets and stops on their dont_touch (ODB-0372). The divider's clock
       is kept, so DIV_CLK gets a tree.
   * - GPL_TIMING_DRIVEN
     - 0
     - Timing-driven placement lets remove_buffers delete the output
       buffers.
   * - PLACE_PINS_ARGS
     - -exclude left:* -exclude right:*
     - The power ring's via stacks reach Metal3 at every row on the left and
       right sides, and a port there met one.
   * - FILL_CELLS
     - sg13g2_fill_1, _2, _4 and _8
     - Decap cells break M1.b beside other cells.
   * - NUM_CORES
     - what ``nproc`` gives
     - Detailed routing runs on every core that the run may use.

The constraints (block/constraint.sdc) define the three phases at T = 3 ns
and the three delayed clocks, which rise T/4 after their phase and fall with
it. A chain moves one stage for each phase, so the ten-stage combinational
path from a chain's input port to its output port is declared false. The
Liberty has no setup or hold of the Domino and DOE inputs yet, so the block's
timing is not judged (signoff/pending).

The constraints also define div_clk on DIV_CLK with a period of 0.8 ns,
driven by sg13g2_buf_4 with an input transition of 0.1 ns, and time DIV_OUT
against it with no output delay. At ss after the tree step, the path from
DIV_CLK through the tree, the retimer and the output buffer reaches DIV_OUT
in 0.654 ns, which a period of 0.5 ns would miss by 0.154 ns. The false path
between stage inputs is set on the Domino and DOE cells only, because on the
TSPC cells it also removes the path from the divider to the retimer.

5.3 Results
~~~~~~~~~~~

The figures below are from ``make`` on this machine on 2026-12-21 (run
started 01:05 UTC), on 4 cores in a run folder of its own, on the views that
the same ``make`` had just built, with the cells drawn on the kit's rows and
the block routed on the platform's stock tracks. The block step took 121.3 s
of wall time. The flow's final report at tt gives a worst setup slack of
0.022 ns.

.. list-table:: Table 5.3. erdiv_block after routing
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Instances other than fill
     - 51: 22 ERDIV cells, 20 sg13g2_tiehi and 9 buffers, those on the
       ports and the DIV_CLK tree
   * - Fill cells
     - 212
   * - Die and core
     - 94.08 by 94.50 um, core 58.56 by 56.70 um (3320.35 um2)
   * - Cell area and utilisation
     - 815 um2, 25% of the core
   * - Signal wire length
     - 995 um (708 um on Metal2, 270 um on Metal3)
   * - Pin access
     - 1904 access points generated for the pins of the unique instance
       patterns, 594 valid by Via1, none planar; no pin without one
   * - Detailed routing
     - 21 and 2 violations after the first two iterations, 0 after the
       third
   * - DIV_CLK tree
     - 2 sinks, one sg13g2_buf_2 at the root and one for each CLK pin
   * - signoff routed check
     - all four cells used as drawn, KLayout DRC with no violation, LVS
       matched

The block is routed on the tracks that the platform lays itself (Metal2
every 0.42 um, Metal1 and Metal3 every 0.48 um), as a user's design is, and
no longer on tracks of its own. The earlier runs below used those tracks.
The first run with the divider chain stopped at pin access (DRT-0073, no
access point for retimer/D), because D's only Via1 site was 0.175 um from Q's
Metal1 (section 2.5). With the flip-flop drawn again, the next run ended
detailed routing with one Metal3 spacing violation between DIV_CLK's port
and the power ring's via stack at the right side of the die, which the
router could not clear in its iterations. The ports are now placed on the top
and bottom sides only (PLACE_PINS_ARGS), where the ring has no via stack
down to Metal3.

The figure shows the routed block, drawn by block/picture.py in KLayout with
the platform's layer properties from the same run as Table 5.3.

.. figure:: erdiv_block.png
   :width: 90%

   Figure 5.1. erdiv_block after routing and fill, with the platform's power
   ring and straps

5.4 Use in a block
~~~~~~~~~~~~~~~~~~

A block that uses the DOE cells must keep the CLK and CLKD nets of every DOE
stage free of buffers, resizing and clock-tree synthesis (dont_touch), and
must drive both from matched sources. A buffer on CLKD alone delays its fall
past CLK's, and the output then pulses high during precharge. The block's
constraints show how to check the rule with set_data_check at every DOE
stage. The ERDIV cells belong in DONT_USE_CELLS, so that synthesis never
maps static logic onto them.

The TSPC cells are ordinary edge-triggered sinks and take a clock tree on a
clock of their own. That clock must stay defined through the tree step, and
a false-path rule written for the Domino and DOE stages must leave the TSPC
cells out.

OpenSTA takes every Domino and DOE output for a clock net, because CLK to X
and CLKD to Y are combinational arcs from clock ports. The power report then
puts the cells' power in its Clock group, and the slew and capacitance
limits of X and Y are not seen while the clocks are ideal. This is open in
signoff/pending.

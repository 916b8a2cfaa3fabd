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

1.2 Rows and channel
~~~~~~~~~~~~~~~~~~~~

Rule values are read from the kit's DRC deck by the layout rules document's
names. The NMOS row starts 0.48 um above the cell origin, where the tie's pSD
is 0.30 um from an NFET gate (pSD.j). The PMOS row ends at 3.30 um, where the
PMOS pSD encloses a PFET gate by 0.30 um (pSD.i). Between them lie four
Metal1 channel tracks on the pin rows at 1.26, 1.68, 2.10 and 2.52 um, which
leaves fingers of up to 0.54 um in both rows. A device wider than that is
folded into equal fingers.

Lanes 0.34 um apart alternate diffusion and gate, so every lane can carry a
minimum-width Metal1 wire at minimum spacing. A gate contact sits on its
net's track, on a poly pad in the channel. Where the NMOS and PMOS gates of a
lane belong to different nets, the poly is split and their pads lie at least
two tracks apart.

1.3 Placement and routing
~~~~~~~~~~~~~~~~~~~~~~~~~

The placer keeps the orders of each row with the fewest diffusion breaks and
pairs every PMOS order with every NMOS order at every even lane offset. For
each pair the router searches every assignment of one trunk track per net,
trunks on one track kept a lane apart and split gate pads two tracks apart,
and ranks them by Metal2 crossings, then by the highest track used. A
diffusion stub that would cross another net's trunk on Metal1 is taken on
Metal2 through Via1 at both ends. The generator draws the best candidates,
checks the spacing of its own Metal1, Metal2, Via1, Cont and GatPoly, and
keeps the narrowest clean cell. Metal2 stubs are shifted, where the cell's
slack allows, so that they keep off the block's Metal2 columns. When no
assignment exists the router stops with the name of the net it could not
place and the tracks needed against those available.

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
     - 0.75 (5 x minimum, two fingers)
     - VDD to node, gate CLK
   * - keeper
     - PMOS
     - 0.15 (1 x minimum)
     - VDD to node, gate X
   * - A, B, foot
     - NMOS
     - 0.45 each (3 x minimum)
     - node to VSS in series, foot gate CLK
   * - output pull-up
     - PMOS
     - 0.90 (6 x minimum, two fingers)
     - VDD to X, gate node, strong for the rising evaluation edge
   * - output pull-down
     - NMOS
     - 0.30 (2 x minimum)
     - X to VSS, gate node

The figures below are from `make` (build/reports/tracks.txt) and the CI run
of `signoff run signoff/erdiv.toml`. The cell is 4.32 um wide (9 sites) with
an area of 16.33 um2, against 9.07 um2 for the kit's static sg13g2_and2_1. It
uses all four channel tracks and two Metal2 crossings. drc, abutment, lvs,
pex, lef, original and logic pass in that run.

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
a combinational model as a fault that this chain must catch. The models carry
no specify block yet, because their delays will be
read from the typical Liberty file. They simulate at zero delay, and the
precharge takes no time in them (listed as open in signoff/pending).

Design Review
=============

1 Findings on the plan
----------------------

Each finding is a case in which the ERDIV design, as first planned, fails. A
finding gives the failing case, its severity, the fix now made in the ERDIV
architecture and the test or run that covers the fix. A finding stays open
until the part that carries its fix is built, and that part is named in the
last column.

The generator and the two central cells, erdiv_domino_and2_p5k1_1 and
erdiv_doe_nand2_p5k1_1, are built. The generator orders each row by Euler
trails over its diffusion graph, sizes the channel of each cell from a set of
track windows, and routes it with a constraint-graph router.
erdiv_domino_and2_p5k1_1, at the sizing chosen by the sizing sweep, is 20
sites (9.60 um) wide with an area of 36.29 um2, and erdiv_doe_nand2_p5k1_1
is 21 sites (10.08 um) wide with an area of 38.10 um2, from ``make`` on this
machine. The drc, abutment, lvs, pex, lef, original and logic checks of
signoff pass on both cells, and their hold rows pass at tt and ss, in a run on
this machine. The project's characteriser writes the Liberty of both cells at
tt and ss, and the liberty, arcs and rebuilt checks pass on it. The TSPC
flip-flop erdiv_tspc_dff_1 and divide-by-2 erdiv_tspc_div2_1 are built too,
each 11 sites (5.28 um) wide with an area of 19.96 um2. The same drawn and
logic checks pass on them, the liberty and rebuilt checks pass, and arcs
passes on them except for leakage, which signoff compares with a DC operating
point (open in signoff/pending). The divider bench meets both divider rows at
tt and ss. The block erdiv_block places and routes all four cells, the
Domino and DOE cells in ten-stage chains on three phases and the TSPC cells
in a divider chain, with OpenROAD-flow-scripts, and signoff's routed check
passes on it. No other library cell or chain bench on transistors exists
yet.

The circuit figures in the failing cases are from schematic-level ngspice runs
with the kit's models, not from extracted cells. Table 1 lists the eleven
findings with the numbers that the plan's design review gives them.

.. list-table:: Table 1. Findings on the plan
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 1
     - A DOE output pulses high during precharge when CLKD falls after CLK,
       and the pulse lands in the next stage's evaluation. With CLKD made by
       an AND of CLK and its delayed copy, a DOE NAND2 at p5k1 with A = B = 1
       peaks at 0.68 V at tt with 20 fF on CLKD, at 1.23 V with 40 fF, and at
       0.93 V at ss.
     - high
     - The delayed-clock cell drives the CLK and CLKD pins of every DOE gate
       through matched final stages (CLKE and CLKD). At the block load CLKD
       falls no more than 30 ps after CLKE, and Y stays below 10% of VDD
       through precharge. See the ERDIV architecture, sections 4.2 and 4.3.
     - Open, to be carried by erdiv_delayed_clock_1 and the spec rows
       delayed_clock_fall_lag and the eight precharge_peak rows at tt and ss,
       with DOE chains clocked by the extracted delayed-clock cell.
   * - 2
     - A DOE cell modelled and timed on CLK disagrees with its transistors.
       With CLK = 1, CLKD = 0 and A = B = 0 the transistors give Y = 0 and a
       model gated by CLK gives Y = 1, so the logic and liberty checks of
       signoff fail.
     - high
     - A DOE model is gated by CLKD. Its arcs run from CLKD to Y and from each
       input to Y, and CLK carries capacitance only. See the ERDIV
       architecture, sections 5 and 6.
     - Covered. The Verilog model is gated by CLKD, and the Liberty of both
       corners (``make lib``) gives arcs from CLKD and from A and B to Y, with
       capacitance only on CLK and the node held as a latch (Table 6).
       signoff's logic, liberty and arcs checks pass on
       erdiv_doe_nand2_p5k1_1 at tt and ss in the sign-off run of .ci/run on
       a clean clone (2026-12-20).
   * - 3
     - The ihp-sg13g2 platform of the flow ignores ADDITIONAL_LIBS, so
       synthesis of the block stops with the ERDIV cells reported as not part
       of the design. Synthesis could also map static logic onto a Domino
       gate.
     - high
     - The ERDIV Liberty files go into ADDITIONAL_TYP_LIBS,
       ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and the ERDIV cells are
       listed in DONT_USE_CELLS. See the ERDIV architecture, section 7.
     - Covered. ``make block`` synthesises, places and routes erdiv_block
       with the ERDIV Liberty in the three lists and every ERDIV cell in
       DONT_USE_CELLS, and the routed check of signoff passed on its GDS
       (DRC, LVS of 296 devices, both cells used as drawn) in the sign-off
       run of .ci/run on a clean clone (2026-12-20).
       tests/test_block.py::test_flow_liberty_lists and
       test_flow_dont_use_holds_every_cell read the flow's own values of
       these variables.
   * - 4
     - CI cannot end within 60 minutes on 2 cores. At 0.52 s for a
       characterisation point and 10.8 s for a chain run, release 2 needs
       about 260 core-minutes, which is 130 minutes on 2 cores.
     - high
     - The budget is set in core-minutes for 2 cores. Points run with fitted
       time steps and one deck for each arc, on each cell's 5 x 5 index.
       Benches with a limit run once inside signoff, and the study runs with
       ``make study`` outside CI. A CI test fails when the schematic hashes
       recorded by the study are stale. See the ERDIV architecture, sections
       10 and 11.
     - Partly covered. The characteriser runs every point of an arc in one
       ngspice session, with a time step set from the input slew under
       ngspice's error control, and CI prints each step's count and wall
       time. In .ci/run on a clean clone under ``taskset -c 0,1``
       (2026-12-20) the two central cells took 24 decks and 400 delay runs
       at tt and ss in 66.3 s, which is 0.33 core-seconds a run or 0.22 a
       measured edge against the plan's 0.2 s a point, and ``make test``
       took 424 s. The 60-minute bound stays open until release 2 is
       built.
   * - 5
     - The hold bench as first planned cannot catch a removed keeper contact.
       With the keeper gate floating, the off current of the precharge device
       alone holds the node (X at 3.6 uV after 400 us at ss and 125 °C). In
       addition, ``signoff extract`` writes no netlist for a layout that does
       not match its schematic, so a faulty cell cannot reach a spec row.
     - high
     - The hold bench parks the clock in evaluation and holds each off input
       at 0.25 V for 20 us. The intact keeper holds the node (X at 0.9 uV) and
       a floating keeper loses it (X at 1.08 V). The keeper fault is a fault
       entry with its own command, which extracts the faulty cell with Magic
       and runs the same bench on it. See the ERDIV architecture, sections 8.6
       and 9.
     - Covered. The hold bench (erdiv.characterise.hold, tests/test_hold.py)
       runs in sign-off as the benches hold_domino_and2_p5k1 and
       hold_doe_nand2_p5k1 on the extracted cells. In the sign-off run of
       the DOE NAND2's issue, the rows domino_and2_p5k1_holds and
       doe_nand2_p5k1_holds pass at tt and ss (X 3.91 and 8.63 mV, Y 0.003
       and 0.029 mV). The fault entries keeper_contact_domino_and2 and
       keeper_contact_doe_nand2 apply tests/faults/keeper_contact.patch,
       which leaves out the Cont of the keeper's gate pad; their command
       (erdiv.characterise.keeper) extracts the cell with Magic and runs the
       same bench, and X and Y moved by the whole supply at both corners.
   * - 6
     - A TSPC divide-by-2 stops dividing at tt with clock ramps of 3 ns and
       more, while the kit's slew index reaches 2.5 ns from 20% to 80%.
     - medium
     - Every TSPC cell states a max_transition on CLK in its Liberty and is
       characterised up to it on its own index. See the ERDIV architecture,
       sections 4.4 and 5.
     - Covered. erdiv_tspc_dff_1 and erdiv_tspc_div2_1 state a CLK
       max_transition of 1.263 ns, and their delay and constraint indexes
       stop there. The divider bench divided at that slew and at 1.3 times
       it, at tt and ss, in the sign-off run of this release, and in a
       separate run at tt the divider divided at 2.0 ns and toggled twice in
       a cycle at 2.5 ns.
   * - 7
     - The prescaler is modelled as a one-bit divider, MC has no setup or
       hold, and MC never changes in the bench. A fault that swaps MC with the
       other input of the merged gate changes nothing that a check can see.
     - medium
     - The prescaler holds two state bits, MC has setup and hold against CLK,
       the start key names both state nets, and the bench changes MC once per
       output cycle. The fault joins MC to the data node of the first latch.
       See the ERDIV architecture, sections 4.4 and 9.
     - Open, to be carried by erdiv_tspc_prescaler23_1, judged by the logic
       check at tt and ss and by the spec row tspc_prescaler23_mode_change,
       with the modulus fault failing logic.
   * - 8
     - A chain run 5% past one constraint at a shorter period breaks the
       binding constraint first. For the AND2 at p5k1 in Table I of
       "Improving robustness of dynamic logic based pipelines" the five
       bounds are 131.9, 103.2, 95.6, 75.4 and -80.5 ps. RST 5 is at or below
       zero for every AND2 row, and the frequency code gives the paper's
       F_N,DOE for 9 of its 12 rows.
     - medium
     - Each constraint is probed at the conservative period by shrinking only
       its own interval to 95%. A bound at or below zero is reported as not
       binding. The Table I test keeps all twelve rows and lists OR8 (5, 3),
       OR16 (10, 7) and OR16 (7, 5) as misses. See the ERDIV architecture,
       sections 8.2 and 8.3.
     - Open, to be carried by the constraint code, with unit tests on Table I
       that include a negative RST 5 case.
   * - 9
     - A DC operating point sets the state of a bistable cell by convergence,
       not by the stored bit, so a leakage entry can belong to the wrong
       state.
     - medium
     - The state is written with clock edges, the clock is parked, and the
       current is read by transient after a fixed time. The stored state is a
       column of the table. See the ERDIV architecture, section 8.6.
     - Open, to be carried by the leakage table, with a test that both stored
       states of sg13g2_dfrbp_1 appear and one entry compared with a hand
       calculation from the devices' off current.
   * - 10
     - The lowest TSPC clock rate was to be measured at ss, but at 125 °C the
       fast process leaks most. A divider that divides down to 100 kHz at ss
       does so only down to 3 MHz at ff.
     - medium
     - The lowest rate is measured at 125 °C on tt, ss, ff, sf and fs, and
       the worst is published. See the ERDIV architecture, section 4.4.
     - Covered by the lowest-rate study (``make study``), which runs both
       TSPC cells at 125 C on all five models, at three duty cycles and, for
       the flip-flop, two data patterns, and publishes the worst. At the
       cells' present sizes ff is the worst, 2.21 MHz for the divider and
       6.85 MHz for the flip-flop, against 51.4 and 172 kHz at ss. The test
       of its report fails once a schematic changes.
   * - 11
     - The channel between 0.74 um NMOS and 0.75 um PMOS rows holds about
       four Metal1 rows, and gate contacts take up to two of them, while a
       DOE NAND2 needs three nets over the same columns. A wider cell adds
       columns, not rows. The stock Metal2 tracks of the flow lie every
       0.42 um in x, while the cell pins lie on 0.48 um columns.
     - medium
     - Devices wider than about 0.6 um are folded, the router reports the
       tracks each cell needs against those available, and the block uses
       tracks of 0.48 um in x and 0.42 um in y. See the ERDIV architecture,
       sections 3.4 and 7.
     - Partly covered. Instead of four fixed tracks, the channel is sized
       for each cell by track windows (finding 13), and a device is folded
       only where it is wider than its row's limit in the window kept.
       erdiv_domino_and2_p5k1_1 is drawn in the window 1.26 to
       2.10 um, with NMOS fingers of up to 0.54 um and PMOS fingers of up to
       0.96 um, and needs 3 tracks of 3 with one Metal2 crossing (from
       ``make`` on this machine). The track report in tests/test_route.py
       prints tracks needed against available for every cell, and the cell
       passes the drc and lvs checks of signoff. erdiv_doe_nand2_p5k1_1, at
       the sizing of section 5, was first short of tracks in every window
       (six needed, four at most). The placer now keeps the least dense row
       orders for pairing, the NAND2's NMOS stays unfolded at 0.45 um, and
       the router searches on past assignments whose Metal2 crossings from
       one row lie two lanes apart. The cell is drawn in the window 1.26 to
       2.52 um with four tracks of four and six Metal2 crossings, 10.08 um
       wide, and passes drc, abutment, lvs, pex, lef, original and logic.
       tests/test_place.py and tests/test_route.py cover the ranking and the
       crossing count, and test_doe_nand2_draws_in_four_tracks the cell.
       No cell needed a wider frame or a second channel.

2 Second-round findings on the plan
-----------------------------------

After the first cell was drawn and measured, the ERDIV architecture changed in
sections 3.3, 3.4, 4.1, 4.4, 4.6, 5, 6 and 7. The plan's design review gives
five findings on the changed sections in a second round, numbered 12 to 16.
Their layout figures come from the kit's rules. Table 2 lists them with those
numbers and in the same columns as Table 1.

.. list-table:: Table 2. Second-round findings on the plan
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 12
     - A compressed series stack has its gates 0.31 um apart, while a
       centred gate pad is 0.30 um wide. Pads on one track are then 0.01 um
       apart, and pads on neighbouring tracks sit 0.095 um from the next
       poly line (Gat.b). A stack aligned with a contacted PMOS pair, such as
       the node and CLKD gates of the DOE NAND, needs a gate pitch of
       0.51 um.
     - high
     - A stack is compressed only where every gate keeps a legal pad, with
       pads offset on tracks two apart or pads on the end gates only. A stack
       aligned with a contacted pair keeps full lanes, and the candidate loop
       draws both forms. See the ERDIV architecture, section 3.3.
     - Open. The generator draws every series stack at full lanes today
       (lanes 0.34 um apart, a gate pitch of 0.68 um), so no two pads
       collide. The sizing sweep drew every point at full lanes too, so the
       stack's two inner nodes carry a contact each. Compressed stacks are to
       be judged by the drc and lvs checks of signoff on every cell and by
       the track report naming the form kept. Listed as
       project:review:12_compressed_stack_pads.
   * - 13
     - Channel tracks on the 0.42 um pin rows cannot leave 0.9 um fingers in
       both rows with three tracks. Tracks at 1.26 to 2.10 um leave 0.54 um
       NMOS and 0.96 um PMOS fingers.
     - medium
     - Each window of tracks sets the finger limit of each row separately,
       both three-track windows are tried, and the track report prints both
       limits. See the ERDIV architecture, section 3.4.
     - Covered by the generator. test_windows_and_finger_limits in
       tests/test_route.py compares the four windows with a hand calculation
       from the rules. Four tracks at 1.26 to 2.52 um leave
       0.54 um NMOS and 0.54 um PMOS fingers, 1.26 to 2.10 um leaves 0.54 and
       0.96 um, 1.68 to 2.52 um leaves 0.96 and 0.54 um, and 1.68 to 2.10 um
       leaves 0.96 and 0.96 um. test_window_row_limits places a track at
       each row's limit and 0.005 um past it. The track report of every cell gives the window,
       both finger limits, the tracks used and the width
       (test_track_report_every_cell, test_fingers_within_window_limits), and
       the generator benchmark (``make bench``) runs every window for every
       case.
   * - 14
     - Internal Metal2 off a column centreline blocks both neighbouring
       columns, because Via1_YY carries Metal2 of 0.20 by 0.29 um and M2.b is
       0.21 um (0.41 um centre to centre). A pin of two lanes crossed by
       another net's Metal2 can be left with no Via1 on the track grid, and
       the block then fails to route.
     - high
     - Internal Metal2 lies on column centrelines only, every pin keeps a
       crossing whose Via1 clears internal Metal2, and pin access is checked
       in OpenROAD before the block is routed. See the ERDIV architecture,
       section 3.4.
     - Covered in the generator, open in the block. Internal Metal2 is drawn
       on column centrelines only, with a Metal1 bridge from the contact to
       the column, and tests/test_pins.py::test_metal2_on_column_centrelines
       checks every cell. Every pin keeps a grid crossing whose Via1_YY
       (Metal2 0.20 by 0.29 um, read from the kit's tech LEF) clears other
       nets' Metal2 by M2.b, and the generator rejects a candidate with a
       blocked pin. test_every_pin_keeps_a_clear_site checks every cell.
       test_site_clearance_limit passes at 0.21 um and fails at 0.205 um with
       the shapes in both orders. test_site_clearance_beside places another
       net's Metal2 in the pin's column and in the next one, and
       test_own_metal2_does_not_block shows that the pin's own Metal2 leaves
       the site clear. In the block, the pin-access step of the flow's
       detailed router reached every pin of every ERDIV instance with a
       Via1 access point before routing (234 access points generated, 132
       valid by via, none planar, no pin without one), and routing ended with
       no violation, in the run of .ci/run on a clean clone (2026-12-20).
   * - 15
     - In a held-node model, B is unknown while A = 1 and the node is
       precharged. The plan could be read as holding the node at 1 in that
       case.
     - medium
     - The model writer makes the node unknown when the pull-down is unknown
       and the node is not already 0, and the plan now says so. See the
       ERDIV architecture, section 6.
     - Already handled by the writer. test_unknown_clock_or_input in
       tests/test_verilog_chain.py drives A unknown with B high, and B
       unknown with A high, over a precharged node while CLK is high and
       expects X unknown, drives B unknown with A low and expects X low, and
       drives both inputs unknown after a discharge.
       test_unknown_inputs_give_known_output_where_circuit_does in
       tests/test_verilog_review.py drives A unknown and floating with B low
       and after a discharge, and CLK unknown with the pull-down off and on.
   * - 16
     - Section 6 of the plan reads a minimum CLK-low time from Liberty, but
       section 5 gave pulse widths only to the flip-flop and made the DOE CLK
       a pin with capacitance only.
     - medium
     - Every Domino and DOE cell carries min_pulse_width low and high on CLK
       at tt and ss. The low width is the time a discharged node takes to
       return to 90% of VDD at the largest load. See the ERDIV architecture,
       section 5.
     - Open, to be carried by the characteriser and judged by the arcs check
       of signoff, which simulates each pulse width and 30% short of it.
       Listed as project:review:16_clk_pulse_widths.

3 Further cases
---------------

Five further cases concern the Verilog models, the input constraints in
Liberty, the hold bench of the parked-clock cells, the prescaler bench and the
block flow. The first is fixed for the Domino AND2. For each of the others the
rule that its part must follow is stated, and the case stays on the pending
list until that part is built. Table 3 lists the cases, numbered on from
Table 2.

.. list-table:: Table 3. Further cases
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 17
     - The Verilog models lose data in the library's own three-phase
       pipeline. In a Domino chain that carries a one, CLK1 is high from 0 to
       T/2, CLK2 from T/3 to 5T/6 and CLK3 from 2T/3, and the output of stage
       1 falls just after T/2. The real stage 2 has already discharged its
       node, so its X stays high until 5T/6 and stage 3 evaluates to 1. A
       model of A & B & CLK lets that X fall just after T/2, so stage 3 sees 0
       and the one is lost. In a DOE chain the model's output rises falsely
       when its input falls.
     - high
     - The Domino AND2 model keeps the dynamic node as state. The node is set
       while CLK is low, cleared while CLK is high with A and B high, and held
       otherwise, and X is derived from it. The DOE NAND2 model follows the
       same pattern with the DOE cell.
     - Fixed for the Domino AND2. tests/test_verilog_chain.py simulates a
       ten-stage chain of the AND2 model on three overlapping phases in
       Icarus Verilog, with the combinational model A & B & CLK as a foil
       that must lose the one. The case is kept in the sign-off
       configuration as the planted fault combinational_domino_model, a
       patch to the model writer that the chain test must catch. The DOE
       NAND2 model keeps the same node, and tests/test_verilog_doe.py runs a
       ten-stage chain of it (benches/model_chain_doe_nand2.v), which
       carries every bit, against a combinational foil, which loses the
       pattern from stage 2.
   * - 18
     - Liberty has no input timing checks for the Domino and DOE cells. In a
       Domino AND2 with B high, A should be 0 in a cycle, but a late path
       makes it fall 60 ps after CLK rises. If the node has discharged by
       then, X stays high until precharge, and with only delay arcs in
       Liberty, timing analysis has nothing to report. A DOE gate has the
       same gap, where A rising after CLKD makes Y go high and then fall.
     - high
     - The characteriser writes setup and hold of every Domino and DOE input
       against the rising edge of CLK, and a setup of every DOE input against
       the rising edge of CLKD.
     - Open, not built. To be carried by the characteriser and judged by the
       arcs check of signoff, which simulates the cell at each setup and
       hold and 30% short of it. Listed as
       project:review:18_input_setup_hold.
   * - 19
     - The hold bench never parks the clock low, where a TSPC node floats. In
       a rising-edge TSPC flip-flop the node before the output inverter
       floats while CLK is low. With the feedback on that node missing from
       erdiv_tspc_dff_park_1, the bench passes with CLK parked high, and in
       standby with CLK parked low the cell loses Q.
     - high
     - For every parked-clock cell the hold bench parks the clock low and
       high, from each stored state, changes each input both ways after
       parking, and judges the storage nodes as well as the outputs.
     - Open, not built. To be carried by the hold bench of the parked-clock
       cells. Listed as project:review:19_park_hold_both_phases.
   * - 20
     - The mode-change row of the prescaler names no input rate. At 5 GHz MC
       has at most 200 ps to settle, and a bench at 1 GHz never exercises
       that.
     - medium
     - The mode-change bench runs at the lower of the two maximum rates with
       MC held, at tt and ss, and MC changes a stated delay after the output
       edge.
     - Open, not built. To be carried by the bench of
       tspc_prescaler23_mode_change. Listed as
       project:review:20_mode_change_rate.
   * - 21
     - The flow may buffer CLKD apart from CLKE, and no check would see the
       skew. A 60 ps buffer on CLKD alone makes Y pulse during precharge into
       the evaluation of the next stage.
     - high
     - The CLKE and CLKD nets are dont_touch in the block flow and in the
       instructions for users. The lag and precharge-peak benches take the
       parasitics of those nets from the routed block at the DOE pins.
     - Partly covered. The block flow sets dont_touch on the six phase nets
       before floorplanning and keeps the phases ideal through the tree
       step, and the routed block has each phase port wired straight to its
       CLK or CLKD pins (Table 7). The block's constraints check at every
       DOE stage that CLKD rises after CLK and falls no later than it, and
       tests/test_block.py::test_clkd_late_fall_caught_just_past_slack and
       test_clkd_early_rise_caught_just_past_slack pass 5 ps inside each
       slack and fail 5 ps past it. The benches of delayed_clock_fall_lag
       and the precharge_peak rows with the routed parasitics wait for the
       delayed-clock cell. Listed as project:review:21_clkd_dont_touch.

4 Review of the held-node Verilog models
----------------------------------------

Case 17 changes the plan's Verilog models. A Domino or DOE model keeps its
dynamic node as state, set while CLK is low, cleared when CLK is high and the
pull-down network conducts, and held otherwise. A Domino output is the inverse
of the node and a DOE output is CLKD and the node. The change was given, with
the requirements only, to a separate review that wrote its own models to the
changed plan and tried to break them in Icarus Verilog and, for the circuit
side, in schematic-level ngspice runs at tt with sizes of its own choosing
(not the library's). Table 4 lists what it found. The held-node Domino AND2
and DOE NAND2 models are built.

.. list-table:: Table 4. Cases against the held-node models
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 22
     - A DOE model Y = CLKD & node pulses high when CLKD falls after CLK,
       also when both fall in the same time step but a user's bench applies
       CLKD after CLK (175 wrong samples of 400 in a ten-stage DOE chain).
       The transistors tolerate a short lag (Y peaked at 9 mV for 50 ps and
       0.61 V for 80 ps, with the next node held above 1.13 V) and fail only
       beyond about 90 ps, so the plain gated model reports failures that
       the circuit does not have, while a model gated by CLK as well hides
       every lag.
     - high
     - Y = CLK & CLKD & node, with Y unknown when CLKD stays high longer
       than a characterised lag after CLK falls, filtered so that shorter
       overlaps are ignored.
     - Partly covered. The DOE NAND2 model makes Y unknown whenever CLKD is
       high while CLK is low, so a late CLKD fall gives unknown samples,
       never a wrong level (tests/test_verilog_doe.py). The filter that
       ignores overlaps shorter than the characterised lag waits for the
       delayed-clock cell, and the chain with CLKD falling one step after
       CLK is a listed miss. Listed as project:review:22_doe_model_late_clkd.
   * - 23
     - The model precharges in zero time. The circuit needed more than 40 ps
       of CLK low to recharge a discharged node (50 ps was enough), while a
       model chain at a 96 ps period reported no error.
     - medium
     - A minimum CLK-low time, taken from the pulse width in Liberty, in the
       model's own code, after which a node that was low becomes unknown at
       the next rising edge.
     - Open until Liberty carries the CLK pulse widths of finding 16.
       tests/test_verilog_review.py keeps the case (CLK low for 5 ps) as a
       listed miss. Listed as
       project:review:23_model_precharge_time.
   * - 24
     - Icarus Verilog ignores timing checks, so a specify block cannot
       guard a minimum pulse or a clock lag in the chain simulations, which
       run at zero delay.
     - medium
     - Limits that a user's simulation must see go into the model's
       behavioural code, not only into the specify block.
     - Carried by the fixes of cases 22 and 23.
   * - 25
     - A model whose process is triggered by CLK and the inputs but reads a
       separately assigned pull-down net misses a discharge when CLK and an
       input rise in the same time step. A ten-stage chain never shows it,
       because its edges never coincide.
     - medium
     - The process is sensitive to the pull-down net itself, so it runs
       again when that net settles.
     - Already handled by the writer. tests/test_verilog_review.py drives
       CLK and A in the same step in both orders and with non-blocking
       assignments.
   * - 26
     - Taken literally, "unknown inputs give an unknown node" is pessimistic
       where the circuit's value is known (A unknown with B low while
       evaluating, A unknown after the node discharged, CLK unknown over a
       precharged node with the pull-down off).
     - low
     - The node becomes unknown only where the precharge, hold and
       discharge outcomes differ.
     - Already handled by the writer. tests/test_verilog_review.py and
       tests/test_verilog_chain.py drive each case.
   * - 27
     - Under the precharge rule the logic check of signoff cannot tell the
       held model from the combinational one (no mismatch in 2204 legal
       steps for either). The two differ only where an input falls while
       CLK is high, which the check leaves out by design.
     - low
     - None in the check. The ten-stage chain with the combinational foil
       is the test that tells them apart.
     - tests/test_verilog_chain.py, whose foil must lose the ones.

5 Review of the sized central cells
-----------------------------------

The fixed multiples of the Domino AND2 changed with the sizing sweep
(``make sizing``, reported in Sizing of the Domino AND2). The pull-down
devices and the foot went from 3 to 10 times the minimum device and the
output PMOS from 6 to 12, with the output NMOS at 2 and the precharge and
keeper multiples kept as the cell's parameters. The sweep's rule takes the
smallest area whose CLK to X delay into 5 fF is at most that of sg13g2_and2_1
in the same run and whose keeper holds at ss, and otherwise the fastest point
that holds. No point met it, so the fastest point was taken. The DOE NAND2 is
to take the same dynamic stage.

The requirements and the changed plan went to a separate review run with no
part in the change, once the sweep had chosen its point. It worked cases with
ngspice on the extracted netlists of the chosen point (pull-down 10, output
12 and 2), of pull-down 6 with output 12 and 2, of the first sizing, and of
the kit's sg13g2_and2_1, at tt and ss and at fs and ff at 125 C and sf at
-40 C. It reproduced the sweep's figures at tt first. Table 5 gives its six
findings, numbered on from Table 4. Its OR8 figures come from a netlist with
no layout parasitics.

.. list-table:: Table 5. Findings on the sized central cells
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 28
     - The chosen point is slower than sg13g2_and2_1 and 4.0 times its area
       (36.29 against 9.07 um2). CLK to X into 5 fF takes 96.3 ps at tt and
       150.5 ps at ss against 80.8 and 123.5 ps from A for the kit's cell,
       and A to X with CLK already high takes 84.3 and 130.9 ps. The
       fallback of the rule ignores area, and doubled it over pull-down 6
       (18.14 um2, 104.7 ps) for 8.4 ps on one figure with an ideal clock.
     - high
     - None in this change. The rule and its fallback are the
       specification's, so the fastest point that holds stays chosen. The
       sweep now reports the pipeline period, the CLK pin's charge and the
       noise margin of every point, so that another rule can be judged on
       the same run.
     - Open. The miss against sg13g2_and2_1 is
       project:sizing:domino_and2_clk_x, and the rule is
       project:review:28_sizing_rule. test_choose_* in tests/test_sizing.py
       cover the rule as it stands.
   * - 29
     - The output NMOS sets the pipeline period, and the rule never sees it.
       With the chain load at tt OUT_P is 208 ps, so T/2 > OUT_P needs a
       period of 416 ps, against 363 ps at pull-down 6 with output 10 and
       2. The NMOS stays at 2 because CLK to X times only the rising
       output. A copy of the chosen point with a 0.6 um NMOS, width edited
       and not extracted again, gives 353 ps.
     - high
     - The sweep reports the shortest period T of every point from the
       five bounds at tt. The rule is unchanged, as in 28.
     - test_shortest_period_* in tests/test_sizing.py give each bound in
       turn and a bound at zero. The rule stays open in
       project:review:28_sizing_rule.
   * - 30
     - The CLK pin grew 2.4 times over the first sizing, behind the sweep's
       ideal clock, and the energy left it out. Driven from sg13g2_inv_4
       with eight cells on the net, the chosen point takes 149.6 ps from the
       driver's input to X against 139.5 ps at pull-down 6, the clock edge
       at the pins slows to 74.4 ps (from 35.1 ps), and the driver draws
       8.71 fJ a cell and cycle (from 4.28 fJ).
     - medium
     - The sweep reports the charge into CLK over its rising edge of every
       point and the energy that a CMOS clock driver draws for it. A bench
       with a kit clock driver at a fixed fan-out is not built.
     - test_clock_capacitance_against_hand_estimate and
       test_point_figures_match_ngspice_measures. The driven clock is open
       as project:review:30_driven_clock.
   * - 31
     - The precharge time doubles at ss. With the chain load NOD_P is
       187.5 ps against 90.6 ps for the first sizing. On the same stage
       p3k1 takes 301.9 ps and p3k3 305.4 ps, so p3k3 needs a period of at
       least 872 ps at ss.
     - medium
     - The minimum CLK-low width of every Domino and DOE cell is to be
       characterised on the cell as drawn (finding 16), and the p3 variants
       are to be judged on this stage when they are built.
     - Open as project:review:31_precharge_width, beside
       project:review:16_clk_pulse_widths.
   * - 32
     - An OR8 cannot take pull-down 10 and meet its area goal of
       29.03 um2. Folded as the chosen AND2 is, its NMOS row needs 28
       gates and 71.97 um2, and with two fingers an input 48.84 um2. A
       schematic OR8 with one input switching and seven low does not
       evaluate against keeper 5 below pull-down 6 at sf and -40 C, and
       pull-down 6 leaves 25.70 um2 before the cell's edges.
     - high
     - The multiples chosen here are the AND2's and the DOE NAND2's. The
       OR8 and NOR8 take multiples of their own from a sizing run of their
       own, which includes sf at -40 C.
     - Open as project:review:32_or8_multiples, with the OR8 cells.
   * - 33
     - The hold figure of the sweep is the clock edge coupling onto X as
       CLK parks, not the keeper. The 7.6 mV of the chosen point occurs on
       the clock edge, and after 20 us X is at 0.0026 mV, so every point
       passes and the bench cannot rank them. Ramped slowly, the noise on A
       that moves X past 10% of VDD is 0.607 V at ss and 0.516 V at fs
       (1.08 V, 125 C) for the chosen point, and 0.729 V at fs for the
       first sizing.
     - medium
     - The sweep reports that noise margin of every point at ss (an input
       ramped from 0 V to VDD over 20 us with CLK parked high), and its
       report says what sets the hold figure. The fs corner is not among
       the specification's corners, so it is not run.
     - test_noise_margin_* in tests/test_sizing.py. The margin at fs and a
       limit for it are open as project:review:33_hold_margin_fs.

The review also worked cases that hold. With the keeper intact the chosen
point holds 0.25 V on A and on B for 20 us at tt, ss, and fs and ff at
125 C, with the node at 1.068 V at worst. With the keeper's gate tied to VDD,
X goes to the rail at all six corners. With A rising, B low and the inner
node discharged, the node droops 3.2% and X peaks at 15.2 mV at ss with the
chain load. A DOE NAND2 on this stage with CLKD 30 ps late peaks at 2.6 mV at
tt and ss. The bound T/6 + OUT_P > NOD_E holds for the chosen point, and the
p3k3 and p5k3 copies evaluate at sf and -40 C.

6 Review of the Liberty models of the central cells
---------------------------------------------------

The characteriser (``make lib``) writes the Liberty of both central cells at
tt and ss from the netlists of ``signoff extract``. The plan gave the DOE
NAND2 the combinational function Y = CLKD & !(A & B). On the DOE's own logic
vectors, where an input falls after the node has discharged, that function
gives Y = 1 while the transistors hold Y at 0, and signoff's logic check
failed at tt and ss. The first change modelled the node as a set-reset latch
(IQ, preset by !CLK, cleared by CLK & A & B), with Y = CLKD & IQ, clear arcs
from A and B to Y, and one CLK energy figure for a discharging cycle.

The requirements and that change went to a separate review run with no part
in it. It read the two Liberty files with OpenSTA, OpenROAD and Yosys on a
netlist of three DOE and three Domino stages on three phases of 3 ns, placed
and ran clock-tree synthesis on that netlist in OpenROAD, and ran one ngspice
deck at ss on the extracted DOE NAND2. It did not run the full flow or signoff.
Table 6 gives its findings, numbered on from the plan's third round, with the
fix made since. OpenSTA and signoff's liberty, logic and arcs checks were run
again on the fixed files at tt and ss.

.. list-table:: Table 6. Findings on the Liberty models
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 42
     - ``report_power`` crashes OpenSTA and OpenROAD (exit 139, in
       Power::evalActivity) with either file, because the DOE latch has a
       preset and a clear and no enable. The flow reports power after
       routing.
     - high
     - The latch has an enable and data instead: open with data 1 while CLK
       is low, and with data 0 (data_in !CLK) while A & B conducts, so
       enable is !CLK | (A & B). It holds otherwise, as the node does.
     - test_opensta_times_doe_input_and_reports_power in
       tests/test_liberty.py, and signoff's logic check on the DOE at tt
       and ss.
   * - 43
     - OpenSTA disables clear arcs unless sta_preset_clear_arcs_enabled is
       set, so no path from a port through A or B of a DOE stage is timed,
       and no warning says so. With the variable set, the B to Y path takes
       0.3623 ns at ss, the table's value.
     - high
     - A and B to Y are combinational, negative unate, with cell_fall only.
     - test_opensta_times_doe_input_and_reports_power and
       test_committed_doe_latch_and_combinational_arcs.
   * - 44
     - Nothing checks that A and B arrive before CLKD rises. An input that
       rises after CLKD makes Y pulse high into the next stage, and the
       timer has no setup arc to flag it.
     - high
     - A setup of each DOE input against the rising CLKD, as the plan
       already gives it (section 5).
     - Open as project:review:18_input_setup_hold.
   * - 45
     - CLK to X and CLKD to Y are combinational arcs from clock ports, so
       OpenSTA carries the clocks through every Domino and DOE output. The
       outputs count as clock nets in the power report, CTS took the X and
       Y nets as clock nets, and the X fall slew of 0.559 ns at ss shows as
       a max_transition violation only with propagated clocks.
     - medium
     - The block's constraints stop the clocks at the cells' outputs and
       keep CLK and CLKD nets out of buffering, with the block.
     - Open as project:review:45_clock_through_outputs. In the block,
       set_sense -stop_propagation on the outputs changed nothing that
       OpenSTA reports, and the outputs stay clock nets (Table 7, case 51).
       The phase nets are dont_touch and no tree is built on them.
   * - 46
     - The X fall slew at ss reaches 0.559 ns into 0.04 pF, the stated
       max_capacitance, against a max_transition of 0.4 ns.
     - medium
     - Each output's max_capacitance is the largest load at which none of
       its transition tables exceeds max_transition: 0.0275 pF for X at ss,
       0.04 pF elsewhere.
     - test_capacitance_limit_* and
       test_committed_transition_within_limit_at_max_capacitance in
       tests/test_liberty.py.
   * - 47
     - The DOE CLK energy is that of a discharging cycle on every cycle.
       A cycle in which the node stays high is overstated by 21.6 fJ at ss
       (7.2 uW for each DOE stage at a 3 ns period in OpenSTA), and when A
       rises after CLKD the discharge is also in the A to Y energy, counted
       twice (about 8.7 fJ, inferred, not simulated).
     - medium
     - None yet. A split by conditions on the edge that starts the discharge
       (CLK when A & B, CLK when !(A & B)) fails signoff's energy comparison
       at ss, which measures a CLK fall with !(A & B) after a discharge
       (8.1 fJ against 0.04 fJ stated), because Liberty's conditions see
       only the pins. The discharging figure is kept as the upper bound.
     - Open as project:review:47_doe_clock_energy.
   * - 48
     - With any latch model, OpenSTA's vectorless power gives the DOE Y an
       activity of 0, so its switching power is left out (a combinational
       copy gave 0.58 to 3.9 uW for each stage).
     - medium
     - None in Liberty, since the held node is needed for the logic check
       (the case above). Power of a block with DOE cells needs activities
       from simulation (read_vcd or SAIF).
     - Open as project:review:48_doe_output_activity.
   * - 49
     - The Domino function CLK & A & B says X falls when A falls during
       evaluation, which happens in the three-phase chain, while the cell
       and its Verilog model hold X.
     - low
     - None. The Liberty has no arc from a falling A, so timing is
       unaffected, and a latch here would bring cases 42 and 48 to the
       Domino cells too. signoff's logic walk keeps inputs rising while CLK
       is high.
     - signoff's logic check on the AND2 at tt and ss.
   * - 50
     - Neither file marks its cells dont_use. In the review's Yosys run abc
       mapped and-functions to kit cells, not to ERDIV cells, but nothing
       shows that it never would.
     - low
     - None in Liberty. The flow lists every ERDIV cell in DONT_USE_CELLS
       (the ERDIV architecture, section 7).
     - Covered by the block flow, whose DONT_USE_CELLS holds every ERDIV
       cell (tests/test_block.py::test_flow_dont_use_holds_every_cell). In
       the block review's Yosys run (Table 7), abc mapped a & b & c onto
       erdiv_domino_and2_p5k1_1 when the kit's three-input cells were
       forbidden and the list was left out, and onto two sg13g2_and2_1 with
       the list.

The review found these to hold: units (pF, ns, pJ, pW), negative energy only
on quiet CLK rises with each rise and fall pair positive, leakage states
that leave out only CLKD high with CLK low, which the DOE's legal rule
forbids, and no DOE pin taken as a latch enable or register clock in OpenSTA.

7 Review of the routed block
----------------------------

The block erdiv_block holds a ten-stage Domino AND2 chain and a ten-stage DOE
NAND2 chain on three phases of 3 ns, each DOE stage with CLKD from a port of
its phase. ``make block`` places and routes it with OpenROAD-flow-scripts. The
first run stopped in clock-tree synthesis, which built trees on the phase
nets to the Domino and DOE clock pins and then refused to move a pin of a
dont_touch net (ODB-0372). The flow now takes the six phase clocks away for
the tree step and reads the constraints again after it, so the phases stay
ideal and unbuffered. OpenSTA's set_sense -type clock -stop_propagation on
the X and Y pins, the fix that finding 45 planned, changed neither
sta::is_clock at X nor the power report's Clock group nor any path report,
so it was left out.

The requirements and the block's sources went to a separate review run with
no part in them. It read the routed run, ran the flow once more on the same
sources at 2 cores, ran OpenSTA at ss with the run's parasitics, and ran
Yosys on a small netlist. It did not run signoff or ngspice. Table 7 gives
its findings, numbered on from Table 6, with the fix made since.

.. list-table:: Table 7. Findings on the routed block
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 51
     - Finding 45 stands in the routed block. Global routing counts 28
       clock nets, the six phase nets and every X and Y net among them, and
       at ss sta::is_clock is 1 on every ERDIV output, with 98.0% of the
       power in the Clock group. With 0.05 pF loaded on an X and a Y net
       before the tree step, where the clocks are ideal, no slew or
       capacitance violation is reported and repair_design repairs nothing.
       The delivered layout's worst output slew at ss is 0.09 ns, so no
       limit is broken today.
     - medium
     - None yet. Of the constructs tried, only disabling the CLK to X and
       CLKD to Y arcs (which also drops the chains' launch) or a Liberty in
       which CLK to X and CLKD to Y are rising_edge and falling_edge arcs
       with CLK and CLKD marked as clocks took the outputs off the clock
       network. The second keeps the paths timed, and is a change to the
       Liberty models to be reviewed with them.
     - Open as project:review:45_clock_through_outputs.
   * - 52
     - Nothing in the flow saw CLKD fall after CLK. The constraints gave
       CLKD's fall at CLK's fall with ideal ports, and a 60 ps late fall on
       PH1D changed no report. With sg13g2_buf_4 on PHn and sg13g2_buf_1 on
       PHnD, CLKD fell up to 12.1 ps after CLK at ss.
     - medium
     - The constraints put sg13g2_buf_4 on every phase port and check at
       every DOE stage that CLKD rises after CLK and falls no later than it
       (set_data_check, with the rise held against the same cycle's CLK
       edge). At ss without parasitics the fall margin is 30.5 ps on phase 1
       and 22.9 ps on phases 2 and 3.
     - tests/test_block.py::test_clkd_late_fall_caught_just_past_slack,
       test_clkd_early_rise_caught_just_past_slack and
       test_clkd_checks_met_as_constrained.
       test_clkd_fall_margin_against_hand_estimate matches both margins
       within 2 ps to the slope of sg13g2_buf_4's fall table times the
       extra CLK load (30.6 and 22.9 ps).
   * - 53
     - The output constraints timed paths that the circuit does not have.
       DOMINO_OUT showed -0.34 ns at ss on a path from PH1 through the A to X
       arcs of stages 2 to 10, and DOE_OUT was checked on its precharge fall
       against the next phase's CLK rather than its CLKD. In an earlier run
       the resizer upsized an output buffer for such a path.
     - low
     - Paths through two stage inputs are false, so only paths of one stage
       are timed. DOE_OUT is constrained on the delayed clock of phase 2,
       and the outputs on their rise only, without hold.
     - The block's STA run at ss reports only one-stage paths and the CLKD
       checks (tests/test_block.py, CLKD cases).
   * - 54
     - The run in build/block-flow that the review read was older than
       the sources.
     - low
     - ``make block`` empties its run folder and runs the flow again every
       time, and ``make test`` runs it before sign-off.
     - The sign-off run of .ci/run.
   * - 55
     - The tree step's own repair_timing and its metrics run with no
       clocks, so they report nothing. A flip-flop clocked by a phase net
       would get no tree, because the phase nets are dont_touch.
     - low
     - The six phase clocks are taken away by name, so a clock of another
       port still gets its tree. The divider chain takes its own clock.
     - Partly covered. With the TSPC cells in the block, the tree step found
       DIV_CLK with 2 sinks and built its tree of sg13g2_buf_2. A flip-flop
       on a phase net would still get none (open in signoff/pending).
   * - 56
     - The datasheet gave the CLKD timing rule but not the rule that the
       CLK and CLKD nets of a DOE stage must not be buffered or resized.
     - low
     - Stated in the datasheet's section on the routed block.
     - None needed beyond the text.

The review found these to hold: each phase net joins its port straight to
exactly the CLK or CLKD pins of its stages with dont_touch set (8, 6 and 6
pins on PH1 to PH3, 4, 3 and 3 on PH1D to PH3D), no buffer on a phase, X or Y
net, port buffers only on the two chain inputs and outputs, every B pin tied
high by its own tie cell after the flow re-created them, waveforms T/3 apart
with 50% duty and CLKD rising T/4 after its phase, the constraints unchanged
by the removal and rereading around the tree step, DONT_USE_CELLS passed to
abc, dfflibmap and every resizer step, no two net names that differ only by
case, and every pin with an access point and no routing violation.

8 Review of the TSPC cells
--------------------------

The TSPC flip-flop erdiv_tspc_dff_1 and divide-by-2 erdiv_tspc_div2_1 brought
sequential Liberty models (setup and hold of D on a 4 x 4 grid, pulse widths
of CLK, a CLK max_transition of 1.263 ns), a leakage reading 2 us after a
state is written, the divider bench, the lowest clock rate study and the
divider chain of erdiv_block. The requirements and that plan went to a
separate review run with no part in them. It copied the extracted netlists
and ran ngspice on the kit's models at the specification's corners and at
tt, ff, sf and fs at 125 C, ff at -40 C and 1.32 V, and OpenSTA on the
Liberty and the block's constraints. Table 8 gives its findings, numbered on
from Table 7, with the fix made since. Where a finding names a figure of the
Liberty, it is that of the plan as it was given to the review.

.. list-table:: Table 8. Findings on the TSPC cells
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 57
     - The hold of D falling held Q for the 3 ns after the last edge that
       the trial judged, then lost it while CLK stayed high. D's fall left
       n1 at 0.46 V, and n2 drained through the second stage. At tt with
       both slews at 18.6 ps and the Liberty's -44.5 ps, Q fell 4.60 ns
       after CLK, and at ss all 16 points lost Q within 20 ns of CLK high.
     - high
     - A trial works only when n1, n2 and n3 each sit within 25% of VDD of
       a rail when it is judged, below the threshold of the device each
       drives. The hold of D falling at that point is now -34.0 ps at tt.
       Hold values of one table were equal when judged 1 ns or 3 ns after
       the last edge and with a time step of 10 or 20 ps. A first rule of
       10% of VDD gave holds 30% longer than the cell needs, which the
       sign-off arcs check refused.
     - tests/test_sequential.py::test_nodes_settled_limit, and
       tests/test_tspc_hold_long.py, in which Q holds for 20 ns of CLK high
       at the table's hold and is lost 14 ps short of it.
   * - 58
     - A path that met the setup of the Liberty as first written took up to
       35 times the tables' CLK to Q delay (1.81 to 4.81 ns at tt with D
       falling), because the trial judged only Q's level.
     - high
     - A trial works only when Q crosses 50% no more than 10% later than in
       the trial at the upper bound.
     - tests/test_sequential.py::test_judge_push_out_limit.
   * - 59
     - At ss with D at 2.5 ns and CLK at 1.263 ns, the trial at the upper
       bound of +0.6 ns was itself slow (0.681 ns against 0.496 ns when
       settled), so the push-out rule took a slow reference.
     - medium
     - The upper bound of setup and hold is 1.5 ns, and 9 steps keep the
       answer within 4.1 ps.
     - A check that the reference trial agrees with a later one within 2%
       is not built.
   * - 60
     - Written setup and hold values failed the plan's own verdict when run
       again at a time step of 5 or 2 ps, because Q was still moving when
       it was judged.
     - medium
     - Removed with its cause by the rule of finding 57.
     - A second run of the written values at a finer step is not built.
   * - 61
     - A CLK max_transition of 1.263 ns holds at tt at 25 C and at ss at
       125 C only. The divider's largest working clock slew was 1.07 ns at
       tt at 125 C, 0.56 ns at ff at 125 C and 0.42 ns at ff at 125 C and
       1.32 V, and two flip-flops in series failed 6 to 10 of 17 cycles at
       1.263 ns at tt, fs and ff at 125 C.
     - high for the library, low for the block, whose clock slew is under
       0.15 ns
     - None in the Liberty, whose corners are tt and ss. The datasheet gives
       the limit with the conditions it holds for and the figures above.
     - Open in signoff/pending until a fast corner is characterised.
   * - 62
     - The leakage read 2 us after a state is written is not what a parked
       clock draws. Parked with CLK high the divider drew 6.47 uW at tt and
       2.55 uW at ss, and with CLK low 30.9 nW at tt. At ss the flip-flop
       lost Q 4.6 us after being parked with CLK high, D low and Q high.
     - medium
     - None in the Liberty, which gives the state that a running clock
       writes. The datasheet states that the clock must not be parked and
       gives these figures. The parked-clock variants of the second release
       add static feedback.
     - Replaced in the fourth round (findings 69, 71 and 76). The Liberty
       now gives the steady figure of every state, the datasheet's section
       on standby leakage gives the states that are lost and after how long,
       and tests/test_tspc_leakage.py compares every TSPC state with a 5 ms
       transient. The tool item on signoff's DC comparison is withdrawn,
       because that comparison measures the steady state that a park reaches.
   * - 63
     - The lowest clock rate study hid worse cases. With D changing 0.2 ns
       after each rising edge, the flip-flop needed 4.61 MHz at ff (against
       the published 1.41 MHz), and 6.85 MHz at 75% duty. The divider with
       CLK high for 25% of the period needed 2.50 MHz at ff.
     - high for the published figure
     - The study runs both data patterns and duty cycles of 25, 50 and 75%,
       and publishes the worst case (6.85 MHz for the flip-flop and
       2.21 MHz for the divider at ff). The study's clock is now a
       straight-line source, because ngspice stepped over edges of a pulse
       source in 46 edges of an earlier run, and the divider's figure at 25%
       duty is 2.21 MHz rather than the review's 2.50 MHz.
     - tests/test_lowest_rate.py and the study's report.
   * - 64
     - OpenSTA reports a required pulse width of 0 on the divider, which has
       no data pin, and the Liberty has no minimum period. A clock of the
       minimum high and low widths back to back stopped the divider, and a
       divider-to-port path passed OpenSTA at 0.15 ns at tt, where the
       bench shows no division at 6.67 GHz.
     - medium
     - None yet. A minimum period on the divider's CLK, or a check of the
       divider's clock of the project's own, is needed.
     - Open in signoff/pending.
   * - 65
     - The block's fast Liberty list holds the ss file, so the divider's
       hold into the retimer is timed with ss figures. The simulated margin
       was 47 to 50 ps at ff at -40 C and 1.32 V, against 102 ps in STA.
     - low
     - None until a fast corner is characterised. The skew between two
       cells on one small tree is small against that margin.
     - Open in signoff/pending.
   * - 66
     - The divider's maximum rate depends on the bench's clock and load.
       With a clock slew of 50 ps it fell to 4.59 GHz at tt and 3.04 GHz at
       ss, and into 40 fF Q did not swing fully at 2 GHz at tt.
     - low
     - The datasheet states the bench's clock and load with the rates.
     - None needed beyond the text.
   * - 67
     - With a clock slew of 1.263 ns at tt, a dip of the clock to 50.6% of
       VDD, which never crosses 50%, toggled the divider.
     - low
     - Stated in the datasheet's clock requirements.
     - None needed beyond the text.

The review found these to hold: the pulse width verdicts have no holes
between -0.5 and 1.0 ns, bisection answers less one step fail, the divider's
rate search has no hole at 1% steps from 3.0 to 7.96 GHz at tt and from 2.0
to 5.0 GHz at ss and reproduces 5.19 and 3.19 GHz, 100 output cycles at the
maximum rate still divide, the divider divides from every start state tried,
the divider divides with clock slews of 1.263 and 1.642 ns at tt and ss,
the block's hold slack in STA lies below the simulated margins at tt and ss,
and the 2 us leakage matches the Liberty within 1%.

9 Fourth round: standby leakage, pins on the stock tracks and the release 2 budget
----------------------------------------------------------------------------------

Section 8.6 of the ERDIV architecture now takes the steady state that a parked
cell reaches as its standby leakage, section 3.5 puts antenna areas on every
pin, and section 11 starts from the figures measured on release 1. Sections
3.4 and 7 keep each cell's own Metal2 at least 0.41 um centre to centre from
every pin's Via1 window, test pin access at each of the seven offsets at which
the stock tracks fall within a cell, and route the block on the stock tracks.
The change went with the requirements to a separate review with no part in
it, which worked cases against the plan's own figures, the kit's files and
trial configurations of signoff, and the fixes went to a second review run of
the same kind.

Table 9 gives the findings of both runs, numbered on from Table 8, with the
fix now in the plan. Findings 72 to 76 concern the fixes.

.. list-table:: Table 9. Findings of the fourth round
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 68
     - At release 2 CI runs past 60 minutes. At the measured 0.33
       core-seconds a run, the 6,600 delay points and 4,680 constraint runs
       take 31 minutes on 2 cores against a line of 17 minutes, and six
       faults take at least 5 minutes against a line of 3. The five faults
       of release 1 took most of 523 s, and one of them characterised the
       whole library again. The steady leakage points had no line, and the
       total came to 71 to 74 minutes.
     - high
     - The release 2 cells take 4 x 4 indexes, and a fault rebuilds only
       what lies downstream of its patch. The constraint search at ss starts
       from the result at tt. The chain probes and the chain runs at ss,
       which are reported and do not gate CI, run in ``make study``. The
       characteriser is to reach 0.2 core-seconds a run before the OR8 cells
       are added, and the budget is recounted with a line for leakage, to
       59 minutes in all. See the ERDIV architecture, sections 9 and 11.
     - Open in signoff/pending as project:review:68_release2_budget until
       the release 2 cells are characterised and the step times that CI
       prints under ``taskset -c 0,1`` are read.
   * - 69
     - A hold bench of 20 us cannot show that a TSPC ``_park`` cell holds
       through a park of any length. The base divide-by-2 draws 55 to 89 pW
       2 us after the park and reaches its steady state only after 0.5 to
       1 ms with CLK low, so a ``_park`` cell whose feedback is too weak, or
       missing, passes a bench of 20 us.
     - high
     - Every state of a ``_park`` cell is judged at its steady state, by a
       DC point set from the written state, at tt and ss in the spec rows and
       at ff, 1.32 V and 125 C in the leakage study. The base divide-by-2
       runs through the same bench as a case that must fail. See the ERDIV
       architecture, section 4.6.
     - Open in signoff/pending as project:review:69_park_steady_state until
       the parked-clock cells and their hold bench exist. Note that the
       study's leakage table (``make leakage``) already judges the base TSPC
       cells at the steady state and shows which states they lose.
   * - 70
     - OpenSTA uses cell_leakage_power for every state that no when group
       covers. An OR8 lists 10 of its 256 input states for each clock phase,
       so at an input duty of 0.5 the listed states carry 3.9% of the
       standby figure, and a cell_leakage_power that is missing or not
       steady is 25.6 times low.
     - medium
     - The cell_leakage_power of a wide cell is the mean over every input
       state, taken from one steady state for each count k of high inputs
       and weighted by C(8, k)/256. See the ERDIV architecture, section 5.
     - Open in signoff/pending as
       project:review:70_wide_cell_leakage_weighting until the OR8 and NOR8
       cells exist.
   * - 71
     - Nothing compares half of the TSPC leakage states. At the steady state
       the flip-flop settles to Q = 0 with CLK low and follows D with CLK
       high, so ``signoff run`` notes 4 of the flip-flop's 8 states and 2 of
       the divider's 4 as not compared. A writer that put the 2 us figure in
       those states, 350 to 560 times low, would pass CI.
     - medium
     - The project's own test compares every state that the command leaves
       out with a 5 ms transient of that state, and the plan no longer says
       that the command computes every state. See the ERDIV architecture,
       section 8.6.
     - tests/test_tspc_leakage.py::test_liberty_state_against_long_transient
       compares every TSPC Liberty leakage state at tt and ss with a 5 ms
       transient written apart from the characteriser.
       test_agreement_rejects_twice_and_just_past in the same file fails a
       figure twice the true one and one just past the tolerance.
   * - 72
     - A study cell with drawn checks only could pass neither configuration.
       On a study configuration ``signoff run`` also runs the logic, liberty,
       arcs and routed checks and stops with an error on each (no corner in
       the configuration, no routed.odb), and a bench of the sign-off
       configuration cannot name a cell outside library.cells. The change
       also broke the requirement that CI characterises every cell and
       places every row cell in the block.
     - high
     - Withdrawn. Every sizing is a cell of the library, characterised and
       placed in the block, and the budget is met by the measures of finding
       68. See the ERDIV architecture, section 1.1.
     - The 30 spec rows of the study sizings, which stand in
       signoff/pending until those cells are drawn
       (project:review:72_study_sizings_in_ci).
   * - 73
     - A fault whose build rebuilds only its own cell would miss the
       prescaler fault. The generator writes the patched schematic to
       build/cells but draws from the committed cells/NAME.spice, and
       signoff reads the committed schematic, so lvs and logic see a clean
       prescaler and only the rebuilt check differs.
     - high
     - A fault's build rewrites the committed views that signoff reads,
       first the schematic and then the layout drawn from it. A test checks
       that the fault's copy of those views differs from the clean one. See
       the ERDIV architecture, section 9.
     - Open in signoff/pending as project:review:73_fault_rebuilds_views
       until the prescaler and its modulus fault exist.
   * - 74
     - A rule that asks for a Via1 on a Metal2 track at all seven offsets
       rejects the kit's own pins. OpenROAD snaps the core to 0.48 um, so
       the stock Metal2 tracks fall at 0 and at 0.06 to 0.36 um within a
       cell. The B pin of sg13g2_nand2_1, 0.29 um wide, catches a track at 5
       of the 7 offsets with the via centred on the pin, and at 1 of 7 with
       the Via1_YY landing inside it. The kit's cells route because detailed
       routing reaches pins off the track.
     - medium
     - No pin needs to catch a track at every offset. Internal Metal2 stays
       at least 0.41 um centre to centre from every pin's Via1 window, and
       pin access is tested in OpenROAD with each cell at all seven offsets.
       See the ERDIV architecture, section 3.4.
     - tests/test_pin_access.py::test_every_pin_reached_at_every_offset
       places every drawn cell at all seven offsets on the platform's stock
       tracks and runs OpenROAD's pin access, and
       test_blocked_pin_reported_without_access fails a pin that no via can
       reach. erdiv_block is routed on the stock tracks. Both ran on the
       cells of the channel style and again on the cells drawn on the kit's
       rows (``make`` and ``make pin-access`` of 2026-12-21), where the
       divider's CLK led to finding 82.
   * - 75
     - The budget rows were already full by their own counts. Counted as
       release 1 was, 17 cells give 3,080 delay points and about 1,940
       constraint runs, which take 27.6 core-minutes against a line of 24.
       The chains alone, at 7 runs each, take 20.2 core-minutes against a
       bench line of 20 minutes.
     - medium
     - The budget is recounted for 29 cells, with the chain probes moved to
       ``make study``. See the ERDIV architecture, section 11.
     - Open in signoff/pending as project:review:75_budget_recount until CI
       prints the counts of release 2.
   * - 76
     - The leakage test's must-fail case was off by a factor of ten and was
       judged against the same kind of DC point that made the figure, so it
       showed neither a second source nor a factor of 2.
     - medium
     - The reference is a 5 ms transient of the state, and the must-fail
       cases are twice the true figure and just past the tolerance. See the
       ERDIV architecture, section 8.6.
     - The test of finding 71, whose reference is a 5 ms transient of the
       state, with cases at twice the true figure and just past the
       tolerance that must fail.

A settling test on the transient alone (the current changing by less than 1%
over the last tenth of the run) could take the early plateau of a TSPC cell
for its steady state, so section 8.6 no longer uses one. It reads the steady
state by a DC point and checks one state of each TSPC cell against a 5 ms
transient. The antenna areas, worked through a Domino input whose gate is
folded into chains against the kit's LEF, showed no fault. The TSPC flip-flop
parked with CLK high while D goes 0, 1, 0, for a ``_park`` state with two DC
solutions, showed no case that changes Q.

10 Review of the steady-state standby leakage
---------------------------------------------

The characteriser now gives every Liberty leakage state at the steady state
that the cell reaches once its clock is parked, from a DC operating point
whose inner nets start from the end of a 10 us park, and it counts the power
of the input sources as well as the supply. The leakage study
(``make leakage``) reads every state of every cell the same way beside the
kit's sg13g2_dfrbp_1 and sg13g2_and2_1, with a 5 ms park as a check. The
requirements and that change went to a separate review run with no part in
it, which took every one of the 57 states to its DC point and to parks of
20 ms to 2 s on copies of the extracted netlists, at tt 1.20 V 25 C, at ff,
fs and sf at 1.32 V and 125 C, at ss 1.08 V 125 C, and on the TSPC cells from
-40 to 125 C.

Table 10 gives its findings, numbered on from Table 9, with the fix taken.

.. list-table:: Table 10. Findings on the steady-state standby leakage
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 77
     - A floating TSPC node settles where its leakage balances, and that
       balance moves with temperature, so the TSPC cells draw most when
       cold, at no corner of the Liberty or of the study. At tt 1.20 V the
       divider's state !CLK&!Q draws 30.89 nW at 25 C, 133.6 nW at 0 C and
       1.683 uW at -40 C. At fs 1.32 V -40 C the flip-flop's state
       !CLK&!D&!Q draws 9.289 uW after 15 ms, 15.6 times the greatest entry
       of the study at ff 125 C. The same supply rise from 1.20 to 1.32 V
       raises the divider's figure 9.8 times.
     - high
     - The study also takes every state to its steady state on the five
       process models at -40, 0, 25, 85 and 125 C, all at 1.32 V, and the
       datasheet gives each cell's greatest entry over that scan. The
       Liberty of tt 25 C is no bound on the TSPC standby power below
       25 C, and no cold Liberty is written.
     - Table 5 of the Standby Leakage study, and
       tests/test_leakage_study.py::test_scan_covers_the_cold_fast_nmos_corner.
       A cold Liberty is open in signoff/pending as
       project:review:77_cold_standby.
   * - 78
     - Nothing checks that a DC point is a stable one. With tighter
       tolerances the flip-flop's state CLK&D&!Q at tt 1.20 V -40 C lands on
       4.196 uW, which a transient leaves within 1 us for 2.445 uW, and the
       divider parked with CLK high at sf 1.32 V 125 C oscillates with a
       period of about 130 ns about its DC point of 18.15 uW, while a 20 ms
       park averages 17.73 uW. With the project's options no study corner
       met such a point.
     - medium
     - The study compares every state at tt and ff with its 5 ms park and
       prints the largest gap, and CI compares every TSPC Liberty state at
       tt and ss with a 5 ms park written apart from the characteriser. A
       check that pushes every net 10 mV off the DC point and runs 1 ms was
       tried and not taken, because it called the divider's CLK-high state
       at tt -40 C unstable (a slow floating net still 8.86 mV off) and
       passed the oscillating sf state, whose 130 ns swing Gear damps at
       steps of 5 us.
     - tests/test_tspc_leakage.py::test_liberty_state_against_long_transient
       and Table 3 of the study. A stability check is open in
       signoff/pending as project:review:78_dc_point_stability.
   * - 79
     - On the fs models a discharged Domino or DOE node whose inputs have
       fallen settles part way up, with the output inverter half on. The
       AND2's state !A&!B&CLK with the node low draws 125.9 nW at fs 1.32 V
       25 C (dyn at 0.323 V) against 256 pW with the node high, and the
       DOE NAND2's state !A&!B&CLK&CLKD with the node low draws 250.7 nW at
       fs 1.32 V 125 C, 4.95 times the study's greatest entry at ff.
     - medium
     - The scan of finding 77 holds fs, so these states stand in the
       study's table of greatest entries. The Liberty corners (tt 25 C and
       ss 125 C) lose the low node to the node-high figure, so their groups
       stand. A Liberty at fs would need groups of its own for the
       node-low states. The parked-clock variants hold the node low.
     - Table 5 of the Standby Leakage study. The node-low states stand in
       signoff/pending under project:park.
   * - 80
     - The figure counts the power of the input sources, while section 8.6
       of the ERDIV architecture defines it as the supply current times
       VDD. At tt the two differ by 1.35 times or more in 17 of 53 states,
       most in the AND2's state A&B&CLK (201.0 pW against 75.1 pW).
     - low
     - The library keeps the count of every source, which the kit's own
       Liberty of sg13g2_and2_1 and signoff's arcs check both use, and the
       datasheet and the study say so. A block of two sg13g2_and2_1 driving
       the AND2 in A&B&CLK drew the sum of the three cells' figures, so
       nothing is counted twice.
     - tests/test_leakage_study.py::test_kit_cell_against_the_kit_liberty.
       The plan's wording is open in signoff/pending as
       project:review:80_plan_leakage_sources.
   * - 81
     - The written study said "supply power" in two places after the
       generator's text had changed.
     - low
     - The study is written again whole by ``make leakage``.
     - None beyond the hash test, which catches a changed netlist but not
       changed prose.

The review found these to hold. The DC point from the end of the 10 us park,
a DC point from the written state and a 20 ms park agreed within 0.1%, with
nets within 1 mV, in all 57 states at all five corners of the review, but for
the oscillating sf state of finding 78. Twelve random starts for each TSPC
state at tt, ss and ff found one solution each time, and gmin from 1e-12 to
1e-18 moved nothing at tt. Every one of 1,656 DC runs converged, with every
net between -0.2 uV and VDD plus 0.1 mV. No input source gave negative power
in 245 states, and at ff the inputs add at most 7%. The ss Liberty's
63.02 nW (flip-flop, CLK&D&!Q) and 2.549 uW (divider, CLK&Q) matched.

11 Findings on the dense engine
-------------------------------

The generator now draws every cell on the rows of sg13g2_nand2_1 with the
kit's gate pitch, writes folded series stacks as parallel chains, and routes
the whole cell on a grid (sections 3.2 to 3.4 of the ERDIV architecture).
Findings 34 to 41 of the plan's review concern that engine and were held
back until it was built. Table 11 gives each with the test or run that now
covers it. Finding 82 came from the pin access test on the stock tracks while
the cells were drawn again.

.. list-table:: Table 11. Findings on the dense engine
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - 34
     - Characterisation breaks its budget line at release 2 (about 160
       delay arcs and 260 constraint arcs, 90,300 runs on a 5 x 5 index).
     - high
     - Constraints at the middle slew, 4 x 4 indexes for the OR8 and NOR8
       sizings, and wide-cell leakage on a reduced set of states. See the
       ERDIV architecture, sections 5 and 11.
     - Open in signoff/pending as project:review:34_release2_budget until
       the characteriser carries the release 2 cells.
   * - 35
     - A 0.24 by 0.24 um input pad is under M1.d and smaller than a
       Via1_YY's Metal1 landing, and nothing checked the landing against
       M1.b.
     - medium
     - Each input port has one pad of 0.29 by 0.43 um, and the generator's
       own check requires a Via1 site whose landing clears other nets'
       Metal1 by M1.b (section 1.3 of the datasheet).
     - signoff drc on every cell;
       tests/test_pins.py::test_site_metal1_clearance_limit with a landing
       just inside and just past M1.b; tests/test_pin_access.py in OpenROAD
       at all seven offsets of the stock tracks.
   * - 36
     - Contact and gate columns closer than the Metal1 pitch put two nets
       0.095 um apart without a shared grid point.
     - medium
     - A grid point that a net takes blocks every point whose wire or via
       pad would come closer than the spacing rule for other nets, and the
       conflict counts as congestion in the search.
     - tests/test_route.py::test_conflict_in_x and test_conflict_in_y;
       the OR8 and NOR8 cases of ``make bench``.
   * - 37
     - A route.py patch that bridged two nets was refused by the router's
       own spacing check, so the fault built nothing.
     - medium
     - The patch moves the terminals of dyn into A in the router's net
       table, so the cell builds, the own check sees one net and LVS fails.
     - tests/test_faults.py::test_patched_copy_builds_cell and
       test_patched_router_joins_node_to_input; the router_short fault of
       ``signoff run``, caught by lvs.
   * - 38
     - A park keeper tied to the foot's drain breaks the chains' equal
       potentials, because each chain has an uncontacted foot drain.
     - medium
     - The park keeper has its own NMOS in series to VSS, gated by CLK.
     - Open in signoff/pending as project:review:38_park_keeper_chains
       until the parked-clock cells exist.
   * - 39
     - The kit's cells do not share one set of row heights.
     - low
     - The rows are those of sg13g2_nand2_1, read from the kit's GDS at
       every build.
     - tests/test_place.py::test_template_rows_from_the_kit, with
       test_rows_of_a_cell_not_in_the_kit and
       test_rows_of_a_kit_not_installed, which fail for a cell that the kit
       does not hold and for the kit nokit.
   * - 40
     - A middle gate in a run of three at 0.31 um has no room for its pad,
       and a second pad row needs 0.92 um of height.
     - low
     - A dynamic programme over the gate columns keeps Gat.b between the
       poly of any two nets, pushes pads outward, moves a lone pad to a
       second row only where the fingers leave room, and uses the poly
       pitch only where every pad fits.
     - signoff drc on every cell; tests/test_place.py::test_series_pair_pitch,
       test_run_of_three_at_poly_pitch, test_split_column_pads_apart and
       test_split_column_without_room.
   * - 41
     - The per-cell time limits allowed 5.7 core-minutes against a line of
       2.
     - low
     - The line is 6 core-minutes and the prescaler's ``_park`` variant
       has 60 s.
     - ``make bench``, whose times stand in build/reports/bench.txt and in
       section 1.3 of the datasheet.
   * - 82
     - A pin whose clear Via1 windows lie between the cell's own Metal2
       0.47 and 0.49 um away on each side keeps the 0.41 um of section 3.4
       of the architecture, yet OpenROAD found no access point at three of
       the seven stock track offsets (the CLK pin of the divide-by-2 drawn
       at 9 sites).
     - medium
     - The generator keeps other nets' Metal2 0.62 um from a pin's Via1
       site, centre to centre (half the 0.42 um track pitch for a jog either
       way, the Metal2 width and M2.b). The flip-flop and the divider grow
       from 9 to 10 sites.
     - tests/test_pin_access.py::test_every_pin_reached_at_every_offset.
       The architecture's figure of 0.41 um is not amended yet
       (project:review:82_pin_site_clearance).

Design review table
===================

This page shows you where each finding of the *Design review of the knitflop plan*
stands in this project. Each row gives the failing case in short, its fix here, and
the test or run that covers it. When a test is not built yet, the row says so and
names the pending row that stands for it. Severities are those of the review.
Findings 14 to 18 are the five cases of issue 4, in the same order.

Design review of the knitflop plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - 1
     - Writing a DICE latch through an adjacent pair leaves the other two nodes
       floating, so one data polarity is never stored.
     - high
     - The master and the slave are written through the equal-valued pair a and c.
       Reset forces a and c.
     - ``tests/test_schematic.py``, an ngspice bench on the CDL schematic at tt and ss.
       It stores both polarities in master and slave and holds them across a cycle
       with D opposite. Signoff's logic check simulates the extracted cell against its
       Verilog model at tt and ss. The seu_single bench is not built yet
       (``plan:study:strike_benches``).
   * - 2
     - The engine cache is keyed without the engine, so a planted engine fault
       redraws the clean cached layout and the fault goes unseen.
     - high
     - The cache key hashes the problem, the rule values the engine resolved,
       ``tech/template.json`` and the engine binary (``knitflop_engine key``).
     - The ctest ``cache_key_rule_value``, where a rule value 5 nm lower changes the
       key, and the rule-value ``[[fault]]`` entry.
   * - 3
     - On a fixed column grid a rule one grid step low changes nothing, so the
       planted fault draws the same GDS.
     - high
     - Columns sit at exact positions with the rule distance. The fault targets
       Cnt.f.
     - The ``[[fault]]`` entry ``tests/faults/contact_to_gate_low.patch``, which must
       fail drc.
   * - 4
     - A two-site contacted gate makes the reset flop 2.4 times the kit's cell.
     - medium
     - Exact column positions give the 0.51 um contacted pitch.
     - Spec rows ``area_dfrbp_below_tmr`` (binding) and ``area_dfrbp_near_kit``
       (stretch). ``scripts/cell_area.py`` judges them on the LEF size in ``make test``,
       because signoff measures the bounding box with the well and rails past the cell
       edge (``knitflop:spec:area_dfrbp_below_tmr``, a 'tool:' row). The rows for the
       three cells not drawn yet are pending, for example
       ``knitflop:spec:area_dfsbp_below_tmr``.
   * - 5
     - Characterisation needs more CPU time than its budget.
     - high
     - As the plan states.
     - Not built yet (``plan:study:characterisation``).
   * - 6
     - The strike benches need more CPU time than their budget.
     - high
     - As the plan states.
     - Not built yet (``plan:study:strike_benches``).
   * - 7
     - Yosys maps a register with enable and reset to nothing, so an enable flop
       with reset is never used.
     - high
     - The enable cell ``knitflop_edfp_1`` has no reset.
     - Not built yet (``plan:cell:knitflop_edfp_1``).
   * - 8
     - scan_replace swaps every reset flop for the scan flop.
     - high
     - As the plan states.
     - Not built yet (``plan:study:test_block``).
   * - 9
     - The rebuilt check compared each view with itself.
     - medium
     - Views are built under ``build/views`` and ``make views`` copies them into the
       tree.
     - ``[[rebuilt]]`` entries. Signoff rebuilt compares the committed LEF and
       ``tech/template.json`` with the built ones.
   * - 10
     - Metal2 straps inside the cell block the block router's Metal2 tracks.
     - medium
     - The cell needs Metal2 for the nets that cross its densest junctions. It runs
       on the same tracks as Metal1 in both directions and is all obstruction in
       the LEF.
     - Signoff lef passes. Whether the stock platform routes to the pins is judged
       by signoff routed, pending until the test block exists (``knitflop:routed``).
   * - 11
     - An exhaustive layout search is too large to run.
     - medium
     - As the plan states.
     - Not built yet (``plan:study:solver``).
   * - 12
     - No release can be cut while the pending list holds rows.
     - medium
     - No change. The pending list holds the ``plan:`` rows.
     - CI prints the pending list.
   * - 13
     - The CPU budget was far over 100 CPU-minutes.
     - high
     - ``.ci/run`` prints each step's CPU time. Measured figures go in the README.
     - The per-step CPU report of ``.ci/run``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - 14
     - With CLK high, Q = 1 and D = 0, one strike on a shared inverted-clock node
       opens both master gates, and Q falls without a clock edge.
     - high
     - The a side and the c side have separate clock buffers (``clock_a_n`` and
       ``clock_a_p``, ``clock_c_n`` and ``clock_c_p``).
     - ``tests/test_schematic.py``. 100 fC and 150 fC on ``clock_a_n`` keep Q, and
       a test-made copy with one shared buffer loses it at both charges. The locked
       row ``single_strike_upsets``, which strikes every internal net, is pending
       until seu_single exists (``knitflop:spec:single_strike_upsets``).
   * - 15
     - A whole DICE core as one primitive fixes the distance between A and C before
       the cell level can keep them apart.
     - high
     - Each core is split into two primitives, one for nodes a and b and one for
       nodes c and d. The recipe's keep-apart pairs apply at both levels.
     - ``tests/test_pcells.py`` (``test_sensitive_pairs_stand_in_different_primitives``)
       checks the split and the pairs in the recipe. The drawn distances are judged
       by the locked row ``sensitive_pair_spacing``, pending until the spacing bench
       exists (``knitflop:spec:sensitive_pair_spacing``).
   * - 16
     - With CLK high, one particle on master A and slave C could pull A and C low in
       both latches.
     - high
     - The slave is written through drive inverters from the master's b and d, so
       with CLK high the open slave gates restore the slave from the master. The
       recipe still keeps the four master-slave pairs 5 um apart until seu_pairs
       has judged them.
     - ``tests/test_schematic.py``. 100 fC on ``master_a`` and ``slave_c`` at once,
       with A = C = 1 in both latches, keeps Q. seu_pairs and the spacing row are
       pending (``knitflop:spec:sensitive_pair_spacing``).
   * - 17
     - No strike charge or pair spacing was stated, so a feeble bench or nodes
       0.64 um apart would pass.
     - high
     - The locked rows state 100 fC on every internal net, an upset of the kit's
       flop by the same strikes, 5 um between same-type diffusions of every
       sensitive pair, and 1 pC as a stretch goal for the least critical charge.
       The recipe keeps its pairs 5 um apart.
     - The locked rows ``single_strike_upsets``, ``single_strike_kit_upsets``,
       ``sensitive_pair_spacing`` and ``single_strike_least_charge``, each pending
       until its bench exists, under ``knitflop:spec:single_strike_upsets`` and the
       keys named the same way for the other three.
   * - 18
     - With reset held and CLK low, D fights the nodes that reset forces, and the
       supply draws current for as long as reset lasts.
     - medium
     - Each half's input gate is a NAND of D and RESET_B ahead of its master gate
       (``data_a_n`` and ``data_c_n``).
     - ``tests/test_schematic.py``. With RESET_B low, the supply current at all
       four CLK and D levels stays within 10 times the leakage with RESET_B high,
       and a test-made copy with ungated data fails. The locked row
       ``asserted_reset_current`` is pending until asserted_current exists
       (``knitflop:spec:asserted_reset_current``).

Review of the first drawn cell
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - 19
     - OpenROAD's detailed router finds no access point for CLK beside a kit cell,
       because Metal2 blocks almost every vertical track of the cell.
     - high
     - The LEF keeps exact obstructions, and every signal pin keeps two access
       points at each site phase and flip. The plan's three quarters of free
       vertical Metal2 tracks is not met (``plan:figure:metal2_tracks:knitflop_dfrbp_1``).
     - ``make pin-access`` (pin access at seven site phases and four
       orientations) and ``make smoke`` (each cell routed between kit cells by
       detailed_route) in ``make test``, with their own tests in
       ``tests/test_pin_access.py`` and ``tests/test_smoke_route.py``, ``scripts/metal2_tracks.py`` with
       ``tests/test_metal2_tracks.py`` (free vertical Metal2 tracks per phase), and
       signoff routed on the test block (``knitflop:routed``).
   * - 20
     - The first cell sits 2 % under its TMR area bar, mostly from diffusion breaks
       and routing spread, which leaves the larger cells no margin.
     - high
     - Partly fixed. Diffusion is shared across width steps (19 breaks), the chain
       keeps the passing nets light before it narrows the placement, and the router
       repairs its last conflicts, so the cell routes at 93 sites, 7 % under its bar.
       It is still over the 75 sites that the routable-cell issue sets.
     - The area rows, judged on the LEF size by ``scripts/cell_area.py`` in
       ``make test``, and the pending rows ``plan:figure:width:knitflop_dfrbp_1``,
       ``plan:engine:routed_width_not_proved`` and
       ``plan:engine:placement_width_least``.
   * - 21
     - The engine takes minutes per cell, so each engine fault that re-solves
       every cell costs far more than its budget.
     - medium
     - Partly fixed. The chain takes about a second, and the routing attempts take
       most of the solve's CPU, which the pending row gives. The router keeps its
       counts per net and searches with less recomputation, and a closing try at
       sites that failed before skips the routing. Each fault remakes only the cell
       it is judged on and recompiles only the sources its patch changes.
     - The engine's printed solve statistics, the CPU time that each build step
       prints, and the pending row ``plan:figure:engine_cpu:knitflop_dfrbp_1``.

Review of the corrected plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - 22
     - One input gate feeds both master gates, so a strike on it just before the
       capturing edge writes A and C alike and the flop captures the wrong value.
     - high
     - One input gate per half, ``data_a_n`` for the a side and ``data_c_n`` for
       the c side, kept 5 um apart in the recipe.
     - ``tests/test_schematic.py``. 100 fC on ``data_a_n``, started from 300 ps
       before to 100 ps after the edge in 20 ps steps at ss, keeps the capture. The
       planted bug ``tests/faults/shared_input_gate.patch`` joins both gates on one
       node and loses it. The stretch row ``edge_strike_upsets`` over every
       write-path net is pending (``plan:stretch:edge_strike_upsets``).
   * - 23
     - Adjacent nodes (A with B) are sensitive too, through an nmos and a pmos
       diffusion, and holding every such pair 5 um apart costs too much area.
     - high
     - Same-type pairs are held to 5 um, and the split into a-b and c-d halves
       separates them. Opposite-type pairs are held to 5 um only as a stretch goal.
     - The locked rows ``sensitive_pair_spacing`` and
       ``sensitive_opposite_pair_spacing``, pending until the spacing bench exists
       (``knitflop:spec:sensitive_pair_spacing``,
       ``plan:stretch:sensitive_opposite_pair_spacing``).
   * - 24
     - Without a definition of an upset, the strike rows depend on how a strike on
       Q or a search stopped at 1 pC is counted.
     - medium
     - An upset is a stored value or Q still wrong 2 ns after the strike. Q
       glitches are reported apart, and the charge search runs to 2 pC.
     - The schematic bench judges each strike by the stored values and Q at least
       2 ns after it (``tests/test_schematic.py``). The locked rows
       ``single_strike_upsets`` and ``single_strike_least_charge`` are pending
       (``knitflop:spec:single_strike_upsets``,
       ``plan:stretch:single_strike_least_charge``).
   * - 25
     - A strike source of the wrong sign does nothing, yet the kit flop still
       upsets and the pair search finds fewer pairs or none.
     - medium
     - The kit count is the least over the four classes of polarity and CLK level,
       seu_pairs must find master and slave A-C and B-D at both stored values, and
       the spacing bench fails on an empty pair list.
     - The schematic bench fails a strike that leaves its node short of the rail,
       and an edge strike on a node that is not at the rail the strike opposes
       (``test_edge_strike_polarity_just_past_the_margin``). The locked row
       ``single_strike_kit_upsets`` is pending
       (``knitflop:spec:single_strike_kit_upsets``).
   * - 26
     - A cell-level programme keyed only on the set of placed primitives keeps one
       of two equal-width prefixes, and with a keep-apart pair it may keep the one
       that leaves no room.
     - medium
     - The state carries, beside the placed set and the last primitive, the
       distance from the chain's end back to the rightmost diffusion of each kind
       of keep-apart net, and keeps every state that no other beats in all of them.
     - The ctest ``keep_apart_chain``, the four-primitive case of the review.

Review of the routable cell
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - 27
     - One routable cell costs about 38 CPU-minutes of CI, most of it in the
       pin-access check, the router and the two faults, so four cells with their
       benches, Liberty and two block builds would not fit CI's limit on a
       two-core machine.
     - high
     - A faster pin-access check, a faster router, faults that remake one cell
       and recompile only what their patch changes, and the independent tests of
       ``make test`` run side by side.
     - The two-core run and the projection in ``reports/ci_budget.md``, and the
       per-step times that ``.ci/run`` prints. A router above its CPU bar stays on
       the pending list (``plan:figure:engine_cpu:knitflop_dfrbp_1``).
   * - 28
     - Five to seven nets pass over most of the row while a primitive leaves about
       four Metal1 tracks, so horizontal Metal2 covers nearly the whole cell and
       more router rounds cannot free the vertical tracks.
     - medium
     - None yet. The fix is a smaller cut, with gate poly across the channel and
       each half's nets kept in that half.
     - ``make tracks`` (``scripts/metal2_tracks.py``) measures the free tracks, and
       ``tests/test_metal2_tracks.py`` holds the library's figure as an expected
       failure. The pending rows ``plan:figure:metal2_tracks:knitflop_dfrbp_1`` and
       ``plan:engine:poly_jumps`` stand for the fix, and the test block, pending as
       ``plan:study:test_block``, is to measure the cost to a block router.

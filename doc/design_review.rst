Design review table
===================

This page shows you where each finding of the *Design review of the knitflop plan*
and each case of the second review of the plan stands in this project. Each row gives
the failing case in short, its fix here, and the test or run that covers it. When a
test is not built yet, the row says so and names the pending row that stands for it.
Severities in the first table are those of the *Design review of the knitflop plan*.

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

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - No.
     - Failing case
     - Fix in this project
     - Covered by
   * - 1
     - One strike on the local clock buffer opens both write paths and overwrites
       the flop.
     - The a side and the c side have separate clock buffers (``clock_a_n`` and
       ``clock_a_p``, ``clock_c_n`` and ``clock_c_p``).
     - ``tests/test_schematic.py``. A 150 fC strike on ``clock_a_n`` at tt keeps Q,
       and a test-made copy with one shared buffer loses it. The seu_single bench
       striking every internal net is not built yet
       (``plan:study:strike_benches``).
   * - 2
     - The layout engine cannot keep node A apart from node C inside one DICE
       primitive.
     - Each core is split into two primitives, one for nodes a and b and one for
       nodes c and d. The recipe's keep-apart pairs apply at both levels.
     - ``tests/test_pcells.py`` (``test_sensitive_pairs_stand_in_different_primitives``)
       checks the split and the pairs in the recipe. The drawn distances are not
       measured until the spacing bench exists (``plan:study:spacing``).
   * - 3
     - Sensitive node pairs across master and slave can be upset by one strike.
     - Keep-apart pairs in the layout (``master_a``, ``slave_c``), (``master_c``,
       ``slave_a``), (``master_b``, ``slave_d``) and (``master_d``, ``slave_b``).
     - The seu_pairs and spacing benches that would find and measure these pairs are
       not built yet (``plan:study:strike_benches`` and ``plan:study:spacing``).
   * - 4
     - No strike charge or node spacing is stated.
     - Still open. The locked specification states neither. The recipe keeps pairs
       1.0 um apart, and no specification row judges that distance.
     - Pending (``plan:spec:strike_charge_and_spacing``).
   * - 5
     - Reset fights the data input while CLK is low.
     - The data is gated with reset ahead of the master's transmission gates
       (``data_n`` = NAND(D, RESET_B)).
     - ``tests/test_schematic.py``. With RESET_B low, the supply current at all four
       CLK and D levels stays within 10 times the leakage with RESET_B high.

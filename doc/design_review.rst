Design review
=============

The findings are those of the Design review of the architecture. Its sections Ordinary operation, Budgets and Limits, errors and mode changes examined the plan before the first block was built, its section Revised clocking the clocking that came of them, its section Wiring budget and the layout redraw the plan as it stood after the first layout was extracted, and its section Compact floorplan the plan after the mirror layout. The three minor findings of that section are numbered F5 to F7 here. A second review of the plan added the cases of the last table. The tables give, for every finding, the case that failed, its severity, the fix that the design carries, and the test or run that covers it. A finding that no test covers yet names the issue part that will cover it.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With separate switches, sp and sn keep different charge through reset, and the next flip point moved by 5 mV with the previous decision at tt.
     - serious
     - The equaliser M13 (PMOS on clkb) shorts sp to sn through reset, and the latch enable is shared. The source nodes stay separate, because a shared node drew 40 uA through the hold phase.
     - The structure: tests/test_topology.py, test_source_nodes_are_separate_and_equalised_in_reset. The memory: the hysteresis row, judged by the offset bench at every corner after extraction (at most 37 uV), tests/test_offset.py, test_flip_after_each_history_within_hysteresis_row (tt and ff hot on the schematic), and test_history_moves_the_flip_point_without_equaliser, which turns M13 off in a copy and finds the two histories 29.6 mV apart at tt on the schematic. The sign there is the opposite of the review's probe: after a positive decision sp ends the reset 67 mV above sn, so the flip point moves positive.
   * - N2
     - A NAND3 reading outp and outn in fixed stack positions gave -1.31 mV of systematic offset at tt and -1.89 mV at ff hot.
     - serious
     - Every gate that reads outp and outn is two half gates with the inputs in opposite stack positions (M30 to M37).
     - The structure: tests/test_topology.py, test_every_gate_reading_both_outputs_is_split_with_opposite_order. The offset: tests/test_offset.py, test_split_decision_gate_removes_stack_order_sign, with the split gate at 0 mV and one half gate's inputs swapped back at -0.09 to -0.18 mV on the schematic at the five corners. The swapped gate moves the flip point far less than the review's NAND3 did, so test_split_decision_gate_removes_stack_offset, which asks for 0.3 mV, is a listed miss.
   * - N3
     - Bisections of two full periods, the ripple cases and 2,000 noise decisions exceed 45 minutes on two cores.
     - serious
     - Short transients from reset for each search step, ripple in its own bench, a noise bench whose decisions start from a kept state in reset with a noise step set from the integration time, and a measured time table.
     - The CI time of each issue, measured on two cores and kept in the comparator chapter (section CI time). A noise run of 400 decisions took 120 to 129 s on one core at tt, ss_hot and ss_cold and 170 to 174 s at ff_cold and ff_hot, where the integration time of 80 ps sets a noise step of 13 ps, in the signoff run of .ci/run on commit d6cc785, which took 38 minutes 35 seconds on two cores with pytest in two processes.
   * - N4
     - With M9 shorted, no output falls, the delay measure fails and the run is void, which is no catch.
     - serious
     - Energy comes from integrals between fixed times that use no delay measure, and the delay measures are in the bench's may_fail.
     - tests/test_faults.py, test_hold_gate_pair_short_still_prints_energy, and the fault hold_gate_pair_short in signoff/comparator.toml.
   * - N5
     - xschem wrote the netlist to the kit's simulations folder and left the top level commented.
     - minor
     - The netlist is written with -o build/netlist and a project xschemrc that sets top_is_subckt.
     - tests/test_netlist.py, test_netlist_matches_topology_and_sizes and test_benches_use_the_port_order.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The first-cut offset is about 44 mV by the kit's coefficients (48 mV over 12 samples), led by the latch PMOS, the latch enable and the switches.
     - serious
     - Shared latch enable, switches deep in triode, a latch-enable delay, longer latch and switch channels, and a term-by-term budget in the model chapter.
     - The row offset_sigma, 8.60 mV over 40 samples at tt after extraction with the first-cut sizes, pending because the sizes are not offset-sized. The term-by-term budget of every pair, with G from the integration model, is in the model chapter (section Budget at the present sizes) for the schematic and the extracted netlist, and tests/test_model.py, test_model_against_a_200_sample_monte_carlo, is the schematic Monte Carlo before layout (11.09 mV over 200 samples at tt).
   * - B2
     - Three modelled pairs give 31.1 mV against 43.5 mV for all five, so the model would fail its 30% bar in 42% of seed sets.
     - serious
     - Every pair the kit varies, dL from the device tables, and a model error budget of -15% to +5% against 200 samples.
     - wrasp/offset.py finds every mirrored pair in the netlist (tests/test_model.py, test_pairs_are_found_in_the_schematic and test_pairs_are_found_in_the_extracted_netlist) and sums every instance of the netlist. test_model_against_a_200_sample_monte_carlo holds the model within -15% to +5% of 200 samples on the schematic (11.17 against 11.09 mV at tt). After extraction the goal offset_prediction_error holds the bench predict against signoff's 40-sample Monte Carlo (8.45 against 8.60 mV, model chapter, section Agreement with Monte Carlo).
   * - B3
     - 0.5 fF on von alone moved the flip point by 28.7 mV.
     - serious
     - Symmetric logic, mirrored routing of von and vop in the layout, and a layout limit of 25 aF between them.
     - The row latch_difference holds the wiring of von and vop within 25 aF of each other after extraction (3.8 aF on the first layout, 5.1 aF on the mirror layout and 3.2 aF on the compact one, wiring bench), and the metastable bench reads a flip point of -0.10 to +0.01 mV after extraction on the compact layout (+0.08 to +0.10 mV on the mirror layout, +0.03 to +0.05 mV on the first), signoff run of the comparator chapter's datasheet. The row offset_systematic, judged by the offset bench, reads -0.055 to +0.018 mV at the five corners, and read -0.97 to -1.34 mV on attempt 11 of the compact floorplan, whose crossings left 23.3 aF between the totals. wrasp predict printed the extracted capacitances of von and vop on the mirror layout (10.878 and 10.873 fF) and their difference (5.13 aF), and its node-capacitance term gave +0.19 mV at tt. tests/test_model.py, test_node_capacitance_moves_the_flip_point_as_simulated, holds the term against 1 fF added on von and on vop in simulation (-29.1 and +29.1 mV against -29.0 and +29.0 mV).
   * - B4
     - 7,590 transients at 0.5 to 1 s exceed the CI budget.
     - serious
     - As N3.
     - As N3.
   * - B5
     - The probit fit spreads by 8.8% at 400 decisions, and trnoise does not repeat.
     - serious
     - trrandom seeded from the run, and test tolerances from the fit statistics.
     - tests/test_noise.py. Every generator is a trrandom source, seeded by the run's seed through setseed, and every test fixes its seed. test_probit_standard_error_matches_the_spread_of_repeated_runs finds the fit's standard error within 20% of the spread of 200 fits of 400 synthetic decisions, and the other tests take their tolerance from it or from their own sample: test_probit_recovers_a_known_sigma (0.2 and 2 mV, both orders of the input steps, three standard errors), test_bench_recovers_a_known_input_noise (0.5 mV through the extracted comparator at tt, 2500 decisions, three standard errors), test_generator_on_a_resistor_gives_its_noise and test_generator_on_a_common_source_stage_gives_its_noise (four standard errors of 16 blocks of the record). The bench prints the standard error beside noise_mv (about 9% of it at 400 decisions).

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 10 mV in series with one gate moved the flip point by 19.0 mV on M1 and 21.8 mV on M5 at tt, so the latch pairs dominate the offset.
     - serious
     - As B1, with a lower bound on the latch-enable delay.
     - tests/test_model.py, test_referral_against_a_series_gate_source, holds the G of every pair the model finds against a 10 mV source in series with the gate at tt, test_referral_after_a_decision_against_the_offset_bench four pairs on the offset bench, and test_referral_at_the_extreme_corners three pairs at ff_hot and ss_cold, each within 20% plus two bisection steps. With the latch enabled after integration, G is -0.75 for M1 and -0.004 for M5 at tt in simulation (model chapter, section Referral factor). The model refuses a design whose latch is enabled before the latch nodes reach the NMOS threshold (test_latch_enabled_ahead_of_integration_is_refused).
   * - L2
     - The memory of N1 reached 8.9 mV at ff hot.
     - serious
     - As N1.
     - As N1. tests/test_offset.py, test_flip_after_each_history_within_hysteresis_row, runs the two histories at tt and ff hot.
   * - L3
     - The NAND3 asymmetry of N2 reverses its sign exactly when outp and outn swap.
     - serious
     - As N2, and the offset bracket is widened to 300 mV for the half_width_input fault.
     - As N2, whose test runs all five corners. The fault half_width_input moves the flip point by -77.5 to -125.4 mV, inside the bracket, and fails offset_systematic. tests/test_offset.py, test_flip_beyond_the_bracket_reads_as_its_edge and test_bracket_edge_on_known_flip_points, hold a flip point beyond 300 mV to the edge.
   * - L4
     - The transient bench crashed with M9 shorted.
     - serious
     - As N4.
     - As N4.
   * - L5
     - An infeasible solve would block every CI run.
     - serious
     - The infeasible result is written to sizes.toml with the violated constraints, and the rerun in make check passes when it reproduces that record.
     - Not yet covered (sizer issue).

Revised clocking
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With M9 shorted, side p wins every decision and energy falls, so that fault does not fail energy.
     - serious
     - hold_gate_short is caught by offset_systematic, and hold_gate_pair_short (M9 and M10 shorted) by energy.
     - hold_gate_pair_short: its [[fault]] entry and tests/test_faults.py. hold_gate_short: its [[fault]] entry, which offset_systematic catches with the flip point at +58.0 to +97.0 mV over the five corners.
   * - C2
     - The switch pairs M14/M15 and M9/M10 move the flip point by 2.6 mV for 10 mV on a gate.
     - serious
     - The model finds its pairs in the netlist.
     - tests/test_model.py, test_pairs_are_found_in_the_schematic and test_pairs_are_found_in_the_extracted_netlist, find M14/M15 and M9/M10 with the other pairs, and test_referral_against_a_series_gate_source holds their G against simulation (-0.593 against -0.618 for M14 and -0.302 against -0.322 for M9 at tt). With the present clocking they give 8.2 mV of the schematic's 11.2 mV, summed in squares, most of it from the length spread.
   * - C3
     - A latch-enable delay on both edges kept the latch PMOS fighting the reset devices at the start of reset (14 to 15 fJ a period).
     - serious
     - clk2 is a NAND2 of clkb and its delayed copy, so only the enabling edge is delayed.
     - The structure: tests/test_topology.py, test_latch_enable_is_delayed_on_its_enabling_edge_only. The energy split is not yet covered (speed issue, part 1).
   * - C4
     - The first decision after a long reset took 423 ps at ss cold against 400 ps settled.
     - minor
     - The transient bench prints a delay for the first decision after 100 ns of reset.
     - benches/comparator/transient.sp, judged in the delay row at every corner.
   * - C5
     - The feasibility script substituted short size names inside longer ones, so two NMOS were drawn 1 um wide.
     - minor
     - The project reads every size by its key from sizes.toml and writes no text substitution.
     - tests/test_netlist.py, test_netlist_matches_topology_and_sizes, which reads every size back from the netlist.

Wiring budget
-------------

The findings below concern the wiring budget, the wiring bench and the redrawn layout, which the plan gained after the first layout was extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The wiring costs a fixed amount for each femtofarad, not a share of the figures, so a 15% allowance over the schematic understated it.
     - serious
     - The budget is stated in femtofarads (15 fF in all), and the targets of the devices are set without wiring.
     - The goal on comparator.wiring_fF and the rows of the wiring bench in signoff/comparator.toml, pending at 58.4 fF on the compact layout (63.5 fF on the mirror layout, 70.8 fF on the first). The cost was measured once on the first layout: 5.1 ps a femtofarad at ss_hot and 2.7 fJ at ff_hot with the wiring scaled to 15 fF (comparator chapter, section Wiring).
   * - W2
     - Each latch node drives a gate on the other side, and the centroid puts a drain of each input device on both sides, so von and vop must cross, and a mirror that swaps them would short them at the centre line.
     - serious
     - von and vop cross twice, in pieces that lie within 0.9 um of the centre line, with equal Metal2 jogs on both nets and the other net on top at the second crossing (finding F3). The vss line between side-by-side lanes is not drawn (comparator chapter, sections Layout and Layouts tried).
     - The row latch_coupling (0.3 fF), pending at 3.95 fF on the compact layout (3.75 fF on the mirror layout, 5.73 fF on the first layout). Two crossings with the net on top alternating gave 13.2 aF between the totals, one crossing 21.6 aF, and one with equal jogs 5.1 aF (comparator chapter, section Layouts tried, runs of attempts 3, 4 and 5), and the row latch_difference holds the compact layout at 3.2 aF (5.1 aF on the mirror layout, with one crossing). tests/test_layout.py, test_cuts_that_magic_merges_are_mirrored, holds the Via cuts that Magic merges to mirror pairs, since a merged pair in the crossing of attempt 4 gave vop about 25 aF more than von to vss.
   * - W3
     - 25 aF from von to clk and 25 aF from vop to clkb leave the totals equal, yet moved the flip point by about 3 mV at tt.
     - serious
     - von's wiring to every net must equal vop's wiring to that net's mirror within 5 aF.
     - tests/test_wiring.py, test_clock_and_complement_move_the_flip_point_with_equal_totals (-2.97 mV at tt on the schematic, and a neighbour difference of 25 aF with a latch difference of 0) and test_equal_totals_with_clock_and_complement, and the row neighbour_difference, pending at 16.1 aF on the compact layout (20.7 aF on the mirror layout, 8.17 aF on the first, 56.1 aF in attempt 4).
   * - W4
     - A layout with 25 fF in all can still carry 5.5 fF on each latch node and 4.2 to 4.8 fF on each clock.
     - serious
     - The wiring bench prints each budgeted net, and a row holds each of them.
     - tests/test_wiring.py, test_one_total_within_budget_while_latch_nodes_are_not, and the rows wiring_von, wiring_vop, wiring_clk, wiring_clk2 and wiring_clk3, pending on the compact layout.

Compact floorplan
-----------------

The findings below concern the compact floorplan, which the plan gained after the mirror layout had met DRC and LVS at 595.9 um2 and 63.5 fF.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Two switches of two fingers on one strip leave xp in two islands, and vl touches M11 and M12 on opposite sides of the centre line, while netgen merges the kit's devices in parallel only.
     - serious
     - Devices in series keep runs of their own. M11 and M12, which are in parallel, share one run on the centre line with vl on its middle strip, and M7 and M8 and the decision gate's halves share runs whose every node is one strip or is joined in Metal1 (comparator chapter, section Layout).
     - ``make grid`` on the final commit of the compact floorplan: DRC and LVS at every point of the size grid inside the generator's range (comparator chapter, section Layout).
   * - F2
     - The largest size point keeps the other groups at first-cut sizes, so it does not bound every size that the generator draws.
     - serious
     - The 600 um2 target names the largest size point of tests/cases as it stands, and the generator's range of the other groups is stated at 2 um, 0.5 um and 4 fingers, which the size grid spans with one point at its top.
     - The size grid in tests/test_grid.py and ``make grid``. The largest point takes 937.2 um2, over the target (comparator chapter, section Layouts tried). The sizer's area constraint comes with the sizer.
   * - F3
     - One crossing cannot meet the 5 aF neighbour row, since all of its difference lies in the crossing.
     - serious
     - von and vop cross twice at the centre line, the second crossing the image of the first across a free track and the other net on top, so that each net has the middle track nearer the guard ring in one crossing and nearer the latch NMOS in the other.
     - The row neighbour_difference, pending at 16.1 aF (clk) on the compact layout (10.1 aF when the second crossing was added in attempt 7, 15.2 aF with one crossing in attempt 6), and latch_difference, met at 3.2 aF, where two crossings with the middle tracks in the same order left 23.3 aF and a flip point of -1.17 mV at tt (comparator chapter, section Layouts tried).
   * - F4
     - The kit's PCells carry wiring of their own that grows with the devices, so at large sizes a net's floor passes its row before any wire.
     - serious
     - The floor is measured net by net with each device drawn alone at its sizes and its terminals joined as in the design, given beside each row, and kept per finger for the sizer.
     - ``make floor`` and data/floor/floor.csv (``make floor-table``), tests/test_floor.py (the floor of a net against the wiring bench within 1 aF, and one strip pair against a hand estimate within a factor of 1.5), and the floor column of the comparator chapter's per-net table: 2.28 fF on each latch node at the first-cut sizes, over the 2 fF rows. The optimizer's constraint on the floor comes with the sizer.
   * - F5
     - A device extracted alone with each gate finger as its own net carries capacitance between its own fingers that joining them removes.
     - minor
     - layout/floor.py draws each device with its fingers on one bar and its strips joined as in the design.
     - tests/test_floor.py.
   * - F6
     - The fault patches anchor on the generator's lines and no longer apply to a redrawn generator.
     - minor
     - tests/faults/guard_ring_removed.patch and hold_gate_short.patch are rewritten for the compact generator.
     - tests/test_faults.py, test_every_fault_applies_to_the_current_tree, and the faults of the signoff run of commit 4978fa0 (comparator chapter, section Datasheet).
   * - F7
     - At the smallest size point the latch NMOS row is wider than the input row, so the input pair does not set the cell's width.
     - minor
     - The outer spine stands outside the widest of the latch rows and the input pair, and the cell is as wide as its widest row, the logic included.
     - The size grid, whose smallest point takes 331.8 um2.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Near the flip point von and vop rise together until the latch NMOS carry the input current, and output inverters that trip below that level let both outputs fall, so clk3 and rdy fire with no decision. A run at tt within 40 nV of the flip point with plain output inverters (NMOS 0.5 um) left the higher output at 31.8% of vdd, and 29.4 to 48.7% at the other corners, while 10 mV of overdrive did not show it.
     - serious
     - Each output NMOS takes its source from the opposite latch node (M27 and M29), so an output falls only when von and vop differ by a threshold. The filter costs about 50 ps at tt (306 ps against 250 to 261 ps with plain inverters of the same size, transient bench on the schematic).
     - The rows held_output (transient bench, 10 mV) and held_output_near_flip (metastable bench, within 40 nV of the flip point) in signoff/comparator.toml, tests/test_benches.py, test_held_output_on_synthetic_outputs, and tests/test_topology.py, test_outputs_fall_only_on_a_difference_of_the_latch_nodes.

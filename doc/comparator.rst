Gated-hold comparator
=====================

The comparator is a two-stage dynamic latch whose reference current is cut once the latch has decided. Each side has a PMOS input device fed from its reference line through two PMOS switches in series, one on the clock (M14, M15) and one on the hold-gating clock clk3 (M9, M10). The input devices (M3, M4) charge the latch nodes von and vop, which are reset to ground while clk is high. The node that reaches the threshold of the cross-coupled NMOS first is pulled to vdd by the latch, and the other is pulled back to ground. clk3 rises as soon as one output falls, so the losing side draws no reference current through the hold phase. The circuit follows "Power Reduction of the Low Offset Dynamic Comparator with Novel Techniques" (sections 2 and 3.1), with clk3 derived from the decision instead of an outside pulse.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - Role
   * - M3, M4
     - sg13_lv_pmos
     - inp, inn
     - von, vop
     - sp, sn
     - input pair
   * - M14, M15
     - sg13_lv_pmos
     - clk
     - xp, xn
     - vrefp, vrefn
     - evaluation switches
   * - M9, M10
     - sg13_lv_pmos
     - clk3
     - sp, sn
     - xp, xn
     - hold gating
   * - M13
     - sg13_lv_pmos
     - clkb
     - sp
     - sn
     - source equaliser, on in reset
   * - M1, M2
     - sg13_lv_nmos
     - vop, von
     - von, vop
     - vss
     - latch pull-down
   * - M5, M6
     - sg13_lv_pmos
     - vop, von
     - von, vop
     - vl
     - latch pull-up
   * - M11, M12
     - sg13_lv_pmos
     - clk2
     - vl
     - vdd
     - shared latch enable, two equal halves
   * - M7, M8
     - sg13_lv_nmos
     - clk
     - von, vop
     - vss
     - latch node reset
   * - M26 to M29
     - both
     - von, vop
     - outp, outn
     - vdd, and vop or von
     - output stage with metastability filter

The logic around the core is drawn from the same lv devices.

.. list-table::
   :header-rows: 1

   * - Signal
     - Devices
     - Function
   * - clkb
     - M16, M17
     - inverter of clk, gate of the equaliser
   * - clkbd
     - M18 to M21
     - clkb delayed by two inverters
   * - clk2
     - M22 to M25
     - NAND2 of clkb and clkbd, so the latch enable is delayed on its enabling edge only
   * - outp, outn
     - M26 to M29
     - outputs, falling only on a difference between von and vop
   * - clk3
     - M30 to M37
     - NAND2 of outp and outn, drawn as two half gates with the inputs in opposite stack positions
   * - rdy
     - M38 to M41
     - two inverters from clk3

Each output NMOS (M27, M29) takes its source from the opposite latch node rather than from vss. An output therefore falls only once von and vop differ by an NMOS threshold. With plain inverters, von and vop rise together near the flip point until the latch NMOS carry the input current, both outputs can fall, and clk3 and rdy then fire with no decision. The filter keeps the higher output above 98% of vdd within 40 nV of the flip point at every corner on the schematic, against 29 to 49% with plain inverters (metastable bench, see the design review). The filter adds about 50 ps of delay at tt.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - supply
     - ground and substrate
   * - clk
     - input
     - high resets, low evaluates
   * - inp, inn
     - input
     - differential input
   * - vrefp, vrefn
     - input
     - reference lines that feed the input pair through the switches, held equal, and at vdd in the testbenches. A difference between them is not referred to the input at unit weight: it moves the flip point by more than the difference itself, mostly because the switches' gates are at ground in evaluation, so a lower reference also weakens its switches, which charge the input device's source from its reset level while the latch decides. They must never be above vdd, also while the supplies ramp, because each feeds the p+ source of an evaluation switch (M14, M15) in the n-well at vdd; they come up with vdd or after it.
   * - outp, outn
     - output
     - both high in reset; outn falls when inp is above inn, otherwise outp falls
   * - rdy
     - output
     - high once a decision is made

Sizes
-----

design/comparator/sizes.toml holds the hand-written first-cut sizes, taken from the base point of the feasibility study with the evaluation switches on the clock edge and 3 um switches. Widths are the total of all fingers. The sizes are not offset-sized, and the delay and energy rows are not met with them.

Testbenches
-----------

Every testbench drives clk through an inverter of its own (1/0.5 um, from an ideal edge of 50 ps, supplied from vdd), loads each output with 5 fF and holds the input common mode at 0.3 V.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - Definition
   * - transient
     - delay_ps
     - clk falling through vdd/2 to the falling output through vdd/2, for the first decision after 100 ns of reset, for +10 mV after -10 mV and for -10 mV after +10 mV
   * - transient
     - energy_fj
     - energy from vdd, vrefp, vrefn and the clock source over one settled period, for each decision, integrated between fixed times
   * - transient
     - held_output_pct
     - lowest level of the higher output over each evaluation, as a share of vdd
   * - metastable
     - flip_mv
     - differential input at which the decision flips, by bisection over plus and minus 300 mV in 24 steps
   * - metastable
     - held_output_pct
     - the same as above, for an evaluation at each end of the final bracket (36 nV wide)
   * - offset
     - offset_mv
     - differential input at which the decision flips, the mean of two bisections over plus and minus 300 mV in 14 steps, one with every step after a decision at +300 mV and one with every step after a decision at -300 mV
   * - offset
     - flip_positive_mv, flip_negative_mv
     - the flip point of each of the two bisections
   * - offset
     - hysteresis_mv
     - the absolute difference of the two flip points
   * - ripple
     - flip_mv
     - differential input at which the decision flips with a clean supply, by bisection over plus and minus 300 mV in 14 steps
   * - ripple
     - ripple_flip_mv
     - the flip point with a 50 mV sine at 100 MHz on vdd, by bisection over plus and minus 5 mV around flip_mv in 8 steps, for the sine at 0, 90, 180 and 270 degrees at the clock edge, first with vrefp and vrefn on the rippling supply and then with them clean
   * - ripple
     - shift_mv
     - the absolute difference of each ripple_flip_mv from flip_mv
   * - noise
     - noise_mv
     - sigma of a probit fit to the share of high decisions against the input, over 400 decisions around the run's own flip point, with channel noise in the transient (below)
   * - noise
     - noise_error_mv, noise_flip_mv
     - the standard error of that sigma and the fitted flip point
   * - noise
     - noise_step_ps, noise_integration_ps, noise_retries
     - the noise step, the integration time it is set from, and the transients run again with a finer step

Each step of the offset bench is one transient of 16 ns: 1 ns of reset, the evaluation of the history decision, a reset half period in the middle of which the input moves to the value under test, and the evaluation under test. Each step of the ripple bench is one evaluation after 1 ns of reset. Both benches run their searches in one .control block, so one run is one mismatch sample. A step reads the outputs at the end of its evaluation. Where exactly one has fallen it gives the decision, and otherwise the decision counts for the side to which von and vop lean. A search whose decisions all fall on one side prints the edge of its bracket (300 mV, or 5 mV from flip_mv), and offset_mv then prints that edge too, so that a flip point outside the bracket fails every offset row. The searches step time by at most 20 ps. On the extracted layout at tt, with 4 mismatch samples and at the five corners without mismatch, every flip point of the offset bench agreed with that of a 5 ps step within one bisection step (37 uV), and a run took a third of the time. For the ripple bench with 4 samples at tt, flip_mv agreed within one step and every shift_mv within 78 uV, two steps of its window (signoff sim of each bench as committed in commit 32cce84 and of a copy with a 5 ps step, on the layout of commit 920f529).

The noise bench is a command bench (`python3 -m wrasp.noise`, wrasp/noise.py), because ngspice simulates device noise only in a noise analysis and never in a transient. It reads the netlist and adds across the channel of every MOSFET a current of one-sided density 4 k T gamma g(t), whose noise conductance gamma g is the fitted charge-based expression of wrasp/mosfet.py (the model chapter, section Noise) at the device's terminal voltages. Each current is the product of a white trrandom source of its own, held over one noise step, and an amplitude sqrt(4 k T gamma g / (2 h)) for the step h. ngspice draws the sources from one generator seeded by the run's seed (the header's, or signoff's sample seed), so a run repeats; trnoise would not (design review B5). The amplitude is a piecewise linear function of time, taken from the noiseless evaluation at the run's flip point after a large decision of each sign: a generator that evaluated the expression at each time point took about 6 s a decision on one core against 0.5 s for a generator of fixed amplitude, in a trial deck of the same evaluation, and the noise that decides comes before the latch leaves its balance, where the two trajectories agree. The noise step is a sixth of the integration time (the clock edge to the latch nodes' mean at the latch NMOS threshold, in the noiseless evaluation), at most 20 ps, and the noise runs from 300 ps ahead of the edge to the end of the decision (design review N3).

Each decision is one short transient. The bench first drives the comparator as the offset bench does, through 1 ns of reset and a decision of +300 mV or -300 mV into the reset that follows, and keeps the state of every node 100 ps before the input moves. Each decision starts from that state with an .ic on every node, so it starts in reset after a large decision, the even decisions after a positive one and the odd after a negative, and runs to 1 ns after the evaluating edge. It reads the outputs, or the lean of the latch nodes where neither or both have fallen, as the offset bench does. The flip point of each sign is found first by a bisection of 14 steps over plus and minus 300 mV without noise. A quarter of the decisions then step the input over plus and minus 3 mV around the mean of the two flip points on 10 levels, a probit fit of those sets the range of the rest to plus and minus three fitted sigmas on 15 levels, and a maximum-likelihood probit fit of all 400 gives noise_mv and its standard error from the Fisher information. A transient that stops short is run once more with a step of at most 5 ps and counted in noise_retries. The bench exits non-zero when a simulation fails or stops short twice, when a flip point lies outside the bracket, when the decisions fall all on one side or are cleanly separated, or when the fit does not converge. It refuses a netlist it cannot read, one without a MOSFET, one with devices other than sg13_lv_nmos and sg13_lv_pmos or lengths outside the device tables, and one whose latch is enabled before the latch nodes reach the latch NMOS threshold or whose latch nodes do not reach it within 1 ns of the edge, which is the range of the integration model (doc/model.rst, section Range). It refuses fewer than 40 or more than 5,000 decisions and an input noise outside 0 to 0.1 V. Of the size points in tests/cases, the smallest is measured and the largest and the mixed one are refused as the model refuses them (tests/test_noise.py). ``--decisions 1000`` is the long form that `make datasheet` runs, and ``--no-channels --input-noise V`` leaves the generators out and adds white noise of V rms to inp minus inn, one value a decision, which is how the bench is checked against a known answer. The bench leaves out flicker noise and the noise of leakage.

The bench is checked three ways in tests/test_noise.py, each tolerance set from the statistics of its own sample (design review B5). The same generator across a 10 kOhm resistor and across the channel of a common-source stage of sg13_lv_nmos (4/0.25 um in fingers of 1 um, 5 kOhm noiseless load, 10 fF) gives in a 400 ns transient the output noise that ngspice's noise analysis gives between 2 and 8 GHz, where the stage's flicker noise is under 0.6% of its thermal noise (its flicker corner lies near 11 MHz, from a noise analysis of the same stage at 10 and 20 MHz): 0.98 and 0.96 of it, with standard errors of 2.2 and 2.0% from 16 blocks of the record, against a tolerance of four. With the channel generators left out and 0.5 mV rms at the input, 2500 decisions through the extracted comparator at tt gave 0.515 +- 0.019 mV (seed 5, the bench of commit 65660f1), against a tolerance of three standard errors; 1000 decisions had given 0.541 +- 0.031 mV. The probit fit recovers a known sigma of 0.2 and 2 mV from 400 synthetic decisions stepped in either order within three of its standard errors, and its standard error agrees within 20% with the spread of 200 repeated fits of 400 decisions, which is the ground for the other tolerances. Decisions all high, all low or cleanly separated fail.

The delay measures are the bench's may_fail, so a comparator that never decides still prints its energy. The rows held_output and held_output_near_flip (at least 50%) are the project's own, in signoff/comparator.toml.

Layout
------

layout/comparator.py draws the cell in KLayout from sizes.toml and the connection table in wrasp/topology.py, with every transistor a SG13_dev PCell. The core is drawn for its left half and mirrored about the vertical centre line, with each net of the left half drawn again on its mirror (von and vop, sp and sn, xp and xn, outp and outn exchanged, every other net its own). The runs that stand on the centre line (the reset devices, the latch enables, the equaliser and the decision gate) are each their own mirror and are drawn once, and so are the crossings and the clocks on the centre line. The rows are stacked without routing channels, and Metal3 runs over the devices where a net must leave its row. The cell is as wide as its widest row, with the output devices beside the latch rows that they read and inside the outer spines, and the logic in one pair of rows above the switches.

.. list-table::
   :header-rows: 1

   * - Row (bottom to top)
     - On the centre line
     - Left half, from the centre line outward
   * - crossings of von and vop
     - two crossings on nine Metal3 tracks
     - the lanes to the spines
   * - latch NMOS
     - M7 and M8 on one diffusion, sources shared in the middle
     - M1 and M2 on one diffusion, dummy, M27
   * - latch PMOS
     - M11 and M12 on one diffusion, vl in the middle
     - M5 and M6 on one diffusion, dummy, M26
   * - input pair, lower
     -
     - M4, dummy
   * - input pair, upper
     -
     - M3, dummy
   * - switches
     - M13
     - M9, M14 (or M9 alone, with M14 in a row of its own above it, where one row would be the widest of the core)
   * - logic PMOS and NMOS
     - the decision gate, its four devices of each kind on one diffusion
     - the enable delay (M18 to M21) and the enable NAND (M22 to M25); on the right the clock inverter (M16, M17) and the ready buffer (M38 to M41)

The input pair is a cross quad. M3 takes the upper left and the lower right quarters and M4 the other two, each quarter half of the device's fingers, with a dummy at each end of both rows, so an even finger count is a common centroid. An odd count puts the extra finger of each device in the upper row, which leaves the two devices mirror images of each other but their centroids apart by a fraction of a finger pitch, and a single finger has no lower row at all. The mirror exchanges M3 and M4, so no split of 1 or 5 fingers a device can put both centroids on the centre line, and the sizer is expected to choose even counts. The gates of the pair face each other between its two rows. M3's bar crosses the centre line in poly, and M4's is bridged over it in Metal1. The lower row's dummies have their gate contacts below them, clear of that web. Each latch pair is one diffusion a side, the outer device's fingers beside the inner one's with their sources shared, and each gate has its bar on its own side with its contact at the end nearer its net, with a dummy beyond the outer end.

Devices in parallel or with a shared source that meet at the centre line share one diffusion across it: M7 and M8 with vss in the middle and one gate contact on top of their bar where clk comes down the centre line, M11 and M12 with vl in the middle under the latch PMOS's vl comb and a gate contact at each end of their bar, and the decision gate, whose NMOS (M32, M33, M37, M36) and PMOS (M30, M31, M35, M34) each form one run of four fingers with outp and outn alternating. Devices in series keep runs of their own, so no node is left in islands of one strip (design review finding F1). The logic's other gates stand outward from the decision gate, each NMOS above its PMOS, and two devices of a gate share their run where they have one size.

Each latch node has a Metal2 spine in each half. The inner spine stands at least 1.5 um from the centre line and clear of the runs on it, the outer one just outside the latch rows and the input pair, and every pin reaches its spine on a Metal3 stub. The halves of von and vop cross twice at the centre line below the latch NMOS, each crossing on four Metal3 tracks 420 nm apart with a free track between them. The second crossing is the image of the first across that track and puts the other net on top (design review finding F3), so each net has the middle track nearer the guard ring in one crossing and nearer the latch NMOS in the other. In each crossing the net from the top track drops to the second on Metal2 0.3 um left of the centre line, under the other net's piece on the third track, and on to the bottom track 0.75 um right of it, while the other net climbs from the bottom track to the third 0.75 um left of the centre line and to the top one 0.3 um right of it, so both have the same Metal2, Metal3 and line ends. The tracks of a crossing are 420 nm apart, because the kit's Magic input rules merge Via2 cuts up to 0.22 um apart into one contact, and on the 410 nm routing pitch the stacked vias of a jog became a contact that bridged the Metal3 between two tracks. sp and sn cross above the input pair on three tracks, sp dropping across the centre line on one Metal2 piece and sn climbing beside it in two.

clk runs down the centre line on Metal4 from the logic to the reset devices' contact, with a Metal3 branch to the contact of each evaluation switch, a pitch clear of the xp Metal3. clk2 climbs from the two contacts of the latch enables on Metal4, clk3 from each hold switch (on Metal2 to a pitch above clk's branch, then Metal4, or on Metal4 from the contact where the evaluation switch stands in the row above), and outp and outn from their output devices, each to its track in the logic. The nets of the logic run on Metal3 tracks spread over both logic rows about the n-well's upper ring, where the only Metal3 is that of the pins' own vias. clkb climbs from the equaliser on Metal2 on the centre line. A continuous ptap ring surrounds the cell and is its only substrate tie, and a continuous ntap ring surrounds the n-well, which is one rectangle from the latch PMOS row to the logic PMOS row. Every port is labelled on its metal in the top cell.

Dummies have gate, source, drain and bulk on their rail, so LVS drops them. Magic assigns the diffusion of each ring to one dummy of its rail in the extracted netlist, which has no effect in simulation because all its terminals sit on that rail.

The generator draws the sizes below and refuses others with a message that names the group.

.. list-table::
   :header-rows: 1

   * - Group
     - Width
     - Length
     - Fingers
   * - input_pair
     - 0.5 to 8 um
     - 0.13 to 1 um
     - 1 to 8 (a common centroid when even)
   * - latch_nmos
     - 0.5 to 8 um
     - 0.13 to 1 um
     - 1 to 8
   * - hold_switch, eval_switch
     - 0.5 to 6 um
     - 0.13 to 1 um
     - 1 to 8
   * - equaliser, decision_nand
     - up to 2 um
     - 0.13 to 0.5 um
     - 1
   * - every other group
     - up to 2 um
     - 0.13 to 0.5 um
     - 1 to 4

The equaliser and the decision gate take one finger a device because each is one run across the centre line: a second finger of M13 would put sp on both sides of it, and the decision gate's devices in series cannot keep a strip of their own for each device and the mirror at once. The other groups outside the core were held to 2 um, 0.5 um and 4 fingers, the range that the size grid covers (below), where the earlier statement of 8 um, 1 um and 8 fingers was covered by no size point. A finger that the width cannot be split into on the 5 nm grid is refused, and so is a finger under 0.3 um that is not a multiple of 10 nm, for which the kit's PCell draws its strips without contacts (tests/test_layout.py).

The size grid holds 35 points: the twelve of the review's random draw of the earlier range (tests/fixtures/layout-draw-2026-12-26.toml), the three size points of tests/cases, and twenty of tests/cases/size_grid.toml that span every core group's width, length and finger count (0.5 um and the top of the range, 0.13 and 1 um, 1 to 8 fingers, odd counts included) and touch every other group at three sizes or more, with one point at the top of the other groups' range. tests/test_grid.py draws every point in one KLayout run and asserts that each point inside the range is drawn and that the five points whose equaliser or decision gate has more than one finger are refused with that reason (tests/grid.py, OUTSIDE). ``make grid`` runs ``signoff run signoff/comparator.toml --only drc,lvs`` at every point inside the range, each in a copy of the tree with the point's sizes after ``make views``.

Wiring
------

Every femtofarad of wiring on a latch node or a clock costs delay and energy at every corner, so the extracted layout is held to a wiring budget net by net. The wiring bench (`python3 -m wrasp.wiring`, the command bench wiring in signoff/comparator.toml) reads the extracted netlist, sums the capacitors of each net and of each pair of nets, and prints the figures below. A capacitor between two signal nets counts on both, and one to vdd or vss counts once. The mirror of each net (von and vop, sp and sn, xp and xn, inp and inn, vrefp and vrefn, outp and outn, dna and dnb, every other net its own) is taken from wrasp/topology.py. The bench exits non-zero on a netlist it cannot read, a value it cannot parse, a budgeted net that no device touches, or a neighbour of a latch node that has no mirror. `make wiring` draws the layout, extracts it as signoff does and prints the same figures with every net's wiring, which is the quick loop while drawing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Budget (row)
   * - von_ff, vop_ff
     - wiring on each latch node
     - 2 fF each (wiring_von, wiring_vop)
   * - latch_coupling_ff
     - wiring between von and vop
     - 0.3 fF (latch_coupling)
   * - latch_difference_af
     - von_ff minus vop_ff, absolute
     - 25 aF (latch_difference)
   * - neighbour_difference_af
     - largest difference between von's wiring to a net and vop's wiring to that net's mirror
     - 5 aF (neighbour_difference)
   * - clk_ff, clk2_ff, clk3_ff
     - wiring on each clock
     - 2 fF each (wiring_clk, wiring_clk2, wiring_clk3)
   * - total_ff
     - every capacitor of the netlist
     - 15 fF, held by the goal on signoff's comparator.wiring_fF

The totals alone do not bound the systematic offset. 25 aF from von to clk against 25 aF from vop to clkb leaves the two totals equal, yet moved the flip point by -2.97 mV at tt on the schematic (metastable bench, tests/test_wiring.py), while 25 aF from von to vss alone moved it by -0.77 mV in a run of the same bench. A clock and its complement inject charge of opposite sign, so each neighbour is compared with its mirror. The goal wiring_sum_error_fF holds the bench's own sum within 0.1 fF of signoff's comparator.wiring_fF in every run.

The compact layout (commit 4978fa0) misses every budget but the difference of von and vop, as the first layout (commit 3be9b31) and the mirror layout (commit 920f529) did. The first layout's figures are from `signoff run signoff/comparator.toml` on commit ebcb70d, the mirror layout's from the same command on commit 920f529, and the compact layout's from `make wiring` on commit 4978fa0, which the wiring bench of the signoff run of that commit repeats (section Datasheet). Each figure of a net counts its capacitors to every other net, and one between two signal nets counts on both.

The floor is the wiring that the kit's PCells carry by themselves (design review finding F4). ``make floor`` draws each of the 41 devices alone at its committed size in a cell of its own (layout/floor.py), with its gate fingers on one bar and one contact, its sources and its drains each joined by a Metal1 comb, its bulk on a tap and its terminals on the design's nets, extracts each as signoff extracts the comparator (`signoff extract`, Magic, capacitance only) and sums every capacitor onto the nets that its ends take (wrasp/floor.py). The figures below are from ``make floor`` on commit 4978fa0. A net's wiring less its floor is what the routing adds, 39.1 fF in all, of which 8.4 fF on each latch node.

.. list-table::
   :header-rows: 1

   * - Net
     - Floor
     - First layout
     - Mirror layout
     - Compact layout
     - Budget
   * - every net together
     - 19.33 fF
     - 70.77 fF
     - 63.52 fF
     - 58.40 fF
     - 15 fF
   * - von, vop
     - 2.28 fF each
     - 11.135 fF, 11.138 fF
     - 10.878 fF, 10.873 fF
     - 10.711 fF, 10.715 fF
     - 2 fF each
   * - between von and vop
     - 0.07 fF
     - 5.73 fF
     - 3.75 fF
     - 3.95 fF
     - 0.3 fF
   * - difference of von and vop
     - 0
     - 3.8 aF
     - 5.1 aF
     - 3.2 aF
     - 25 aF
   * - von to a net against vop to its mirror, largest
     - 0
     - 8.17 aF (vl)
     - 20.7 aF (vss)
     - 16.1 aF (clk)
     - 5 aF
   * - clk, clk2, clk3
     - 1.63 fF, 0.76 fF, 1.67 fF
     - 9.41 fF, 8.58 fF, 9.77 fF
     - 7.44 fF, 7.41 fF, 6.91 fF
     - 6.42 fF, 8.21 fF, 6.46 fF
     - 2 fF each
   * - outp, outn
     - 1.07 fF each
     - 5.93 fF, 7.48 fF
     - 6.84 fF, 6.32 fF
     - 4.66 fF, 4.91 fF
     -
   * - sp, sn
     - 1.31 fF, 1.32 fF
     - 5.95 fF each
     - 3.75 fF, 3.74 fF
     - 3.99 fF each
     -
   * - clkb
     - 1.29 fF
     - 5.82 fF
     - 4.76 fF
     - 5.80 fF
     -
   * - vl
     - 0.54 fF
     -
     - 4.98 fF
     - 1.37 fF
     -
   * - clkd, clkbd
     - 0.60 fF each
     -
     - 1.75 fF, 3.05 fF
     - 2.27 fF, 2.88 fF
     -
   * - clk3b, rdy
     - 0.61 fF, 0.16 fF
     -
     - 2.66 fF, 1.11 fF
     - 1.94 fF, 0.88 fF
     -
   * - xp, xn
     - 1.04 fF each
     -
     - 1.38 fF each
     - 1.40 fF each
     -
   * - inp, inn
     - 0.80 fF each
     -
     - 1.54 fF, 1.52 fF
     - 1.59 fF, 1.57 fF
     -
   * - vrefp, vrefn
     - 0.66 fF each
     -
     - 0.63 fF each
     - 0.53 fF each
     -
   * - vdd, vss
     - 9.57 fF, 6.34 fF
     -
     - 22.41 fF, 14.69 fF
     - 20.60 fF, 13.55 fF
     -

The floor alone puts 2.28 fF on each latch node, over the 2 fF rows before any wire. Of it, M3 and M4 carry 0.68 fF each, M2 and M1 0.43 fF, and each single-finger gate about 0.22 fF, mostly from its poly bar and contact to the substrate or the well. The floor between von and vop is 0.07 fF, so the 3.95 fF between them is routing: a second crossing added 0.96 fF to it (floorplans 6 and 7, section Layouts tried). data/floor/floor.csv keeps the floor of one finger for the sizer, for each kind, each length of the device tables and finger widths of 0.3, 0.5, 1 and 1.5 um, as half the difference between five and three fingers so that the tap, the gate contact and the comb ends drop out (``make floor-table``). One strip pair was held against a hand estimate: a single 4/0.13 um NMOS finger, whose source and drain strips face each other 0.35 um apart over 4 um, gives 392 aF by the Metal1 sidewall term of the kit's Magic technology file (section extract, 28.735 aF/um at an offset of -0.057 um) and 409 aF extracted (tests/test_floor.py). The floor of a net agrees with the wiring bench's reading of the same extraction within 1 aF.

The rows that the compact layout misses stand in signoff/pending with its figures. The largest neighbour difference (16.1 aF, von to clk against vop to clk) is worse than the first layout's, because the latch nodes cross at the centre line, and a crossing cannot be its own mirror (section Layouts tried). After extraction the metastable bench reads a flip point of -0.10 to +0.01 mV, against +0.08 to +0.10 mV on the mirror layout, +0.03 to +0.05 mV on the first layout and -0.58 to -0.90 mV on attempt 4.

The cost of the wiring is nearly a fixed amount for each femtofarad. With the extracted netlist of the first layout and every capacitor scaled by the same factor (shared/probes/extraction/energy_split.py with --wiring 0, 0.212 and 1, run on the extracted netlist of the signoff run above), the first-cut sizes gave the figures below. At 15 fF the wiring costs 5.1 ps a femtofarad at ss_hot and 2.7 fJ a femtofarad at ff_hot, and at 70.8 fF 5.3 ps and 2.7 fJ, so the devices must leave that much of each row to the wiring.

.. list-table::
   :header-rows: 1

   * - Wiring
     - Delay at ss_hot
     - Energy at ff_hot
   * - none
     - 381 ps
     - 162.1 fJ
   * - 15.0 fF, shaped as the first layout's
     - 457 ps
     - 202.7 fJ
   * - 70.8 fF, the first layout
     - 755 ps
     - 352.6 fJ

Layouts tried
-------------

The present generator is the compact floorplan, the sixth to eleventh attempts, which followed five mirror-floorplan attempts. Attempts 1 to 4 were each measured with `make wiring` on their own commit (with the generator then at layout/mirror/comparator.py, built by ``make wiring GENERATOR=layout/mirror/comparator.py``) and were DRC and LVS clean by ``signoff run signoff/comparator.toml --only drc,lvs`` on the same GDS. Attempt 4 is also given as it stood once it drew the whole size range, from `signoff run signoff/comparator.toml` on commit 675a296, and attempt 5 from the same command on commit 920f529. The first layout is the channel router of commit 3be9b31.

.. list-table::
   :header-rows: 1

   * - Layout
     - Commit
     - All nets
     - von, vop
     - von to vop
     - von minus vop
     - Neighbour
     - clk, clk2, clk3
     - Area
   * - first layout (channel router)
     - 3be9b31
     - 70.77 fF
     - 11.14 fF
     - 5.73 fF
     - 3.8 aF
     - 8.2 aF
     - 9.41, 8.58, 9.77 fF
     - 369.6 um2
   * - 1: outer spines outside every latch device, two crossings
     - e73c6f9
     - 73.56 fF
     - 12.37 fF
     - 3.40 fF
     - 2.0 aF
     - 46.5 aF
     - 7.02, 8.06, 11.31 fF
     - 663.6 um2
   * - 2: outer spines beside the latch pairs, one crossing
     - ab93205
     - 69.48 fF
     - 11.15, 11.22 fF
     - 3.87 fF
     - 63.0 aF
     - 45.1 aF
     - 6.84, 7.96, 11.31 fF
     - 605.6 um2
   * - 3: as 2, with two crossings of equal metal on both nets
     - 96e6237
     - 72.70 fF
     - 12.85, 12.84 fF
     - 4.59 fF
     - 13.2 aF
     - 45.5 aF
     - 7.00, 8.19, 11.31 fF
     - 648.8 um2
   * - 4: as 2, with one crossing of equal metal, the decision gate beside the centre line
     - 10bb06d
     - 64.52 fF
     - 11.08, 11.10 fF
     - 3.78 fF
     - 21.6 aF
     - 56.1 aF
     - 7.55, 7.49, 6.95 fF
     - 591.9 um2
   * - 4, drawing the whole size range
     - 675a296
     - 63.59 fF
     - 10.83, 10.86 fF
     - 3.78 fF
     - 21.6 aF
     - 56.1 aF
     - 7.52, 7.40, 6.91 fF
     - 598.5 um2
   * - 5 (mirror layout): as 4, with the latch nodes crossing on four tracks and clk ending above the crossing
     - 920f529
     - 63.52 fF
     - 10.88, 10.87 fF
     - 3.75 fF
     - 5.1 aF
     - 20.7 aF
     - 7.44, 7.41, 6.91 fF
     - 595.9 um2
   * - 6: output devices and the enable switch beside the latch rows inside the outer spines, logic in six columns
     - 12538f7
     - 64.12 fF
     - 10.64, 10.64 fF
     - 2.87 fF
     - 1.0 aF
     - 15.2 aF
     - 7.26, 7.39, 7.28 fF
     - 486.4 um2
   * - 7: as 6, with a second crossing that puts the other net on top
     - 8c2bbec
     - 65.91 fF
     - 12.03, 12.01 fF
     - 3.83 fF
     - 19.7 aF
     - 10.1 aF
     - 7.16, 7.39, 7.28 fF
     - 530.6 um2
   * - 8: as 7, with M7 and M8 as one run on the centre line
     - ba1ec42
     - 65.60 fF
     - 11.32, 11.30 fF
     - 4.09 fF
     - 22.2 aF
     - 15.6 aF
     - 5.99, 9.67, 7.41 fF
     - 522.1 um2
   * - 9: as 8, with the decision gate on the centre line of the logic and the logic's tracks across both its rows
     - 190976e
     - 61.08 fF
     - 11.37, 11.35 fF
     - 4.09 fF
     - 21.0 aF
     - 14.7 aF
     - 5.83, 10.15, 5.73 fF
     - 427.2 um2
   * - 10: as 9, with M11 and M12 as one run on the centre line
     - 6f88ab5
     - 58.10 fF
     - 10.67, 10.65 fF
     - 3.98 fF
     - 23.2 aF
     - 16.5 aF
     - 6.38, 8.20, 6.45 fF
     - 427.8 um2
   * - 11: as 10, drawing the size grid, with the evaluation switch in a row of its own where one switch row would be the widest
     - 8214e40
     - 58.22 fF
     - 10.63, 10.60 fF
     - 3.94 fF
     - 23.3 aF
     - 16.6 aF
     - 6.43, 8.21, 6.46 fF
     - 431.3 um2
   * - 12 (present): as 11, with the second crossing drawn as the image of the first across a free track
     - 4978fa0
     - 58.40 fF
     - 10.71, 10.71 fF
     - 3.95 fF
     - 3.2 aF
     - 16.1 aF
     - 6.42, 8.21, 6.46 fF
     - 439.2 um2

Attempt 1 put the outer spines outside every device that touches a latch node, so each crossing ran its lanes over about 9 um, and the logic needed seven tracks over the ring. A vss line along the full lanes of its crossings gave 82.10 fF in all and 16.07 fF on each latch node in a run of the same command, and was taken out before commit e73c6f9. Attempt 2 moved the outer spines in beside the latch pairs, with the output devices outside them, and kept one crossing, which saved 4 fF but left von and vop 63 aF apart. Attempt 3 brought back the second crossing with the other net on top, which cut that difference to 13.2 aF and cost 3.2 fF and 43 um2. Attempt 4 drew the one crossing with equal lengths of Metal2 and Metal3 on both nets, put the decision gate's two halves beside the centre line and let parallel devices of the logic share their drain, which shortened clk3 by 4.4 fF. Attempt 5 came of finding where attempt 4's neighbour difference arose (next paragraph). It crosses the latch nodes on four tracks 420 nm apart, with equal Metal2 jogs on both nets, lowers the tracks onto the guard ring and stops clk at the reset devices, which cut the neighbour difference to 20.7 aF, the difference of von and vop to 5.1 aF and the area by 2.6 um2.

Attempts 6 to 12 are the compact floorplan (design review, section Compact floorplan). Each was measured in a clone of its own commit with `make wiring` and ``signoff run signoff/comparator.toml --only drc,lvs``, and each was DRC and LVS clean. Attempt 6 brought the output devices and the enable switch in from outside the outer spines, so that the outer spine stands just outside the latch NMOS row, and regrouped the logic into six columns about the centre line, the enable delay's and the ready buffer's two stages each on one diffusion, which cut the area by 110 um2 at about the same wiring. Attempt 7 added the second crossing of the latch nodes, stacked on the first with the other net on top (design review finding F3). It cut the largest neighbour difference from 15.2 to 10.1 aF but cost 1.4 fF on each latch node and 44 um2, and the two crossings stand in different surroundings (the guard ring below the first, the latch NMOS above the second), so the difference of the totals rose from 1.0 to 19.7 aF. Two other places for the second crossing were drawn on the working tree of this attempt and left out: drawn as the vertical mirror of the first crossing, it gave 531.0 um2, 36.3 aF between the totals and 45.1 aF to clk, and run over the n-well's lower ring between the latch rows, 423.9 um2, 7.0 aF and 23.7 aF (to vss). Attempt 8 drew M7 and M8 as one run on the centre line under clk's Metal4, which took 1.2 fF off clk and the Metal3 branch to the reset devices out of the crossings' surroundings. Attempt 9 put the decision gate on the centre line of the logic, four devices of each kind on one diffusion, and spread the logic's tracks over both logic rows instead of a band of their own, with the logic PMOS tied to the well's ring instead of a rail, which cut the area by 95 um2 and the wiring by 4.5 fF. Attempt 10 drew M11 and M12 as one run on the centre line under the latch PMOS's vl comb, which cut vl from 3.4 to 1.4 fF and clk2 from 10.2 to 8.2 fF. Attempt 11 is attempt 10 made to draw every point of the size grid (section Layout): the switches' contacts and xp stay a pitch apart at any run height, the output devices' vias clear the well's ring and the latch nodes' Metal3, the inner spines move out with the runs on the centre line, the lower pair row's dummies have their contacts below them, and the evaluation switch stands in a row of its own above the hold switch where one switch row would be the widest of the core. At the first-cut sizes it differs from attempt 10 by the lower dummies' contacts and the inner spines 20 nm further out, which cost 3.5 um2 and 0.1 fF. Its two crossings gave the two nets the middle tracks in the same order, von's nearer the guard ring in the first and nearer the latch NMOS in the second, so von carried 23.3 aF more than vop, and the offset bench of the signoff run of commit 8214e40 read a flip point of -0.97 to -1.34 mV at the five corners (-1.17 mV at tt). Attempt 12 draws the second crossing as the image of the first across a free track between them, still with the other net on top, so that each net has the middle track nearer the guard ring in one crossing and nearer the latch NMOS in the other. That cut the difference of the totals to 3.2 aF at a cost of 7.9 um2, and the flip point at tt to -0.02 mV (`signoff sim signoff/comparator.toml offset --corner tt` on the working tree of the attempt). The other arrangements of two stacked crossings on the tree of attempt 11 gave 39.7 aF with the nets' roles exchanged in both crossings, and 48.7 aF, and a DRC failure, with the second crossing the image of the first but the same net on top.

The compact floorplan's targets are at most 300 um2 at the first-cut sizes, at most 600 um2 at the largest size point of tests/cases, and at most 30 fF of wiring in all at the first-cut sizes (architecture, section Compact floorplan). Attempt 12 takes 439.2 um2, 937.2 um2 and 58.4 fF, and misses all three. At the first-cut sizes the cell is 18.8 um wide and 23.4 um tall. Its width is set by the logic, whose decision gate on the centre line, enable delay and enable NAND reach 7.55 um to the left (each of the last two a run of two devices with a contact at each end), and by the latch NMOS row with M27 beside it (7.2 um). Its height goes to the two crossings under the latch NMOS (nine tracks, 4.1 um with the guard ring), the latch rows and the well's lower ring (5.8 um), the input pair with its gate contacts (4.3 um), the crossing of the sources (2.0 um), the switches (2.1 um) and the logic with the well's upper ring and the guard ring (5.2 um). At the largest point the latch NMOS, eight fingers of 1 um length a side in one run, reach 17.5 um from the centre line with M27, and the switches, each eight fingers of 1 um length, stand in two rows of 12.8 um a side. Folding the latch pair into two rows, as the input pair is folded, would leave the switch rows the widest. Of the 58.4 fF, 19.3 fF is the floor of the devices (section Wiring). Each latch node carries 8.4 fF of routing: two Metal2 spines of 10 to 11 um, a stub from each of its pins and its share of the two crossings, which leave 4.0 fF between von and vop. clk2 carries 8.2 fF, most of it on its two Metal4 risers of 11 um from the latch enables to the logic.

None of the mirror layouts was within the budgets, and what held each figure was the floorplan and the devices, not a rule. Each latch node has a pin in every core row and in both halves: the drains of its input quarter, a latch drain and a latch gate in each latch row, a reset drain and an output gate. Its two Metal2 spines run most of the height of the core (7.8 and 8.6 um at the first-cut sizes), and each pin reaches a spine on its own stub. von and vop each sit on a diffusion strip beside the other's gate finger in every latch pair, which no wiring can move. A clock must reach devices at the top and the bottom of the core, the switches and the reset for clk and the switches and the logic for clk3. The difference between von and vop comes from the crossing, the one part of their wiring that is not its own mirror: one crossing left 63.0 aF (attempt 2), two with the net on top alternating left 13.2 aF (attempt 3), one with equal lengths of metal 21.6 aF (attempt 4) and one with equal jogs 5.1 aF (attempt 5). The largest neighbour difference, von to vss against vop to vss, stayed between 45 and 57 aF in attempts 1 to 4. Magic runs on copies of attempt 4's GDS placed all of its 56.1 aF in the crossing, since cutting the crossing's Metal2, Via2 and Metal3 out and labelling the four pieces left both nets with 2277.81 aF to vss. About 25 aF came from the kit's Magic input rules, which merged each pair of vop's stacked Via2 cuts 0.22 um apart into one contact that filled the Metal3 gap between its tracks (a copy of the rules without that merge gave 30.7 aF), and the rest from vop's two Metal2 jogs against von's one, which gave vop two more line ends. In attempt 5 both nets have the same area and perimeter of Metal2 and Metal3 in Magic's extraction, and the 20.7 aF left also stand in the crossing, since cutting it out in the same way on the GDS of commit 920f529 left both nets with 2299.90 aF to vss. There the two nets differ only in the track of the middle piece and in vop's Metal3 passing over von's Metal2. A crossing cannot be its own mirror, so only a second crossing with the other net on top could cancel what is left, and attempt 3 drew one at a cost of 3.2 fF and 43 um2, more area than the row leaves. The offset bench reads the flip point that these differences move as +0.09 to +0.16 mV at the five corners (section Datasheet).

``make grid`` on commit 4978fa0 ran ``signoff run signoff/comparator.toml --only drc,lvs`` at the 30 points of the size grid inside the generator's range, each in a copy of the tree with the point's sizes after ``make views``. DRC and LVS passed at all 30. The areas were 331.8 to 947.0 um2, and the twelve points of the review's draw took 433.2 to 871.5 um2, against 663 to 1063 um2 for the six that the generator of commit f7eda2e drew. The three size points of tests/cases are given below, each with the wiring bench run on the extraction of its copy (`signoff extract`, then ``python3 -m wrasp.wiring --nets``). Their delay, energy and offset were not simulated.

.. list-table::
   :header-rows: 1

   * - Size point
     - All nets
     - von, vop
     - von to vop
     - von minus vop
     - Neighbour
     - clk, clk2, clk3
     - Area
   * - smallest (input pair, latch NMOS and switches 0.5/0.13 um in 1 finger)
     - 44.20 fF
     - 7.88, 7.88 fF
     - 3.31 fF
     - 2.2 aF
     - 17.2 aF (clk)
     - 5.36, 6.83, 6.15 fF
     - 331.8 um2
   * - largest (input pair and latch NMOS 8/1 um, switches 6/1 um, 8 fingers each)
     - 98.93 fF
     - 20.20, 20.21 fF
     - 6.27 fF
     - 8.5 aF
     - 16.1 aF (clk)
     - 14.42, 8.43, 12.21 fF
     - 937.2 um2
   * - mixed (input pair 8/0.13 um in 8, latch NMOS 0.5/1 um in 1, hold switch 6/0.13 um in 2, evaluation switch 0.5/1 um in 1)
     - 61.52 fF
     - 10.93, 10.93 fF
     - 3.74 fF
     - 2.3 aF
     - 17.6 aF (clk)
     - 6.82, 8.51, 6.26 fF
     - 458.1 um2

On the mirror layout (commit 920f529) the same three points took 441.9, 1210.1 and 637.0 um2 and 48.83, 115.63 and 66.43 fF. At the largest point the evaluation switches stand in a row of their own, which took its bounding box from 1228.9 um2 on commit 6533541 to 920.8 um2 on commit 8ccafa1 (the record of tests/test_grid.py on each commit).

Datasheet
---------

The figures below are from `signoff run signoff/comparator.toml` on commit 4978fa0, with the extracted compact layout (Magic, capacitance only, 58.4 fF of wiring) and the first-cut sizes, and from `signoff sim signoff/comparator.toml transient metastable --schematic` on commit 920f529 for the schematic columns (the schematic has not changed since). Delays are given for the first decision after 100 ns of reset, +10 mV after -10 mV, and -10 mV after +10 mV, and energies for +10 mV and -10 mV. The offset bench's flip point is the mean of its two searches without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, extracted (ps)
     - Delay, schematic (ps)
     - Energy, extracted (fJ)
     - Energy, schematic (fJ)
     - Flip point, metastable bench (mV)
     - Flip point, offset bench (mV)
   * - tt, 1.2 V, 27 C
     - 515, 504, 500
     - 317, 306, 306
     - 261, 258
     - 154, 154
     - -0.058
     - -0.018
   * - ss, 1.14 V, 85 C
     - 748, 730, 724
     - 450, 433, 433
     - 231, 228
     - 133, 133
     - -0.047
     - +0.000
   * - ss, 1.14 V, -40 C
     - 691, 664, 657
     - 415, 388, 388
     - 218, 215
     - 124, 124
     - -0.097
     - -0.037
   * - ff, 1.26 V, -40 C
     - 355, 348, 346
     - 225, 218, 218
     - 297, 294
     - 181, 181
     - -0.077
     - -0.055
   * - ff, 1.26 V, 85 C
     - 422, 418, 416
     - 265, 261, 261
     - 322, 319
     - 197, 197
     - +0.009
     - +0.018

The layout measures 439.2 um2 against the 600 um2 row. Delay (300 ps) and energy (100 fJ) are missed at every corner, on the schematic already and by about 1.7 times more after extraction, and both stand in signoff/pending. Against the mirror layout (signoff run of commit 920f529), the worst delay went from 749 to 748 ps at ss_hot and the worst energy from 326 to 322 fJ at ff_hot: the 5.1 fF of wiring that the compact layout saves lies mostly on vl, outp, outn and clk, while von and vop carry 10.71 fF each against 10.88 fF. The first-cut sizes were not chosen for speed or energy. The flip point on the schematic is within 0.02 uV of zero at every corner, so the extracted flip point is the layout's own systematic offset: -0.055 to +0.018 mV by the offset bench, which the offset_systematic row reads, against +0.09 to +0.16 mV on the mirror layout, and -0.97 to -1.34 mV on attempt 11, whose crossings gave von 23.3 aF more than vop (section Layouts tried).

The Monte Carlo of the offset bench, 40 samples at tt, gives a sigma of 8.66 mV on this layout, against 8.60 mV on the mirror layout, and the offset model predicts 8.60 mV from the same extracted netlist (offset_prediction_error 0.008). The samples are drawn device by device in the order of the extracted netlist, which the compact layout changed, so the two Monte Carlos are different draws: on attempt 11 the same seeds gave 7.03 mV.

The higher output stays above 99.4% of vdd in every evaluation of the transient bench and above 99.2% within 40 nV of the flip point, against the project's rows of 50%.

The faults of the same run: guard_ring_removed was caught by the kit's DRC (LU.b), hold_gate_short by offset_systematic (+58.9 to +98.7 mV) and half_width_input by offset_systematic (-76.9 to -124.5 mV). hold_gate_pair_short stays pending because the clean design misses the energy row too, and its copy, built with ``make schematic netlist layout``, passed DRC and LVS by ``signoff run signoff/comparator.toml --only drc,lvs`` on commit 4978fa0.

The noise row (1 mV rms at most) is judged by the noise bench after extraction at every corner. The mirror layout's figures below are the bench's 400 decisions in the signoff run of `.ci/run` on a fresh clone of commit d6cc785 and its long form, 1000 decisions, from ``make netlist datasheet CORES=3`` on a clone of the same commit, and the compact layout's are the 400 decisions of the signoff run of commit 4978fa0, each with the standard error of its fit, beside the model's figure from the bench predict of the same run. The long form was not run on the compact layout. Its 400 decisions differ from the mirror layout's by less than two standard errors of the difference at every corner, the model moved by at most 0.02 mV, and the generators are drawn in the order of the extracted netlist, which the compact layout changed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mirror layout, 400 decisions
     - Mirror layout, 1000 decisions
     - Mirror layout, model
     - Compact layout, 400 decisions
     - Compact layout, model
   * - tt, 1.2 V, 27 C
     - 1.21 +- 0.11
     - 1.19 +- 0.07
     - 1.05
     - 1.35 +- 0.11
     - 1.07
   * - ss, 1.14 V, 85 C
     - 1.29 +- 0.11
     - 1.24 +- 0.07
     - 1.06
     - 1.38 +- 0.11
     - 1.07
   * - ss, 1.14 V, -40 C
     - 0.81 +- 0.07
     - 0.88 +- 0.05
     - 0.80
     - 1.00 +- 0.08
     - 0.81
   * - ff, 1.26 V, -40 C
     - 1.26 +- 0.10
     - 1.11 +- 0.06
     - 1.01
     - 1.13 +- 0.10
     - 1.02
   * - ff, 1.26 V, 85 C
     - 1.53 +- 0.12
     - 1.41 +- 0.07
     - 1.25
     - 1.23 +- 0.11
     - 1.27

On the mirror layout the first-cut sizes missed the noise row at four corners and met it at ss_cold, where the integration is slowest (210 ps against 80 ps at the fast corners) and averages the noise longest. The input pair gives the largest share, and the two switch pairs in series with it together give more (doc/model.rst, section Noise), so the switch pairs that lead the offset budget also lead the noise. On the compact layout the row is missed at four corners and met only just at ss_cold (0.999 mV), and it stands in signoff/pending with those figures. No transient was run again on either layout (noise_retries = 0), and on the compact layout 126 decisions at ss_hot and 23 at ss_cold were read from the latch nodes' lean. On the mirror layout, at tt and the fast corners an output fell in every decision, and at ss_hot no output had fallen 1 ns after the edge in 110 of the 400 decisions and 280 of the 1000, and at ss_cold in 23 and 52, and those were read from the latch nodes' lean.

Three choices of the bench were tried on copies of commit d6cc785 on the extracted netlist, 1000 decisions each. At tt with seed 3 it gave 1.26 +- 0.07 mV as committed, 1.12 +- 0.06 mV with the noise starting 1 ns ahead of the edge instead of 300 ps, and 1.26 +- 0.07 mV with a noise step of at most 10 ps instead of 20 ps. At ss_hot with seed 1, decisions read 2 ns after the edge instead of 1 ns gave 1.13 +- 0.06 mV with an output fallen in every one, against 1.24 +- 0.07 mV as committed. None moves the figure by more than two standard errors, so the reset's noise lies within the 300 ps ahead of the edge, the 20 ps step resolves the integration, and reading a decision from the latch nodes' lean 1 ns after the edge moves the figure by less than its spread.

CI time
-------

`.ci/run` on a fresh clone of commit 8a865b5, restricted to two cores with taskset and with an empty HOME, took 46 minutes 9 seconds, over the budget of 45 minutes. On the mirror layout (commit 209b1ab) it had taken 41 minutes 23 seconds. Two parts grew. The noise bench took 137 to 223 s a corner on one core, against 120 to 174 s on the mirror layout, because the compact layout integrates faster (70 ps at ff_cold against 80 ps) and the bench's noise step is a sixth of the integration time (11 ps against 13 ps), and pytest's first process took 942 s. After that run the layout tests draw their sizes in one KLayout run, as the size grid does, and test_floor.py runs in the second process. The two processes then took 792 s and 803 s in ``make test`` on two cores of their own (taskset, tree of commit 8a865b5 with those changes).

.. list-table::
   :header-rows: 1

   * - Part
     - Time, commit 8a865b5
   * - pytest, tests/test_model.py, test_layout.py, test_devices.py, test_flips.py, test_kit.py, test_netlist.py, test_netlist_reader.py, test_schematic.py, test_topology.py, test_faults.py, test_wiring.py and test_floor.py (425 tests, 2 of them listed misses), of which the offset model's 200-sample Monte Carlo takes 215 to 370 s, as the other process lets it
     - 942 s
   * - pytest, tests/test_noise.py, test_offset.py, test_benches.py and test_grid.py (181 tests, 3 of them listed misses), of which the noise bench's known input noise (2500 decisions) takes about 230 s and its comparison with the model about 150 s
     - 827 s
   * - kit DRC deck, LVS and extraction
     - about 35 s
   * - offset and ripple benches (5 corners and 40 samples each), noise, transient and metastable benches at five corners, the wiring bench, and the bench predict at five corners, extracted
     - 1609 s
   * - faults guard_ring_removed, hold_gate_pair_short, hold_gate_short and half_width_input, each built and run in a copy
     - 194 s

On the mirror layout one run of the noise bench (400 decisions) took 120 to 129 s on one core at tt, ss_hot and ss_cold and 170 to 174 s at ff_cold and ff_hot, where an integration time of 80 ps sets a noise step of 13 ps (from the files of each run in the signoff run of commit d6cc785). About 0.28 s of it is one decision with the generators, against about 0.1 s for the same transient without them, because each noise step is a breakpoint of the transient.

One run of the offset bench (28 steps of 16 ns) took about 17 s on one core on the extracted layout, and one of the ripple bench (78 steps of 6 ns) about 20 s, in `signoff sim` at tt and ff_hot, or about 0.6 s and 0.25 s a step.

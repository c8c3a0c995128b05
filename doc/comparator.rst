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
     - reference lines that feed the input pair through the switches, at vdd in the testbenches
   * - outp, outn
     - output
     - both high in reset; outn falls when inp minus vrefp is above inn minus vrefn, otherwise outp falls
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

The delay measures are the bench's may_fail, so a comparator that never decides still prints its energy. The rows held_output and held_output_near_flip (at least 50%) are the project's own, in signoff/comparator.toml.

Layout
------

layout/comparator.py draws the cell in KLayout from sizes.toml and the connection table in wrasp/topology.py, with every transistor a SG13_dev PCell. The core rows are mirrored about the vertical centre line, and the matched devices of each pair lie at equal distances on either side. The logic rows are not mirrored.

.. list-table::
   :header-rows: 1

   * - Row (top to bottom)
     - Devices
   * - logic, NMOS
     - M39, M41, M37, M36, M32, M33, M25, M24, M17, M19, M21
   * - logic, PMOS
     - M38, M40, M35, M34, M30, M31, M22, M23, M16, M18, M20
   * - switches
     - M14, M9, M13, M10, M15
   * - input pair
     - dummy, M3 and M4 in the pattern ABBABAAB (quarters of each device), dummy
   * - latch PMOS
     - M26, M11, dummy, M5, M6, dummy, M12, M28
   * - latch NMOS
     - M7, M27, dummy, M1, M2, dummy, M29, M8

The input pair pattern is a common centroid that is also its own mirror image with M3 and M4 exchanged, so both devices get the same drain and source diffusion. Its ng must therefore be a multiple of 4. The gates of the pair are joined in poly beside the row, one of them bridged over the other in Metal1, so no input wire crosses the channel above the latch nodes. Metal1 is used inside the rows, Metal2 runs vertically and Metal3 horizontally in the channels between them, and Metal4 carries the clocks and outputs from the logic rows down to the core. Where von and vop (and sp and sn) cross the centre line, each is split into two halves on shared lanes, joined by a short piece of its own, so that their wiring stays a mirror image. A continuous ptap ring surrounds the cell and is its only substrate tie, and a continuous ntap ring surrounds the n-well. Every port is labelled on its metal in the top cell.

Dummies have gate, source, drain and bulk on their rail, so LVS drops them. Magic assigns the diffusion of each ring to one dummy of its rail in the extracted netlist, which has no effect in simulation because all its terminals sit on that rail.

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

The first layout misses every budget but the difference of von and vop. The figures below are from `signoff run signoff/comparator.toml` on commit ebcb70d, whose layout is that of commit 3be9b31, and the same figures come from `make wiring`.

.. list-table::
   :header-rows: 1

   * - Net
     - First layout
     - Budget
   * - every net together
     - 70.77 fF
     - 15 fF
   * - von, vop
     - 11.135 fF, 11.138 fF
     - 2 fF each
   * - between von and vop
     - 5.73 fF
     - 0.3 fF
   * - difference of von and vop
     - 3.8 aF
     - 25 aF
   * - von to a net against vop to its mirror, largest
     - 8.17 aF (vl)
     - 5 aF
   * - clk, clk2, clk3
     - 9.41 fF, 8.58 fF, 9.77 fF
     - 2 fF each
   * - outp, outn
     - 5.93 fF, 7.48 fF
     -
   * - sp, sn
     - 5.95 fF each
     -
   * - clkb
     - 5.82 fF
     -

On von's side the largest neighbour differences after vl are inp and inn (5.9 and 4.1 aF) and sp (3.0 aF). The rows that the first layout misses stand in signoff/pending with these figures until the redrawn layout meets them.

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

The layout is being redrawn for the wiring budget, and the first layout's generator (layout/comparator.py) stays the product until a redrawn one beats it. The first mirror-floorplan attempt is layout/mirror/comparator.py, built with ``make wiring GENERATOR=layout/mirror/comparator.py``. Its core is drawn for the left half and mirrored about the centre line, with the rows stacked from the bottom as latch nmos, latch pmos, the input pair in two rows and the switch row, and the logic above them. The input pair is a cross quad (M3 in the upper left and lower right quarters) whose gates meet in poly between its two rows, and each latch pair is one diffusion a side with the outer device's fingers beside the inner one's. Each latch node has its left part on a Metal2 spine beside the centre line and its right part on a spine outside the latch devices. The two parts cross only at the centre line, once below the latch nmos and once above the input pair, with the other net on top at each crossing. sp and sn cross above the input pair in the same way. clk runs down the centre line on Metal4, clk2, clk3, outp and outn climb to the logic on Metal4, and the nets of the logic run on Metal3 tracks over the top of the n-well ring.

The figures below are from ``make wiring GENERATOR=layout/mirror/comparator.py`` on commit e73c6f9, and ``signoff run signoff/comparator.toml --only drc,lvs`` passed on the same GDS. The first layout's column is the run of the Wiring section.

.. list-table::
   :header-rows: 1

   * - Net
     - First layout
     - First mirror attempt
     - Budget
   * - every net together
     - 70.77 fF
     - 73.56 fF
     - 15 fF
   * - von, vop
     - 11.135 fF, 11.138 fF
     - 12.367 fF, 12.365 fF
     - 2 fF each
   * - between von and vop
     - 5.73 fF
     - 3.40 fF
     - 0.3 fF
   * - difference of von and vop
     - 3.8 aF
     - 2.0 aF
     - 25 aF
   * - von to a net against vop to its mirror, largest
     - 8.17 aF (vl)
     - 46.5 aF (vss)
     - 5 aF
   * - clk, clk2, clk3
     - 9.41 fF, 8.58 fF, 9.77 fF
     - 7.02 fF, 8.06 fF, 11.31 fF
     - 2 fF each
   * - outp, outn
     - 5.93 fF, 7.48 fF
     - 10.49 fF, 8.76 fF
     -
   * - area
     - 369.6 um2
     - 663.6 um2
     - 600 um2 (area row)

The attempt is not adopted, because it carries more wiring in all and on each latch node, and its area misses the 600 um2 row. What holds it there is the floorplan, not a rule. The outer spine must stand outside every device that touches a latch node, so each crossing runs its lanes over the half-width of the widest latch row (about 9 um) on both nets, and every pin reaches its spine on its own Metal3 stub. The logic needs seven tracks at 520 nm pitch over the ring, and the enable switches and the output devices widen the latch rows, which makes the cell 27.1 um wide. The crossings are the part that worked: the coupling between von and vop fell from 5.73 to 3.40 fF and their difference stayed within 2 aF. A vss line on the middle track of each crossing, along the full lanes, gave 82.10 fF in all and 16.07 fF on each latch node in a run of the same command before it was taken out, and that variant's code is not kept. The largest neighbour difference (46.5 aF, von to vss against vop to vss) comes from the two crossings, which lie in different surroundings. The next attempt must bring the outer spines inside the latch rows and put the logic beside the core rather than over it.

The attempt draws the sizes that the front will sweep (input pair and latch nmos 0.5 to 8 um wide, switches 0.5 to 6 um, lengths 0.13 to 1 um, 1 to 8 fingers) and refuses others with a message that names the group, and so does a finger off the 5 nm grid (tests/test_layout_mirror.py). An odd finger count of the input pair is refused as well, because the mirror exchanges M3 and M4, and no split of 1 or 5 fingers a device puts both centroids on the centre line. The runs of the smallest, the largest and a mixed size point through ``signoff run``, and the datasheet at five corners on a redrawn layout, have not been made, because the attempt is not adopted.

Datasheet
---------

The figures below are from `signoff run signoff/comparator.toml` on the extracted layout (Magic, capacitance only, 70.8 fF of wiring) with the first-cut sizes, and from `signoff sim signoff/comparator.toml transient metastable --schematic` for the schematic columns. Delays are given for the first decision after 100 ns of reset, +10 mV after -10 mV, and -10 mV after +10 mV, and energies for +10 mV and -10 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, extracted (ps)
     - Delay, schematic (ps)
     - Energy, extracted (fJ)
     - Energy, schematic (fJ)
     - Flip point, extracted (mV)
   * - tt, 1.2 V, 27 C
     - 531, 521, 524
     - 317, 306, 306
     - 285, 287
     - 154, 154
     - +0.040
   * - ss, 1.14 V, 85 C
     - 772, 755, 760
     - 450, 433, 433
     - 253, 254
     - 133, 133
     - +0.032
   * - ss, 1.14 V, -40 C
     - 713, 686, 691
     - 415, 388, 388
     - 238, 240
     - 124, 124
     - +0.030
   * - ff, 1.26 V, -40 C
     - 367, 360, 362
     - 225, 218, 218
     - 325, 326
     - 181, 181
     - +0.048
   * - ff, 1.26 V, 85 C
     - 437, 433, 436
     - 265, 261, 261
     - 353, 354
     - 197, 197
     - +0.047

The layout measures 369.6 um2 against the 600 um2 row. Delay (300 ps) and energy (100 fJ) are missed at every corner, on the schematic already and by about 1.7 and 1.9 times more after extraction, and both stand in signoff/pending. The first-cut sizes were not chosen for speed or energy. The wiring adds about 11 fF to each latch node and 8.6 to 9.8 fF to each of clk, clk2 and clk3, which is why extraction costs this much. The flip point on the schematic is within 0.02 uV of zero at every corner, so the extracted flip point is the layout's own systematic offset. It is a figure of the metastable bench, not yet the offset_systematic row, which needs the offset bench.

The higher output stays above 93.9% of vdd in every evaluation of the transient bench and above 93.0% within 36 nV of the flip point, against the project's rows of 50%.

CI time
-------

`.ci/run` on a fresh clone of commit d94f475, restricted to two cores with taskset and with an empty HOME, took 4 minutes 44 seconds (367 s of user time) against the budget of 45 minutes.

.. list-table::
   :header-rows: 1

   * - Part
     - Time
   * - pytest (139 tests)
     - 115 s
   * - views, kit DRC deck, LVS and extraction
     - about 25 s
   * - transient and metastable benches at five corners and the wiring bench, extracted
     - 89 s
   * - faults guard_ring_removed and hold_gate_pair_short, each built and run in a copy
     - 69 s

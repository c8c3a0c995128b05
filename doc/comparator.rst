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

Offset and noise model
======================

The offset model predicts the input-referred offset of the gated-hold comparator from its netlist, schematic or extracted. Every MOSFET instance carries the four parameters that the kit varies (threshold, mobility, width and length). The error of each is referred to the input through the integration model, which drives the comparator as the offset bench does and measures how strongly a change of each parameter moves the decision against a change of the input. The offset sigma is the root sum of squares over every instance and parameter. The terms are kept for each matched pair, which is found in the netlist by the mirror of the topology, so the switch pairs M9/M10 and M14/M15 are in the budget without being listed in the code (design review C2). The node-capacitance term is the systematic offset of the netlist's capacitors and is kept out of the sigma.

The equations follow "Power Reduction of the Low Offset Dynamic Comparator with Novel Techniques", section 4, whose static forms are the limit of the model for a pair held at one bias (section Terms).

The noise model takes the same integration model and the same adjoint, and sums the channel noise of every device onto the decision (section Noise).

Device data
-----------

``wrasp devices`` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at the five corners of the locked specification and writes one table for each model and corner to data/devices, plus a junction table for each model. The tables are generated and say so in their first line. Every value is a magnitude as an nmos sees it, so a pmos reads with positive voltages and current.

.. list-table::
   :header-rows: 1

   * - Grid
     - Values
   * - l
     - 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um
   * - vgs
     - 0 to 1.3 V in steps of 0.1 V
   * - vds
     - 0.05, 0.2, 0.5 and 1.2 V
   * - vsb
     - 0 and 0.4 V

That is 896 rows a table at w = 1 um and one finger. The command refuses a grid of more than 1,000 rows. The columns are PSP's operating point: id, gm, gds, gmb, the gate row of the intrinsic capacitances (cgs, cgd, cgb), the drain and source rows (cdd, cdg, cds, css, csg, csd), the overlaps (cgsol, cgdol) and vth, and sid, the drain current noise density in A2/Hz from an ngspice noise analysis at 1 GHz, far above the flicker corner, with the drain current read through a unit transresistance. tests/test_devices.py holds a row of each column against a fresh run, sid at two points (test_noise_column_matches_a_fresh_noise_analysis). The junction table gives the drain junction of one finger as an area, a perimeter and a gate-edge coefficient at reverse biases of 0 to 1.2 V, fitted to runs of eight geometries and held within 2% of a ninth.

The integration model reads the current from a charge-based EKV expression in the inversion charges at source and drain, with threshold, slope factor, body effect, mobility degradation, velocity saturation, drain-induced barrier lowering and channel-length modulation fitted to each tabulated length at load. Between two tabulated lengths the current is interpolated in 1/L. Above 0.6 V of gate voltage and 0.4 V of drain voltage the fit follows the tables within 8% rms at every length (tests/test_model.py, test_fitted_current_follows_the_table). At l = 0.2 um, between two tabulated lengths, it lies within 15% of a fresh ngspice point (test_current_between_tabulated_lengths), because the fit leaves up to 15% in moderate inversion at the short lengths. The capacitance matrix of each device, dQx/dVy over drain, gate, source and bulk, comes from the tables' capacitances by linear interpolation in length and bias, with the overlaps and the junctions added. The matrix is not symmetric, so the channel charge that a switch draws from its drain as it turns on is in it.

The mismatch coefficients are read at run time from the kit's mismatch files under $PDK_ROOT (wrasp/kit.py), for the lv and the hv devices, and never copied. The kit draws them once an instance: delvto and factuo with a sigma of their coefficient over the square root of m W L in um2, and w and l with absolute spreads.

.. list-table::
   :header-rows: 1

   * - Model
     - delvto
     - factuo
     - dw
     - dl
   * - sg13_lv_nmos
     - 3.9 mV um
     - 0.5% um
     - 4 nm
     - 2 nm
   * - sg13_lv_pmos
     - 2.2 mV um
     - 0.33% um
     - 4 nm
     - 2 nm

Integration model
-----------------

The comparator of the netlist is driven with the offset bench's stimulus: the bench's clock inverter (1/0.13 um pmos, 0.5/0.13 um nmos from a 50 ps edge), inputs at 0.3 V of common mode, references at vdd and 5 fF on each output. In the offset scenario, which is the one signoff's bench predict runs, the comparator first decides a 300 mV input and is reset for half a period, and the evaluation that follows is the one under test. The reset scenario evaluates once from the operating point of a long reset, as the single-evaluation Monte Carlo of the tests does. The evaluation under test is solved by backward Euler in 1 ps steps with the input at zero, and every step is held on the mirror of the topology, so that the latch stays balanced at its flip point. The window ends 800 ps after the clock edge, or later once the balanced latch has moved by less than 1 mV over 100 ps.

The decision is the difference of von and vop at the end of the window. One adjoint solve back along the trajectory gives its sensitivity to every instance's parameters, every capacitor and the input. The linearisation is taken exactly, with the change of each capacitance matrix with bias, so it matches a small perturbation of the same trajectory. A threshold error moves the gate charge with the current, as PSP's delvto does. A width or length error moves the intrinsic charges and the current, while the junctions stay. An error referred to the input is its sensitivity over the input's, and the referral factor G of a pair is the shift of the flip point for a volt in series with the gates of the pair's first device.

The balanced latch sits at its metastable point, where the difference of von and vop grows at one rate whatever started it, so the ratio of two sensitivities stops changing once the window has reached that point. On the committed schematic at tt, windows of 400, 700 and 1,000 ps gave the same G within 0.1%.

The offset terms take 5 to 7 s on one core on the schematic and about 20 s on the extracted netlist in the offset scenario, and a whole predict run, with the noise term (section Noise), took 32 s on the extracted netlist at tt.

Terms
-----

Each term of a pair is the root sum of squares over the pair's instances of the instance's referred sensitivity times its one-sigma spread. The functions are threshold, mobility, width, length and node_capacitance in wrasp/offset.py.

.. list-table::
   :header-rows: 1
   :widths: 14 16 35 35

   * - Term
     - Paper
     - Form in the code
     - Where the code departs
   * - threshold
     - equation 5
     - G of each instance times delvto over the root of its area, for both devices of the pair
     - The paper takes G = 1 for the input pair and refers M5/M6 through equation 9. The code takes G from the integration model for every pair, with the gate charge moving with the threshold.
   * - mobility
     - equation 8
     - the change of the current for a relative change of mobility, referred along the trajectory, times factuo over the root of the area
     - The paper's (Veff/2)² assumes a square law. The code takes the current's own sensitivity to mobility, which velocity saturation lowers.
   * - width
     - equations 6, 7 and 9
     - the change of current and gate charge for dw on the instance's width
     - Equation 7 to first order is the code's form at G = 1. The kit draws dw on each instance, so a device extracted as four fingers has twice the relative width spread of the schematic device.
   * - length
     - none
     - the change of current and intrinsic charge for dl, from the tables at neighbouring lengths
     - The paper has no length term. The kit's dl is absolute, so the term is taken from the tables and not from 1/L, and on the short switch channels it leads the budget.
   * - node capacitance
     - equations 10 to 15
     - the shift of the flip point that each capacitor of the netlist gives through the charge it takes along the trajectory, summed
     - The paper equalises the charging slopes of von and vop for a difference ΔC to ground. The code refers every capacitor, so that a coupling of von to clk against vop to clkb (design review W3) counts as well. Mirrored capacitors of equal value cancel, and the term is zero on a schematic.

The paper's printed equations mix device numbers (equation 1 uses (W/L)5 for M3) and its equation 15 is not a limit of equations 10 to 14 as printed. The code follows the physics of each term and not the printed algebra. offset.static_terms gives the terms of a pair held at one bias with G = 1, which is what equations 5 to 9 describe.

Three further departures are deliberate. M11 and M12 share vl and M13 joins sp to sn, so each is its own mirror and forms no pair; their instances still enter the sigma, with sensitivities of order 1e-12 mV. The bench's clock inverter carries no mismatch in the model, because it is not part of the comparator. The architecture expected the width and the length terms both to fall by the root of the finger count on an extracted netlist; only the length term does, because each finger's absolute dw is a larger share of its narrower width.

Referral factor
---------------

Each G of the model is held against a second simulation: a 10 mV source in series with the gate of the pair's first device, and the shift of the flip point over the source (design review L1). The single-evaluation flips resolve 6 uV and the offset bench 37 uV, so a G under 0.001 is within the resolution of the first and one under 0.004 within that of the second. The tests pass within 20% of the simulated G plus two bisection steps.

.. list-table::
   :header-rows: 1

   * - Pair
     - tt, from reset
     - tt, offset bench
     - ff_hot, from reset
     - ss_cold, from reset
   * - M1/M2
     - -0.796 (-0.749)
     - -0.789 (-0.742)
     - -0.919 (-0.892)
     - -0.612 (-0.584)
   * - M3/M4
     - -1.000 (-1.000)
     - -1.000 (-1.000)
     - -1.000 (-1.000)
     - -1.000 (-1.000)
   * - M5/M6
     - -0.0050 (-0.0037)
     - -0.0075 (-0.0055)
     - -0.0161 (-0.0122)
     - -0.0004 (-0.0006)
   * - M7/M8
     - +0.0092 (+0.0098)
     - +0.0088 (+0.0092)
     - +0.0177 (+0.0165)
     - +0.0045 (+0.0049)
   * - M9/M10
     - -0.302 (-0.322)
     - -0.258 (-0.275)
     - -0.323 (-0.338)
     - -0.313 (-0.335)
   * - M14/M15
     - -0.593 (-0.618)
     - -0.557 (-0.560)
     - -0.704 (-0.728)
     - -0.503 (-0.493)
   * - M26/M28
     - +0.0020 (+0.0018)
     - +0.0020 (+0.0018)
     -
     -

The model's figures are from the committed schematic at commit ca80504, the simulated ones in brackets from the schematic by the harness of tests/flips.py on the same sizes. tests/test_model.py runs every pair at tt from reset, M1/M2, M3/M4, M9/M10 and M14/M15 on the offset bench, and M1/M2, M9/M10 and M14/M15 at ff_hot and ss_cold. The output stage's M27/M29 and the decision gates' pairs read under 0.001 in both. G of the latch pairs falls when the input pair is doubled in width and rises when it is halved (test_latch_referral_falls_as_the_input_pair_widens and test_latch_referral_rises_as_the_input_pair_narrows), because more integration ahead of regeneration leaves less weight to the latch.

Budget at the present sizes
---------------------------

The first-cut sizes of design/comparator/sizes.toml at tt. Terms in mV, from ``wrasp predict --table`` at commit ca80504.

.. list-table:: Schematic, reset scenario
   :header-rows: 1

   * - Pair
     - G
     - threshold
     - mobility
     - width
     - length
     - pair
   * - M1/M2
     - -0.796
     - 6.21
     - 1.08
     - 0.11
     - 0.24
     - 6.31
   * - M3/M4
     - -1.000
     - 3.11
     - 0.95
     - 0.10
     - 2.67
     - 4.21
   * - M14/M15
     - -0.593
     - 2.95
     - 1.46
     - 0.31
     - 5.77
     - 6.65
   * - M9/M10
     - -0.302
     - 1.51
     - 0.91
     - 0.14
     - 4.43
     - 4.77
   * - M7/M8
     - +0.009
     - 0.26
     - 0.11
     - 0.28
     - 0.11
     - 0.41
   * - M26/M28
     - +0.002
     - 0.03
     - 0.01
     - 0.26
     - 0.31
     - 0.41
   * - M5/M6
     - -0.005
     - 0.06
     - 0.01
     - 0.07
     - 0.08
     - 0.12
   * - every other pair
     -
     -
     -
     -
     -
     - 0.12

The sigma is 11.17 mV. The switch pairs give 8.2 mV of it, most of it from the absolute length spread on their 0.13 um channels, and the latch NMOS 6.3 mV. Together they are the levers of the sizer: longer switch channels, and more integration ahead of the latch NMOS.

.. list-table:: Extracted, offset scenario
   :header-rows: 1

   * - Pair
     - G
     - threshold
     - mobility
     - width
     - length
     - pair
   * - M1/M2
     - -0.824
     - 6.43
     - 1.05
     - 0.30
     - 0.12
     - 6.52
   * - M3/M4
     - -1.000
     - 3.11
     - 0.87
     - 0.38
     - 1.00
     - 3.40
   * - M14/M15
     - -0.388
     - 1.94
     - 1.03
     - 0.34
     - 2.71
     - 3.50
   * - M9/M10
     - -0.147
     - 0.73
     - 0.64
     - 0.18
     - 1.95
     - 2.18
   * - M7/M8
     - +0.018
     - 0.49
     - 0.15
     - 0.09
     - 0.01
     - 0.52
   * - every other pair
     -
     -
     -
     -
     -
     - 0.24

The sigma is 8.45 mV. The layout's wiring on xp, sp and the latch nodes lowers G of both switch pairs against the schematic, and the fingers lower their length terms.

Agreement with Monte Carlo
--------------------------

.. list-table::
   :header-rows: 1

   * - Netlist
     - Monte Carlo
     - Model
     - Error
     - Bar
   * - schematic, tt
     - 11.09 mV over seeds 1 to 200, single evaluations from reset
     - 11.17 mV, reset scenario
     - +0.7%
     - -15% to +5% (design review B2)
   * - extracted, tt
     - 8.60 mV over 40 samples, signoff's offset bench
     - 8.45 mV, offset scenario
     - -1.7%
     - 30% (goal offset_prediction_error)

The schematic Monte Carlo is that of test_model_against_a_200_sample_monte_carlo (ten steps over +-64 mV a sample), which gave 11.09 mV when run with the test's settings at commit ca80504. Its seeds 1 to 40 alone give 8.92 mV, which shows how far a 40-sample sigma can stray. The extracted figures are from the signoff run inside .ci/run on a fresh clone of commit 1446497, which read offset_prediction_error = 0.0175.

The input pair alone, held at its integration bias (tests/cases/input_pair.sp), gives 3.39 mV over seeds 1 to 200, against 3.63 mV from its static terms and 4.21 mV from its terms in the comparator. The comparator's integration weighs the input pair's length spread more than a pair at one bias, through the charge that a longer channel takes. Seeds 1 to 40 alone give 2.78 mV, so the two 40-sample comparisons that the offset model issue asks for are listed misses in tests/test_model.py, and the same comparisons against the 200 seeds pass.

Node capacitance
----------------

1 fF from von to vss moves the flip point by -29.1 mV in a single-evaluation simulation of the schematic at tt and by -29.0 mV in the model, and 1 fF on vop by +29.1 mV against +29.0 mV (test_node_capacitance_moves_the_flip_point_as_simulated). More capacitance on von slows side p, so the input must favour it. The extracted netlist of the mirror layout (commit 920f529) carries 10.878 fF on von and 10.873 fF on vop, 5.13 aF apart, and the model's node-capacitance term from all of its capacitors is +0.19 mV at tt, where the offset bench's offset_systematic read +0.16 mV (design review B3).

Range
-----

The model serves flat netlists of the gated-hold comparator, schematic or extracted, built of sg13_lv_nmos and sg13_lv_pmos with lengths of 0.13 to 1 um and fingers of at least 0.15 um, at the corners of the locked specification, where the latch nodes have reached the latch NMOS threshold by the time clk2 enables the latch. A netlist outside that range is refused with a message that names the cause. At the largest and mixed size points of tests/cases the input pair or the evaluation switches are so slow that clk2 enables the latch PMOS with the latch nodes near ground (checked in ngspice at the largest point, von at -8 mV when clk2 crosses half supply). The latch PMOS then decide, with simulated G of 11 for M1/M2 and 94 for M5/M6, and the model refuses them. The architecture's lower bound on the latch-enable delay keeps the sizer out of that region. The smallest size point lies inside the range, and its G agree with simulation within 24% (M7/M8) and otherwise within 10%.

Noise
-----

The channel's thermal noise is a current of one-sided density 4 k T gamma g across the channel. wrasp/mosfet.py writes gamma g as the charge-based form of the whole inversion charge, mu Q_inv / L^2, in the same normalised charges qs and qd at source and drain as the current:

   gamma g = 2 n beta U_T [(2/3)(qs^2 + qs qd + qd^2) + (qs + qd)/2] / (qs + qd + 1) / (1 + theta n U_T (qs + qd)),

with beta = K W/L and theta the fitted mobility degradation. It equals gms at vds = 0, 2/3 n gm in strong inversion saturation and 2 q I in weak inversion saturation. PSP gives more: the kit's pmos carries a thermal noise factor of 1.85, and PSP's noise of both types grows with the field along the channel. So the form is multiplied by exp(a + b u + c vds + d ln(1 + qs + qd)), u = (qs - qd)/(qs + qd + 1), with a to d fitted by least squares to the logarithm of the tables' sid at each tabulated length, over the rows that carry at least 10 nA, and interpolated in 1/L like the current. A fit that leaves more than 25% rms in the logarithm, or that has fewer than eight such rows, is refused. Over those rows the fit follows the committed tables (commit d6cc785) within 7 to 9% rms at every corner and for both types, and within 4.6 to 7.0% above 0.6 V of gate and 0.2 V of drain voltage, with largest single errors of 30 to 42%. tests/test_model.py, test_fitted_noise_follows_the_table, holds the short lengths at tt to 12% rms. Flicker noise, the shot noise of gate and junction leakage and induced gate noise are left out.

The tables are drawn at fingers of 1 um. A single finger of 4 um carried 21% more current and 16% more noise per um than the tables' finger in ngspice at tt (l = 0.25 um, vgs = 0.55 V, vds = 0.63 V), so the model reads wider fingers low; the fingers of the first-cut sizes are 0.15 to 1.5 um.

The noise term follows the offset terms' path. The balanced trajectory of the evaluation under test is solved from 300 ps ahead of the clock edge, the window in which the noise bench injects noise, and the adjoint of the decision is solved back along it. A white current held over one step of length h has the variance 4 k T gamma g / (2 h), and it moves the decision by h times the difference of the adjoint between the channel's ends, so each step adds h (difference)^2 2 k T gamma g to the decision's variance. The input pair's noise, integrated on the latch nodes, and the latch's, referred back through the integration gain, are both in that sum, with the reset devices, the switches and the logic. The input-referred noise is the root of the summed variance over the decision's sensitivity to the input. The bench's clock inverter carries no noise. ``wrasp predict`` prints noise_mv, each pair's share and the unpaired devices' share, and ``--table`` lists them. On the extracted netlist at tt (tests/fixtures/comparator_extracted.spice, the netlist signoff extracted from the mirror layout), in mV:

.. list-table::
   :header-rows: 1

   * - Pair
     - Noise
   * - M3/M4 (input pair)
     - 0.574
   * - M14/M15 (evaluation switches)
     - 0.508
   * - M9/M10 (hold switches)
     - 0.412
   * - M1/M2 (latch NMOS)
     - 0.395
   * - M7/M8 (reset)
     - 0.393
   * - M5/M6 (latch PMOS)
     - 0.043
   * - every other pair
     - 0.013
   * - unpaired devices (M11, M12, M13)
     - 0.196
   * - in all
     - 1.053

The switches in series with the input pair give as much as the input pair, because their channel noise enters the input pair's source and reaches the latch node through the pair's transconductance, and the reset devices' noise is the latch nodes' kT/C as the reset releases them.

Agreement with the noise bench
------------------------------

The noise bench (the comparator chapter, section Testbenches) is the second simulation that the model is held against, on the same extracted netlist. The bench's figures are its 400 decisions in the signoff run of `.ci/run` on a fresh clone of commit d6cc785 and its 1000 decisions from ``make netlist datasheet`` on the same commit, each with the standard error of its fit. The model's are those of the bench predict in the same signoff run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench, 400 decisions
     - Bench, 1000 decisions
     - Model
     - Model over the 1000 decisions
   * - tt
     - 1.21 +- 0.11 mV
     - 1.19 +- 0.07 mV
     - 1.05 mV
     - 0.88
   * - ss_hot
     - 1.29 +- 0.11 mV
     - 1.24 +- 0.07 mV
     - 1.06 mV
     - 0.85
   * - ss_cold
     - 0.81 +- 0.07 mV
     - 0.88 +- 0.05 mV
     - 0.80 mV
     - 0.90
   * - ff_cold
     - 1.26 +- 0.10 mV
     - 1.11 +- 0.06 mV
     - 1.01 mV
     - 0.91
   * - ff_hot
     - 1.53 +- 0.12 mV
     - 1.41 +- 0.07 mV
     - 1.25 mV
     - 0.89

The model reads 9 to 15% under the long form at every corner, more than the long form's spread of 5 to 6%, so it is biased low by about a tenth. The bench's generators take their conductance from the noiseless trajectory at the flip point, as the model does from its balanced trajectory, so the bias lies in what the model linearises: its decision is the latch difference at the end of the window, where the bench reads which output fell, and its trajectory is held balanced, where each noisy decision leaves the balance early. tests/test_noise.py, test_model_noise_against_the_bench_at_tt, holds the model within 35% of the bench's 400 decisions at tt, which catches a factor of two in either. The noise row stays in signoff/pending with the bench's figures.

Design review
=============

The plan ("bodweigh architecture") was reviewed before any design work by
reviewers who were given only the requirements and the plan. Every failing
case was confirmed by short schematic-level ngspice runs on the installed
SKY130 and IHP SG13G2 kits (kit models, ideal bench sources, no extraction).
No requirement was eased, and the plan was changed as shown in the table.

In the last column, "in place" marks a test or run that exists now and
"planned" marks one that will be written with the block it covers. The
current mirror bw_mirror and the inverting amplifier bw_invamp are signed off
on both kits. The weighting cell bw_wcell, its mux bw_mux4 and the whole weight
bw_weight are drawn on both kits. bw_weight is one drawing with the mux rows
inside the cell's rings, and bw_mux4 is also drawn alone with its own rings.
On SG13G2 the F and F^-1 units are self-cascode composites, each drawn as a
bottom and a top device joined by a metal 1 strap, and bw_cascode2 holds two
of them as the test cell of that drawing. The signoff runs of weight_sky130
and weight_sg13g2 passed DRC and LVS on every cell and met every binding row
on the extracted bw_weight at the five locked corners (tt, ss_hot_low,
ff_cold_high, sf and fs) and over 30 Monte Carlo samples at tt, except the
area row of SG13G2 (4367.3 um2 against 3000 um2), which stays open.

.. list-table:: Worst figure of each row, extracted bw_weight
   :header-rows: 1
   :widths: 30 20 20 20 20

   * - Figure
     - SKY130
     - Corner
     - SG13G2
     - Corner
   * - Gain error
     - 0.78 %
     - ff_cold_high
     - 1.30 %
     - ss_hot_low
   * - Bandwidth
     - 14.8 MHz
     - ss_hot_low
     - 18.9 MHz
     - ss_hot_low
   * - Gain sigma (30 samples)
     - 0.86 %
     - tt
     - 0.59 %
     - tt
   * - Area (3000 um2 row)
     - 2829.7 um2
     - \-
     - 4367.3 um2 (open)
     - \-
   * - Line headroom
     - 0.412 V
     - ss_hot_low
     - 0.311 V
     - ss_hot_low

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SG13G2 mirror (2:4 units, output at vdd/2). The diode-connected F^-1
       devices sit at V_DS = V_GS while the F drains are held by the load.
       The mirror gain read 2.38 to 2.64 against a predicted 2.00 (19 to 32 %
       model error), and the cell at weight 1 lost 3.2 % (tt) to 4.4 %
       (ss_hot_low) of its gain. A mirror that already fails its row would
       also mask the ``beta_swap`` fault.
     - high
     - Body and drain terms are added to the fit, and every prediction uses
       the device's own drain voltage. On SG13G2 each F and F^-1 unit is a
       matched cascoded or self-cascode composite. The sizer holds the
       systematic gain error to 1.5 % and stops with an error where it
       cannot. Error figures are printed as magnitudes.
     - In place for the mirror and the amplifier on both kits: the fit's
       drain term and the prediction at the bench's drain voltages
       (test_prediction, at seven corners), the model_error rows of
       mirror_* and invamp_* after extraction, and the ``beta_swap`` fault
       caught by the mirror's row. Planned: prediction tests of the
       weighting cell, the cascoded SG13G2 units, and the dc bench's gain
       error at both ends of the output window.
   * - 2
     - SG13G2 at ff, 85 C and 1.08 V (fast-hot crossing), weight 1/4. Seven
       tails switched off at V_GS = 0 each leak 16 nA (W2/L1) to 108 nA
       (W8/L1) through their pairs into the output, which gives +6.4 to
       +42 % gain error. W8/L1 units also read +2.8 % at the locked
       ss_hot_low corner.
     - high
     - No slice is turned off. The weight code steers the drain currents of
       each slice to the output or to VDD, and every tail stays on SI.
     - In place: the gain error row of the dc bench at every locked corner
       in the signoff runs of both weight configurations, and the crossings
       study (``make crossings``, doc/crossings.md) on the extracted
       bw_weight. At ff, 85 C and the lowest supply, weight 1/4 read at most
       0.66 % on SG13G2 and 1.40 % on SKY130 with PMOS line drivers (0.74 %
       and 0.86 % with ideal sources). The mux's off leakage there, 8.11 nA
       on SG13G2 and 11.4 nA on SKY130, misses its 1 nA stretch row, which
       stands in signoff/pending.
   * - 3
     - The centroid check at 1 % tolerance cannot pass the clean cell.
       Slices 0 and 1 held one unit per side and one tail unit, and the
       centroids of such groups differ by at least one pitch.
     - high
     - The unit is halved and every count doubled (8 units per input side,
       MT1 of 8, slices of 2, 2, 4 and 8). Every group then has an even
       count and can share its centroid with its partner.
     - In place: unit tests of the placement pattern (group centroids equal
       for BABBAB, different for AABB), and ``bodweigh centroid``, which
       ``make`` runs on every built GDS. It passes bw_mirror on both kits
       and bw_wcell and bw_weight on SKY130, where every one of the 15
       groups lies on the array's centre to 0.1 nm against a limit of
       12.8 nm, and it fails the ``aabb`` fault of weight_sky130.
   * - 4
     - SKY130 gain sigma, headroom and area. With the tails in moderate
       inversion, a gain sigma of 1.0 % takes about 128 um2 per tail unit
       and the cell plus mux comes to about 3700 um2. A mirror unit at
       0.625 uA also shows about twice the current sigma of the planning
       probe taken at 2.5 uA.
     - high
     - The tails run in strong inversion at long L (W4/L16 gave 0.38 %
       current sigma at 64 um2). Current mismatch is evaluated at each
       device's own bias. The F and F^-1 devices may be placed in an isolated
       p-well tied to SI to regain headroom. The sizer solves sigma, headroom
       and area together.
     - In place: the mc row (30 samples) on the extracted bw_weight of both
       kits (0.86 % on SKY130, 0.59 % on SG13G2), the area row on both
       (met on SKY130, open on SG13G2, see row 18), and test_sizer, in which
       a target just past reach stops the sizer with an error.
   * - 5
     - SKY130 at ss, -40 C and 1.62 V, +0.5 I_T1, W2/L1 units. MA has its
       source on SI and gains about 0.14 V of body effect. The line sits at
       1.51 V, which leaves 0.10 to 0.11 V for a driver that needs 0.2 V.
       The locked ss corner at 85 C reads only 1.34 to 1.37 V, and an ideal
       bench source has no compliance limit, so no planned run would have
       shown the loss.
     - medium
     - The fit sweeps V_SB. The sizer's stack equation includes body effect,
       peak signal and the mux drop at the slow-cold crossing. The dc bench
       prints the line headroom, which a project row holds to at least
       0.2 V. The crossings bench drives the lines from a kit PMOS current
       source.
     - In place: the line headroom row at every locked corner (see row 14)
       and the crossings study at ss, -40 C and the lowest supply with PMOS
       line drivers (doc/crossings.md). The line headroom there is 0.229 V
       on SKY130 and 0.214 V on SG13G2. SKY130 reads at most 2.86 % of gain
       error, within the 3 % row and past the 1.5 % target. SG13G2 reads
       4.05 % and misses the row, against 1.33 % with ideal sources; the
       driver's own current is 2.79 % off at that headroom. The miss stands
       in signoff/pending.
   * - 6
     - ``bodweigh check`` on the inverting amplifier compared V_1 = V_Th
       (NMOS) with V_2 = V_Th (PMOS), 0.63 V against 1.11 V on SKY130, and
       would report a correct circuit as nonlinear.
     - medium
     - The verdict follows the model type. Current-mode cells need
       V_1 = V_2. The voltage-mode amplifier is linear over its saturated
       range and I_1 = I_2 sets only its offset, so its check reports that
       range instead.
     - In place: unit tests in which the steered weighting cell passes and a
       cell with only its tails switched fails, and a test in which
       ``bodweigh check`` reports the saturated range of bw_invamp at every
       corner of both kits.
   * - 7
     - Unselected lines in the benches. Held at +vdd/2 from a 1.34 V node,
       an unselected line rises above VDD and the junction of the off PMOS
       conducts 15 uA against the 1 nA leakage row. If the unselected lines
       also carry current sources, each climbs above VDD until the off gate
       passes its current, and the supply figure reads about 60 uA.
     - medium
     - Current sources drive only the selected pair. The unselected lines
       keep their 100 fF and are held inside the rails. Leakage is read with
       the unselected lines at VSS and at VDD.
     - Planned: the mux bench (leakage and on-resistance rows) and the dc
       bench's supply row.
   * - 8
     - SG13G2 at ss and 85 C, code 10 to 11 with +0.5 I_T1. The gates of
       slice 3 draw charge from SI, SI dips by 33 to 42 mV, and the output
       takes 9.7 ns (W2/L1) to 129 ns (W8/L4) to settle within 1 %.
     - low
     - Steering (no. 2) keeps the load on SI the same at every code. The
       settling time is given in the datasheet.
     - Planned: the code-change transient bench.
   * - 9
     - The 30-sample sigma estimate has a spread of its own. A true sigma of
       1.4 % reads above 1.5 % in about 27 % of draws, and a pass in 95 % of
       draws needs a true sigma of 1.24 % or less.
     - medium
     - The sizer's target stays at 1.0 %, below the limit.
     - Planned: the mc row in CI, and a Monte Carlo draw with a new seed at
       each later design review.

Budgets
-------

Four budgets closed in the review, with figures taken from the same
schematic-level runs. The bandwidth at weight 1 is 18.6 MHz at ss and 85 C,
with 100 fF on each line, a 10 kOhm mux and the gates of slice 3 as load,
against the specification's 5 MHz minimum. The systematic gain error on
SKY130 is near -0.25 % at tt, ss and ff. The supply current at weight 2 is
15 uA against the 40 uA limit. A CI run holds about 200 SKY130 ngspice runs,
of which model loading takes near 10 minutes.

Second review
-------------

A second reading of the plan and the specification, without simulation,
found the case below. The mux was not built then, so no run had shown it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - No row steps the mux select code. With S0 and S1 exchanged in the
       decoder, or IN2P and IN2N crossed, in both the netlist and the
       layout, code 00 still passes IN0 to the cell, so every row passes and
       LVS matches. In use, code 01 would then select IN2, or line 2 would
       give a weight of the wrong sign.
     - medium
     - The select code is binary, and S1:S0 = k selects the pair INkP and
       INkN. The dc bench runs all four codes at weight 1, driving only line
       k at code k, and the signed gain of each code enters
       dc.gain_error_pct.
     - In place: the dc bench runs all four select codes at weight 1 and
       enters the gain of each in dc.gain_error_pct. It runs on the
       extracted bw_weight of both kits.

Review of the changed plan
--------------------------

The changed plan (one circuit description a block, point-symmetric
placement, pair and tail units sized apart, drain steering, SG13G2
self-cascode units, the in-cell decoder, the layout engine and the centroid
check) was reviewed once more with the same material, and each finding was
confirmed by schematic-level ngspice runs on the installed kits. Finding 14
comes from a run of the mux switches alone, read at the node voltages of the
whole-cell runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Steering switches at ss, -40 C and the lowest supply. With a
       W = 1 um transmission gate on each slice drain, weight 2 read 3.6 to
       4.8 % gain error on SKY130 for OUTP from 0.8 to 1.1 V and 4.2 to
       5.6 % on SG13G2 for OUTP from 0.50 to 0.65 V, because V_TN with body
       effect plus abs(V_TP) exceeds VDD there. The locked corners passed.
     - high
     - The switches belong to the output stack. They are PMOS, which
       conduct near the cell's own input-node voltage, and the output
       window is placed where they do at every corner and crossing.
     - In place: the dc bench at both window ends at every locked corner
       (after extraction on SKY130), and ``bodweigh window``, which picks the
       window by running the dc bench at the five locked corners and both
       crossings (ss_cold_low, ff_hot_low) on the schematic netlists with
       the drawn switches, all four weights. The crossings study ran the
       extracted cell: at ss, -40 C and the lowest supply weight 2 read
       1.38 % on SKY130 and 1.33 % on SG13G2 at the window's low end with
       ideal sources, and 2.86 % and 4.04 % with PMOS line drivers
       (doc/crossings.md, see row 5).
   * - 12
     - A window low end set by V_DSAT at the slowest corner. The output
       devices' saturation voltage peaks at cold, because SO follows
       V_GS(MT1). On SKY130 8/1 units a low end at the ss_hot_low V_DSAT
       read 4.70 % at tt, 9.46 % at fs and 13.3 % at ff_cold_high.
     - high
     - The window is derived from the simulated gain error. Its low end is
       the lowest output voltage at which every weight meets 1.5 % at every
       corner and both crossings, it is 0.2 V wide, and one window serves
       every corner. It is written to build/KIT/window.json, which the
       benches and the sizer read.
     - In place: ``bodweigh window``, which sets the window from the
       simulated gain error at every locked corner and both crossings, and
       test_window (the saturation voltage highest at cold and, in the
       other order, at hot, a point 25 mV below the picked low end that
       must fail, and a missing corner).
   * - 13
     - In a point-symmetric array a group and its point image share the
       centre whatever the row order, so an AABB row with its image BBAA
       passes a centroid check and the aabb fault would not be caught.
     - medium
     - The aabb patch places every row of a pair strip AABB by translation,
       which moves the pairs' centroids two pitches apart.
     - In place on SKY130: the ``aabb`` fault of weight_sky130, whose patch
       places both pair rows AABB by translation and which the centroid
       check catches. On the patched build the check prints MA 1.830 um
       left and MB 0.730 um right of the centre, 2.56 um apart, as the hand
       calculation from the drawn finger pitch (1.28 um) and the spacing
       between runs (1.83 um) gives, and test_faults holds the two within
       one grid step. The drawing no longer refuses an off-centre array, so
       the patched build completes. On SG13G2 the
       same patch is a fault of weight_sg13g2, and the check prints MA
       bottom and top 3.145 um from the centre.
   * - 14
     - Mux drop taken as i R_on at 2 kOhm (7.5 mV). One transmission gate at
       3.75 uA, at the cell's own input-node voltage, dropped 20 to 82 mV
       (0.60/0.13) on SG13G2 and 10 to 44 mV (1.68/0.15) on SKY130.
     - medium
     - The mux gate is sized by ``bodweigh size`` inside the headroom
       budget, with the drop simulated at the node's own voltage.
     - In place: the line headroom through the drawn mux after extraction
       at every locked corner, held to at least 0.2 V by the project's
       line_headroom row (least 0.412 V on SKY130 and 0.311 V on SG13G2,
       both at ss_hot_low), and the sizer's headroom, which subtracts the
       simulated gate drop and whose line node test_sizer checks against
       ngspice at ss_cold_low.

Review of the layout plan
-------------------------

The plan for the layout of the whole weight (bw_mux4 and bw_weight, one
layout engine for every block, the sizer's area from the drawing, diffusion
areas in the netlists, the SG13G2 self-cascode units, the centroid check on
the built GDS and the SG13G2 LVS stand-in) was reviewed with the same
material and the built project. Findings 15, 16 and 18 rest on runs of the
project's layout engine and KLayout. Findings 17 and 19 rest on the netlists
of the time and one KLayout device extraction. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The poly_space patch, moved into the layout engine, widened gate
       heads until they came within the poly.2 space of another net. The
       engine's shape record refused that and stopped the build, and
       signoff counts a patched build that crashes as no catch.
     - high
     - The patch cuts the spacing where the shape record does not judge
       it, so the patched build completes and only DRC fails.
     - In place: every block is drawn by the one engine, and poly_space, a
       loose poly bar on the gate's own net 0.1 um beyond the end cap, is a
       fault of all six configurations, caught by DRC (poly.2 on SKY130,
       Gat.b on SG13G2) in their signoff runs. open_leg leaves out the first
       gate leg on a signal net in every cell and was caught by LVS in the
       same runs. test_faults holds that the patched build of each fault
       completes on both kits and changes the GDS of every drawn cell.
   * - 16
     - tail_x2 changed only the circuit description. The drawing gave every
       finger of a matched row the row's size, so the patched bw_wcell GDS
       equalled the clean one while the netlist read w = 12. On the
       extracted bw_weight the gain row would judge the clean circuit.
     - high
     - The drawing takes each finger's width and length from its own device
       in the description.
     - In place: test_wcell_layout
       (test_each_finger_takes_its_own_device_size), test_faults (tail_x2
       changes the GDS of bw_wcell and bw_weight), and the signoff run of
       weight_sky130, in which spec:gain_error caught tail_x2 on the
       extracted cell.
   * - 17
     - SG13G2 composite units. The netlist gave the 8 units of a group one
       shared middle net, while a drawing of two strips joined per unit has
       one middle node per unit. LVS then sees 8 series chains in the
       layout against one parallel pair in the schematic.
     - high
     - Every composite unit has its own middle net in the circuit
       description. Both LVS tools are proved on a two-unit composite test
       cell before the whole cell is drawn.
     - In place: every composite unit has its own middle net, and the engine
       draws its bottom and top side by side with their middle columns
       joined by a metal 1 strap. Neighbouring units alternate the order,
       so that they share their drain or source columns, and a turned row
       aligns its fingers' tops, so that it is the point image of the row
       below the centre. LVS with netgen (signoff run of weight_sg13g2)
       matched bw_cascode2 (6 devices), bw_wcell (168), bw_mux4 (44) and
       bw_weight (212), and the kit's KLayout deck, which make runs, matched
       the same cells.
   * - 18
     - A separately ringed bw_mux4 drawn from the SKY130 sizing measured
       31.0 by 20.3 um (one row a region) or 17.3 by 20.9 um (two rows).
       Above or beside bw_wcell (38.5 by 67.4 um) it gave a bw_weight box of
       at least 3376 or 3757 um2 before the joins. The plan had compared
       leftover area, but the row measures the bounding box.
     - high
     - bw_weight is one drawing in which the mux rows sit inside the cell's
       own rings and channels. bw_mux4 is drawn alone from the same rows for
       its own signoff. The sizer ranks candidates by the drawn box of
       bw_weight.
     - In place on SKY130: the area row of weight_sky130, met at 2829.7 um2
       (38.47 by 73.56 um) for bw_weight, with bw_mux4 alone at 477 um2.
       On SG13G2 the row is open: bw_weight measures 4367.3 um2 (75.94 by
       57.51 um), because its tail rows of 1/8 units are 67 um and its rows
       of composite units 74 um wide. A trial floorplan with the tails in
       three rows of four units and the pairs in two rows a half drew
       53.70 by 78.74 um (4228 um2), so the rows' channels grow as much as
       the width shrinks. Planned: the sizer's area from the drawing.
   * - 19
     - The centroid check as planned found groups by literal terminal roles
       and compared each group with its partner only. An extraction names
       source and drain by geometry, so half of each SKY130 group is lost,
       and on SG13G2 MA and MB are never found. A slice moved off-centre as
       a whole passes a check against its partner.
     - medium
     - Groups are found by topology, with source and drain interchangeable.
       Composite units are chained through their middle net, and every
       group is compared with one common centre in x and y.
     - In place: ``bodweigh centroid`` extracts the transistors of the GDS
       with KLayout's MOS device extractor on a deck of the kit table's
       layers and names only the labelled ports. test_centroid draws small
       cells from tests/cases/centroid: a group 1 % of the pitch from the
       centre plus and minus one grid step, to either side in x and in y,
       a slice moved as a whole, the output pairs moved away from MA and
       MB, a unit missing, no port labels, a self-cascode cell on SG13G2
       with its tops translated, and a missing or unreadable GDS. The
       check passes the clean build of every matched cell on both kits,
       where the SG13G2 bottoms and tops are groups of their own, and fails
       the aabb fault on both.

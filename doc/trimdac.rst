Trim DAC
========

Design
------

The trim DAC sets the two offset-compensation voltages of the readout's later
stage, which the client's thesis sets by hand. One string of 64 equal
res_xhigh_po unit resistors spans 300 mV around vdd/2, and two equal, much
longer resistors of the same variant tie its ends to vdd and vss. Each output
has its own binary tree of transmission gates, six levels deep with the MSB at
the output, driven by its code and the code's complement from one inverter per
bit inside the block. The outputs draw no current from the taps, so the trees
add no static error. Units and end resistors are one material at one width, so
the span is a fixed fraction of vdd.

The netlist is design/trimdac/trimdac.spice, written by ``tansel size trimdac
--bits 6 --range 0.3`` from the design targets in specs/trimdac.toml, the
limits in signoff/trimdac.limits.toml and the lookup tables. The same command
writes the xschem schematic and symbol beside it. ``tansel layout trimdac``
draws the layout (see Layout).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, as the preamp
   * - codep[5:0]
     - input
     - 3.3 V logic, the code of vtunep, MSB first
   * - coden[5:0]
     - input
     - 3.3 V logic, the code of vtunen, MSB first
   * - vtunep, vtunen
     - output
     - trim voltages, high impedance, 1 pF as their bench load

Code 0 gives the lowest tap and code 63 the highest. The port order in the
netlist and the symbol is vdd, vss, codep[5] to codep[0], coden[5] to
coden[0], vtunep, vtunen.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W (um)
     - L (um)
     - Count
   * - unit resistors xru0 to xru63
     - res_xhigh_po_1p41
     - 1.41
     - 3.3
     - 64
   * - end resistors xrtop and xrbot
     - res_xhigh_po_1p41
     - 1.41
     - 1062.9
     - 2
   * - inverter nfets
     - nfet_g5v0d10v5
     - 1
     - 0.5
     - 12
   * - inverter pfets
     - pfet_g5v0d10v5
     - 2
     - 0.5
     - 12
   * - tree nfets
     - nfet_g5v0d10v5
     - 0.75
     - 0.5
     - 252
   * - tree pfets
     - pfet_g5v0d10v5
     - 0.75
     - 0.5
     - 252

Sizing
------

The sizing tries the fixed-width res_xhigh_po variants narrowest first and
takes the first whose full-scale settling meets the target of 20 us at every
corner. For each width the unit's length comes from the kit's mismatch, the end
resistors from the span and the switches from the tree's resistance. The
0.35 um variant settled in 228 us and the 0.69 um variant in 50 us at ss_hot,
so the units are 1.41 um wide. build/design/trimdac/sizing.md gives each step.

The unit is the shortest on the 0.05 um grid whose predicted worst DNL and INL
of 40 samples keep half of the specification's margin at every corner, at most
0.125 LSB of DNL and 0.25 LSB of INL. The prediction takes the unit's relative
spread from the kit's body and head mismatch terms and turns it into the
expected largest magnitude of 63 × 40 normal draws for DNL and of 40 random
walks tied at both ends for INL. The INL term binds, at 0.249 LSB predicted
at tt.

The switches are the narrowest on the grid whose closed path of six gates
stays within a tenth of the smallest source resistance of a tap at every
corner. A wider switch only adds capacitance that the end resistors must
charge, so it settles more slowly. The settling target of 20 us is far beyond
what a trim set by hand needs. It leaves room for a tester that steps the code
during calibration at some tens of kHz, and it keeps the string current near
the 1 uA budgeted in the section Trim DAC of "TANSEL architecture".

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Unit (kohm)
     - End (Mohm)
     - String current (uA)
     - LSB (mV)
     - Span (mV)
   * - tt
     - 3.3
     - 4.907
     - 1.57
     - 0.955
     - 4.688
     - 295.3
   * - ss_hot
     - 3.0
     - 5.613
     - 1.806
     - 0.756
     - 4.241
     - 267.2
   * - ff_cold
     - 3.6
     - 4.171
     - 1.335
     - 1.23
     - 5.114
     - 322.2

After sizing, the command runs ngspice on the written netlist at tt and prints
each prediction beside the simulated figure. ``tansel predict trimdac`` repeats
that check and fails when a figure strays more than 15% from its prediction.
The check run steps the code by alter and an operating point per code, each
started from node sets on the taps, and takes its DNL spread from seeds 1 to 6.
The table is the one ``make size`` printed for the committed netlist.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Predicted
     - ngspice at tt
     - Error
   * - unit resistance
     - 4.907 kohm
     - 4.914 kohm
     - +0.1%
   * - LSB
     - 4.688 mV
     - 4.700 mV
     - +0.3%
   * - span
     - 295.3 mV
     - 296.1 mV
     - +0.3%
   * - DNL spread
     - 0.0209 LSB
     - 0.0203 LSB
     - -2.5%
   * - settling
     - 10.30 us
     - 10.26 us
     - -0.4%

Linearity bench
---------------

benches/trimdac/linearity.sp sweeps a code voltage from 0 to 63 in one .dc
analysis. Behavioural sources in the bench turn the rounded code into the six
bits of both codes, so both outputs take the same code at once. The deck writes
the two outputs to taps.txt, and benches/trimdac/linearity.py fits a line
through code 0 and code 63 of each output and prints the largest DNL and INL
magnitude over all codes of both outputs (dnl_lsb, inl_lsb) and the span of the
output further from the nominal 300 mV (span_mv). A short, garbled or missing
tap file fails the run.

A plain .dc sweep lands on false states. After the trees switch, Newton started
from the previous code throws the taps by tens of volts through their megohm
source. The kit's res_xhigh_po body resistance falls with the voltage across it
and turns negative above about 25 V for a 3.3 um unit, so a few units then
power the string and ngspice converges on a state with taps between -7 and
+14 V. The draft of the bench read wrong taps at 42 of the 64 codes at tt.
Tighter tolerances, a larger gmin, rshunt, smoothed bit edges and junction
areas on the switches left it, and linear resistors or ideal switches removed
it. The bench therefore sets ``.option noopiter gminfactor=100 reltol=1e-5
sparse``. With noopiter and gmin stepping left on, ngspice solves every sweep
point afresh by gmin stepping from zero, so no code inherits a false state.
The KLU solver under the same stepping did land on such states, so the deck
names Sparse. On the hand-written stand-in netlist that the bench was drafted
on, 120 runs at seeds 1 to 40 at the three corners and about 330 more read no
wrong code, and the taps agreed with an ideal-switch reference to 11 uV. These
probes were scratch decks and were not kept. A run takes about 5 s.

The taps move with the code by up to about 14 uV, 0.003 LSB, because the
switches carry no junction area in the schematic and ngspice's gmin stands in
for junction leakage. The nominal DNL of 0.0025 LSB is that floor.

Linearity over mismatch
-----------------------

``signoff sim signoff/trimdac.toml linearity --schematic --samples 40 --out
build/signoff/dac_mc`` ran the bench on the committed schematic at 40 mismatch
samples at each corner at commit abf220c with the bench of commit ff436fa, and
``python3 studies/mismatch_summary.py build/signoff/dac_mc/spec/linearity
--corner CORNER`` summarised each corner. ``signoff run
signoff/trimdac.toml`` draws the same samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Worst (sample)
     - Mean
     - Sigma
     - Predicted worst
     - Limit
   * - dnl_lsb
     - tt
     - 0.0674 (14)
     - 0.0526
     - 0.0073
     - 0.0768
     - 0.25
   * - dnl_lsb
     - ss_hot
     - 0.0679 (14)
     - 0.0528
     - 0.0072
     - 0.0771
     - 0.25
   * - dnl_lsb
     - ff_cold
     - 0.0673 (14)
     - 0.0525
     - 0.0073
     - 0.0767
     - 0.25
   * - inl_lsb
     - tt
     - 0.246 (27)
     - 0.124
     - 0.036
     - 0.249
     - 0.5
   * - inl_lsb
     - ss_hot
     - 0.247 (27)
     - 0.124
     - 0.036
     - 0.250
     - 0.5
   * - inl_lsb
     - ff_cold
     - 0.246 (27)
     - 0.124
     - 0.036
     - 0.249
     - 0.5

Both rows are met on the schematic at every corner. A sample draws nearly the
same relative mismatch at every corner, so the three corners agree to within
1%. The worst DNL reads 12% under its prediction and the worst INL 1% under.

After extraction ``signoff run signoff/trimdac.toml`` ran the same bench at 40
samples at each corner, summarised by ``python3 studies/mismatch_summary.py
build/signoff/trimdac/spec/linearity --corner CORNER``. A seed draws other
values in the extracted netlist, whose devices are numbered differently, so the
samples are not those of the schematic's table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Worst (sample)
     - Mean
     - Sigma
     - Without mismatch
     - Limit
   * - dnl_lsb
     - tt
     - 0.0771 (18)
     - 0.0530
     - 0.0082
     - 0.0025
     - 0.25
   * - dnl_lsb
     - ss_hot
     - 0.0789 (18)
     - 0.0534
     - 0.0083
     - 0.0047
     - 0.25
   * - dnl_lsb
     - ff_cold
     - 0.0771 (18)
     - 0.0531
     - 0.0081
     - 0.0021
     - 0.25
   * - inl_lsb
     - tt
     - 0.261 (30)
     - 0.130
     - 0.041
     - 0.0025
     - 0.5
   * - inl_lsb
     - ss_hot
     - 0.238 (30)
     - 0.135
     - 0.040
     - 0.0236
     - 0.5
   * - inl_lsb
     - ff_cold
     - 0.261 (30)
     - 0.130
     - 0.042
     - 0.0024
     - 0.5

Both rows are met after extraction at every corner, by a factor of 3.2 on DNL
and 1.9 on INL. The INL without mismatch grows to 0.024 LSB at ss_hot, where the
extracted switches' junctions leak at 125 C and the taps of a megohm string
move with the code. The schematic's switches carry no junction area, so it
does not show this.

Planted faults
--------------

Two faults come with the layout, each a patch under tests/faults/ that
``signoff run`` applies to a copy before it rebuilds the layout.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Must fail
     - Expected
   * - tap_pair_swapped
     - the wires of taps 30 and 31 exchanged at the input of the vtunep tree, in the netlist, which the layout draws
     - spec:dnl
     - codes 30 and 31 of vtunep swap, so the steps into, between and out of them read +1, -2 and +1 LSB of DNL and codes 30 and 31 read ±1 LSB of INL in every sample, worst DNL about 2 LSB against 0.25
   * - dummy_removed
     - the dummy at the top end of the string left out of the layout
     - the structure check, ``FAIL dummies``
     - ``tansel structure trimdac`` finds no tied dummy at the right end

The expected figures follow from the hand-made case of two swapped taps in
tests/test_linearity.py. In the sign-off run at commit db97408 the tap_pair_swapped
fault read dnl_lsb from 1.946 to 2.050 LSB in all 120 samples, worst at ss_hot
sample 7, and the dummy_removed fault printed ``FAIL dummies: no tied dummy at
the right end``. Both were caught.

Span
----

The span row asks for 285 to 315 mV from code 0 to code 63 and is a stretch
row. The span follows vdd, so it reads 296.1 mV at tt, 267.9 mV at ss_hot and
323.0 mV at ff_cold without mismatch, and misses at ss_hot and ff_cold, as
"TANSEL architecture" expects. Over the 40 samples it reads 294.4 to 298.1,
266.3 to 269.7 and 321.2 to 325.2 mV at the three corners. After extraction
it reads 296.1, 268.0 and 323.1 mV without mismatch. An absolute span
needs the bandgap of the next release.

Settling
--------

studies/trimdac_settling.sp steps every bit of both codes from 0 to 1 at 2 us,
so both outputs go from code 0 to code 63 into 1 pF each, at tt. It prints the
LSB and the time after the step until vtunep stays within half an LSB of its
final value. ``make studies`` read lsb_mv = 4.70 and settle_us = 10.4, beside
the sizing's prediction of 10.30 us and its check run's 10.26 us. The outputs
settle through the end resistors, which also charge every tree node on the
string, so the time grows with the switches' width. A trim set by hand sees no
part of it.

Layout
------

``tansel layout trimdac`` (also ``make layout``, which draws both blocks) reads
design/trimdac/trimdac.spice and writes build/gds/trimdac.gds and its LEF
abstract build/views/trimdac/trimdac.lef in about 1 s. It uses the flow and the
drawing and routing functions of the preamp's layout (see Layout in
"Preamp"). Magic's generators draw the six distinct devices in one batch run,
each with its own guard ring, and a klayout.db script places, straps and routes
them. A netlist that is missing or unreadable, or that holds a device the
floorplan does not name, stops the command with a message before anything is
written, and any earlier trimdac.gds and trimdac.lef are removed.

.. figure:: figures/trimdac_floorplan.png

   Floorplan of trimdac, rendered by ``make floorplan`` (doc/figures/floorplan.py)
   from build/gds/trimdac.gds.

The string runs across the middle of the block as one row of 66 resistor cells
of 1.41 by 3.3 um, one every 4.8 um: a dummy, the units xru0 to xru63 from left
to right, and a second dummy. Tap k joins units k - 1 and k on metal 1 between
their cells, at the bottom of the row for even k and at the top for odd k. Each
dummy has both ends on the tap beside it, tap0 at the left and top at the
right, so it carries no current, and every unit has a resistor cell at the same
distance on either side. The end resistors stand beyond the dummies, xrbot at
the left and xrtop at the right, each drawn as ten stripes of 106.29 um in
series and centred on the string.

Tree p lies above the string and tree n below it. Both are drawn from their own
devices by the same code, and tree n is placed mirrored about the string's
axis. The columns of the trees are those of the string, numbered from the left
dummy, so the two switches of tap k stand in column k beside the joint of tap
k. The switches of levels 1 to 5 stand in the order of the tree, each in the
column between the taps it selects from. Of the two switches of a transmission
gate, the one driven by the complement stands in the row nearer the string and
the one driven by the code in the row beyond it, so each channel carries one of
the two gate lines of a bit. Neighbouring pfets in a row share one n-well,
because two n-wells of 5 V devices must stand 2 um apart.

.. list-table::
   :header-rows: 1

   * - Row, from the string outwards
     - Devices in tree p (tree n the same, mirrored)
     - Columns
   * - string
     - left dummy, xru0 to xru63, right dummy
     - 0, 1 to 64, 65
   * - level 0, complement
     - xp0_kn for even k and xp0_kp for odd k, then the inverter nfets of codep[0] and codep[1]
     - k from 0 to 63, then 64 and 65
   * - level 0, code
     - xp0_kp for even k and xp0_kn for odd k, then the inverter pfets of codep[0] and codep[1]
     - as the row below
   * - levels 1 to 5, complement
     - the switches of levels 1 to 5 driven by pbar1 to pbar5, then the inverter nfets of codep[2] to codep[5]
     - the 62 columns from 0 to 62 except 31, then 31 and 63 to 65
   * - levels 1 to 5, code
     - the switches of levels 1 to 5 driven by codep[1] to codep[5], then the inverter pfets of codep[2] to codep[5]
     - as the row below
   * - ends
     - xrbot left of the left dummy, xrtop right of the right dummy
     - outside the columns

Each tap leaves its joint on a vertical metal 3 riser that crosses the whole
string row and runs on into both trees by the same length, so the two outputs
see the same tap wiring. Nets that join two rows of a tree run on metal 3
risers in the gaps between the columns, two to a gap. In each row's channel
every net has a metal 4 track, and tracks that do not overlap share a level.
vss runs on spines at both ends of the string and vdd on one at the right.
codep[5:0] and vtunep are labelled on metal 3 at the top edge of the block,
coden[5:0] and vtunen at the bottom edge, and vdd and vss on their spines.

signoff/trimdac.toml names the layout and the LEF abstract, so ``signoff run
signoff/trimdac.toml`` checks them and runs the linearity bench on the
extracted netlist. The table gives the checks of ``signoff run
signoff/trimdac.toml`` at commit db97408 on 2026-12-23, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - clean in the kit's KLayout deck and in Magic's full rules
   * - lvs
     - 594 devices and 16 ports match, the two dummies dropped as shorted
   * - pex
     - 5,279 fF of wiring capacitance
   * - lef
     - 16 pins, every piece of metal under a pin or an obstruction
   * - area
     - 368.72 by 112.45 um, 41,463 um2

The area row, a stretch goal of 20,000 um2, is missed by 21,463 um2, a factor
of 2.07. The trees' 528 transistors each keep their own guard ring in a column
of 4.8 um, and five gate lines cross the full width of each channel of levels
1 to 5.

In the extracted netlist every node of tree p carries the capacitance of its
twin in tree n to within 0.003%, and vtunep and vtunen carry 85.7 fF each. The
taps carry 15 to 26 fF. The longest lines are those of bit 0, about 200 fF for
codep[0], coden[0] and their complements.

Before the configuration named the layout, ``signoff sim`` on a copy of it ran
the bench once on the extracted netlist at tt with two samples. On the
schematic the same seeds read different figures, and so did the extractions of
two earlier floorplans, so a seed does not name the same draw in two
netlists. The figures over 40 samples after extraction are in Linearity over
mismatch.

The settling study, run once on the extracted netlist at tt in a scratch copy
of the deck, read settle_us = 14.7 against 10.4 on the schematic, because the
wiring of the taps and the tree nodes adds to what the end resistors charge.
It stays within the sizing's target of 20 us at tt. The other corners were not
run after extraction.

``tansel structure trimdac`` (also ``make structure``) reads
build/gds/trimdac.gds, extracts the connectivity from poly to metal 4 with
KLayout, taking the resistor bodies (layer 66/13) out of the poly, and prints
one line for each item. The string is the longest row of equal resistor bodies.

.. list-table::
   :header-rows: 1

   * - Item
     - Passes when
   * - string
     - at least three resistors of one size stand in one row at one pitch, each contacted at both ends
   * - dummies
     - the first and the last resistor of the row each have both ends on one net, and the row keeps one pitch
   * - string order
     - the resistors between the dummies form one chain, each sharing exactly one net with the next in the row, and no net joins two resistors that are not neighbours

tests/test_trimdac_structure.py draws rows of six resistors. The row with a
tied dummy at each end passes. Without either dummy, with a dummy left open,
with the last resistor 5 nm off the pitch either way, with two units exchanged
or with a unit shorted, the item named fails. The drawn layout passes, and
fails the dummies item with either dummy cell deleted. A missing or garbled
GDS stops the check with a message.

CI time
-------

On two cores the trim DAC's sign-off step of .ci/run took 992 s at commit
f11e04e, 338 s for the 120 linearity runs and 654 s for the two faults. On all
cores ``signoff run signoff/trimdac.toml`` took 286 s. doc/ci.rst gives every
step.

Hand checks
-----------

tests/test_linearity.py holds the DNL and INL arithmetic to a hand-made list of
64 taps with known errors. One tap moved by a quarter of an LSB gives +0.25 and
-0.25 LSB of DNL on its two steps and 0.25 LSB of INL. Two swapped taps give a
negative step, -2 LSB of DNL between +1 on either side, and ±1 LSB of INL. The
top tap moved by 0.63 LSB stretches the fitted LSB by 1%, which gives -0.0099
LSB on every lower step, +0.614 on the top step and -0.614 LSB of INL at code
62. Each expected figure is worked out in the test's comments.

The DNL spread was compared once with Pelgrom's law, by hand. The kit varies
the body of each res_xhigh_po by sw_mm_sky130_fd_pr__res_xhigh_po = 4.64%·um
over sqrt(W·L). For the 1.41 by 3.3 um unit that is 4.64/sqrt(4.653) =
2.151%. The two heads, about 68 ohm each at tt, take 2.8% of the unit's 4.91
kohm, and the kit draws them together by 6.3%·um^0.5 over sqrt(W), 5.3%. The
unit's spread is then sqrt((0.972 × 2.151)² + (0.028 × 5.3)²) = 2.10%, and the
DNL of one step over the endpoint fit spreads by 2.10%·sqrt(1 - 1/63) = 0.0208
LSB. The sizing predicts 0.0209 LSB and its check run read 0.0203 LSB over
seeds 1 to 6.

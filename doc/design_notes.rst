====================
Biotex design notes
====================

Each note records a design failure met while building the slice, with its
cause and the fix that was taken. Notes are grouped by block.

1. Channel
==========

1.1 Reflections from a delay-compressed ladder
----------------------------------------------

Skin and dielectric branches with their physical values packed into a few ps
of ladder delay reflected strongly and left about 0.2 dB of ripple on the
loss. The shunt branches were made the exact duals of the series branches at
50 ohm, so every section stays matched in the odd mode.

1.2 Stop bands between delay segments
-------------------------------------

Loss lumps placed between several T segments made notches of up to 4 dB.
One ladder with a single lossless line behind it removed them.

1.3 Termination of the ladder
-----------------------------

L-sections ending on a full shunt reflected 0.15 at 5 GHz. Ending the ladder
with half shunts (pi sections) brought it to 0.03.

1.4 Package section
-------------------

An L-then-C package section of 45 ohm reflected 0.27 at 10 GHz, so the loss
fell in places above 8.6 GHz. A 50 ohm T section (L/2, C, L/2) keeps the
loss rising to 14 GHz.

1.5 DC bin of the pulse check
-----------------------------

An ac point at 0 Hz is singular in ngspice. The channel bench takes a 1 Hz
point as the DC bin of its FFT.

2. Bias
=======

2.1 Output conductance of the hv NMOS unit
------------------------------------------

A plain diode reference at 0.9 V set the tails, whose drains sit near 1.6 V,
about 10% high. The reference drain is raised by 50 uA through 14.6 kohm,
which leaves 93 uA per unit at slow_cold and 104 uA at fast.

2.2 IREF copy against the pin voltage
-------------------------------------

The NMOS copy of IREF worked at 1.6 V of drain against 0.8 V at the pin,
which put every bias 3% high. A diode-connected level shift under the PMOS
diode and 4 um mirror length fixed it.

2.3 Reference npn VCE
---------------------

Two stacked VBEs put about 1.8 V across the reference npn. An hv NMOS
cascode with its gate at VCC holds it at 0.84 to 1.24 V.

2.4 Follower npn VCE
--------------------

The vbcml follower saw VCC minus vbcml in operation and the full VCC with
bias off. Its collector now sits behind 0.97 kohm on a supply that is
switched to VSS when IREF is absent, so its VCE stays at 1.11 V or less at
fast.

2.5 PMOS copy headroom at slow_cold
-----------------------------------

Only 0.33 V is left for the PMOS copy into the reference collector at
slow_cold. A 200u/2u device keeps 99% of the current there.

2.6 Bias-off operating point at slow
------------------------------------

With IREF at 0 the PMOS mirror gate floated and the operating point did not
converge. A clamp on the mirror gate fixed it.

2.7 Decoupling split
--------------------

Splitting the 300 pF into a direct part and a damped part gave a peak of 3.0
to 3.7 ohm. The whole capacitance behind 1.65 ohm of rppd gives Q near 1 and
a 2.5 ohm peak.

2.8 Tail current below the reference drain voltage
--------------------------------------------------

The block benches first took their bias from a plain hv NMOS diode at
0.916 V fed by an ideal 100 uA source, while the bias block gives vbn
0.899 V at tt. Every tail therefore carried more in its bench than in the
lane, 6 to 12% at tt and up to 17% at slow_cold. On the bias block a unit
carries 100 uA only with its drain near 1.6 V, and less where the drain sits
lower. The following table compares the two at tt.

=================================  =========  ==========  ======================
Figure                             Diode      Bias block  Run
=================================  =========  ==========  ======================
Clock receiver current             4.33 mA    3.89 mA     blk_clock_rx_cml, tt
Gray decoder current               3.52 mA    3.16 mA     blk_gray_decoder, tt
Gray decoder swing (t1)            0.248 V    0.221 V     blk_gray_decoder, tt
Serialiser current                 14.74 mA   13.19 mA    blk_serialiser_cml, tt
Level shifter swing                0.311 V    0.286 V     blk_level_shifter, tt
=================================  =========  ==========  ======================

Every block still meets its own targets on the bias block, so no tail was
resized. The block benches now take their bias from the bias block itself.

2.9 Bias-off operating point at 105 C with bcs rppd (open)
----------------------------------------------------------

The bias block bench did not converge at ff_hot_low and ss_fast_passives,
the two crossed corners (note 13) that join 105 C and the low supplies with
bcs rppd. The first Newton iteration of the bias-off point (IREF at 0) passes
the thermal limiter's NaN, and dynamic gmin, true gmin and source stepping
and the transient operating point then all fail, so the bench prints no
figure. The locked slow corner differs from ss_fast_passives only in its wcs
rppd and converges. A copy of the bench deck with start values for the
bias-off state converged at both crossings by true gmin stepping, and its
figures fall inside the locked corners' ranges (note 13.2). The failure lies
in the bench's start, and the proposed fix is to give the bias bench those
start values. Neither the bias block nor its bench is changed here.

3. CML clock receivers, serialiser and decoder
==============================================

3.1 npn tails with bias off
---------------------------

With the bias off the clock pins still hold the receiver emitters near 2 V,
so an npn tail saw 2.0 V of VCE at fast, over its 1.6 V limit. Every CML tail
outside the output stage is an sg13_hv NMOS on vbn.

3.2 Swing against the forward base-collector limit
--------------------------------------------------

The static forward base-collector voltage of a CML gate that drives the next
gate's bases directly equals the swing, and rppd runs 8% high at slow. A
0.3 V swing therefore broke the 0.3 V limit. Every load is sized for 0.25 V.
Edge overshoot in the serialiser reached 0.32 to 0.33 V on the old
bench bias. Note 3.7 gives the figures on the bias block.

3.3 Operating point of the latches
----------------------------------

Balanced cross-coupled latches stalled the operating point. The benches start
the latch outputs from a valid level with .nodeset.

3.4 Operating point at 105 C
----------------------------

npn self-heating produced NaN in the first iterations at slow. The benches
start vbn and vbcml near their levels with .nodeset.

3.5 Decoder path mismatch
-------------------------

The LSB path of the decoder has an extra follower and a lower pair, so it is
4.6 to 7.2 ps slower than the MSB path from 50 ohm sources. More follower
current did not help. Driven from the serialiser's 167 ohm output, the MSB
input's larger capacitance brings the spread over level steps to 1.8 ps at
tt. The decoder itself is not yet balanced.

3.6 Operating point on the bias block
-------------------------------------

With the bias block in place of the bench diode, the decoder bench's
operating point failed at tt. The self-heating node of the bias block's
reference npn (xqref) received NaN in the first iteration, and gmin stepping,
source stepping and the transient operating point all failed. The CML benches
now also start the bias block's loop (iref, pgate, ydrain, xcol, refcol, fsup
and fcol) near its levels with .nodeset, and then converge at every corner.

3.7 Forward base-collector voltage of the rank 2 latches
--------------------------------------------------------

On the bias block the serialiser's rank 2 latches (xl20, xl21) put 0.308 V
of forward base-collector voltage on their hold pairs at fast, from edge
overshoot (blk_serialiser_cml, fast). Their loads were shortened from
0.70 um to 0.65 um. The following table gives the worst figure over the
serialiser with the shorter loads (blk_serialiser_cml at each corner).
Order errors stay at 0 and the capture window is unchanged.

==========  ===========
Corner      Worst VBC
==========  ===========
tt          0.285 V
slow_cold   0.280 V
fast        0.295 V
slow        0.288 V
==========  ===========

3.8 Forward base-collector voltage with ff tails and wcs rppd
-------------------------------------------------------------

At ff_slow_passives (ff, -40 C, high supplies, wcs rppd and cap, bcs hbt)
the hv NMOS tails carry their most current while the rppd loads are at
their highest, so every gate of the serialiser swings about 15% more than at
tt. The worst forward base-collector voltage reached 0.322 V on the rank 2
hold pairs, 0.319 V on the rank 1 mux data pairs and 0.316 V on the rank 1
latches (blk_serialiser_cml at ff_slow_passives). The rank 1 latch loads
were shortened from 0.96 um to 0.87 um, the rank 1 mux loads from 0.70 um to
0.62 um and the rank 2 latch loads from 0.65 um to 0.57 um. The output muxes
keep their 0.70 um loads, so the decoder sees the same swing as before. The
worst figure at that crossing is now 0.2985 V on the output mux data pairs,
which the change did not touch. Order, setup, hold and phase errors are
unchanged at ff_slow_passives and at ss_fast_passives, where the output
swing is lowest (0.2205 V against 0.2247 V before). Note 13.3 gives the
figures at the locked corners.

4. CMOS clock receivers, serialiser and level shifter
=====================================================

4.1 Level shifter topology
--------------------------

An sg13_hv NMOS pair with its gates at VDD over a vbn tail left under 0.25 V
for the tail at slow_cold, because the hv device needs about 0.95 V of
gate-source voltage at 0.3 mA. Each side is now a switched hv current source
under its rppd load, switched at the source by a thin-oxide NMOS whose nodes
stay at or below VDD.

4.2 Operating point of the serialiser bench
-------------------------------------------

With 64 kit flip-flops the clock bench needed gmin stepping at slow_cold and
ran for over 17 CPU minutes. The bench holds the flip-flop reset low at the
start, starts CK625M high so that every latch starts transparent, and sets
rshunt. It then ran in about 2.5 minutes. With its second stream driven
through kit buffers and the wire estimates of note 4.5, a corner now takes
about 8 CPU minutes (blk_serialiser_cmos at the four corners).

4.3 Time step of the serialiser bench
-------------------------------------

A 2 ps step made a serialiser corner run take over 6 minutes. A 10 ps step
gave the same figures.

4.4 Bias-off point of the level shifter bench
---------------------------------------------

On the bias block, start values near the running bias levels stalled the
level shifter bench's bias-off operating point (IREF at 0) at slow, even
with rshunt. The bench gives the bias nets no start values, and both of its
operating points then converge at all four corners.

4.5 Thin-oxide voltage at the serialiser inputs
-----------------------------------------------

In the lane every serialiser input is driven by a kit buffer (sg13g2_buf_1)
from a 50 ps ramp. The serialiser devices carry no drain area and the input
lines, first_b and the keeper node (back) had no wire estimate, so each of
these nodes was loaded by little more than gate overlap. A fast edge then
coupled through the gate-drain overlap of the buffer, the input inverter or
the keeper and pushed the node about 0.1 V past VDD or below ground. The
lane bench put 1.3305 V drain to source across the input inverter NMOS of
xr1s11 at tt and 1.386 V at fast, against the 1.32 V limit of a thin-oxide
device.

The serialiser bench drives its second stream the same way and prints the
worst terminal pair over every device of both serialisers. It showed the
same fault (1.326 V at tt and 1.369 V at fast, at the latch input gate of
xr1s6). A wire estimate of 10 fF was added on each input line, and 3 fF on
first_b and back in every stage. The following table gives the worst figure
after the change (blk_serialiser_cmos at each corner).

==========  ===========  ==================
Corner      Worst V      Device
==========  ===========  ==================
tt          1.265 V      xserb.xr2s7.xmlf_n
fast        1.318 V      xserb.xr2s5.xmlb_n
slow        1.204 V      xsera.xr2s2.xmlf_n
slow_cold   1.235 V      xsera.xr2s0.xmlf_n
==========  ===========  ==================

Order errors stay at 0 of 128 and clock-to-output is unchanged within 0.5 ps.
The input lines settle later, by 30 ps at tt (d_after_ck312m 547.6 ps) and
19 ps at fast. Note that fast keeps only 2 mV of margin in the block bench,
now set by the rank 2 latches. In the lane at fast the worst is still
1.326 V, drain to gate of the rank 2 latch keeper xser_cmos_l.xr2s6.xmlb_n
(lane bench at fast), against 1.267 V at tt and 1.238 V at slow_cold. More
load on the rank 2 latch nodes was not tried. This is open.

4.6 Thin-oxide voltage at ss, -40 C and 1.26 V
----------------------------------------------

At ss_cold_high (ss, -40 C, high supplies, wcs corners) the worst
terminal pair of the serialisers reached 1.348 V, drain to source across
the rank 2 latch forward inverter xserb.xr2s3.xmlf_n, against 1.318 V at
fast. Its output second_b rose 0.088 V past VDD and fell 0.064 V below
ground, kicked through gate-drain overlaps while the slow devices restore
it late. At ff_slow_passives the worst was 1.321 V, on the keeper
xserb.xr2s7.xmlb_n, whose gate is the same node (blk_serialiser_cmos at
both crossings). A wire estimate of 3 fF was added on hold and second_b in
every stage, as note 4.5 did for first_b and back. The overshoot of second_b
fell to 0.050 V and the worst pair at ss_cold_high to 1.314 V, now on the
rank 1 latch input gate xserb.xr1s15.xmla_n. Order errors stay at 0 of 128
and clock-to-output moves by under 0.6 ps. The serialiser current rose from
0.286 to 0.304 mA at that crossing. At ff_slow_passives the worst pair
fell from 1.321 V to 1.309 V, on the same rank 1 gate. Note 13.3 gives the
figures at the locked corners, where the worst is now 1.315 V at fast on the same rank 1
gate. The lane was not run again, so its 1.326 V at fast on the rank 2
keeper xser_cmos_l.xr2s6.xmlb_n (note 4.5), whose gate is second_b, stands
until it is.

5. Output stage
===============

5.1 Operating point at the cold corners
---------------------------------------

The first iteration at -40 C drives npn self-heating to NaN, and the block's
operating point did not converge at slow_cold or fast in its testbench. Start
values, KLU, gmin and source stepping options, optran and uic did not cure
it. The testbench now finds an operating point of a copy of the netlist with
selft=0 on every npn13G2 and uses its node voltages as .nodeset for the
operating point of the netlist as drawn, with self-heating on. Every measured
analysis keeps self-heating on. The seeded operating point still fails at tt
without rshunt=1e10, so the testbench keeps that option. A guess taken at one
tap code did not serve another: after alterparam and reset the operating
point at tap code 2 gave NaN again at tt. Each tap code therefore runs in its
own session from its own guess.

5.2 Level shifts across stages
------------------------------

Each retiming stage must hang its loads at its own cumulative shift below VCC
(0.1, 0.2 and 0.3 V), or the shifts do not add up at the mux data bases.

5.3 Data changing while selected
--------------------------------

The cell clock first lagged the latch clock, so cell inputs moved while
selected. The cell clock is now taken one buffer earlier than the latch
clock, so it leads.

5.4 Glitch at the clock crossing
--------------------------------

Wide cascodes put enough capacitance on the tails to make a 0.17 V
differential glitch at every clock crossing. Halving the cascode widths and
joining the segments below the cascodes brought it to about 0.1 V, away from
the eye centre.

5.5 Forward base-collector voltage of the clock pair
----------------------------------------------------

Glitches on the latch outputs at the clock edges, while the cell clock is
high, give 0.46 to 0.47 V of forward base-collector voltage on the clock pair
against the plan's 0.3 V (blk_output_stage at tt and slow). The static value
is 0.33 V. Curing the edges would need a drop of about 0.16 V at the cell
followers, which would take the tail at slow_cold from 0.47 V to about
0.31 V and leave the main sources and their cascodes with no margin. This is
open. The retiming buffers (0.38 to 0.39 V) and the tap cells' clock pairs
(0.32 to 0.36 V) exceed the limit on their edges in the same way, with
static values at or under 0.3 V.

5.6 Mirror error of short devices
---------------------------------

An l = 0.5 um hv NMOS at 0.27 V of drain carries 14% less than the bias
unit's diode, and narrow devices carry more per micron. Widths and
multipliers are calibrated at tt on the bias block's own vbn.

5.7 Main current on the real bias
---------------------------------

The block testbench first biased the tails from a plain diode at 0.916 V,
while the bias block's lifted-drain reference gives vbn 0.899 V at tt. On
the real vbn a main cell carried 4.49 mA at tt and 4.21 mA at slow, and its
source sat at 0.234 V of VDS against 0.283 V of saturation voltage at slow,
which took the outer swing at slow under 0.65 Vppd. The cascode replica now
stands on 10 kohm in place of 6 kohm, which raises every source's VDS by
about 0.05 V, and the main sources and segments were resized on the real
vbn. The main source now sits at 0.38, 0.32 and 0.31 V of VDS against 0.23,
0.27 and 0.20 V of saturation voltage at tt, slow and slow_cold. A main cell
carries 5.00 mA at tt, 4.77 mA at slow, 4.68 mA at slow_cold and 5.26 mA at
fast, and the outer swing at slow is 0.662 Vppd (blk_output_stage at the
four corners).

5.8 Companion ratio over corners
--------------------------------

Each companion was a 2.09 um device beside a 5.6 um segment, and narrow
devices gain current when cold, so the ratio ran from 0.44 at slow to 0.58
at slow_cold and fast. Each companion is now made of its segment's own
finger at half the count. The same width effect sets the tap finger. A 3 um
finger carries 26% more per micron than a 10 um main unit at tt but only 12%
more at slow, which would cost the de-emphasis about 0.8 dB at slow, so the tap
segments use 7.64 um fingers. The trim segments keep 2.35 um fingers, so the
trim step is smaller at slow and larger at slow_cold than at tt (42 and
59 uA against 51 uA). The companions now carry 0.50 to 0.52 of their
segments at every corner, and the die's VCC current spreads by at most
0.47% over tap codes 0 to 7 (blk_output_stage at fast).

5.9 Forward base-collector voltage of the clock buffers
-------------------------------------------------------

The 5 GHz buffers swung 0.32 V at tt and 0.35 V at slow with the on-side
base at VCC, so their forward base-collector voltage broke the 0.3 V limit.
Loads for 0.25 V of static swing (214 ohm) still reached 0.33 to 0.34 V on
the first buffer and 0.30 to 0.31 V on the third on their edges
(blk_output_stage at tt and slow), because the edges overshoot by about
0.06 V. The loads are now 190 ohm, for 0.23 V of static swing at slow,
which gives 0.23 to 0.30 V over the four corners. The highest, 0.300 V at
fast, is on the first buffer, whose bases the testbench drives from the
board rail, 11 mV above the die rail. The smaller swing also shortens the
chain: the 5 GHz pin to the cell clock takes 12.3 ps and to the latch clock
18.1 ps at tt, against 16.1 and 23.7 ps with the first loads (the same
testbench on both circuits at tt).

5.10 Forward base-collector voltage of the dummy
------------------------------------------------

The dummy's data-high level hung 0.25 V under VCC, which put its clock
transistor at 0.35 V of forward base-collector voltage at tt. Its resistor
is now 1.43 kohm, for 0.15 V, which gives 0.22 V at tt and 0.27 V at slow.

5.11 Outer swing with bcs rppd at 105 C (open)
----------------------------------------------

At ss_fast_passives (ss, 105 C, low supplies, bcs rppd and cap, wcs hbt)
the outer swing at the far end is 0.575 Vppd, under 0.65 Vppd, with the
main cells at 4.88 mA (blk_output_stage at ss_fast_passives). The rppd
termination takes a larger share of each cell current there. Note 13.5
gives the proposed fixes. The block was not changed.

5.12 Main cascode headroom at ff, -40 C and low supplies (open)
---------------------------------------------------------------

At ff_cold_low (ff, -40 C, low supplies, wcs rppd, cap and hbt) the main
cascode has 0.13 V of VDS against 0.24 V of saturation voltage, with the
main tail at 0.466 V (blk_output_stage at ff_cold_low). At the locked
slow_cold corner the cascode already has only 0.167 V against 0.238 V.
Note 13.5 gives the proposed fix, and note 5.15 a first attempt, taken
back.

5.13 Operating point at tap code 3 at ff_hot_low (open)
-------------------------------------------------------

At ff_hot_low (ff, 105 C, low supplies, bcs corners) the testbench's
operating point at tap code 3 failed after every stepping method, so the
bench gives no figure there (blk_output_stage at ff_hot_low). Note 13.5
gives the proposed fix.

5.14 Data swing at the mux-switches
-----------------------------------

The 370 ohm loads of the stages that drive the mux-switches were sized for
the 0.54 mA design tail, but the bias block's vbn gives those tails about
0.45 mA, so the data swing at the mux bases was 0.16 V at every corner. At
105 C this left 3.5% of a main cell's current in its off data transistor
(1.2% at tt and 0.5% at slow_cold). The base-collector capacitance of each
data transistor couples the pad voltage into its base loads, and the off
transistor's transconductance turned that base voltage into pad current.
This was the remainder of note 12.6. A deck of one main cell with its last
retiming stages, clock follower and cascoded source on the slow models,
solved at 5 GHz with the level 0 pad voltages, gave the load per pad in the
following table, against 23.7 fF with the cell's bases held by ideal
sources.

=============================================  ================
Main cell                                      Load per pad (fF)
=============================================  ================
Loads of 370 ohm, data pairs Nx=4              38.9
Loads of 444 ohm, data pairs Nx=4              31.9
Loads of 444 ohm, data pairs Nx=3              27.4
=============================================  ================

The even buffer, the last odd latch and both post-cursor latches now have
444 ohm loads under 462 ohm shift resistors. They swing 0.2 V at 0.45 mA,
and their low level stays where it was, so the forward base-collector
voltage of their input transistors does not rise. The high level at the mux
bases rises by about 0.04 V, which lowers the clock pairs' forward
base-collector voltage by the same amount. The main cells' data pairs are
now Nx=3 in place of Nx=4, at most 1.8 mA per unit against the 3.5 mA of
ICMAX. Holding only one base of the on pair removed 4 to 6 fF of the 15 fF,
and holding the clock bases or lowering the clock pair's forward
base-collector voltage by 60 mV removed nothing, so the clock pair and tail
play no part.

The block testbench before and after the change gives the figures below
(`signoff sim signoff/lane.toml blk_output_stage --corner CORNER`). The
fuller switching raises the outer swing, and the 5 GHz chain delays do not
move. The far-end symbol errors with the tap off are the channel's own
and are not a check.

================================================  ==============  ==============
Figure                                            tt              slow
                                                  before, after   before, after
================================================  ==============  ==============
Main cell current, trim code 8 (mA)               5.005, 5.005    4.768, 4.768
Outer swing, tap off (Vppd)                       0.698, 0.709    0.662, 0.680
De-emphasis at tap code 7 (dB)                    6.358, 6.358    6.348, 6.348
Symbol errors at the pads, tap off                0, 0            0, 0
Far-end symbol errors, tap off                    15, 16          15, 15
Worst forward base-collector voltage (V)          0.445, 0.417    0.430, 0.403
Same, retiming stages (V)                         0.374, 0.358    0.385, 0.361
Same, tap cells (V)                               0.319, 0.303    0.322, 0.280
Worst HBT VCE (V)                                 1.281, 1.257    1.258, 1.233
5 GHz pin to cell clock (ps)                      12.27, 12.27    15.34, 15.34
5 GHz pin to latch clock (ps)                     18.14, 18.14    22.91, 22.91
================================================  ==============  ==============

The worst forward base-collector voltage is still on a main cell's clock
pair at its edges (note 5.5) and stays open.

At slow_cold, after the change only, a main cell carries 4.676 mA, the
outer swing is 0.701 Vppd, the de-emphasis at tap code 7 is 6.328 dB, no
symbol is lost at the pads, the worst forward base-collector voltage is
0.419 V on a clock pair and the worst VCE is 1.334 V (`blk_output_stage`
at slow_cold).

In the model parameter runs at tt (`signoff sim signoff/lane.toml
blk_model_params --corner tt`) the main step at the far end ends at
233.02 mV against 229.97 mV before, and the tap step at -82.46 mV against
-81.00 mV. The step crosses 50% 1382 ps after its clock edge against
1383 ps before, with 140 ps from 20% to 80% in both, so the cells' edges
keep their speed. The run took 243.7 CPU s against 270.3 CPU s before.

5.15 Cascode headroom at the cold corners, first attempt (taken back)
---------------------------------------------------------------------

Cause. A main tail sits at vcc - 0.25 V - 2 VBE plus the clock pair's
static forward base-collector voltage, which is 0.47 V at slow_cold and
ff_cold_low, where the VBE are largest and vcc is 2.375 V. The cascode's
gate comes from a resistor divider from vcc through a replica at the
cascodes' 10 uA/um, which holds the sources at 0.31 to 0.45 V of VDS over
the corners whatever the tail does. The cascode's 0.24 V of saturation
voltage does not fit above the source at the cold corners (notes 5.12 and
13.5).

Attempt. Two changes shared the 0.47 V between the source and its cascode.

* The cascodes were made three times wider (1500 um for a main cell,
  520 um for a tap cell, 3300 um for the dummy), so that they ran at
  3.3 uA/um with 0.16 V of saturation voltage at slow_cold. They used two
  fingers per drain, so a main tail carried 1.7 times the drain junction
  area of the 500 um cascodes of note 5.4, not 3 times.
* The cascode gate became a wide-swing bias: one source unit on vbn sets
  the current, a pmos mirror returns it into a long diode, and vcas is
  that diode's VGS. The source's saturation voltage and the diode's
  overdrive both follow vbn, so the sources sat 0.04 to 0.09 V above their
  saturation voltage at every corner, at 0.25 V of VDS at slow_cold.
* Every source and segment was made 3.5% wider (59 main units, trim
  fingers of 2.43 um, tap fingers of 7.91 um), because at 0.30 V in place
  of 0.38 V of VDS at tt a unit carried 3.5% less. A first run without
  this, and with tap cascodes of only 260 um, gave 4.83 mA per main cell
  and 6.10 dB of de-emphasis at tap code 7 at tt.

The gate's netlist was::

  xmvk vkp  vbn  vss vss sg13_hv_nmos w=10.08u l=0.5u  $ one source unit
  xmvp vkp  vkp  vcc vcc sg13_hv_pmos w=20u l=2u m=8
  xmvm vcas vkp  vcc vcc sg13_hv_pmos w=20u l=2u m=8
  xmvc vcas vcas vss vss sg13_hv_nmos w=10.08u l=1.6u  $ sets the margin
  xcvc vcas vss  cap_cmim w=30u l=30u

The diode's length of 1.6 um was chosen with a design deck of the gate,
the bias block, one source and one cascode, with each tail held at the
block bench's figure, at tt, slow, slow_cold, fast and ff_cold_low. That
deck is not kept in the project: a shorter diode takes the margin from
the source at slow, and a longer one from the cascode at ff_cold_low. An
operating point of the block bench's deck at fast with IREF at 0 and
self-heating off, run by hand, gave vcas at 0.38 V held by leakage, the
main tails at 1.46 V and 0.35 uA from VCC.

The block bench before and with the attempt (`signoff sim
signoff/lane.toml blk_output_stage --corner CORNER`, and `signoff sim
benches/crossed/crossed.toml blk_output_stage --corner ff_cold_low` for the
crossing, with tap cascodes of 520 um in two fingers per drain) gave:

=========================================  ==============  ==============  ==============  ==============  ==============
Figure, before and with the attempt        tt              slow            slow_cold       fast            ff_cold_low
=========================================  ==============  ==============  ==============  ==============  ==============
Main cell current, trim code 8 (mA)        5.005, 4.994    4.768, 4.923    4.676, 4.697    5.263, 5.161    4.90, 4.93
Main tail (V)                              0.717, 0.718    0.680, 0.678    0.473, 0.472    0.769, 0.770    0.466, 0.466
Main source VDS (V)                        0.384, 0.296    0.321, 0.317    0.306, 0.250    0.446, 0.289    0.33, 0.270
Main source VDSAT (V)                      0.233, 0.232    0.273, 0.273    0.204, 0.203    0.204, 0.203    0.20, 0.200
Main cascode VDS (V)                       0.333, 0.422    0.359, 0.361    0.167, 0.222    0.324, 0.482    0.13, 0.196
Main cascode VDSAT (V)                     0.258, 0.181    0.298, 0.214    0.238, 0.158    0.230, 0.157    0.24, 0.158
Tap cascode VDS, VDSAT, with (V)           0.442, 0.181    0.388, 0.214    0.243, 0.158    0.497, 0.157    0.218, 0.157
Dummy cascode VDS, VDSAT, with (V)         0.447, 0.173    0.395, 0.202    0.248, 0.155    0.502, 0.154    0.222, 0.154
Outer swing, tap off (Vppd)                0.709, 0.709    0.680, 0.702    0.701, 0.708    0.721, 0.709    0.732, 0.743
De-emphasis at tap code 7 (dB)             6.358, 6.339    6.348, 6.346    6.328, 6.288    6.321, 6.286    6.33, 6.288
VCC current spread, tap codes (%)          0.305, 0.271    0.173, 0.128    0.154, 0.167    0.488, 0.500    0.13, 0.124
VCC current spread, held levels (%)        0.018, 0.020    0.023, 0.018    0.042, 0.029    0.015, 0.013    0.044, 0.039
Worst forward base-collector voltage (V)   0.417, 0.425    0.403, 0.414    0.419, 0.433    0.393, 0.402    0.442, 0.423
Symbol errors at the pads, tap off         0, 0            0, 0            0, 0            0, 0            0, 0
=========================================  ==============  ==============  ==============  ==============  ==============

The ff_cold_low figures before are those of note 13.5, given there to two
places. In the block bench every source and cascode stood above its
saturation voltage at the four locked corners and at ff_cold_low, by at
least 0.039 V, and the wider cascodes raised the worst forward
base-collector voltage of the main cells' clock pairs by 8 to 14 mV at the
locked corners. The return-loss bench with the attempt gave 10.41 dB at
slow (392.8 fF per pad, against 10.46 dB and 389.9 fF), 11.02 dB at
slow_cold and 13.05 dB at fast.

Why it was taken back. The other benches lost their operating points
with it:

* In the lane bench's model stage at tt, with the tap codes chained in
  one session, code 1 met the thermal limiter's NaN and converged by
  dynamic gmin stepping, and code 2, started from it, failed every
  stepping method. In blk_model_params at tt, with each nonzero tap code
  in its own session from the tap-0 seed (a bench change tried and taken
  back with the circuit), code 2 failed every stepping method and was
  still in a transient operating point when it was stopped.
* At slow_cold the lane bench's seed at tap code 7 left a post-cursor
  latch balanced, and its swept fallback ended with a slice at the wrong
  level.
* The return-loss bench's point with the comparator disabled at tt failed
  every stepping method and went on to a transient operating point; its
  run had used 11 CPU minutes when it was stopped.
* A guess at each tap code on the copy without self-heating, as the block
  bench makes, ended with a latch flipped at slow_cold and one balanced at
  fast (a second bench change, also taken back).

The tap code 2 session at tt, rerun by hand with one change at a time,
converged by plain Newton with the old 170 um tap cascodes, by dynamic
gmin stepping with 340 um in two fingers per drain or 520 um in single
fingers, and failed dynamic and true gmin stepping with 260 um in single
fingers or 520 um in two fingers per drain. With 520 um in single
fingers, blk_model_params at tt then failed every stepping method at tap
code 1. The seeds of these benches sit where convergence turns on details
of the circuit, so
the attempt needs robust seeding of every nonzero tap code before it can
be taken again. The circuit went back to its committed state, and the
headroom stays listed (crossed-cascode-headroom).

5.16 Clock skew between the main and tap cells
----------------------------------------------

The 5 GHz clock reaches the main cells' clock pairs about 2 ps later than
the tap cells', which exceeds the 2 ps skew budget at slow and slow_cold.
Every cell has its own follower of ten sink units, but a main cell's clock
pair has four emitter units per side and a tap cell's only two, so the
main cells' followers drive about twice the base load. In the schematic
the three main cells share one delay and the three tap cells another, and
their difference is the whole skew.

The skew bench (`signoff sim signoff/output_stage.toml skew --corner
CORNER --schematic --out build/signoff/skew_CORNER` on commit 9879867)
measures each clock-pair base pair's crossing against the bench clock's,
averaged over the last four periods of a 1.5 ns transient. It gave the
following delays, identical to the printed digits within each group.

=========  ===============  ===============  ===============  ===============  =========
Corner     Main rise (ps)   Main fall (ps)   Tap rise (ps)    Tap fall (ps)    Skew (ps)
=========  ===============  ===============  ===============  ===============  =========
tt         18.879           18.000           17.023           16.061           1.939
slow       23.877           22.955           21.456           20.569           2.421
slow_cold  20.982           20.250           19.010           18.048           2.202
fast       14.637           13.764           13.336           12.266           1.499
=========  ===============  ===============  ===============  ===============  =========

The skew is the larger of the rise and fall spreads. Two fixes were open: the tap cells' followers can carry a dummy clock
load equal to two more emitter units per side, or the main cells'
followers can be given more sink current in proportion to their load. The
extracted core adds each follower's drawn line to its clock pair, so the
figure is to be taken again on the extraction.

The bench now times each cell where it switches, at the crossing of its
clock pair's two collector currents, and keeps the base crossings as
extra figures. At slow the tap cells switched 2.6 to 3.1 ps ahead of the
main cells by that measure, more than at the bases, because the tap
cells' clock pairs run at a lower current density. A lower sink current
in the tap followers made them faster, not slower (five units: 20.6 ps at
the bases against 21.5 ps with ten), because a follower's own sink
drain is most of its load. Each tap follower output now carries a
cap_cmim of 4.6 by 4.6 um (about 32 fF) to vss. Swept at slow on sides of
3, 4.5 and 6 um, the rise and fall spreads cross zero at about 4.9 and
4.3 um, and 4.6 um keeps both under 0.5 ps. The same bench gave the
following at each corner (`signoff sim signoff/output_stage.toml skew
--corner CORNER --schematic --out build/signoff/skew_fix_CORNER`, on the
schematic core with the MIM loads).

=========  ===============  ===============  ===============  ===============  =========
Corner     Main rise (ps)   Main fall (ps)   Tap rise (ps)    Tap fall (ps)    Skew (ps)
=========  ===============  ===============  ===============  ===============  =========
tt         20.724           18.778           20.219           19.003           0.504
slow       26.185           24.133           25.731           24.508           0.454
slow_cold  23.208           21.110           22.750           21.467           0.457
fast       16.197           14.239           15.713           14.405           0.484
=========  ===============  ===============  ===============  ===============  =========

A MIM does not follow the clock pair's diffusion capacitance over the
corners, but the spread stays within 0.05 ps of the slow figure at every
corner, which leaves 1.5 ps of the budget to the drawn wiring.

5.17 Figures of the split output stage on the schematic
-------------------------------------------------------

The output stage is now the drawn output_core and the schematic
output_support under the upper level output_stage. The core's schematic
carries no estimated wire loads, which had put 5 to 20 fF on each latch
output, data line, clock line and tail of the old slices and cells, and
the pad wiring is a 10 fF strap in place of 40 fF, because the core's own
pad wiring will come from its extraction. The schematic core is therefore
lighter than the layout will be, and the figures below move for that
reason alone. The DC currents, the driver bench's held levels and the trim
codes do not move.

The following table compares each bench at tt. The block bench before is
`signoff sim signoff/lane.toml blk_output_stage --corner tt` on a copy of
commit 903b30b, and the other benches before are those of the `.ci/run` on
commit 2b1743d. The benches after ran on commit 8a6c715
(`signoff sim signoff/lane.toml BENCH --corner tt`, with `--samples 0 -j 1`
for the driver bench), and the model figures are those of the lane bench's
model stage.

=============================================  ==============  ==============
Figure at tt                                   before          after
=============================================  ==============  ==============
5 GHz pin to cell clock (ps)                   12.27           12.02
5 GHz pin to latch clock (ps)                  18.14           17.80
Outer swing, tap off (Vppd)                    0.709           0.702
Worst forward base-collector voltage (V)       0.417           0.513
Same, retiming stages (V)                      0.358           0.446
Same, tap cells (V)                            0.303           0.326
Worst HBT VCE (V)                              1.257           1.361
Model, data edge to cell switching (ps)        19.73           18.54
Model, main step final value (mV)              233.01          230.93
Model eyes, lower, middle, upper (mV)          118.7, 121.2,   107.8, 108.4,
                                               122.6           110.0
Return loss (dB)                               11.84           12.51
Pad capacitance (fF)                           339.3           311.9
Lane eyes, lower, middle, upper (mV)           120.2, 128.3,   118.5, 126.8,
                                               121.0           116.9
Lane, model against transistor eyes (%)        5.54            14.53
Lane, worst forward base-collector (V)         0.399           0.502
Lane, worst HBT VCE (V)                        1.180           1.262
Lane, output capture margin (ps)               92.8            91.8
=============================================  ==============  ==============

The driver bench's figures, all taken at held points, are those of commit
2b1743d to four digits. The pads lose 27 fF, of which 30 fF is the pad
wiring, so the return loss gains 0.67 dB. The edges are faster, and the
edge glitches of note 5.5 grow with them: the clock pairs of the main cells
reach 0.513 V of forward base-collector voltage in the block bench and
0.502 V in the lane (xlane.xout.xcore.xm1.xqc_a), against the 0.3 V limit
that note 5.5 already leaves open. The transistor eyes lose 1.5 to 4 mV,
and the model eyes 11 to 13 mV, which note 10.16 explains. Every row of
the lane, model, driver and return-loss benches is still met at tt. These
figures are to be taken again on the extracted core, whose wiring returns
the loads.

6. Lane
=======

6.1 Operating point of the whole slice
--------------------------------------

The operating point of the complete lane did not converge from scratch. The
first Newton iteration drove npn self-heating to NaN, and gmin and source
stepping both failed, although each block converged alone. A power-up run
that stood in for it had to last 1 us, took most of the bench's time limit
and still failed at slow (notes 6.4 and 6.5 of the first lane). The bench
now finds the point in three steps. A copy of the netlist with selft=0 on
every npn13G2 is powered up from 0 V for 500 ns with static clocks and data.
The supplies and bench sources ramp over 100 ns and IREF over the 20 ns after
that. A 20 ns ramp stopped with a time step too small at slow and slow_cold,
on an npn of the CML clock receiver and of the CML serialiser, 10 to 14 ns
into the ramp. The plan's 200 ns power-up left vbn, with its 10.8 pF, still
charging, so the copy's operating point needed dynamic gmin stepping: 730
CPU s at tt and 700 at slow with the resized output stage. After 500 ns the
same point took 19 Newton iterations and 31 CPU s at tt, for 65 s of
power-up (lane bench steps run by hand on the tt decks).
Its last point seeds an operating point of the same copy, and that point
seeds the real operating point, with self-heating on, from which the
transient starts. The bench prints the convergence aid, iterations and
time points of each step.

6.2 Nodesets inside cells under uic
-----------------------------------

A .nodeset inside a cell acts as an initial condition in a uic run, against
supplies at 0 V, and stopped the power-up run at its first time point. The
power-up copy drops the cells' nodesets.

6.3 Time step
-------------

ngspice limits the step to the printing step when that is smaller than the
run's fiftieth, so a 1 ps printing step forced 1 ps steps. The lane runs
with a 5 ps step. A 10 ps step made ngspice reject steps and iterate more.

6.4 Run time
------------

The 64 kit flip-flops that stood for the logic's last stage were 2,176 of
the lane's MOS devices and doubled its cost to about 70 CPU s per ns. Each
line is now driven by a kit sg13g2_buf_1, whose output stage is the
flip-flop's, from a ramp timed by the flip-flop's clock-to-Q. A short run of
clock_rx_cmos with one flip-flop and one buffer, each driving a serialiser
input, measures the pin-to-die clock delay, the clock-to-Q and the buffer
delay at the same corner. The die-side logic clock keeps the load of the 64
clock pins as a wire estimate.

6.5 Edge pairing in the timing run
----------------------------------

The first timing run moved the flip-flop's D one clock period later than
the edge that its measurement triggered on, so it read a clock-to-Q of
3.42 ns and the bench stopped on it. D now moves ahead of the second and
third rising edges of the logic clock, which are the edges measured.

6.6 Lines that never change
---------------------------

Some of the 64 lines hold one value over the whole PRBS run, so they have
no crossing for the first-rank margin, which the margin program rightly
refuses. The bench skips those lines and prints how many it skipped.

6.7 Operating point at slow
---------------------------

With the resized output stage the lane's real operating point at slow, the
third step, needed dynamic gmin stepping and about 14 minutes, after 399 CPU s
of gmin stepping in the second step. The transient then did not finish inside
the bench's 40 minute limit, so the lane gives no figure at slow
(`signoff sim signoff/lane.toml lane --corner slow`). The first-cut output
stage converged there by plain Newton in the third step. A shunt of 1e10 ohm
on every node did not spare the third step its gmin stepping, and a 1 us
power-up did not spare the second step (both tried by hand on the slow
decks). The likely cause is the seed itself: the copy
has no self-heating, so every thermal node starts at a rise of 0 K, while one
npn13G2 of Nx=1 at 2.1 mW and 105 C sits 23.8 K above ambient (a
one-transistor operating point at the slow corner's models).

Seeding each thermal node with its device's dissipation in the copy times its
thermal resistance removed the NaN on that one transistor, which then
converged by plain Newton, and the lane bench now seeds all 487 thermal
nodes this way. On the lane at slow it did not help: the third step still
fell from dynamic to true gmin stepping. Holding every node at the copy's
point and the thermal nodes at their seeds with .ic, for the initial
transient solution, converged at once at tt but still needed about 20
minutes of dynamic gmin stepping at slow, and gave eyes 0.8 mV larger at tt
than the real operating point, so the bench keeps the real one. A start
with uic from the same values stopped at its first time step at slow
(timestep too small at a clock receiver transistor). All three were run by
hand or with `signoff sim signoff/lane.toml lane --corner slow` on the
decks of the slow corner. The power-up at slow also ends with vbn at
0.74 V, still rising towards the 0.95 V of the operating point, because the
bias block charges the tails' gates slowly after IREF arrives. That is why
the second step needs gmin stepping there. The lane at slow is open, and
note 6.9 gives what the temperature sweep changed.

6.8 Level comparator on the lane's pads
---------------------------------------

With the level comparator wired to the pads in circuits/lane.spice (enable
low, as the logic leaves it in run), the second step at tt fell back to
dynamic gmin stepping and had run for over 10 CPU minutes when it was
stopped, against 18 s without it (`signoff sim signoff/lane.toml lane
--corner tt`). The likely cause is the comparator's disabled state, in which
its tails carry no current and several of its 352 npn13G2 instances leave
nodes defined only by leakage. The lane therefore runs without the
comparator, whose pad load of 10.5 fF at tt (its block bench) is left out of
the lane's pads. The comparator now has bleeds for its disabled state
(note 9.10), but its disabled point in the return_loss bench still needs
dynamic gmin stepping at tt (note 12.2), and the lane has not been rerun
with the comparator on its pads.

6.9 Operating points at 105 C
-----------------------------

At slow every operating point of the model parameter runs and of the lane
needed gmin stepping (notes 6.7 and 10.10). The cause is the temperature
and not the seed. The copy's operating point from the woken state
converges by plain Newton with the slow corner's models at 27 C (2.6 CPU s)
and needs dynamic gmin stepping with typical models at 105 C (36 CPU s).
Seeded with its own converged node voltages it still needs gmin stepping at
105 C. With every npn13G2 at 27 C (dtemp=-78) and the rest of the block at
105 C it converges by plain Newton. Heating only the HBTs of the bias
block, of the mux-switches, of the latches or of the clock chain brings the
gmin stepping back, and heating only the dummy's does not.

The smallest deck that shows it is a CML pair of two npn13G2 with selft=0
on ideal sources. Balanced, it converges at once. With one side off by
0.1 V or more it needs gmin stepping at 105 C but not at 27 C. A single
npn13G2 with its emitter held needs gmin stepping below about 0.3 V of VBE
at 105 C, and below 0 V at 27 C. Setting rci to 0, vo to 80 V or hrcf to 1
in a copy of the kit's model card cures both decks, so Newton stalls in the
model's quasi-saturation branch, which every CML pair with an off side
meets. No change inside the blocks can remove that, so the fix is in the
benches.

The same points converge by plain Newton when they are followed up from
27 C in a DC temperature sweep of six 13 K steps, each step starting from
the last. The copy's point and the heated point took about 6 CPU s each
that way. The end point matched the gmin-stepped point within 1.2 mV on
every node (on the tap cells' floating nodes at tap code 0) and within
1 uV on PADP minus PADN (both with typical models at 105 C, by hand).
Above 27 C the model parameter runs and the lane bench now take each
operating point as the last point of such a sweep, from a seed made at
27 C. The copy is woken, or powered up in the lane, at 27 C for that seed.
A transient's own operating point can't be swept, so the step runs, the
supply run and the lane transient still gmin step, from a heated seed at
the corner. The tt, slow_cold and fast corners run as before, and their
model parameter files came out byte for byte equal to those of the last
sign-off run (`signoff sim signoff/lane.toml blk_model_params --corner
CORNER`).

The following table lists the attempts on the way. Unless named, each ran
by hand on the model parameter decks of the slow corner.

=============================================  ==============================  ===================================
Attempt                                        Figure reached                  Why it fell short
=============================================  ==============================  ===================================
Newton with itl1 = 1000 (copy, tt at 105 C)    188 CPU s, then gmin stepping   Newton oscillates
rshunt 1e8, gmin 1e-10, looser tolerances      gmin stepping                   not a floating node or tolerance
100 kohm bleeds on the tap tails and sources   gmin stepping                   not the tails without current
Tap code 7, 5 GHz clock at its crossing        gmin stepping                   every tail on, still stalls
Bias block replaced by fixed vbn and vbcml     true gmin stepping              not the bias block
Seed swept from a state woken at 105 C         latches balanced (e1 +3 mV)     woken at 27 C instead
Alters between sweeps in one session           ngspice aborted (double free)   reset before each code
Nonzero tap codes swept from the 27 C seed     gmin stepping at 27 C, 30 s     one session per code
Tap-7 step run from a swept seed               every latch balanced at 0 s,    latch nodes held at the seed
                                               far end not flat (-4.18 mV)     with .ic until the step run starts
=============================================  ==============================  ===================================

An alter after a temperature sweep corrupted ngspice's heap, and the
operating point run aborted at its end with "double free or corruption".
Each code after a sweep therefore starts from a reset circuit, and each
nonzero tap code runs in its own session. The tap-7 step run's own
operating point, gmin stepped from the swept seed, came out with every
latch balanced and PADP equal to PADN, and the latches resolved on the
first clock edges inside the baseline window. That is the failure of note
10.10, whose tap step read -4.18 of -98.06 mV over the window's last clock
period. The slices' latch nodes are now held at the seed with .ic until the
transient starts, which costs the run true gmin stepping.

The table below gives the model parameter run at slow before and after
(`signoff sim signoff/lane.toml blk_model_params --corner slow`). The
figures that both runs reached agree to the digits printed.

======================================  ====================  ====================
Figure                                  gmin stepping         temperature sweep
======================================  ====================  ====================
Result                                  stopped on the tap-7  files written
                                        step run
Far-end step, held levels 0 to 1 (mV)   223.87                223.87
Main cell 1 current, trim code 8 (mA)   4.768                 4.768
Tap cell current, tap code 7 (mA)       1.669                 1.669
load_ohm (ohm)                          50.56                 50.56
Far-end outer swing, held (mV)          671.6                 671.6
Main step, end of record (mV)           not run               217.60
Tap step at tap code 7 (mV)             not run               -77.80
5 GHz input edge to cell clock (ps)     not run               24.97
Delay against die VCC (ps/mV)           not run               -0.00071
CPU time, whole run (s)                 about 1650, failed    733
======================================  ====================  ====================

In the lane the power-up now runs at 27 C, step 2 is a temperature sweep of
the copy, and a new step 3a sweeps the netlist as given up from the copy's
27 C point with every thermal node seeded. The transient's own operating
point then starts from the swept heated point. The table below gives the
lane's steps at slow, run by hand through the lane bench's own functions on
the slow decks with trim codes 8, 8, 8, scale code 2 and tap code 6 in
place of the model's, against the steps of note 6.7.

========================================  ============================  ==============================
Step at slow                              Note 6.7                      Temperature sweep
========================================  ============================  ==============================
Power-up of the copy, 500 ns              at 105 C                      at 27 C, 44 CPU s
Step 2, copy's operating point            399 CPU s, gmin stepping      122 CPU s, dynamic gmin
                                                                        stepping at its 27 C point
Step 3a, swept point as given             not run                       70 CPU s, plain Newton
Step 3, transient's operating point       about 14 minutes, dynamic     about 15.5 minutes, plain
                                          then true gmin stepping       Newton and dynamic gmin
                                                                        stepping failed, true gmin
                                                                        stepping converged
========================================  ============================  ==============================

The transient of that run, 7452 time points after its operating point,
brought step 3 to 1803 CPU s. Its figures follow the fixed codes and not
the model's, and they stand as a check of the lane at slow, not as the
lane's figures there. The table below gives them.

=======================================  ======================
Figure (hand run at slow, fixed codes)   Value
=======================================  ======================
Symbol errors                            0 of 128
Eye height, lower, middle, upper (mV)    91.1, 100.5, 94.3
Far-end levels 0 to 3 (mV)               -199.8, -66.0, +68.5,
                                         +200.8
VCC bounce on die (mVpp)                 8.52
VCC and VDD current (mA)                 116.96, 1.42
Energy per bit (pJ/bit)                  13.97
Die-side clock duty, five clocks (%)     49.87 to 50.24
Worst HBT VCE (V)                        1.165
Worst forward base-collector (V)         0.433, xout.xm3.xqc_a
Worst thin-oxide voltage (V)             1.206
=======================================  ======================

So the sweep serves the copy and the heated point, but the transient's own
operating point still falls to true gmin stepping, even from the exact
heated point, because its first Newton iterations start from the junction
defaults like any other operating point at 105 C. With the model stage
of about 16 minutes ahead of them, the lane's steps at slow (about 34 CPU
minutes) don't fit inside the bench's 40 minute limit, so the lane at slow
still gives no figure. A way to start
the transient from a converged point without a fresh operating point is
open.

The lane bench at slow (`signoff sim signoff/lane.toml lane --corner
slow`) now passes its model stage, in 675 CPU s for the model parameter
runs and about 4 minutes for the comparator, and then stops on the trim
loop, which ends in CAL_FAIL with the scale code at 0 and the cell codes at
8. Held level 3 sits at +361.6 mV at the near end (trim code 8), a pad unit
of 120.5 mV, while the ladder's +3 unit tap at scale code 0 is +375.0 mV
(comparator.txt of that run), so the ladder can't come down far enough.
Note 9.3 estimated scale code 2.5 at slow from a pad unit of 128.5 mV at tt
moved by the corner. The ladder's range at slow is open (note 9.7).

6.10 Lane after the mux-switch drive and the serialiser mends
-------------------------------------------------------------

The lane was run again at tt, slow_cold and fast after the mux-switch drive
of note 5.14, the comparator bleeds of note 9.10 and the serialiser mends of
notes 3.8 and 4.6, each corner with `signoff sim signoff/lane.toml lane
--corner CORNER`. Every row the lane bench prints is met at those corners.
The table below gives its figures. Against the lane of the last sign-off run, the
eyes opened by 7 to 13 mV at tt and slow_cold and moved by -2.3 to +5.0 mV
at fast, and the worst forward base-collector voltage fell by 0.03 to
0.05 V. The model's eyes at slow_cold moved less than
the lane's, so the model agreement there went from 4.27% to 14.02%. The
worst thin-oxide voltage is now on a device of clock_rx_cmos at fast,
1 mV under the plan's 1.32 V. At slow the model stage now stops on its main step run,
where the far end moves by -14.97 mV over the baseline window of a
178.78 mV step (the lane and model benches at slow in `signoff run
signoff/lane.toml`). The same run passed at slow before the change of note
5.14, with a 217.60 mV step (note 6.9). The cause is not known yet, so
the lane at slow is open.

=============================================  ==============  ==============  ==============
Figure                                         tt              slow_cold       fast
=============================================  ==============  ==============  ==============
Symbol errors, of 128                          0               0               0
Eyes, lower, middle, upper (mV)                120.8, 129.2,   120.6, 127.3,   129.0, 134.4,
                                               121.9           122.4           131.4
Model eyes (mV)                                118.7, 121.2,   110.6, 109.5,   125.8, 126.0,
                                               122.6           114.3           124.1
Model eye error, largest (%)                   6.21            14.02           6.24
Trim codes and scale, tap code                 8, 8, 8, 7, 6   8, 8, 8, 2, 6   8, 8, 8, 12, 6
VCC bounce (mVpp)                              11.27           10.78           10.21
VCC and VDD current (mA)                       121.27, 1.50    112.70, 1.44    127.28, 1.57
Energy (pJ/bit)                                15.25           13.47           16.81
Worst forward base-collector voltage (V)       0.400           0.395           0.389
Worst thin-oxide voltage (V)                   1.260           1.221           1.319
Worst VCE (V)                                  1.180           1.254           1.223
Lane transient (CPU s)                         963             1160            1181
=============================================  ==============  ==============  ==============

6.11 Level comparator on the lane's pads, second attempt
--------------------------------------------------------

The level comparator is now placed on the lane's pads in circuits/lane.spice
as the slice's last instance, so every other block keeps the mismatch draws
it had without it. It runs from the slice's own vbn and supplies, and its
controls are lane ports that the bench drives at the values the logic holds
in run. The following table lists them.

==========  ======================  ====================================
Control     Value in run            Set by
==========  ======================  ====================================
ref_sel     11 (+3 units)           trim loop, idle
chop        0                       trim loop, no comparison running
scale       trimmed code (7 at tt)  trim loop result, from the model's
                                    trim run
cmp_enable  0                       sequencer in run
==========  ======================  ====================================

Enable is high at every operating point of the lane and falls 200 ps into
the transient over 50 ps, as when the sequencer goes from trim to run. The
checked symbols start several ns later. The table below gives the
attempts, each run with `signoff sim signoff/lane.toml lane --corner tt`.

==============================================  ====================================  ====================================
Attempt                                         Figure reached                        Why it fell short
==============================================  ====================================  ====================================
Enable low from the power-up on                 step 1 plain Newton, 100.7 CPU s;     the disabled comparator's operating
                                                step 2 gmin stepping, 2,508           point, as in note 12.7
                                                iterations, 325.5 CPU s (19
                                                iterations and 31 s without the
                                                comparator); step 3 without a note
                                                of progress after 11.2 CPU minutes,
                                                stopped
Enable high at the operating points, falling    steps 1 to 3 by plain Newton (104.5   ngspice read the vdd token of the
200 ps into the transient                       and 66.0 CPU s for steps 1 and 2,     longer xlane line as the parameter
                                                step 2 in 20 iterations), transient   {vdd}, a net of its own without a
                                                1322 CPU s; 98 errors of 128, c625    supply, so every 1.2 V device of
                                                and c312 at 73.9 and 85.0% duty,      the slice lost its supply
                                                VDD current 0.00 mA
==============================================  ====================================  ====================================

Expanded listings of the lane deck (parse only, by hand) show the {vdd} net
for the xlane line with 107 nodes, with or without the comparator instance,
and not for the 97 nodes of the lane without the comparator's ports. The
bench's 1.2 V net is now named vdd_die, which is no parameter, and the
listing then holds no {vdd}.

With that net the lane ran to its end at tt, with all three steps by plain
Newton. The table below compares it with the lane without the comparator
(note 6.10). The comparator's pad load took 0.6 to 1.0 mV off the eyes.

==========================================  ====================  ====================
Figure at tt                                Without comparator    With comparator
==========================================  ====================  ====================
Symbol errors, of 128                       0                     0
Eyes, lower, middle, upper (mV)             120.8, 129.2, 121.9   120.2, 128.3, 121.0
Model eye error, largest (%)                6.21                  5.54
VCC bounce (mVpp)                           11.27                 11.14
VCC and VDD current (mA)                    121.27, 1.50          121.31, 1.50
Energy (pJ/bit)                             15.25                 15.25
Worst forward base-collector voltage (V)    0.400                 0.399
Worst thin-oxide voltage (V)                1.260                 1.260
Steps 1 and 2 (CPU s)                       61, 30                78.2, 47.1
Lane transient (CPU s)                      963                   1190
==========================================  ====================  ====================

The figures with the comparator come from `signoff sim signoff/lane.toml
lane --corner tt` (model stage 211 CPU s, trim codes 8, 8, 8, scale 7, tap
6). The lane at slow_cold and fast was not run with the comparator.

6.12 Lane at slow
-----------------

With the latch holds of note 10.11 and the ladder of note 9.11, the lane
bench at slow ran to its end with the model's codes (tap 6, trim 8, 8, 8,
scale 9) and the comparator on the pads (`signoff sim signoff/lane.toml
lane --corner slow` on the tree of commit a0df9a7). It read 0 symbol
errors of 128, eyes of 107.9, 113.4 and 110.8 mV, a model agreement of
9.66% and 8.61 mVpp of VCC bounce. The far-end levels were -205.3, -68.0,
+69.7 and +204.8 mV. The operating point of the copy needed gmin stepping,
the swept point of the lane converged by plain Newton, and the transient's
own operating point needed gmin stepping, as expected at 105 C (note 6.9).
The CPU times were 1353 s for the model parameter runs, 62 s for the
power-up, 220 s for the copy's operating point, 107 s for the swept point
and 2199 s for the lane step (operating point and transient), on a machine
shared with up to nine other runs. The slow lane is the longest run of CI,
so the lane bench's time-out is 180 minutes, twice its slow run of about
86 CPU minutes in the `.ci/run` on commit a0df9a7.

6.13 Starts at 105 C and the lane's span
----------------------------------------

At slow the lane's operating points were swept up from 27 C (note 6.9): the
copy's point by a DC temperature sweep, then a swept point of the netlist as
given, and the transient's own operating point still fell to true gmin
stepping. That start held no level (the retiming pair t1e flipped and the
far end at -1.3 mV), and its tail moved the checked symbols (kit notes,
section 2). The power-up of the copy without self-heating now runs at the
corner's temperature, the copy's operating point and the transient's own
start with every HBT marked off (839 alter lines, ahead of each analysis),
and the transient starts from the copy's point and its thermal rises as
nodesets. The swept point is gone. The copy's operating point at slow still
falls to dynamic gmin stepping, with or without the off lines (1,697 and
1,403 iterations, the latter from a hand run of the same deck), and is the
one point that the bench counts as stepped (lane_stepped_points = 1). The
transient's own operating point converges by plain Newton.

The same copy's point left every latch of the output stage balanced at
slow_cold, and at slow too once the scale code fingers of note 9.15 were in
(the `.ci/run` on commit 0ad84db stopped there). A balanced latch pair is
therefore held by .ic in the transient's own operating point, about the
copy's middle, at the difference that the model stage's seed of the output
stage holds at level 0 at the same corner, and released at t=0. A first
form took the largest swing among the copy's resolved pairs and failed
where none was resolved. At tt and fast no pair is balanced and nothing is
held.

Every lane run now checks its start at t=0. Each of the 24 latch pairs of
the output stage's slices must hold a side by at least 50 mV, and the far
end must lie within 20 % of a level step of the DC level that the link
model gives for its main cells at one level and its post-cursor cells at
another (start_far_AB_mv of biotex_model, at the lane's codes). At tt and
slow the start held level 0 in both the main and the post-cursor cells,
-5.2 and -6.3 mV from the model's level, with the weakest latch at 158 and
164 mV.

The eye search spanned 3.0 to 6.5 ns of latency, and the transient ran to
the end of that window. The latency measured 49 UI at tt and slow, so the
search now spans 4.0 to 6.0 ns and the transient ends 0.5 ns earlier.

The following table compares the lane at slow before the change (`signoff
sim signoff/lane.toml lane --corner slow` on the tree of commit a0df9a7,
note 6.12) with the runs of this change (`signoff sim signoff/lane.toml
lane --corner CORNER -j 1 --out build/signoff/lane_CORNER_b` on commit
72ec84e). The CPU figures after the change are the operating system's
account of each ngspice run; those before are ngspice's own timer on a
loaded machine (kit notes, section 2).

=======================================  ==============  ==============  ==============
Figure                                   slow before     slow after      tt after
=======================================  ==============  ==============  ==============
Symbol errors of 128                     0               0               0
Eyes, lower, middle, upper (mV)          107.9, 113.4,   107.97, 113.34, 120.20, 128.29,
                                         110.8           109.64          120.96
Model eye error (%)                      9.66            9.64            5.54
VCC bounce (mVpp)                        8.61            8.59            11.14
Energy per bit (pJ/bit)                  13.98           13.96           15.25
Worst forward base-collector voltage (V) 0.424           0.402           0.399
Start, far end (mV)                      not checked     -236.32         -248.03
Copy's operating point                   gmin stepping,  gmin stepping,  plain Newton,
                                         220 s           61.6 s          26.5 s
Swept point                              107 s           not run         not run
Lane step, op and transient              2199 s,         546.4 s,        553.8 s,
                                         gmin stepping   plain Newton    plain Newton
Model stage, all its runs                1353 s          480.7 s         362.8 s
Whole bench (cpu_children_s)             about 86 min    1136.7 s        990.9 s
=======================================  ==============  ==============  ==============

The upper eye moved by 1.2 mV and the middle by 0.06 mV at slow. The start
state moved them: the off start holds level 0 where the gmin-stepped start
held no level, and the kit notes' hand run of the same off start gave the
same 107.97, 113.34 and 109.64 mV. The forward base-collector voltage moved
with the same start. Every other figure agrees to its printed digit.

6.14 Copy's operating point from a balanced power-up
----------------------------------------------------

The power-up holds the clocks still, and at slow and slow_cold it ends
with all 24 latch pairs of the output stage's slices balanced within 1 mV
and carrying little current (e1 at 2.342 V on both sides at slow_cold,
26 mV under the die's VCC). In the `.ci/run` on commit 5d55d84 the copy's
operating point at slow_cold started from that state failed plain Newton,
dynamic and true gmin stepping, source stepping and the transient
operating point, with a singular matrix at the latch top nodes
xlane.xout.xcore.h1_o2 and h1_ep, after about 33 CPU minutes. The same
deck had converged before the drawn core gained its substrate tie strips,
which added 7 fF of wiring and left the pad nets as they were, so that
start was marginal before the drawing changed.

Each balanced pair of the power-up's last point now starts the copy's
operating point from nodesets about the power-up's middle, at the
difference that the model stage's seed of the output stage holds at level
0 at the same corner (power_up_latches_held counts them); the .ic holds of
note 6.13 stay for any pair that the copy's point still leaves balanced.
At tt and fast no pair is balanced at the power-up's end and the start is
unchanged. Run by hand on the failed run's decks, the copy's point at
slow_cold converged in 83 CPU s with every pair on its level-0 side, and at
slow it reached the point that the same `.ci/run` had found, within 5 uV
on every named node. `signoff sim signoff/lane.toml lane --corner slow_cold
-j 1 --out build/signoff/lane_sc` then held 24 pairs, took the copy's point
by gmin stepping in 96.3 CPU s, left no pair for the .ic holds, started
the far end at -227.35 mV (2.95 mV from the model's level) and gave 0
errors in 128 symbols, eyes of 109.483, 116.063 and 116.177 mV and a model
error of 4.59 % in 1833.5 CPU s.

Why the power-up ends with the latches nearly idle was not found: the
level-shift resistor above the latches carries 5 mV at the power-up's last
point against 78 mV at the copy's operating point at slow_cold. The
nodesets mend the copy's start, not the power-up, which still ends in that
state at slow and slow_cold.

7. Link model
=============

7.1 Settled tails inside the UI
-------------------------------

Each resampled step ended 3001 grid points after its edge, so the settled
tails of all earlier symbols entered the sum two points into every UI. The
rounding of that sum split the flat part of an ideal eye into runs of
unequal worst eye, and the eye search took its phase next to an edge. With
ideal steps, trim 0, 8, 16 and tap code 2 (`build/model/biotex_model
--params tests/cases/model/ideal --trim 0,8,16 --tap 2`) it sampled at 1 ps,
where 1 ps of jitter reaches the previous symbol, and the error-rate estimate
read a log10 of -1.20. Ending every step on a whole UI moved the tails to one
point into the UI and the phase to 0 ps (-0.58). Every resampled step now
ends one point before a whole UI, so the tails enter on the edges. The same
run samples at 49 ps and gives -25.36.

7.2 Ties between flat eyes
--------------------------

The eye search compares worst eyes for exact equality. On a synthetic step
that is flat over a whole UI, points of the same eye differ in their last
bits, so the chosen latency and phase can fall anywhere in the flat part.
The staircase channel delayed by 650 ps was sampled at latency 7 and 24 ps
rather than at latency 6 and 74 ps, with the same eyes. The tests therefore
check the sampling instant against the flat part and not a single phase.
Measured steps have one clear maximum, so this touches only the test cases.

7.3 Ladder file of 32 scale codes
---------------------------------

The held-level plant of the trim run kept the ladder taps of 17 scale codes
in an array sized by the cell trim codes, and the logic bench's linear plant
met the pad at scale code 8. The plant now has a count of its own, 32 scale
codes, and comparator.txt must give `ladder S J V` for every S from 0 to 31
and every J of -3, -1, 1 and 3. A missing line fails with the file and the
missing item (`comparator.txt: missing 'ladder 31 -3'`), and a scale code
above 31 fails with the file, the line and the allowed range. The model's
unit tests (`make unit`) read both from tests/cases/model. The linear plant
now meets 5 mA cells at scale code 18, the logic's nominal code.

The level comparator's testbench wrote ladder lines for scale codes 0 to
16 only when this change was made, so the trim run of the model bench
stopped on the missing `ladder 17 -3` until the testbench was extended to
codes 0 to 31 with note 9.11 (shown by biotex_trim on the parameters of
the run below with codes 17 to 31 taken out, not by a model bench run). With a working copy of it that
writes 0 to 31 and holds its own reset scale at 18, `signoff sim
signoff/lane.toml model --corner tt` (600 CPU s, 239 of them in the model
parameter runs) gave the codes below. On the ladder before note 9.11 (unit
142.83 mV at code 18) the first pass walks the scale from 18 down to 7 in
eleven steps, which adds about 1.8 us to the 7.92 us that the model bench
of the CI run in Biotex, section 2.2 (Link model and trim), gave with the
scale reset to 8. Tap code, eyes and error-rate estimate are those of that
run.

======================================  ======================
Figure                                  tt
======================================  ======================
Trim codes, cells 1 to 3, and scale     8, 8, 8, 7
cal_done, cal_fail                      1, 0
Trim settled after reset release (us)   9.715
Tap code chosen                         6
Model eyes, lower, middle, upper (mV)   118.7, 121.2, 122.6
Estimated symbol error rate, log10      -59.07
======================================  ======================

8. Logic
========

8.1 Reset of the Verilated logic
--------------------------------

The first bench runs read 0 from every register right after reset, and the
time-out cases ended in CAL_DONE. Verilator runs an asynchronous reset
branch only on a falling edge of its reset, and the harness started with
RST_N already low, so the WCLK flip-flops kept Verilator's zero state until
the first WCLK edges after release. The harness now holds RST_N high for
eight CK312M cycles before it asserts it. Icarus takes the step from x to 0
as an edge, so the reset test did not show this.

8.2 Register writes at reset release
------------------------------------

The first writes of the time-out cases were lost, because the WCLK domain
leaves reset two WCLK cycles after RST_N is released and the harness wrote
on the first edge. The harness now waits three WCLK cycles after release
before it writes, and a host must do the same.

8.3 Resolution of the trim loop
-------------------------------

A first check asked that the codes of a part with comparator offsets come
within one code of the same part trimmed with an offset-free comparator. It
failed by two codes of cell 3 in the cases mismatch_spread and
comparator_offset_large, although the offset was cancelled. With no
disagreement band the loop keeps the lower of the two codes at a reversal,
so I1 can end up to one code under (I2 + I3) / 2 and I3 up to one code
under (I1 + I2) / 2. A scale code also moves the level 3 reference by three
cell codes, so the mean is set only to within three codes of the sum.
Together these leave a cell up to 2.5 codes from cell 2 on a correct loop,
and two correct runs can differ by two codes. The check now asks for cells
1 and 3 within 2.5 codes of cell 2. In the logic bench (`signoff sim
signoff/lane.toml logic`) the worst is 2.0 codes (cell 3 in
mismatch_rail_common), and the lowest level ratio is 0.9901.

With the comparator read in one polarity only, cell 1 ends 2.8 codes from
cell 2 with offsets of 3.7 mV and 5.2 codes with 6 mV, so the case
comparator_offset_extreme was added to keep that fault well outside the
tolerance.

8.4 Trim time with wide offsets
-------------------------------

With offsets of 6 mV each way (comparator_offset_extreme) the disagreement
band is about nine codes wide. Every pass walks both of its edges, so the
run from reset to CAL_DONE takes 22.98 us in the logic bench, over the
stretch goal of 20 us. The four passes of a matched part take 8.82 us, of
which 3.3 us are the bias wait. A loop that starts the next pass from the
band's middle, and walks only its edges when a code moves, would shorten
it. This is open.

8.5 Scale codes 0 to 31
-----------------------

The trim loop, the register block and the DAC registers stopped the ladder
scale at 16 and put it at 8 at reset and restart, although the scale DAC's
five binary fingers give codes 0 to 31. The pad at slow needs a scale code
of about -3 on the present ladder (note 9.9), and a scale written above 16
was stored as 16 (Biotex design review, review of the corners work, CR5
and CR11). The scale now runs from 0 to 31, and the cell trims keep 0 to
16. A scale at 0 that still asks for a lower code, or at 31 that asks for
a higher one, fails the trim with the range cause, as a cell code does at
0 and 16. A scale that settles at 0 from a reversal between codes 0 and 1
is kept. Reset and restart put the scale at 18, the code that meets the pad
at tt once the ladder's fixed current is lowered (CR5), and the trim codes
at 8. The code 18 is held once, as SCALE_NOMINAL in biotex_logic, and is
passed to the register block and the trim loop as a parameter without a
default, so that no file keeps its own copy.

Each override field now clamps the whole 16-bit write to its own range, 16
for the trims and 31 for the scale. The old clamp saw only the low five
bits, so a trim code written as 40 was stored as 8.

The plants of the logic bench now meet 5 mA cells at scale 18, so every
earlier case trims its scale ten codes higher than before, with the same
cell codes and times. The table below gives the cases added for the scale,
from `signoff sim signoff/lane.toml logic --corner tt` (64 CPU s). The
ladder is given against the load, and the cells are at 5.03, 4.97 and
5.02 mA where the table does not say otherwise.

===================  ========================  ===============  =====  =========
Case                 Ladder and settings       Result           Scale  Time (us)
===================  ========================  ===============  =====  =========
scale_below_range    +25 %, cells at 5 mA      CAL_FAIL, range  0      6.92
scale_above_range    -15 %, cells at 5 mA      CAL_FAIL, range  31     6.02
scale_high_fast      -5.8 %, offsets -1.2 and  CAL_DONE         23     12.94
                     +1.4 mV
scale_override_high  -4.0 %, OVERRIDE_SCALE    CAL_DONE         21     6.49
                     at 21
===================  ========================  ===============  =====  =========

A further routine freezes the scale at 21 through OVERRIDE_SCALE, reads it
back, keeps it through a restart and a whole trim, stores a write of 0x3F5
as 31, and checks that a restart without the override puts the scale back
at 18. The bench gives 336 checks and 0 failures. With the one-polarity
test bug applied to a copy (benches/logic.py run there) the same three
checks fail as before the change.

8.6 Scale frozen by an override
-------------------------------

The first case for an override above 16 froze the scale at 21 on a part
whose own trim ends at 20 (ladder 3.5% under the load). It ended in
CAL_DONE with trim codes 7, 11 and 7, cells 1 and 3 at 2.8 and 3.0 codes
from cell 2, and failed the bench's 2.5 code check of note 8.3. With the
ladder 3% under the load, whose own trim also ends at 20, it gave 6, 13 and
5 (5.7 and 6.9 codes). With the scale left out, cells 1 and 3 hold still
only where one ladder unit equals cell 2. Each pass moves both by twice the
difference between cell 2 and the unit, less about one code that the
lower-code rule at each reversal takes, and the mid-scale shift then moves
all three together. A scale one code away from the part's own therefore
walks the cells about three codes in four passes. The same part with the
ladder 4.0% under the load trims itself to scale 21 and codes 8, 8 and 8,
and with the scale frozen at 21 it keeps 8, 8 and 8 (scale_override_high).
An override of the scale must therefore hold the code that the part's own
trim gave, as in CR11, and the register description says so. The case
holds that consistent part. A loop that also trims cell 2 while the scale
is overridden was not tried.

8.7 Trim passes without a fixed point
-------------------------------------

Mismatch sample 2 at tt ends in CAL_FAIL on the driver bench with codes
11, 8, 12 and scale 19. The trace of biotex_trim on that sample's plant
(`build/model/logic/biotex_trim --params DIR --trace FILE` on the
cells.txt and comparator.txt of the `.ci/run` on commit 8a56e55) shows the
cause. The fourth pass starts at scale 21, cell 1 at 11 and cell 3 at 9,
and ends at scale 19, 11 and 12, so cell 3 moves by three codes and the
moved test fails. The loop does not settle in this sample at all.

benches/trim_cycle.py applies the loop's rule to a driver run's plant
files pass by pass. Each item takes the middle of the band where the two
polarities disagree, or else the highest code that asks for a step up. On
sample 2 at tt it gives the same codes as the trace for eight passes and
finds no set of codes that a pass leaves unchanged. One scale code moves
the ladder unit by about one cell code, and cell 3's target, which is cell
1 plus cell 2 less the unit, by about two, so the loop is left circling
among nearby codes. The table below gives the script's run on the 23
plants of that CI run that printed their files.

=============================  =======  ===========================================
Plants                         Count    Result of eight passes from reset
=============================  =======  ===========================================
with a fixed point             7        tt, fast and fast samples 1, 3 and 4, tt
                                        sample 5, slow sample 2
without a fixed point          16       every other sample and the runs without
                                        mismatch at slow and slow_cold
=============================  =======  ===========================================

The codes of every one of the eight passes met the level ratio limit on
every plant, the lowest being 0.97322 (slow sample 2). The logic runs four passes and
fails a trim whose last pass moved a code by more than two, so whether a
cycling sample passes depends on where the fourth pass falls in its cycle.
Sample 2 at tt is the one in 20 where it fell on a move of three. The
level ratio at its CAL_FAIL codes is 0.98896 on the plant.

Three changes to the loop were tried on the same plant files, each with
biotex_trim rebuilt from the changed RTL or with the script. None was kept,
and level_ratio_trimmed stays pending for this sample.

#. Up to eight passes, ending at the first pass that moves no code. Sample
   2 at tt still cycled through eight passes and ended in CAL_FAIL.
#. The same, with the last pass trimming cells 1 and 3 while the scale
   stays where the pass before left it. Every plant then ended in CAL_DONE,
   but the cells walked as in note 8.6, and the plant's ratio fell to
   0.97092 in sample 2 at tt and below 0.99 in 13 of the 23 plants.
#. A scale step of half the size, by ladder taps taken midway between the
   measured ones in a copy of the script. Within twelve passes 14 of the 19
   mismatch samples settled (4 with the present step), but sample 2 at tt
   still cycled. Trimming cell 2 as a fourth item on level 2, also in a
   copy of the script, settled most samples but let all three codes drift
   to the ends of their ranges (scale 31 and cells at 16 in some).

A loop that settles needs a rule that accounts for the two-code coupling
between the scale and cell 3, for example a final pass that holds the
scale and trims cell 3 only once. It is open.

8.8 Trim passes that dither
---------------------------

The loop of note 8.7 failed any last pass that moved a code by more than
two, so a plant whose passes circle without a fixed point passed or failed
by where its fourth pass fell. One scale code moves the ladder unit by 0.85
to 1.20 cell codes on the driver plants (fast to slow_cold), so cell 1's
target by about one code and cell 3's, which is cell 1 plus cell 2 less the
unit, by about two. Cell 1 also follows cell 3's move of the pass before,
so a pass can move both cells while the scale holds. Mismatch sample 4 at
tt circles through a move of (0, 2, 2) for scale, cell 1 and cell 3, and
seed 10007 of the second run below through (0, 3, 3).

The loop still runs four passes, and a range hit in any pass still fails
the trim. After the fourth pass each code is compared with its value after
the third, and R is the scale's move, or 1 when the scale held. The pass
dithers when the scale moved by at most two codes and each cell by at most
2R + 1, which is the coupling of R scale codes to cell 3 plus one code of
quantisation. A dithering loop ends at the middle of each code's two
values, rounded down as in a disagreement band, and then takes the
mid-scale shift. A pass with no move has settled, and any larger move
fails the trim with the cause bit that the moved test had, now called
unsettled. The judgement uses only the codes that the loop already holds,
takes one word clock cycle as before, and so leaves every trim time of the
logic bench unchanged. A first form of the rule allowed cell 1 only R + 1
codes, and the plant of seed 10007 would have failed it had its fourth
pass fallen on the (0, 3, 3) move. Cell 1's bound was widened after that
run, so the seeds' plants bore on the final rule, and only the slow
corner's plants below were not seen before it was fixed.

The rule was chosen on the plants of `signoff sim signoff/lane.toml driver
--corner tt,slow_cold,fast --samples 5 -j 3 --out build/signoff/plants` on
commit 7f3bbfd (samples 1 to 5 are signoff's seeds 1 to 5, and the run
without mismatch is a further plant at each corner). `benches/trim_cycle.py
--passes 8 --rtl build/logic/biotex_trim RUN_DIR...` walks each comparison
as the RTL does, and gave the same codes and flags as biotex_trim built by
the logic bench from the RTL of commit 36d414e on all 18 plants. The table
below compares the plant's level ratio at the reset codes, after the old
loop and after the new one. Judged after any of passes 3 to 12 instead of the fourth, every
plant dithers or settles, and the lowest ratio over those ends is 0.98944
(slow_cold sample 5).

=====================  ==========  ==========  ==========  ===========
Plant                  Reset       Old loop    New loop    Fourth pass
=====================  ==========  ==========  ==========  ===========
tt                     1.00000     1.00000     1.00000     settled
tt samples 1 to 5      0.99277 to  0.99180 to  0.99348 to  dithering
                       0.99652     0.99782,    0.99782
                                   CAL_FAIL
                                   in 2
slow_cold              1.00000     0.99214     1.00000     dithering
slow_cold samples      0.99199 to  0.99169 to  0.99464 to  4 dithering,
1 to 5                 0.99612     0.99829     0.99829     1 settled
fast                   1.00000     1.00000     1.00000     settled
fast samples 1 to 5    0.99036 to  0.99119 to  0.99119 to  4 dithering,
                       0.99492     0.99776     0.99776     1 settled
=====================  ==========  ==========  ==========  ===========

Every plant trims, the lowest ratio after trim is 0.99119 (fast sample 3,
which settles) and all 18 meet the stretch of 0.98. Sample 2 at tt ends at
codes 9, 6, 8 and scale 20 with a ratio of 0.99606, against 0.98896 at the
old loop's failing codes. The run without mismatch at slow_cold now ends at
8, 8, 8 (ratio 1.00000 on the plant) instead of 8, 7, 8 (0.99214), because
the middle of its last two passes falls on the cycle's best member. The new
loop ends no better than the reset codes in 7 of the 18 plants against 10
with the old one, so the reference error that the loop trims toward is
still there (Biotex design review, review of the sign-off cost, SC13).

The rule was then run on plants it was not chosen on. `make trim-seeds`
on commit cff67fb runs `signoff sim signoff/lane.toml driver --corner
tt,slow_cold --samples 10 --seed 1 -j 3 --out build/signoff/trim_seeds`,
whose samples are signoff's seeds 10001 to 10010, and benches/trim_cycle.py
with --rtl on every plant of it. It took 24 minutes of wall time and 42
CPU minutes (the runs' own cpu_s_total). The driver runs of that commit
trimmed with the first form of the rule, which gave the same codes on every
one of these plants, and trim_cycle.py was run again on them with
biotex_trim built from commit 6dc7125. The summary (build/trim_seeds.txt)
gives 22 plants, tt and slow_cold with and without mismatch, no CAL_FAIL,
no plant whose RTL codes differ from the script's, and a lowest plant
ratio after trim of 0.98773 (tt seed 10006, which settles), so all 22
reach 0.98. In the same run the driver bench measured a lowest level ratio
after trim of 0.98726 on transistors (tt seed 10003), 0.99998 without
mismatch at slow_cold against 0.99213 before, and trim times of 7.9 to
14.2 us. Judged after any of passes 3 to 12, no plant of this run fails as
unsettled, and the lowest ratio over those ends is 0.98541 (tt seed
10004). The new loop ends no better than the reset codes in 14 of these 22
plants.

The slow corner's plants came last, from `signoff sim signoff/lane.toml
driver --corner slow --samples 5 -j 2 --out build/signoff/plants_slow` on
commit 6dc7125, whose driver runs trimmed with the final rule (26 minutes
of wall time, 39 CPU minutes). There one scale code moves the unit by 1.34
to 1.58 cell codes. All 6 plants dither at the fourth pass and trim, the
lowest plant ratio after trim is 0.98329 (sample 1, whose comparator
offsets are -4.4 and -1.8 mV), and the driver bench measured 0.98826 to
0.99606 on transistors for the samples and 0.99996 without mismatch,
against 0.99501 before, with trim times of 12.2 to 15.3 us. Judged after
passes 3 to 12 instead, sample 2 would fail as unsettled after its third
pass, a move of (1, -2, -4) while it still converges to a fixed point at
the sixth, and sample 1 would end as low as 0.97751. The slow corner
therefore meets the binding limit at every end seen, but the stretch only
at the fourth pass that the loop takes.

The rule is safe for three reasons. Range failures are tested in every
pass as before, so a cell 1.5 codes past code 0 (cell1_past_range), where
its target moves by about one code with the scale, still fails on its
first range hit. The middle of two dithering codes lies between two
successive members of the cycle, and on all 46 plants above the middle of
any two successive passes from the third to the twelfth met the binding
limit of 0.95, and on the 40 plants of tt, slow_cold and fast the stretch
of 0.98. A loop whose moves are larger than one or two scale codes' coupling
still fails. The logic bench has three such cases (unsettled_coarse_scale,
unsettled_fine_cells and unsettled_slow), plants whose coupling is 7 to 13
cell codes a scale code, and with the judgement replaced by an accepting
one in a copy of commit 36d414e each of them ends in CAL_DONE and the bench
gives 12 failures. The case driver_tt_sample2 holds sample 2's plant, typed
from its cells.txt and comparator.txt. With the test bug
logic_one_polarity applied to a copy of the same commit, the bench gives
the same 3 failures as before (comparator_offset_large,
comparator_offset_extreme and timeout_bias).

The case scale_override_high and the scale override routine of the bench
used a part with its ladder 4.0 % under the load, whose own trim now ends at
the middle scale 20, so both use a part 4.2 % under, which settles at 21.

9. Level comparator
===================

9.1 Offset from the input tails' output conductance
---------------------------------------------------

The pads rest 11.6 mV above the ladder in common mode, so every input pair
works slightly off balance at its trip point. With tails of 15 um by 0.5 um,
the x and y pairs' tail currents differed by about 5%, because their emitters
sit one reference apart (385 mV at +3 units). The trip point then lay
0.51 mV (normal) and 0.44 mV (chopped) below +3 units at tt, with the same
sign in both polarities, so chopping could not remove it. Tails of 2 um
length change by 1.2% over 0.4 V of drain, and the offsets at +3 units fell
to -0.06 and +0.04 mV (`blk_level_comparator` at tt).

9.2 Forward base-collector voltage of the third pair
----------------------------------------------------

The third pair sinks from hv PMOS diodes, so its collectors sit one PMOS
gate voltage below vcc while its bases sit one VBE below vcc. With diodes of
20 um by 1 um the forward base-collector voltage reached 0.328 V at tt
(xq3n, fully switched), and with 40 um it still reached 0.288 V at slow. At
80 um the worst is 0.153 V at tt and 0.217 V at slow.

9.3 Ladder current against the cell current
-------------------------------------------

The first ladder current came from fingers of 1 um by 2 um at 2 V of drain.
The ladder unit at code 8 was 145.5 mV at slow_cold against 128.3 mV at tt
(+13.4%), while the pad unit, from the output stage's cell currents and the
termination at that corner, stays within 2% of tt. That lies outside the
scale range of 8%. The ladder current is now a copy of a main cell at 1/17
scale, with the output stage's source unit and trim finger under a cascode
biased like the output stage's. The code 8 current then follows the cell
current within 3% at every corner, and only the rppd error remains: the
ladder follows rppd fully and the pad only halfway. The table below gives
the ladder unit at code 8 from `blk_level_comparator` at each corner, and
the scale code that meets a pad unit of 128.5 mV at tt moved by the
output stage's cell current and termination at that corner (an estimate
until the driver bench runs the trim).

==========  ===============  =============  ===================
Corner      Ladder unit      Code step      Estimated scale
            at code 8 (mV)   (% of unit)    code at the trim
==========  ===============  =============  ===================
tt          129.1            1.06           7.5
slow        136.4            1.04           2.5
slow_cold   135.6            1.34           2.8
fast        123.3            1.12           11.3
==========  ===============  =============  ===================

9.4 Scale step at fast
----------------------

Code fingers of 1.4 um by 2 um gave 1.00% per code at tt but 0.83% at fast,
where the ladder must rise about 6% to meet the pad, which left less than one
code of range. Fingers of 0.65 um by 1 um keep the step between 1.04% and
1.34% at every corner (table in note 9.3).

9.5 Figures lost between analyses
---------------------------------

Each ngspice analysis makes a new plot, and the vectors of the last one can
no longer be read, so the bench's first trip-point sweep found no ladder
figure to centre on. The bench keeps every figure that a later analysis
needs as a shell variable.

9.6 Offset of the stages behind the input pairs
-----------------------------------------------

With 24 instances per input transistor, 16 per second-stage side and 4 per
follower and third-pair side, five seeds at tt gave normal offsets from
-2.35 to -0.39 mV (1.55 mV rms) and chopped offsets from -0.74 to +1.22 mV
(0.77 mV rms). The stages behind the input pairs, which enter with opposite
sign in the two polarities, carried 0.4 to 1.6 mV of this. They are divided
only by the first stage's gain of 2.0, which the forward base-collector
limit on the pad transistors fixes, and the second stage's VBE mismatch
alone was 1.26 mV at its input for seed 1. The input transistors and the
second stage now have 32 instances a side, and the followers and third
pair 8. The table below holds the offsets of the same five seeds
(`signoff sim signoff/lane.toml blk_level_comparator --corner tt
--samples 5`).

======  =============  ==============
Seed    Normal (mV)    Chopped (mV)
======  =============  ==============
1       -0.370         +0.532
2       +1.086         +1.323
3       -0.187         -0.719
4       -0.613         +1.275
5       +1.412         -0.330
Sigma   0.917          0.924
======  =============  ==============

Without mismatch the offsets are within 0.09 mV at every corner. At slow
the trip points at plus and minus 3 units lie 0.3 to 0.5 mV outside the
reference in both polarities, a gain error of about 0.1% that grows with
the reference. The bench's per-polarity offset averages the four
references and hides it, and the scale trim at +3 units takes it out.

9.7 Ladder current mismatch (open)
----------------------------------

Over the same five seeds the +3 unit tap at code 8 spreads from 384.6 to
399.8 mV, a sigma of 6.6 mV or 1.7%, almost all from the three main-size
source units and the trim finger of the scale DAC. At slow and slow_cold
the scale already sits near code 2.5 to 2.8 (note 9.3), so a part whose
ladder runs 2.5% high would need a code below 0 and raise CAL_FAIL. The
DAC units must be made larger for matching while they keep the main
units' corner behaviour, and both checked in the block testbench. This is
not done.

9.8 Scale range at ss_fast_passives (open)
------------------------------------------

At ss_fast_passives the ladder unit at code 8 is 116.1 mV with a step of
1.04%, while the pad unit from the output stage bench at the same crossing
is 105.3 mV, so the scale code that trim needs is estimated at -0.9 and
trim would raise CAL_FAIL (blk_level_comparator and blk_output_stage at
ss_fast_passives, note 13.4). The block was not changed (note 9.9).

9.9 Scale range at slow (open)
------------------------------

The lane bench at slow stopped on CAL_FAIL from the trim run, with the scale
at code 0 (note 6.9). The held level 3 sat at +361.6 mV at the near end
while the +3 unit tap at scale code 0 was +375.0 mV, so the ladder could
not come down to the pad. The ladder's fixed part holds a trim finger as
well as the three main source units and puts code 0 only 9% under code 8,
while the scale code that meets the pad runs from about -3 at slow to 12 at
fast.

A ladder without the trim finger, with 1.04 um code fingers for about 1.8%
per code and 9.9 um main units, reached the pad at every corner. The table
below gives its +3 unit tap from `signoff sim signoff/lane.toml
blk_level_comparator --corner CORNER`, and the scale code that meets the
held level 3, taken as the mirror of level 0 in the return_loss runs at trim
code 8 (note 12).

==========  ==========  ==========  ===========  ============  ===========
Corner      Tap at      Tap at      Step (% of   Held level 3  Estimated
            code 0      code 16     the unit)    (mV)          scale code
            (mV)        (mV)
==========  ==========  ==========  ===========  ============  ===========
tt          316.5       427.7       1.87         381.1         9.3
slow        340.2       452.8       1.77         361.6         3.0
slow_cold   317.1       468.6       2.41         375.8         6.2
fast        293.3       407.1       2.03         389.1         13.5
==========  ==========  ==========  ===========  ============  ===========

The trim run at slow on that ladder (the model stage of `signoff sim
signoff/lane.toml lane --corner slow`) then stopped on CAL_FAIL in another
way. The scale settled at code 2, but each scale step moved the targets of
cells 1 and 3 by more than a cell code, so the cell codes and the scale
chased each other (cell 1 between 8 and 13, cell 3 between 6 and 13) until
the sequencer's time-out, 13.1 us after reset release (biotex_trim --trace
on that run's parameters). The ladder was put back to its 1.1% step, with
which the loop settles at tt, slow_cold and fast. Reaching the pad at slow
needs more scale codes at the fine step, which the 5-bit scale field holds
(17 to 31 are unused) but the logic, its model and its bench limit to 16.
This is open, together with the mismatch of note 9.7.

9.10 Disabled state
-------------------

With enable clear every tail, the ladder and the scale DAC stop, and the
emitters of the input pairs, the second stage, the followers and the third
pair were held only by leakage. Every operating point that held the
disabled comparator needed gmin stepping (notes 6.8 and 12.2).
Each of those eight emitter nodes now has a 1.5 uA bleed from vbn, which
stays up while the slice bias is on, and an hv NMOS on en_n holds o low
while enable is clear, so the third pair's mirrors do not balance two
bleed currents at a high-impedance node. The pairs that chop has turned off
run on their bleed alone, 1% of their tail, and pass about 1% of their own
offset to the input. The table below compares the block testbench before
and after (`signoff sim signoff/lane.toml blk_level_comparator --corner
tt`).

================================  ============  ============
Figure                            Before        After
================================  ============  ============
Offset, normal and chopped (mV)   -0.05, +0.05  -0.05, +0.05
Decision time, chop set (ns)      15.09         14.37
Decision time, chop clear (ns)    11.72         11.35
Pad load (fF)                     10.54         10.51
Supply current, enabled (mA)      0.968         0.982
Supply current, disabled (mA)     0.014         0.028
Worst reverse VBE (V)             -0.18         -0.43
CPU time (s)                      196           180
================================  ============  ============

The worst reverse VBE is on a straight input transistor in the chop
transient, well inside the 1.0 V limit. In a deck of the comparator and the
bias block alone, the disabled point solved from the enabled point's node
values with only the control nodes (enable, the gates' outputs and the
decision logic) set to their disabled values converges by plain Newton at
tt and slow_cold, while without the bleeds it needed gmin stepping at tt.
From the enabled point's values alone, both forms need gmin stepping,
because the control gates swing between the rails, so a disabled point
must be seeded from a disabled point (note 12.2).

9.11 Scale range over the corners
---------------------------------

The scale code that meets held level 3 ran from about -3 at slow to 12 at
fast (note 9.9), so trim failed at slow. The logic takes scale codes 0 to
31 with its reset at 18, and the ladder's fixed part was lowered by about
10 codes to bring every corner inside that span. The three main source
units of the ladder are 8.62 um wide against the output stage's 10.08 um,
which takes them from 242 to 212 uA at tt. Their length, the trim finger,
the cascode and the code fingers are unchanged, so the ladder still follows
the cell current and the mean step stays between 1.05% and 1.29% of the
unit at code 18.

The table below gives the +3 unit tap at codes 0, 18 and 31 from `signoff
sim signoff/lane.toml blk_level_comparator --corner CORNER`, and the scale
code at which the tap meets held level 3, interpolated between the two
codes around it. The step is that of the same two codes, in percent of
held level 3. Held level 3 is that of note 9.9 at tt, slow_cold and fast,
and at slow the level3_near in the operating point log of `signoff sim
signoff/lane.toml blk_model_params --corner slow` (665 CPU s), whose held
levels were evenly ordered and which then stopped on its main step run as
in section 2.2 of the Biotex README. The codes before the change are those
of the trim runs in the same section, and at slow
the earlier ladder's tap at code 0 (375.0 mV, note 9.9) moved by its step
to the same held level.

==========  ========  ========  ========  ============  ==========  =======  =======
Corner      Tap at    Tap at    Tap at    Held level 3  Step at     Scale    Scale
            code 0    code 18   code 31   (mV)          the         code     code
            (mV)      (mV)      (mV)                    crossing    after    before
                                                        (%)
==========  ========  ========  ========  ============  ==========  =======  =======
tt          312.9     387.7     441.0     381.1         1.08        16.4     7
slow        329.9     407.6     462.3     371.3         1.16        9.5      -0.9
slow_cold   324.1     422.9     492.9     375.8         1.46        9.4      2
fast        300.3     374.8     428.2     389.1         1.06        21.5     12
==========  ========  ========  ========  ============  ==========  =======  =======

The codes spread over 12.0 between slow and fast, against about 13 before,
because the code fingers now carry a fifth of the ladder current and grow
against the units at fast and when cold. Held level 3 at slow lay at
361.6 mV in note 9.9, before the mux-switch drive of note 5.14 lowered the
current in the off data transistors, most at 105 C, and it now lies at
371.3 mV. On the earlier level the code at slow would be 7.3.

Two other widths were run. Units of 8.45 um put every code about 1.1
higher (tt 17.6, slow 10.7, fast 22.5), which leaves fast only 3.0 codes
below code 31 at three sigma. A first attempt removed the trim finger and
set the units to 9.66 um. It gave codes of 6.6 at slow on the earlier level,
17.2 at tt and 24.6 at fast (same command), 18.0 codes from slow to fast
against 14.2 with the finger on the same level. The trim finger's current
grows against the units' from slow to fast, as that of the cell's own trim
fingers does, so without it the ladder fell behind the cell at fast and
ahead of it at slow.

Mismatch moves the code that trim reaches. Five mismatch samples at tt
(`signoff sim signoff/lane.toml blk_level_comparator --corner tt --samples
5`, 1650 CPU s, on units of 8.45 um) gave the +3 unit tap at code 18
between 380.3 and 396.0 mV, a sigma of 6.4 mV or 1.65%, and codes that meet
held level 3 between 14.5 and 18.2 (1.48 codes sigma). The 2% wider units
change the units' mismatch by 1%. The samples include the mismatch of the
testbench's own bias block, which the ladder shares with the cells on the
die, so the figure is pessimistic. At convergence one ladder unit equals
cell 2's current times the load, so cell 2's mismatch moves the code as
well. Its sigma is estimated at 1.03% of the cell current from the kit's
mismatch parameters (7 mV um of threshold, 3 nm of length and width per
instance) and the current sensitivities of the devices alone at tt's vbn in
ngspice. Almost all of it is the length error of the 57 main units, which
the kit draws once for the whole instance. Together the two give 1.95%,
and three sigma in codes is 5.84% divided by the step at the crossing. The
table below gives the resulting range of the scale code and its margins to
the ends.

==========  =======  ===========  ==============  ===========================
Corner      Scale    Three sigma  Range at three  Margin
            code     (codes)      sigma
==========  =======  ===========  ==============  ===========================
tt          16.4     5.4          11.0 to 21.8
slow        9.5      5.0          4.5 to 14.6     4.5 codes above code 0
slow_cold   9.4      4.0          5.4 to 13.4     5.4 codes above code 0
fast        21.5     5.5          16.0 to 27.0    4.0 codes below code 31
==========  =======  ===========  ==============  ===========================

The held levels at tt, slow_cold and fast were not measured again after
note 5.14, but the codes that they give agree with the trim runs of the
README, which came after it. The driver bench and the return loss bench
still hold the scale at code 8, which now gives a ladder 8 codes under the
pad at tt, and the model's plant must read the ladder at codes 0 to 31 from
comparator.txt.

The table below gives the comparator's other figures from the same runs.
The trip points are now swept at scale code 18. The limits are those of the
table in note 13.1. The runs at tt, slow and fast were made before the
change of note 9.12, which only raises an iteration limit, and the run at
slow_cold after it.

==================================  ==============  ==============  ==============  ==============  ==========
Figure                              tt              slow            slow_cold       fast            Limit
==================================  ==============  ==============  ==============  ==============  ==========
Offset, normal and chopped (mV)     -0.050, +0.050  -0.099, +0.101  -0.025, +0.025  -0.025, +0.025
Decision time, chop set (ns)        14.38           15.45           16.02           13.13
Decision time, chop clear (ns)      11.36           12.36           13.51           10.16
Worst forward VBC (V)               0.182           0.209           0.193           0.163           0.3
Worst thin oxide (V)                1.243           1.189           1.197           1.293           1.32
Pad load (fF)                       10.51           9.78            10.02           11.73           20
Supply current at code 18 (mA)      0.982           1.004           0.952           0.913           1.5
CPU time (s)                        343             493             507             267
==================================  ==============  ==============  ==============  ==============  ==========

At tt the offsets, decision times, pad load and supply current match those
of note 9.10 within 0.01 ns, 0.01 fF and 0.001 mA. At slow the earlier
ladder, in the testbench as it was (scale codes 0 to 16, nominal 8), gave
offsets of -0.099 and +0.101 mV, decision times of 15.47 and 12.39 ns and a
worst forward VBC of 0.202 V (the same command at slow on the tree before
this change, 283 CPU s). The slow offsets come from the gain error of note
9.6 and did not move. Every decision time stays far inside the wait of SETTLE plus 4 WCLK
cycles (76.8 ns at the reset SETTLE of 8) that a comparison allows. The
worst forward VBC at slow is now on a pad-side input transistor in the
ladder sweep at scale code 0, whose +3 unit tap lies 55 mV under the
testbench's 385 mV between the pads, against 10 mV before.

The disabled point was solved at tt as in note 9.10, from the enabled
point's node values with the control nodes set to their disabled values.
It converged with dynamic gmin stepping at scale code 18 and gave the
28.1 uA of supply current that the testbench prints. In the same deck the
earlier ladder needed dynamic gmin stepping at scale codes 8 and 18, where
note 9.10 found plain Newton, so this deck's seed differs from that of note
9.10 in some node. Units of 8.45 um converged by plain Newton at code 8, so
the ladder does not decide whether Newton alone suffices.

9.12 Trip sweep at slow_cold
----------------------------

At slow_cold, on units of 8.45 um, the trip-point sweep at +3 units with
chop set stopped converging at one point near the trip. Dynamic gmin stepping, true gmin
stepping and source stepping from scratch then failed, as operating points
at -40 C do after the thermal limiter's NaN, and ngspice fell back to a
transient operating point that had not ended after more than 10 CPU
minutes, when the run was stopped. The sweep failed in the same way alone,
in a deck of the same circuit and settings. Raising itl2, the iteration
limit of a sweep point, from 50 to 500 let Newton solve that point, and the
sweep gave the same trip point as the normal polarity. The testbench now
sets itl2=500 in every session.

9.13 Holds for the disabled state (not taken)
---------------------------------------------

With enable clear, some comparator nodes lie between devices that are all
off, or carried under 1 uA into large gates, so leakage or a slow discharge
set them. The AC operating point of the return_loss bench's disabled state
then lost the output stage's latch state at tt (note 12.7). Five small
devices on en_n were tried to hold those nodes while enable is clear,
placed at the end of the comparator's subcircuit so that the mismatch draws
of every earlier instance are kept. The table below lists them.

========  =======  ==========================  ==================================
Node      Held at  Device                      Size and reason
========  =======  ==========================  ==================================
ls        vss      hv NMOS on en_n             0.3/2 um, long, so the ladder
                                               carries about 3 uA through its
                                               cascode while disabled
dec_a     vss      lv NMOS on en_n             0.3/0.13 um, carries no current
d3        vss      hv NMOS on en_n             0.3/0.5 um, minimum
c3p, c3n  vcc      hv PMOS, 0.5/0.5 um each,   minimum, 1 fF beside the 80 um
                   gates on a line that sits   diodes. The line is a
                   at vcc while enabled        level_comparator_line driven by
                                               en_n, 2 uA while disabled and
                                               none while enabled
========  =======  ==========================  ==================================

Every hold was off while enable was set. The third pair's diodes carried
under 1 uA from the bleed while disabled and still moved by about 2 mV/ns
20 ns after enable fell, so they are pulled up to vcc, where the mirrors
are off and d3 and o are held low. The table below compares the block
testbench with note 9.11's run (`signoff sim signoff/lane.toml
blk_level_comparator --corner tt`).

==================================  ==============  ==============
Figure                              Note 9.11       Holds
==================================  ==============  ==============
Offset, normal and chopped (mV)     -0.050, +0.050  -0.050, +0.050
+3 unit tap at codes 0, 18, 31      312.9, 387.7,   312.9, 387.7,
(mV)                                441.0           441.0
Decision time, chop set (ns)        14.38           14.381
Decision time, chop clear (ns)      11.36           11.363
Pad load (fF)                       10.51           10.51
Supply current at code 18 (mA)      0.982           0.982
Supply current, disabled (mA)       0.028           0.033
CPU time (s)                        343             586
==================================  ==============  ==============

The disabled supply current rises by 4.6 uA, the ladder's current through
the ls hold and the hold line's pull-up. The worst VCE while disabled rises
from 0.67 V in the run of the first attempt below to 1.22 V, on a
third-pair transistor whose collector the hold takes to vcc. It carries no
current there and stays inside the kit's BVCEO minimum of 1.4 V. The CPU
time was taken on a shared machine and includes the testbench's Python.

The table below gives the return_loss runs (`signoff sim
signoff/lane.toml return_loss --corner CORNER`). The first attempt was run
at tt only.

==========  ===================================  =======================================  ===============================
Corner      Holds                                Figure reached                           Why it fell short
==========  ===================================  =======================================  ===============================
tt          ls, dec_a, d3                        disabled AC operating point by dynamic   the disabled point's Newton,
                                                 gmin stepping, pads at +383.3 mV where   see below
                                                 the seed holds -382.8 mV, bench stopped
tt          ls, dec_a, d3, c3p, c3n              11.843 dB, disabled AC operating point   met
                                                 by dynamic gmin stepping with the pads
                                                 at -385.05 mV, held_drift 4.2 mV,
                                                 250.9 CPU s
slow_cold   ls, dec_a, d3, c3p, c3n              11.015 dB, both AC operating points by   met
                                                 plain Newton, held_drift 5.9 mV,
                                                 162.9 CPU s
fast        ls, dec_a, d3, c3p, c3n              the seed's operating point (copy         the seed's Newton, see below
                                                 without self-heating, enable set)
                                                 failed dynamic gmin stepping, and true
                                                 gmin stepping left xdut.o1_p at 0 V,
                                                 bench stopped after 46 CPU s
slow        ls, dec_a, d3, c3p, c3n              enabled AC operating point by dynamic    the enabled point's stepping,
                                                 gmin stepping at -1.5 mV, a balanced     see below
                                                 latch, where the seed holds -367.0 mV,
                                                 bench stopped after 895 CPU s
==========  ===================================  =======================================  ===============================

The disabled state's AC operating point still needs dynamic gmin stepping
at tt and slow, and ends at level 0 at both. Hand runs on the decks of the
first attempt at tt show that Newton does not suffice for the disabled
comparator even from an exact start. The ports deck seeded with c3p, c3n,
d3 and o at their DC values fell to gmin stepping and the mirror level
again, and so did the same deck seeded exactly with its own gmin-stepped
solution. In a deck of the comparator and the bias block alone (the block
testbench's static deck, with KLU), the disabled point seeded exactly with
its own DC solution also needed dynamic gmin stepping, with or without
self-heating on the comparator's transistors and with or without the holds
on c3p and c3n, while the enabled point so seeded converged by plain Newton
in 1.5 CPU s. Raising itl1 to 3000 did not help. In the same deck with the
holds, taking out the input stage (its four pairs, tails and bleeds) let the
disabled point converge by plain Newton, while taking out the second stage,
the followers and the third pair did not, nor did taking out either the
straight or the crossed pairs alone. The input pairs running on their
bleeds alone therefore stop Newton, for a cause not yet found, and no hold
of the kind above defines them further. Four more hv PMOS on the hold
line, holding the input emitters at vcc while disabled, did not let it
converge either and were not kept. A copy with the first stage's loads
returned to 2.3 V in place of vcc still failed, and one at 2.8 V gave no
operating point even by stepping, so the collector level was not settled as
a cause.

The failures at fast and slow are in the enabled state, whose circuit the
holds change only by off devices. A hand run of the fast seed deck with the
first attempt's comparator converged by plain Newton in 8.3 CPU s and kept
the latch state, and the same deck with the two c3 hold PMOS present but
their gates tied to vcc, always off, again failed dynamic gmin stepping and
lost it. The seed and the slow AC operating point thus depend on the
stepping path, which any change to the matrix moves, and the holds do not
make the bench hold at every corner. The holds were therefore not taken
into the circuit, which stays as in note 9.11, and the return_loss row
stays pending at tt.

9.14 Operating points at 105 C
------------------------------

At slow every operating point of the block's sessions fell to dynamic gmin
stepping, 50 of them in the model bench's run before the change below: the
32 ladder points, the point at the reset scale in each of the four trip
sessions, the first point of each of the eight trip sweeps, the three AC
points of the pad load, the two bias-off points and the transient's own
point. ngspice starts every HBT that is not marked off at VBE = Vcrit,
which at 105 C with self-heating meets the temperature limiter's NaN (kit
notes, section 2).

In a hot corner each session now starts every analysis with every HBT of
the comparator and the bias block marked off, from the nodesets of a seed.
The seed is an operating point of a copy without self-heating in the same
testbench at the reset scale, with the selection at +3 units and chop
clear. It leaves out every node that a control sets: the selection, chop,
enable and scale inputs, the gates' inverters, the tail gates vtc and vtn
and the selection lines. With those nodes in the seed every ladder point
but the seed's own scale code fell to gmin stepping, because a stale value
on a gate after an alter sends the first Newton steps into the NaN, as in
the output stage's code switches (note 10.3). Below 27 C and at tt the
sessions start as before, from no seed.

The following table gives the points that still stepped at slow in the
model bench of note 10.14 (run model_slow). Each was dynamic gmin stepping
except the point without IREF, which went on to true gmin stepping.

=============================  ============================================
Session                        Points that stepped
=============================  ============================================
comparator_seed                the seed itself, from no nodesets
ladder0, ladder1               scale codes 0, 1, 4, 5 and 10
static (trips at +3 units)     first point of the sweep with chop set,
                               enable clear, and IREF at 0
trips_p1, trips_m1             first point of the sweep with chop set
trips_m3                       first points of both sweeps
=============================  ============================================

The chopped sweeps start with the other pair of tails on, so their emitter
and collector nodes lie far from the seed's, and the same holds for the
ladder points on the far side of the comparator's trip from the seed. A
second seed with chop set, in sessions split by chop, is the next step and
was not tried. comparator.txt came out equal to the run before the change
in every value but the +1 and -1 unit taps at scale code 22, which moved by
1 uV (141.505 to 141.504 mV). The comparator's sessions took 361 CPU s.

The same seed was tried at tt, without the off lines, on the block
testbench with the tt netlist of the model bench's run. Its ladder sessions
still stepped at 22 of 32 points, and the static session's point without
IREF failed dynamic gmin, true gmin and source stepping, so the run was
stopped and tt keeps its start without a seed.

9.15 Scale step against the cell's trim step
--------------------------------------------

The trim loop sets cell 1 at level 1 against the -1 unit tap and cell 3 at
level 2 against the +1 unit tap, at the scale code that its scale item
found against level 3. With equal cells each target should meet -V3/3 or
+V3/3. In the driver bench without mismatch at slow and slow_cold the loop
set cells 1 and 3 one code above cell 2 on a plant whose cells were equal
(ratios of 0.99996 and 0.99998 before trim, 0.99501 and 0.99213 after), so
its targets lay about a code away from those levels. A target's error has
three parts: the ratio of the one-unit taps to the +3 unit tap, the
quantisation of the scale, and the comparator's offset at each reference.

The cell items keep the lower code at a reversal. Cell 1 raises level 1
with its code, so it ends with level 1 up to one code under its target, and
cell 3 lowers level 2 with its code, so it ends with level 2 up to one code
above its target. Equal cells therefore stay at code 8 while cell 1's
target lies 0 to u above -V3/3 and cell 3's lies 0 to u below +V3/3, where
u is one trim code at the pads. The error of each target is counted from
the middle of that window and must stay under half a code. The scale item
also keeps the lower code, so the +3 unit tap ends q under level 3, with q
between 0 and one scale step, and both one-unit targets lie q/3 inside
their levels. The two rules complement each other: as q/3 runs from 0 to a
third of the step, cell 1's error runs from -u/2 to step/3 - u/2 (cell 3's
likewise with its sign turned). The error stays under half a code only
while a third of the scale step, with the offset term added, is less than
one trim code, that is while one scale step moves the +3 unit tap by less
than three trim codes. A gain error of the comparator is absorbed by the
scale, so the offset terms are d(-1) + d(+3)/3 for cell 1 and d(+1) -
d(+3)/3 for cell 3, with d(j) the trip point less the tap at reference j
(normal and chopped averaged). The driver bench's plant applies its one
offset at +3 units, d, at every reference, which makes those terms 4d/3 and
2d/3.

The table below gives the terms in millivolts for the ladder as it was
(commit 7f3bbfd). The driver runs at tt and slow_cold are `signoff sim
signoff/lane.toml driver --corner CORNER --samples 0 -j 1` into
build/signoff/drv_tt0 and drv_cold0. The plant files at slow and fast come
from runs of the same commit made beside this work, `signoff sim
signoff/lane.toml driver --corner slow --samples 0 -j 1` with a driver
bench under change (its codes, 8, 7, 8 and scale 9, and its offset of
+0.554 mV agree with the README's run at slow, +0.568 mV) and `signoff sim
signoff/lane.toml driver --corner tt,slow_cold,fast --samples 5 -j 3` with
the logic under change, whose cells.txt and comparator.txt do not depend on
the logic. The offsets per reference are those of `signoff sim
signoff/lane.toml blk_level_comparator --corner CORNER` into
build/signoff/blk_tt0, blk_slow0, blk_cold0 and blk_fast0.

==============================================  ========  ========  ==========  ========
Term (mV)                                       tt        slow      slow_cold   fast
==============================================  ========  ========  ==========  ========
Held level 3 at code 8, V3                      385.04    371.25    377.55      390.15
One trim code at the pads, u                    1.261     1.020     1.523       1.613
Half a code, the budget                         0.631     0.510     0.761       0.807
Scale step at the code reached                  4.095     4.216     5.393       4.095
Scale step in trim codes                        3.25      4.13      3.54        2.54
q/3 in this run                                 0.634     0.750     1.436       1.163
One-unit tap less a third of the +3 unit tap    0.0001    0.0001    0.0000      0.0001
Offset term, cell 1 and cell 3, testbench       -0.007,   +0.028,   +0.020,     +0.010,
offsets per reference                           +0.007    -0.027    -0.020      -0.010
Driver bench offset d and its term 4d/3         0.146,    0.554,    0.091,      0.024,
                                                0.195     0.739     0.121       0.031
Worst error of cell 1's target, testbench       0.741     0.923     1.057       0.568
offsets
The same with the driver bench's offset         0.929     1.634     1.158       0.589
==============================================  ========  ========  ==========  ========

The tap ratio is exact. The six ladder resistors are equal, and a base
current drawn at a tap flows through every resistor above it, so it moves
the one-unit tap and a third of the +3 unit tap alike. The ladder sum
against the measured tap that the driver bench prints (2.18 mV at tt and
4.79 mV at slow_cold) is the bench's estimate of the +3 unit tap from the
finger currents less the tap read at the trip points. The bench corrects
every scale code's taps by it before it writes comparator.txt (note 11.12),
so it never reaches the loop and is not the error that the loop trims
toward. The comparator's own offset terms stay under 0.03 mV. At slow its
trip points lie about 0.1% outside every reference (+0.418 mV at +3 units
and +0.112 mV at +1 unit), a gain error that the scale absorbs, while the
driver bench's plant carries the +3 unit figure to the one-unit references.

The reference error was therefore the scale's quantisation, up to 1.37 to
1.80 mV against trim codes of 1.02 to 1.61 mV, with the driver bench's
offset added. At slow_cold q/3 was 1.436 mV and 4d/3 0.121 mV, so cell 1's
target lay 1.557 mV above -V3/3, 0.034 mV more than one code. Cell 1
stepped to 9, level 2 rose with it and cell 3 followed to 9, and the next
pass took scale 10, whose one-unit taps lie 1.80 mV further out, which sent
cell 1 back to 8 and cell 3 to 7. The passes cycle with a period of three
(benches/trim_cycle.py on drv_cold0), and the fourth pass ends at 9, 8, 9,
which the common shift makes 8, 7, 8. At slow q/3 was 0.750 mV and 4d/3
0.739 mV, 1.489 mV against a code of 1.020 mV, with the same cycle. With
the offset set to zero in a copy of either plant, the same rule holds 8, 8,
8. Where q falls depends on where level 3 lies between two scale codes, so
the rule of benches/trim_cycle.py was also run on copies of each plant with
the ladder moved by 200 even fractions of a step. Without the offset the
share of positions that end four passes away from 8, 8, 8 equals (step/3 -
u)/(step/3): 7.5% at tt, 27.0% at slow, 15.0% at slow_cold and none at
fast. With the driver bench's offset it was 15.0%, 64.5%, 25.5% and 1.0%.

The scale step in trim codes ran from 2.54 at fast to 4.13 at slow because
the code fingers (0.65 um by 1 um) did not follow the cell's trim step. One
trim code is 39 uA at slow against 49 uA at tt, 57 uA at slow_cold and 65
uA at fast, while the fingers stepped 1.14% of the ladder at slow and 1.06%
at tt. A finer step from the same fingers was tried first: fingers of 0.52
um, with the main units widened from 8.62 to 9.03 um to keep the codes in
the range. It held both plants at 8, 8, 8 (driver runs into
build/signoff/drv_f08_tt and drv_f08_cold) but left 3.36 trim codes per
step at slow, and the corners then spread from code 8.3 at slow to 25.0 at
fast, so the three-sigma span of note 9.11 (5.84% of the ladder) reached
2.0 codes above code 0 and 1.2 codes past code 31 (blk_level_comparator
into build/signoff/blk_f08_CORNER). It was not kept.

Each scale code now adds 2/14 of a copy of the cell's trim finger. A finger
of the output stage's size (2.35 um by 0.5 um) under a cascode on the
ladder's cascode bias feeds a long PMOS mirror and an NMOS diode of 14
units, and the code fingers are 2 to 32 copies of those units, so the scale
step follows the trim step over the corners. The main units are 8.84 um,
which puts the codes near the middle of the range again. The ladder, its
cascode and the trim finger are unchanged. The table below gives the new
step, in millivolts, from the driver runs at tt, slow and slow_cold (the
same command into build/signoff/drv_mir_tt, drv_mir_slow and drv_mir_cold,
commit cb5b04f, whose devices every run used) and from the block testbench
at fast (into build/signoff/blk_mir_fast, with blk_mir_tt, blk_mir_slow and
blk_mir_cold at the other corners).

==============================================  ========  ========  ==========  ========
Term (mV)                                       tt        slow      slow_cold   fast
==============================================  ========  ========  ==========  ========
Scale step at the code reached                  3.179     2.337     3.295       4.284
Scale step in trim codes                        2.52      2.29      2.16        2.66
Scale step (% of V3)                            0.83      0.63      0.87        1.10
Offset term, cell 1, testbench offsets          -0.007    +0.024    -0.003      +0.017
Worst error of cell 1's target, testbench       0.436     0.293     0.340       0.638
offsets
Half a code, the budget                         0.631     0.510     0.761       0.807
Driver bench offset d and its term 4d/3         0.158,    0.598,    0.126,      -
                                                0.211     0.797     0.168
Worst error with the driver bench's offset      0.640     1.066     0.505       -
==============================================  ========  ========  ==========  ========

With the testbench's offsets every corner now meets the budget, the least
margin being 0.17 mV at fast. With the driver bench's own offset, slow does
not: its 4d/3 of 0.797 mV alone exceeds half a code, and on copies of the
new plant with the ladder moved as above 28.0% of the positions end away
from 8, 8, 8 (none without the offset). The positions at slow_cold give
7.5% with the offset and none without it, and those at tt none either way.
The measured positions of all three runs trim to 8, 8, 8. The table below
compares the driver bench without mismatch and the block testbench before
and after. The before column at slow is the README's run (the `.ci/run` on
commit efc3c05). The scale code that meets held level 3 is interpolated on
the testbench's +3 unit tap at V3 of the first table, and its three-sigma
span is 5.84% of the ladder divided by the step there.

==================================================  ======================  ======================
Figure                                              Before                  After
==================================================  ======================  ======================
Level ratio before and after trim, tt               0.99997, 0.99997        0.99997, 0.99997
Trim codes and scale, tt                            8, 8, 8, 17             8, 8, 8, 20
Level ratio before and after trim, slow             0.99996, 0.99501        0.99996, 0.99996
Trim codes and scale, slow                          8, 7, 8, 9              8, 8, 8, 14
Level ratio before and after trim, slow_cold        0.99998, 0.99213        0.99998, 0.99998
Trim codes and scale, slow_cold                     8, 7, 8, 9              8, 8, 8, 14
Driver CPU time, tt, slow, slow_cold (s)            220, 1390, 358          232, 589, 387
Scale code at held level 3, tt, slow, slow_cold,    17.4, 9.5, 9.7, 21.7    20.4, 14.5, 14.2, 19.7
fast
Three-sigma span, lowest and highest code           4.5 (slow),             5.4 (slow),
                                                    27.3 (fast)             27.4 (tt)
Offset at +3 units, normal and chopped, slow (mV)   +0.318, +0.518          +0.285, +0.485
Pad load, tt, slow, slow_cold, fast (fF)            10.51, 9.78, 10.02,     10.50, 9.77, 10.01,
                                                    11.73                   11.73
Supply current at code 18, tt, slow, slow_cold,     0.982, 1.004, 0.952,    0.963, 0.983, 0.963,
fast (mA)                                           0.913                   1.009
Largest supply current over the codes (mA)          1.043 (slow)            1.083 (fast)
Decision time, chop set, worst (ns)                 16.02 (slow_cold)       15.35 (slow_cold)
Worst forward base-collector voltage (V)            0.209 (slow)            0.203 (slow)
Worst VCE (V)                                       1.142 (fast)            1.142 (fast)
Worst thin-oxide voltage (V)                        1.293 (fast)            1.294 (fast)
==================================================  ======================  ======================

At tt the driver bench's other figures did not move. At slow and slow_cold,
where the codes changed, the outer swing is 0.6896 and 0.7013 Vppd against
0.6879 and 0.6986 before, and the de-emphasis at tap code 7 is 6.348 and
6.328 dB against 6.367 and 6.356 dB. The scale codes now lie 5.4 codes
above code 0 at slow and 3.6 codes below code 31 at tt at three sigma,
against 4.5 and 3.7 before. The return loss bench with the new ladder
(`signoff sim signoff/lane.toml return_loss --corner CORNER -j 1` into
build/signoff/rl_mir_tt, rl_mir_fast and rl_mir_cold) gives 11.843 dB at
tt, 13.04 dB at fast and 11.015 dB at slow_cold with 339.25, 298.54 and
357.40 fF per pad, as in section 2.3 of the README, with both enable states
solved (the disabled state's held drift at tt is 13.9 mV, not compared with
a run before). The mirror's own mismatch, which scales the step, was not
run in mismatch samples, nor were the lane, model and crossed-corner
benches, or the return loss bench at slow, on the new ladder. On the 15
mismatch plants of the run at tt, slow_cold and fast named above, with the
taps of each plant scaled about its crossing to the new step (an estimate,
not a run), the plants with a set of codes that a pass leaves alone rose
from 5 to 8 and the plants whose ratio after four passes is no better than
before fell from 9 to 6. The mismatch samples keep the comparator's input
offsets, which chopping moves only to the middle of their band (note 8.3).

Two parts remain open. The driver bench's plant applies the offset found at
+3 units at every reference, which at slow makes the cell 1 term 0.797 mV
where the testbench's offsets give 0.024 mV, so the driver bench can still
set cells a code apart at slow on some ladders. An offset per reference in
the plant, or trip points at the one-unit references, would remove it. The
trim loop's cycles on the mismatch plants (note 8.7) also remain.

10. Model parameters
====================

The model parameter runs measure the output stage with the bias block, pads,
decoupling, channel and bench receiver, as in the lane, and write the files
that the link model reads at each corner. Every figure below comes from
`signoff sim signoff/lane.toml blk_model_params --corner CORNER`.

10.1 Holding latches at the operating point
-------------------------------------------

With the 5 GHz clock held low, half of the retiming latches hold, and an
operating point has no data to put in them. The copy without self-heating
settled them by gmin stepping at tt for levels 0, 1 and 2, but left level 3
at its balanced middle (PADP minus PADN of 0.01 mV), and at slow_cold, where
only source stepping converged, every latch was balanced. Holding the bench
clock at its crossing point makes every latch follow its data, but the copy
solved again with the clock low went straight back to the balanced middle.
The seed run now clocks the copy through two periods from its operating
point, which takes every latch to its data, and solves the copy again with
the clock held low from the last point. That point converges by plain Newton
at tt and slow_cold. Every held level reuses it with the latch outputs of the
slices whose bit differs swapped, which is exact for a symmetric latch.

10.2 Seeds that are not an operating point
------------------------------------------

Node voltages taken from a running transient of the copy seeded the heated
operating point badly. Every point needed dynamic gmin stepping (about 32 s
each at tt), passed the thermal limiter's NaN and came out with balanced
latches, and one ran for four minutes before it stopped with timestep too
small in the bias block's reference npn. Only an operating point of the
copy, in the same testbench and with the clock held, serves as a seed. The
seeded point also needs rshunt=1e10 to converge by plain Newton, as in the
output stage testbench.

10.3 Seed values on the code switches
-------------------------------------

An operating point after a trim or tap code was altered started from the
seed's values on the code switches, which then fought the new gates, and
needed dynamic gmin stepping at every code at tt (6 to 12 s each), with one
NaN and the latches lost at tap code 4. The seed therefore leaves the code
switches out, and every trim code then converges by plain Newton in about
2 s. Leaving out the tap cells and the dummy load as well served the tap
codes at tt, but at slow_cold it stopped even the first operating point from
converging, so those nodes stay in the seed.

10.4 Tap codes
--------------

An operating point at a nonzero tap code from the tap-0 seed needs dynamic
gmin stepping at tt and slow_cold, passes the thermal limiter's NaN once, and
can leave the latches balanced. The tap currents of cells.txt do not depend
on the latches, so those points are kept. The NaN note alone therefore does
not fail a run, while an aborted analysis, a missing figure or a figure that
is not a number does. The tap-7 step run needs the latches. Its seed is first
an operating point at tap code 7 with the tap cells and the dummy load left
out of the seed. It converges by plain Newton at tt, and by gmin stepping
with the latches intact at slow_cold. At fast it converges by true gmin
stepping with a latch balanced. Where that point fails or leaves a latch
balanced, the three tap gates are swept together from 0 to VDD in a DC
sweep, each point starting from the last. The sweep reaches tap code 7 with
the latches intact at slow_cold (91 CPU s) and at fast (171 CPU s), but
stops at its second point at tt. Seeds taken from the copy stepped
through the tap codes in a transient, or clocked again after the tap code
changed, needed gmin stepping at slow_cold and lost the latches.

10.5 Operating point with the bias off
--------------------------------------

With IREF at 0 the operating point passes the thermal limiter's NaN from the
seed and from scratch alike, and the seeded one had not finished after two
minutes of gmin stepping. The rail offset in cells.txt is therefore taken
where the line through the four held near-end levels crosses zero steered
current, and load_ohm is that line's slope.

10.6 Second transient in one session
------------------------------------

With both step transients in one session and the tap code altered between
them, the far end at tap code 7 drifted from -196 to -223 mV through the
baseline window, while the same transient alone holds within 1.1 mV of its
operating point. Each step run now has its own session.

10.7 Far-end baseline
---------------------

The 5 GHz clock starts at 0.2 ns, and its mux-switch glitches (100 to
130 mVpp at the pads and 12 mVpp at the far end with level 0 held at tt) move
the far end by +2.9 mV once they have crossed the channel, about 1.4 ns
later. A step reaches the far end 1.2 ns after its clock edge. The data step
is therefore placed for an edge at 1.2 ns, and the baseline is the mean over
the two clock periods from 0.6 to 1.0 ns after the edge. The glitch pattern
stays in the rows, because it changes with the cell's data. A baseline read
over a single point inside the glitch pattern failed the run's flatness
check, which is now made on the mean of the window's last clock period.

10.8 Step against held levels
-----------------------------

The main step's mean over the last 0.4 ns of its record falls 2.5% short of
the far-end step between held levels 0 and 1 at every corner run (229.97
against 235.96 mV at tt). Part of it is the channel's slow tail, which still
rises by about 0.5 mV per 0.2 ns at the end of the 3.2 ns record, and part is
the +2.9 mV that the running clock adds to the far end at level 0 and that
the held levels, taken with the clock stopped, do not hold. Neither is
removed from the files. The following table gives the summary figures of
each corner. The slow column comes from the temperature sweeps of note 6.9.

==============================================  ========  =========  ========  =======
Figure                                          tt        slow_cold  fast      slow
==============================================  ========  =========  ========  =======
Main step, end of record (mV)                   229.97    226.87     236.37    217.60
Far-end step, held levels 0 to 1 (mV)           235.96    232.68     240.90    223.87
Tap step at tap code 7, end of record (mV)      -81.00    -79.18     -82.30    -77.80
Tap over main step                              -0.352    -0.349     -0.348    -0.358
Tap cell over main cell current                 0.350     0.349      0.349     0.350
Main cell 1 current, trim code 8 (mA)           5.005     4.676      5.263     4.768
Tap cell current, tap code 7 (mA)               1.754     1.632      1.835     1.669
load_ohm (ohm)                                  50.76     53.59      49.29     50.56
Far-end outer swing, held (mV)                  707.9     698.1      722.7     671.6
Die VCC current, level 0 (mA)                   53.07     49.69      56.68     50.58
Die VCC (V)                                     2.4894    2.3651     2.6137    2.3649
5 GHz input edge to cell clock (ps)             19.70     22.06      15.31     24.97
Delay against die VCC (ps/mV)                   -0.00080  -0.00102   -0.00068  -0.00071
==============================================  ========  =========  ========  =======

10.9 Run time
-------------

The runs take more CPU time than the 3 minutes allowed for them at each
corner. The following table gives the time of each run.

=======================  =======  =========  =======  =======
Run (CPU s)              tt       slow_cold  fast     slow
=======================  =======  =========  =======  =======
seed_wake                16.7     32.1       20.9     11.8
seed                     4.3      2.5        2.8      6.0
operating_points         126.9    155.8      103.5    349.8
tap_point                3.9      17.7       19.4     not run
tap_sweep                not run  not run    170.8    not run
step_tap0                44.3     53.0       52.4     79.6
step_tap7                42.3     52.4       47.2     181.2
supply                   27.1     40.3       37.6     104.2
total                    265.5    353.7      454.6    732.6
=======================  =======  =========  =======  =======

Most of the operating-point run is the seven tap codes, each of which
needs gmin stepping (note 10.4). The tap gate sweep, where it runs, and the
two step transients of about 4.4 ns each take most of the rest. A tap-7 seed
that converges without the sweep, and tap-code seeds that spare the gmin
stepping, would bring the total near the budget at tt. Both are open. At
slow the operating-point figure includes the seven tap-code sessions of
note 6.9 (209.1 s), and the tap-7 seed comes from the last of them.

10.10 Operating points at slow
------------------------------

At slow the copy's operating point from the woken state needs dynamic gmin
stepping, and so does every operating point with self-heating seeded from
it, trim codes included, at about 30 CPU s each. Level 0 still comes out
with its latches set (PADP minus PADN of -361.6 mV). The likely cause is the
one of the lane's note 6.7: the copy holds every thermal node at 0 K of rise,
while the heated devices at 105 C sit tens of kelvin above ambient, so the
seed is further from the heated point than at the other corners. The
operating-point run alone took about 1260 CPU s there, and the tap-7 point
did not keep the latches, so the tap gate sweep ran. Both step runs then
needed gmin stepping for their operating points, and the far end of the
tap-7 run was not flat over its baseline window: the tap step read -4.18 mV
over the window's last clock period and -98.06 mV at the end of its record,
against about -78 mV from the current ratio. The run therefore stops there
and writes no file, and the slow column of note 10.8 holds no step or supply
figure. Seeding each thermal node at its device's own rise did not cure the
lane's operating point at slow either (note 6.7). Note 6.9 gives the cause,
which is not the seed, and the temperature sweep that replaced the gmin
stepping. The run at slow now writes its files.

10.11 Latches held in every held run
------------------------------------

At slow the model parameter run stopped on its main step run, where the far
end moved by -14.97 mV over the baseline window of a 178.78 mV step (note
6.10). The tap-0 step run's own operating point, gmin stepped at 105 C, had
left every slice latch at its balanced middle, and the latches resolved on
the first clock edges inside the baseline window. Only the tap-7 run held
its latch nodes, and only above 27 C (note 6.9). The supply runs started
from an unchecked state too.

Every transient that starts from a held state now holds the latch nodes
with .ic: both step runs and both supply runs, at every corner. The held
nodes are the four internal latch outputs of each slice and its e, o, ep
and op outputs, 48 nodes in all. Their values come from a level-0 seed, with
each pair swapped for the levels that set its bit. The tap-0 step run and
the supply runs take the copy's seed, and the tap-7 run its own heated point
at tap code 7. In each supply run the held values move with VCC. With the
hold, the step and supply runs converge by plain Newton at tt, slow_cold
and fast, and by true gmin stepping at slow.

Each run checks PADP minus PADN at t=0 against the level it holds, and
stops with both figures when they differ by more than 0.1 of one pad unit,
the near-end level step at trim code 8 (24.75 to 26.01 mV over the corners
run). A balanced main-cell latch moves the pads by half a unit. The
reference is the held level of the operating-point run, with the tap
cells' steered current times load_ohm added at tap code 7.

The two supply transients ran in one session with VCC altered between them.
With the latches held, the operating point of the second one failed dynamic
gmin stepping, true gmin stepping and source stepping at tt (NaN in the
thermal limiter), and the bench stopped. Each supply now has its own
session. The low supply alone converged by plain Newton in 14 CPU s at tt
(by hand on the decks of that run).

10.12 Plain points with lost latches
------------------------------------

ngspice applies .ic only in a transient's own operating point, so a plain
operating point holds no latch. The operating-point run now prints the pads
at every point it takes: the four held levels, trim codes 0 to 16 and tap
codes 0 to 7, the codes at level 0. The held levels must be ordered and lie
within the tolerance of note 10.11 of the line through them against steered
current. Each code point must lie within it of that line at its own cell and
tap currents. At tt the largest difference was 1.07 mV (tap code 7), and no
point failed.

A point that fails is taken again as the end of a 200 ps transient with the
clocks static and the latch nodes held as in note 10.11, and the run stops
if that point's pads are still off. The retaken point's own operating
point needed true gmin stepping at slow and slow_cold, and source stepping
at fast and at tap code 3 at slow_cold. Only tap-code points failed, and the
following table gives them. Their tap currents agree with
the retaken points to four digits (1.21774 against 1.21770 mA at tap code
5 at slow), so the tap currents of earlier runs stand.

==========  ======================================  =================================
Corner      Plain point, PADP minus PADN (mV)       Retaken, PADP minus PADN (mV)
==========  ======================================  =================================
slow        code 1 +0.14, code 2 +0.14,             -350.7, -330.7, -292.1, -273.5,
            code 4 +0.15, code 5 +94.75,            -255.4
            code 6 +112.20
slow_cold   codes 1, 2, 3 and 5 +0.0004,            -357.7, -338.2, -319.1, -281.6,
            code 7 +509.71                          -245.2
fast        codes 1, 2 and 4 +0.0003                -370.0, -350.2, -311.2
==========  ======================================  =================================

At slow the held transient at tap code 5 failed every stepping from the
tap-0 seed (NaN in the thermal limiter). Seeded from its own plain point,
with the latch nodes left to the hold, it converged by true gmin stepping in
90 CPU s (by hand on the decks of that run). Each tap-code point at slow is
now retaken from its own plain point.

The following table gives the figures of each corner from `signoff sim
signoff/lane.toml blk_model_params --corner CORNER`. The baseline drift is
the far end's mean over the last clock period of the baseline window, and
the run fails when it exceeds 2% of the step's final value.

==============================================  ========  =========  ========  ========
Figure                                          tt        slow_cold  fast      slow
==============================================  ========  =========  ========  ========
Main step, end of record (mV)                   233.01    228.36     237.57    223.49
Main step, baseline drift (mV)                  +0.042    +0.038     +0.012    +0.055
Tap step at tap code 7, end of record (mV)      -82.46    -80.09     -82.93    -80.56
Tap step, baseline drift (mV)                   -0.012    -0.012     -0.003    -0.021
Held level 0, PADP minus PADN (mV)              -385.05   -377.57    -390.16   -371.27
Tap-0 step run, pads at t=0 (mV)                -385.04   -377.57    -390.15   -371.46
Tap-7 step run, pads at t=0 (mV)                -249.02   -245.18    -253.94   -237.83
Tap-7 step run, expected pads (mV)              -250.10   -245.81    -254.15   -241.33
Supply runs, pads at t=0, high and low (mV)     -386.47,  -379.97,   -391.40,  -373.41,
                                                -383.56   -374.93    -388.87   -369.39
Pad tolerance (mV)                              25.67     25.17      26.01     24.75
Points retaken                                  0         5          3         5
Far-end step, held levels 0 to 1 (mV)           238.41    233.78     241.57    229.87
load_ohm (ohm)                                  51.29     53.84      49.42     51.91
5 GHz input edge to cell clock (ps)             19.73     22.11      15.34     24.97
Delay against die VCC (ps/mV)                   -0.00095  -0.00119   -0.00081  -0.00107
==============================================  ========  =========  ========  ========

The delay sensitivity moved by -0.00013 to -0.00036 ps/mV against note
10.8, where the two supply transients shared one session and the second
started from the end of the first. Over the 50 mV step that is at most
0.018 ps on a delay of 15 to 25 ps. At slow it now reads -0.00107 ps/mV,
against -0.00127 ps/mV from the supply run with wrong latches.

The following table gives the CPU time of each run.

=======================  =======  =========  =======  =======
Run (CPU s)              tt       slow_cold  fast     slow
=======================  =======  =========  =======  =======
seed_wake                16.0     28.0       19.1     16.4
seed                     4.5      2.5        2.9      8.1
operating_points         136.6    241.4      84.0     189.3
tap_code1 to tap_code7   not run  not run    not run  260.3
held retakes             not run  305.2      186.9    609.7
tap_point                4.0      14.9       23.7     not run
tap_sweep                not run  not run    124.8    not run
step_tap0                45.6     54.3       44.4     130.9
step_tap7                45.2     51.7       40.2     162.3
supply_high              13.9     12.9       10.1     108.0
supply_low               14.4     13.6       11.0     109.8
total                    280.2    724.5      547.3    1594.8
=======================  =======  =========  =======  =======

At slow the run takes 1594.8 CPU s, 609.7 of them for the five held
retakes, each at about 95 to 134 CPU s of true gmin stepping. The same run
without the retakes would take about 985 CPU s. The tap-code points would be
cheaper if the plain points kept their latches, which is open. The model
bench's time-out was raised from 20 to 70 minutes and the model parameter
bench's from 30 to 60, so that each is at least twice the CPU time of its
slowest run.

The model bench at slow (`signoff sim signoff/lane.toml model --corner
slow`) now passes its model parameter runs, with the figures of the slow
column above, in 1411.4 CPU s, and its comparator runs. The trim on the
link model then ends in CAL_FAIL with the scale code at 0 and the trim codes
at 8, 8 and 8. The bench prints cal_fail 1 and stops there, before the link
model, so zoh_rolloff and the model's eyes give no figure at slow. The
ladder's scale range at slow stays open (note 9.9). The CPU time of the
model parameter runs differed by 12% between this run and the model
parameter bench's, with equal figures, because of the machine's load.

10.13 Runs side by side
-----------------------

The model stage of the lane bench at slow took about 44 CPU minutes, every
run in turn, and was the first half of CI's critical path. Most of its runs
do not depend on each other, so they now run side by side, one ngspice
thread each. The seven tap-code sessions at slow run beside the
operating-point session, the held retakes of note 10.12 run together, and
the two step runs and the two supply runs run together. The level
comparator's block run goes beside the output stage runs, with its ladder
split into four sessions of eight scale codes and its trip sweeps into one
session per tap. Each run's CPU time is read from its own child process, so
the figures of note 10.9 stay per run.

The figures did not move. The comparator parameter file at tt was equal to
the byte before and after, the block bench's 46 printed figures at tt were
equal, and the model bench's trim codes, eyes and delay sensitivity at tt
and slow were equal to every printed digit. The table below gives the model
bench at slow before and after (`signoff sim signoff/lane.toml model
--corner slow`, runs model_slow and model_slow2 of this change). Both ran
on a machine with 9 to 13 runs on its 8 cores, so their wall times are
upper bounds and their CPU times carry the load.

======================================  ======  =========
Model bench at slow                     before  after
======================================  ======  =========
Wall time (min)                         28.6    20.5
CPU time of every process (s)           2610    3055
CPU time of the output stage runs (s)   1521    1770
Longest chain of runs, CPU (s)          2610    about 575
======================================  ======  =========

The longest chain after the change is the seed (21 CPU s), the
operating-point session (198 s), the slowest held retake (154 s) and the
tap-7 step run with its seed (about 200 s). The comparator's block run at
slow took 1232 CPU s in all and 11.2 minutes of wall time under the same
load, beside it (`signoff sim signoff/lane.toml blk_level_comparator
--corner slow`).

10.14 Operating points at 105 C from the HBT-off start
------------------------------------------------------

The temperature sweeps of note 6.9 took the output stage's operating points
at slow by plain Newton, but every transient's own operating point, the held
retakes and the nonzero tap codes still fell to gmin stepping (17 points in
all in the run below), and the stage took about 12 CPU minutes for its output
stage runs. The cause is where ngspice starts an HBT, not the quasi-saturation
branch that note 6.9 suspected (kit notes, section 2). In a hot corner every
analysis of the model parameter runs now starts with every HBT of the bench
circuit marked off, one alter line per HBT (197 in the output stage's
testbench), placed ahead of the first analysis and again after every reset,
which drops alters. The nodesets come from the corner's own seed: the copy
without self-heating is woken by its two clock periods at the corner's
temperature and solved there with the clock held low, as at the other
corners. The temperature sweeps, their 27 C wake and the resets between codes
that the sweeps needed are gone, and the trim codes, tap code 0 and the held
levels share one session again. Below 27 C and at tt the runs are as before.

An operating point at a nonzero tap code from the tap-0 seed still fell to
gmin stepping from the off start and left the latches balanced (pads at
-1.7 mV at tap code 1). Leaving the tap cells' nodes out of the seed did the
same. In a hot corner each nonzero tap code is therefore the last point of
a DC sweep of its set tap gates from 0 V to VDD in 24 steps, whose first
point is tap code 0 from the seed. Each sweep keeps the latches, and its last
point seeds that code's held retake and, at tap code 7, the tap-7 step run.
Each sweep still falls to dynamic gmin stepping at one point where the tap
gates cross about 0.3 to 0.6 V, in the copy without self-heating too, and
raising itl2 to 500 or taking 96 steps did not remove it. The following
table gives the points of the model parameter runs that still step at each
corner run (`model_stepped_points_NAME` of the model bench). The runs below
27 C and at tt take the same path as before the change.

=====================  ===============  ===============  ===============  ===============
Run                    slow             tt               slow_cold        fast
=====================  ===============  ===============  ===============  ===============
seed_wake              1                1                1                1
tap_code1 to 7         1 each, inside   not run          not run          not run
                       the sweep
operating_points       0                7, the nonzero   7, the nonzero   7, the nonzero
                                        tap codes        tap codes        tap codes
                                        (note 10.4)
held retakes           not run          not run          1 each at tap    1 each at tap
                                                         codes 1, 2, 3,   codes 1, 2, 4
                                                         5 and 7
tap_point              not run          0                1                1
tap_sweep              not run          not run          not run          6
every other run        0                0                0                0
Comparator's sessions  13 (note 9.14)   50               67               66
model_stepped_points   21               58               81               84
=====================  ===============  ===============  ===============  ===============

Before the change the stage at slow stepped at 67 points, 17 in the output
stage runs and 50 in the comparator's. At the other corners the
comparator's sessions take no seed and step at nearly every point, as
before.

The following table gives the model bench at slow before the change, on
the tree of commit 7f3bbfd, and after it, on commit 6da89c0 (`signoff sim
signoff/lane.toml model --corner slow -j 1 --out
build/signoff/model_slow_before` and `--out build/signoff/model_slow`).
Both ran on a machine loaded with 15 to 20 other runs.

==============================================  ===========  ===========
Figure at slow                                  before       after
==============================================  ===========  ===========
Held level 0, PADP minus PADN (mV)              -371.267     -371.267
Far-end step, held levels 0 to 1 (mV)           229.868      229.867
Far-end outer swing, held (mV)                  689.628      689.628
load_ohm (ohm)                                  51.9111      51.9111
Main cell 1 current, trim code 8 (mA)           4.76802      4.76802
Tap cell current, tap code 7 (mA)               1.66877      1.66877
Main step, end of record (mV)                   223.492      223.492
Tap step at tap code 7, end of record (mV)      -80.5601     -80.5602
Main and tap step, baseline drift (mV)          +0.0547,     +0.0548,
                                                -0.0211      -0.0212
Tap-0 step run, pads at t=0 (mV)                -371.461     -371.464
Tap-7 step run, pads at t=0 (mV)                -237.828     -237.828
Supply runs, pads at t=0, high and low (mV)     -373.41,     -373.413,
                                                -369.39      -369.392
5 GHz input edge to cell clock (ps)             24.9749      24.9749
Delay against die VCC (ps/mV)                   -0.00107128  -0.00107128
Comparator offsets, normal and chopped (mV)     -0.09875,    -0.09875,
                                                +0.10075     +0.10075
Ladder unit (mV)                                135.853      135.853
Trim codes, scale code, cal_fail                8, 8, 8, 9,  8, 8, 8, 9,
                                                0            0
Trim time (us)                                  9.357        9.357
Tap code, zoh_rolloff (dB)                      6, 3.922     6, 3.922
Model eyes, lower, middle, upper (mV)           103.284,     103.280,
                                                102.429,     102.416,
                                                104.753      104.749
log10 of the estimated symbol error rate        -45.04       -45.04
Points retaken                                  5            0
Points that stepped                             67           21
==============================================  ===========  ===========

Every held level agrees to 0.003 mV, and every row of the parameter files
to 2.5 uV (the step rows) or less. The start state that moved the rest is
the step and supply runs' transient operating point, which before came from
true gmin stepping and now from plain Newton from the off start. Both lie
within ngspice's tolerances of the same point, the tap-0 step run's pads at
t=0 3 uV apart, and the model's middle eye takes that difference in its
step rows as 0.013 mV.

The following table gives the CPU time of each run, from its own child
process. The bench's children's CPU time (cpu_children_s) is new with this
change, so the run before has none. That run was made again under GNU time
(`--out build/signoff/model_slow_before2`) with every figure equal to the
first, and the last row gives GNU time's user and system time of each
signoff command.

=======================  ==========  ==========  ==========
Run (CPU s)              slow        slow        tt
                         before      after       after
=======================  ==========  ==========  ==========
seed_wake                7.6         4.2         6.2
seed                     3.1         1.6         1.6
operating_points         75.7        28.1        53.6
tap_code1 to tap_code7   111.2       106.8       not run
held retakes             280.4       not run     not run
tap_point                not run     not run     1.6
step_tap0                63.8        12.8        13.4
step_tap7                86.5        14.0        14.3
supply_high              60.1        4.6         4.5
supply_low               54.5        4.4         4.3
model_cpu_s_total        742.9       176.4       99.3
comparator sessions      not taken   361         302
cpu_children_s           not taken   538.2       402.4
whole command            1249.2      541.5       405.3
=======================  ==========  ==========  ==========

The second run before the change gave 679.1 CPU s for the output stage
runs, so the comparator's sessions took about 565 there. The model stage
now takes 9.0 CPU minutes at slow, against 20.8 before, and 6.7 at tt,
inside the 4.5 to 10 minutes that architecture section 7 gives it. The
comparator's sessions are two thirds of it at both corners.

10.15 Trim ahead of the step and supply runs
--------------------------------------------

The trim reads only cells.txt and comparator.txt, so the model parameter
runs are split in two. The held stage is the seed, the operating points and
their retakes, and it writes cells.txt and held.txt. The step and supply
stage is the two step runs and the two supply runs, and it writes
step_main.txt, step_tap.txt and supply.txt. The model stage runs the held
stage beside the comparator's block run and then the trim. Only a trim that
ends in CAL_DONE goes on to the step and supply runs, side by side, and the
link model. On CAL_FAIL the stage prints the trim's figures, cal_fail = 1
among them, with its CPU and stepped points, and exits 0 in the model and
lane modes alike, without the later runs or the lane. The lane's rows and
the model rows other than trim_calibrated then fail for want of a figure,
while the run that catches trim_calibrated is not voided. A trim that ends
in neither state fails the bench.

The fault main_source_units_high was applied to a copy of commit 6da89c0,
built, and run with the model bench (`signoff sim signoff/lane.toml model
--corner CORNER -j 1 --out build/signoff/fault_CORNER`). The following
table gives the result.

=====================================  ==========  ==========
Figure                                 tt          slow
=====================================  ==========  ==========
cal_fail, cal_done                     1, 0        1, 0
Trim codes and scale code at the stop  0, 8, 8,    0, 8, 8,
                                       20          11
Exit status of the signoff command     0           0
Step, supply and model runs            not run     not run
Output stage runs (CPU s)              64.6        156.1
cpu_children_s                         392.5       549.1
Points that stepped                    58          21
=====================================  ==========  ==========

Cell 1 runs into code 0 at both corners. The lane bench of the same copy
at tt (`signoff sim signoff/lane.toml lane --corner tt -j 1 --out
build/signoff/fault_lane_tt`) stopped at the same point after 332.4 CPU s
(cpu_children_s), and signoff read its figures: trim_calibrated was missed with
cal_fail 1, the lane rows and the other model rows gave no value, and
trim_settle was met. The fault's runs cost about as
much as a run without it, because the comparator's sessions (302 CPU s at
tt and 361 at slow, note 9.14) are now most of the stage, and the step and
supply runs that CAL_FAIL skips take under 40 CPU s at either corner. The
model bench without the fault took 578.9 CPU s at slow_cold and 448.7 at
fast (cpu_children_s, runs model_slow_cold and model_fast), with 54 and 52
CPU s in the step and supply runs. The fault's four corners therefore need
about 31 CPU minutes against the 20 of architecture section 7, and the
comparator's sessions, with their stepped points at every corner but slow,
are the next cost to cut.

10.16 Model eyes and the head of the step record
------------------------------------------------

The main step's record starts at the data edge, 300 ps before the 5 GHz
clock's ripple first reaches the far end. Over those 300 ps the record is
flat at the far end's level without the clock, less a baseline taken with
the clock running, so it holds the clock's DC feedthrough at the far end.
The link model superposes the record from the data edge, so this offset
enters every symbol as if it were a pre-cursor. On the split output stage
(note 5.16) the offset went from -3.0 to -6.1 mV, while the settled step
lost only 2 mV, and the model eyes fell from 118.7 to 107.8 mV (lower eye,
tap code 6) against 120.2 to 118.5 mV on transistors. The model against
transistor eyes went from 5.54 to 14.53%, within its 20% row but with less
margin.

The same parameters with the first 1.3 ns of the main step taken from the
run on commit 2b1743d, and nothing else changed, gave eyes of 116.7, 120.1
and 122.9 mV (`build/model/biotex_model --trim 8,8,8` on a copy of the
lane run's model_params). This is open. The step runs should drop the
record ahead of the clock's arrival at the far end, or take the baseline
from that stretch, and the change must be checked at every corner.

10.17 Clock ripple in the step records
--------------------------------------

The far end of a step run carries the ripple of the 5 GHz clock's mux
switches (note 10.7), and the step records kept it, because their baseline
was a mean. The link model places one record at every symbol, launched by
either clock edge. Sampled at one phase, the part of the ripple that repeats
every UI is the same at every symbol, so ahead of the step it adds nothing
and after it only shifts the level. The part that changes sign from one UI
to the next (the clock-period component) follows the 5 GHz clock, not the
edge, but the model adds it with a sign set by each symbol's parity. Ahead
of the step's arrival, about 12 UI after the edge, it becomes a pre-cursor
that alternates from one symbol to the next, and after the arrival it sums
the alternating part of every earlier step. The head of note 10.16 adds an
offset on top.

The clock-period component grew with the split output stage and again with
the drawn core, and the model's error grew with it. The following table
gives the main step records of the lane runs at tt and slow on commit
2b1743d (CI, schematic with estimated wire loads) and on commit c6e6838
with the extraction of the drawing before the tap-follower MIMs in a
working tree (`signoff sim signoff/lane.toml lane --corner CORNER -j 1
--out build/signoff/lane_ext_CORNER`). The head is the record's mean over
its first 300 ps. The ripple is taken over one clock period folded from
the baseline window, and its parts are amplitudes of the 5 and 10 GHz
components.

=========================================  ========  ========  ========  ========
Main step record                           tt        slow      tt        slow
                                           2b1743d   2b1743d   drawn     drawn
=========================================  ========  ========  ========  ========
Head (mV)                                  -3.01     -3.91     -2.67     -1.87
Ripple ahead, peak to peak (mV)            12.87     13.51     20.18     17.96
Clock-period part ahead (mV)               0.06      0.62      0.83      1.51
UI-period part ahead (mV)                  6.16      6.49      9.18      7.53
Clock-period part, settled (mV)            0.34      0.22      0.36      0.43
Settled step (mV)                          233.44    223.93    233.84    225.52
Model against transistor eyes (%)          5.54      9.90      11.92     37.88
=========================================  ========  ========  ========  ========

The model stage alone on commit 50cbd62 at slow (`signoff sim
signoff/lane.toml model --corner slow -j 1 --out build/signoff/model_slow`)
wrote a main step within 0.6 mV of that of the earlier drawing and gave
model eyes of 80.1, 60.3 and 75.3 mV at tap code 6. The lane's far end at
slow on the drawn core was set against the model's waveform for the same
symbols at tap code 6, each sampled 25 ps into the UI. A fit of the difference on the levels around
each symbol gave coefficients of about +4 and -4 mV per level step that
alternate over the 10 symbols that follow the sampled one, a pre-cursor
that no channel gives.

The step records are now taken as follows, for both steps at every corner:

- The baseline is the far end's mean waveform over one clock period, folded
  from the two periods of the baseline window, and is subtracted from every
  row at its clock phase.
- The rows start at the baseline window, 0.6 ns after the edge, so the head
  of note 10.16 is gone.
- From the record's 50 % crossing on, the clock-period component of the
  settled ripple is subtracted. It is taken from the record's last two clock
  periods, less a line through their means for the channel's slow tail.

The UI-period component that the step adds or removes stays in the record,
because it moves with the data and the model places it right at either
edge. The flatness check of note 10.7 reads the same figure as before, half
the change between the window's two periods. The new functions are tested on
signals with known answers (benches/step_record_test.py, run by `make
unit`).

The same processing on copies of the lane runs' parameter files
(`build/model/biotex_model --trim 8,8,8 --params COPY`) gave the model eyes
in the following table, with the head alone dropped, as note 10.16 proposed,
for comparison.

=========================================  =====================  =====================  =====================  =====================
Model eyes, lower, middle, upper (mV)      tt 2b1743d             slow 2b1743d           tt drawn               slow drawn
=========================================  =====================  =====================  =====================  =====================
Records as written                         118.7, 121.2, 122.6    103.3, 102.4, 104.7    110.7, 103.1, 113.7    79.5, 58.0, 73.7
                                           (tap 6)                (tap 6)                (tap 5)                (tap 6)
Head dropped                               122.7, 122.7, 123.1    103.4, 108.9, 106.1    113.5, 109.7, 109.8    83.0, 69.7, 75.4
                                           (tap 6)                (tap 5)                (tap 5)                (tap 5)
New records                                129.5, 129.8, 129.4    119.1, 120.9, 118.1    124.3, 123.2, 122.9    104.5, 101.9, 100.0
                                           (tap 6)                (tap 6)                (tap 6)                (tap 7)
Transistor eyes of the run                 120.2, 128.3, 121.0    108.3, 113.7, 110.0    119.6, 117.0, 116.0    91.4, 93.3, 95.6
=========================================  =====================  =====================  =====================  =====================

The lane bench was run with the new records on commit 743d939 (`signoff
sim signoff/lane.toml lane --corner CORNER -j 1 --out
build/signoff/lane_CORNER`), with the drawn core's extraction of `make
layout` on that commit. The following table gives its figures.

==================================  =====================  =====================  =====================  =====================
Lane bench, commit 743d939          tt                     slow                   slow_cold              fast
==================================  =====================  =====================  =====================  =====================
Model tap code                      6                      7                      7                      6
Model eyes (mV)                     123.9, 123.2, 124.0    106.8, 103.1, 102.6    113.9, 116.7, 112.7    133.6, 133.7, 134.7
Transistor eyes (mV)                119.6, 123.7, 121.6    94.1, 97.1, 99.0       109.0, 111.1, 114.4    130.9, 134.3, 133.8
Model against transistor eyes (%)   3.64                   13.41                  5.01                   2.11
Symbol errors, model and lane       0, 0                   0, 0                   0, 0                   0, 0
Bench CPU, cpu_children_s (s)       1161.7                 1335.9                 1370.5                 1238.3
==================================  =====================  =====================  =====================  =====================

Every row of the four runs was met. The model stage's flatness figures
stayed under 0.03 mV at every corner.
A fit of the lane's far end against the model's waveform at slow, as above,
now gives pre-cursor coefficients under 1 mV.

The model is now above the transistors, and most at slow on the drawn
core. The lane's far end shows a difference between even and odd symbols
that the model, with one step for both edges, cannot carry. Sampled 25 ps
into the UI on the runs above, the outer swing (level 3 less level 0) of even
symbols differed from that of odd ones by about 30 mV at slow and 17 mV at
tt in the lane runs of commit 743d939, and by 16 mV at slow on commit
2b1743d, against under 5 mV in the model's waveforms. Steps launched by
either clock edge, with the model taking each symbol's step from its own
edge, would carry it. This is open.

10.18 Tap seed at slow_cold with one-unit tap data pairs
--------------------------------------------------------

With the tap cells' data pairs at one unit (note 12.13), the lane bench's
model stage stopped at slow_cold in the `.ci/run` on commit 203f9cf. The
plain operating point at tap code 7 from the tap-0 seed without the tap
nodes failed dynamic and true gmin stepping and came out with
xdut.xcore.e1_p balanced (+0.000 V), and the tap gate sweep after it left
that node at +0.214 V, the wrong side for level 0. Run by hand on that
run's deck, the same point taken as the end of a 200 ps transient with the
clock static and the latch nodes held by .ic at the seed's level-0 values
kept level 0 (e1 at -0.214 V, pads at -245.7 mV) in 55.6 CPU s, its own
operating point reached after true gmin stepping failed.

The seed now takes that held point after a failed plain point and before
the sweep. `signoff sim signoff/lane.toml lane --corner slow_cold -j 1
--out build/signoff/lane_sc_fix` then took it (53.6 CPU s, one operating
point stepped), the tap-7 step run started at -245.73 mV against
-245.82 mV expected, and the lane gave 0 errors in 128 symbols, eyes of
109.5, 116.1 and 116.2 mV and a model error of 4.59 % in 2121.6 CPU s.

11. Driver bench
================

The driver bench (benches/driver.py) runs the output stage with the bias
block, pad_esd, the decoupling, the 1 nH and 0.2 ohm VCC feed, the channel
and the 50 ohm receivers to the board rail, as in the model parameter runs
of section 10, with the level comparator on the pads. The trim codes, the
tap code, the scale code and the comparator's controls come from 1.2 V
bench sources through 200 ohm. signoff runs the bench once for each corner
and mismatch sample. A run is split over several ngspice sessions, each on
the run's header and netlist with the same instances in the same order and
the comparator's instance last. A sample's mismatch is therefore the same
in every session, and a session without the comparator draws every other
device as one with it (kit and tool notes, section 2).

A held point is the operating point of a 200 ps transient with the clocks
static, in which .ic holds the slice and post-cursor latch nodes at the
seed's values for the level, read at the transient's end. The seed is that
of note 10.1. At 105 C every operating point starts with each HBT marked
off, from nodesets near its solution, and the off lines follow every reset
(note 11.34). Each held point is checked in two ways, and a point that
fails either stops the run. The near-end differential must lie within a
quarter of a level step of the seed's line for the held level (or of level
3 less the tap cells' share at a nonzero tap code), and every slice latch
pair must sit at least 50 mV to the side of its bit. Codes change between
held points by alterparam and reset.

A run takes the following steps.

====  ======================  =================================================
Step  Sessions                Content
====  ======================  =================================================
1     seed_wake, seed         seed of the copy without self-heating (note 10.1)
2     plant, plant_taps       comparator left out: held levels 0 to 3 at trim
                              code 8, the cell currents at trim codes 0, 1, 2,
                              4, 8 and 16 and the tap currents at tap codes 1,
                              2 and 4, written as cells.txt
3     comparator_guess_*,     comparator on: ladder taps and scale finger
      comparator_ladder,      currents at scale code 31, and the second
      comparator_trip*        stage's output at four inputs about the trip
                              point in each polarity with the pads and die
                              rail held (note 11.25), written as
                              comparator.txt
4     biotex_trim             the logic's trim on that plant
5     trimmed, trimmed_taps   comparator left out: held levels at the logic's
                              codes, and in the run without mismatch the level
                              order settings and tap codes 0 to 7
6     device_checks_*         worst device voltages over every held point
                              (run without mismatch)
====  ======================  =================================================

The trim DAC of each cell and the scale DAC are binary weighted, so every
code's current is the code 0 current plus the step of each set bit, each
bit measured alone. The ladder taps at scale code 31 are scaled by the DAC
current of each code. The plant's comparator offsets are taken against the
plant itself. At the trip point the comparator's input less the measured
tap is the comparator's own offset, and the plant's level at the reset
codes less the comparator-loaded pad level is added to it, so the logic's
plant decides exactly as the comparator on the pads at that point. The
trim then runs in the Verilated logic (biotex_trim --params on the run's
folder). A run whose trim ends in CAL_FAIL prints cal_fail and the codes
and stops with an error, so its codes are never measured as trimmed.

The figures are computed as follows.

=================================  ==========================================
Figure                             Computed from
=================================  ==========================================
outer_swing_vppd                   far end, RXP minus RXN, level 3 minus
                                   level 0, tap code 0, trimmed codes,
                                   levels held
level_ratio_untrimmed, _trimmed    3 times the smallest level step over
                                   V3 - V0 of the four far-end held levels,
                                   by build/measure/level_ratio; untrimmed
                                   is trim code 8
level_order_violations             level pairs (k, k + 1) with V(k + 1) at
                                   or below V(k) at the far end, over trim
                                   codes 0 to 16 on all cells and the three
                                   settings with one cell at 0 and the
                                   others at 16
deemphasis_code0_db, _max_db       20 log10((Im + It)/(Im - It)), with Im
                                   and It the drain currents of the three
                                   main and three tap cells' cascodes at
                                   level 3, tap codes 0 and 7 (the
                                   collector currents into both pads
                                   before note 11.33)
deemphasis_reversals               tap code steps 0 to 7 whose de-emphasis
                                   does not rise
vcc_current_data_spread_pct        die VCC pin current over held levels 0
                                   to 3, (max - min) / mean x 100
vcc_current_code_spread_pct        the same over tap codes 0 to 7 and the
                                   level order settings, at level 3
=================================  ==========================================

The level order settings, the tap codes, the device checks and the bias-off
point at fast are run only without mismatch, and a mismatch sample prints
the level ratios, the codes and cal_fail. Notes 11.1 to 11.7 record the
earlier form of the bench, which searched the trim on transistors in one
ngspice session. It is kept as benches/driver_search.py with its own
configuration outside CI (`make driver-search`).

11.1 Comparator in the seed
---------------------------

With the comparator on the pads, the copy's operating point of the seed
needed dynamic gmin stepping and had not finished after about two CPU
minutes at tt. The seed is therefore made without the comparator, as in
section 10, and one operating point of the heated bench with the
comparator, at level 3 against +3 units, gives the comparator's nodes for
every later analysis.

11.2 Cost of an analysis
------------------------

With the comparator's 352 npn13G2 instances on the pads, every analysis
costs about 7 to 9 CPU s at tt before its first Newton step converges,
even from an exact guess (17 iterations against 2.4 s for the output stage
alone). An operating point after a code or control change, with the
comparator off balance, fell to dynamic gmin stepping and took 25 to 60 CPU
s, and with the comparator far off balance (level 0 against +3 units) over
three CPU minutes. Points of a DC sweep over a code did not converge from
the previous point either, each falling to gmin stepping. The plan's 60
operating points per sample at about one CPU second each are out of reach
with this comparator. The bench holds every level against its own
reference, where the comparator sits near its trip point, and keeps the
number of analyses low: about 36 operating points for the search, 8 held
levels, 8 tap codes and 24 level order points. The level order sweep holds
only trim code 8, all codes at 16, all at 0 and the three extremes with one
cell at 0 and the others at 16, and leaves out the codes between. A guess
for the comparator's nodes that depends on the bench parameters, and a
sweep of the codes in a transient with held levels were both tried at tt.
The first needed over two CPU minutes before its first operating point
fell to gmin stepping, and the second stopped on a time step too small at
a retiming latch 0.63 ns into the run.

11.3 Stale guesses on the control nodes
---------------------------------------

A guess that left out the comparator's control nodes and the gates behind
them, like the code switches of note 10.3, made even the first operating
point of the session fall to gmin stepping. The guess now holds every
comparator node at its value in the guess point, and the control nodes
that an analysis changes start from that value.

11.4 Comparisons in the control language
----------------------------------------

In ngspice's control language, > and < on a let line redirect the output,
so the first search read the decision voltage itself as its sign. Every
comparison in the bench's control lines uses gt, lt and ge.

11.5 Latches balanced in a tap sweep point
------------------------------------------

At tap code 2 of the tap sweep at tt, the point fell to gmin stepping and
came out with the main cells' data pairs at their balanced middle: each
main cell put 2.47 mA into each pad, and the far end read -35.7 mV against
+353.9 mV at tap code 0. This is the balanced latch of notes 10.1 and 10.4,
not a circuit state. The first evaluation took the de-emphasis from the
current into the set pad less the current into the other, which gave no
valid figure there. The cell currents are now the collector currents into
both pads, which hold at a balanced latch, and the far-end cross-check
leaves such a point out and counts it.

11.6 Figures at tt
------------------

The table below gives the figures of one run at tt without mismatch. The
run is benches/driver.py in the environment of `signoff sim
signoff/lane.toml driver --corner tt` (its header, netlist and start-up
file). The de-emphasis
figures are computed from that run's logged cell currents with the
evaluation of note 11.5. In the level order sweep at level 0, the three
points with one cell at code 0 and the others at 16 fell to gmin stepping
and came out with balanced latches (far end +0.004 mV against -353.9 mV at
code 8), so that sweep counts level pairs out of order that are not
circuit states, and level_order_violations holds no valid figure. The
sweeps need a seed that keeps the latches, or operating points with the
level's nodeset, which is open. No run was made at slow, slow_cold or
fast, nor with mismatch samples.

=============================================  ===============  ======================
Figure                                         tt               Limit
=============================================  ===============  ======================
Far-end held levels 0 to 3, trimmed (mV)       -353.9, -118.0,
                                               +118.0, +353.9
Outer swing, far end, levels held (Vppd)       0.7079           at least 0.65 at slow
                                                                and slow_cold
Level ratio before trim                        0.99997          reported
Level ratio after trim                         0.99997          at least 0.95
Trim codes, cells 1 to 3, and scale            8, 8, 8, 6
Passes, operating points of the search         2, 40
De-emphasis at tap codes 0 to 7 (dB)           0.000, 0.925,    0 at most 0.1,
                                               1.833, 2.739,    7 at least 6
                                               3.646, 4.559,
                                               5.484, 6.424
De-emphasis reversals                          0                0
Main and tap cell current into the pads,       4.879, 1.726
tap code 7 (mA)
VCC current spread over held levels (%)        0.036            at most 1
VCC current spread over tap codes 0 to 7 (%)   0.311            at most 1
VCC current at level 0, trimmed (mA)           54.02
=============================================  ===============  ======================

The trim codes equal those of the logic's trim run on the link model at
tt (8, 8, 8 and 6). At tap code 2 the main cell current in the
de-emphasis row is the 4.879 mA of every other tap code, because that
point's set-pad-only reading is the balanced latch of note 11.5.

11.7 Circuit fault
------------------

The fault tap_companion_missing (tests/faults/tap_companion_missing.patch)
writes the 1 mA tap segment of each tap cell out as two plain hv NMOS and
leaves its companion out, a slip that the segment subcircuit otherwise
prevents. The die's VCC current then falls by 1.46 mA from tap code 4 on.
Over tap codes 0 to 7 at held level 3 and tt it spreads by 2.72%, against
0.31% without the patch, so supply_current_code (at most 1%) catches it.
Both figures come from the die VCC currents of the tap sweep in the
session logs of the driver bench at tt, the patched one run by `signoff sim
signoff/lane.toml driver --corner tt --samples 0` on a patched copy of the
project.


11.8 Code steps inside a transient
----------------------------------

To save an operating point per code, a first form of the bench stepped the
trim and tap codes through one transient from a held point, 150 ps per code
with 20 ps bit edges. The code switches' edges pulled vbn from 0.899 V to
0.851 V over 3.6 ns at tt, so the cell currents fell with time (5.00 mA at
code 8 before the steps, 3.65 mA at code 16 after them), and the tap
currents had not risen 150 ps after their bits changed. The scale code
stepped the same way pulled the comparator's vbne from 0.899 V to 0.844 V,
and the ladder's +3 unit tap did not rise with the code. Every code is
therefore a held point of its own.

11.9 Operating points that fell to gmin stepping
------------------------------------------------

A DC sweep over the three trim codes together, each point starting from the
last, fell to dynamic gmin stepping at 16 of 17 points, in 99 CPU s with
KLU and 440 CPU s without, both at tt. A DC sweep of a source in series
with the comparator's PADP input, started from the exact node voltages of a
held point, fell to gmin stepping as well (547 CPU s for two sweeps of 61
points without KLU). A held point after an alter of the code sources
without a reset gave -274 mV at the near end at code 0, where a held point
from a fresh start gives -355.5 mV. A held point at tap code 7 from the
seed at tap code 0 failed dynamic and true gmin stepping, as in note 10.4,
so every nonzero tap code is held from the seed without the tap cells' and
dummy's nodes.

11.10 KLU
---------

A session with one held point of the plant deck at tt took 3.56 CPU s with
`.option klu` and 4.90 CPU s without, the same held level to 8 digits. The
same deck held at tap code 7 took 28.9 CPU s with KLU and 132.9 CPU s
without, both ending in failed gmin stepping. Every session of held points
therefore runs with KLU, and the comparator's small guess deck (note
11.11) without.

11.11 Comparator's first operating point
----------------------------------------

With the comparator's nodes missing from the seed, the held point at scale
code 31 needed dynamic gmin stepping, about 90 CPU s at tt and over 3 CPU
minutes in mismatch sample 1. A small deck of the comparator and the bias
block, its pads held at the plant's level 3 pad voltages and its rail at
the plant's die rail, now gives the comparator's nodes as a guess only, in
4 CPU s. The held point then converged in 12 CPU s. The trip points in the
chopped polarity, seeded from the normal polarity's nodes, failed dynamic
and true gmin stepping, so the guess deck also solves both polarities at
the reference scale and the trip points' nodeset follows the chop.

11.12 Ladder from the finger currents
-------------------------------------

Scaling the taps at code 31 by the DAC current alone put the +3 unit tap at
the reference scale 3.75 mV under the measured tap at tt (6.31 mV at
slow_cold, 2.10 mV at fast). The fixed source units sit under a cascode
whose source moves with the DAC current, so their current changes with the
code as well. Each tap is now corrected in proportion to the DAC current,
exact at code 31 and at the reference scale. Without the correction the
difference entered both offsets alike, which chopping does not cancel, and
the nominal run at tt trimmed to codes 10, 7 and 7 from a plant whose ratio
was 0.99997 at codes 8.

11.13 Trip window
-----------------

Three inputs at -3, 0 and +3 mV about the trip point gave a second-stage
output of +56.0, +32.1 and +7.4 mV at tt without mismatch, so the window
missed the trip. The second stage has a gain of about 8 and stays near
linear over 10 mV at its input, so four inputs at -10, -3.3, +3.3 and
+10 mV are fitted with a cubic and its root inside the window is the trip.

11.14 Slow corner
-----------------

At slow (105 C) every held point's operating point failed dynamic gmin
stepping and converged by true gmin stepping, about 35 CPU s each in the
plant session (`signoff sim signoff/lane.toml driver --corner slow`,
stopped in its plant session). A mismatch sample needs about 25 held points
and the run without mismatch about 110, so the bench was not run to its end
at slow. Note 11.19 gives the fix.

11.15 Figures at tt, slow_cold and fast
---------------------------------------

The tables below come from one run, `signoff sim signoff/lane.toml driver
--corner tt,slow_cold,fast --samples 5 -j 2 --out
build/signoff/driver_levels`. The first gives the run without mismatch at
each corner.

==============================================  ==============  ==============  ==============  ==========================
Figure                                          tt              slow_cold       fast            Limit
==============================================  ==============  ==============  ==============  ==========================
Outer swing, far end, levels held (Vppd)        0.7152          0.7013          0.7247          at least 0.65 at slow_cold
Level ratio before trim                         0.99997         0.99998         0.99999         reported
Level ratio after trim                          0.99997         0.99998         0.99999         at least 0.95
Trim codes, cells 1 to 3, and scale             8, 8, 8, 7      8, 8, 8, 2      8, 8, 8, 13
Comparator offset, normal and chopped (mV)      +0.151, +0.152  +0.114, +0.116  -0.010, -0.009
Level pairs out of order, 20 settings           0               0               0               0
De-emphasis at tap code 0 (dB)                  0.0000          0.0000          0.0000          at most 0.1
De-emphasis at tap code 7 (dB)                  6.362           6.332           6.322           at least 6
De-emphasis reversals                           0               0               0               0
VCC current spread over held levels (%)         0.0002          0.0002          0.0000          at most 1
VCC current spread over codes (%)               0.296           0.178           0.589           at most 1
VCC current at level 0, trimmed (mA)            53.05           49.67           56.66
Worst VCE (V)                                   1.127           1.187           1.226
Worst forward base-collector voltage (V)        0.271           0.280           0.264
Worst reverse VBE (V)                           -0.243          -0.384          -0.386
Worst thin-oxide voltage (V)                    1.200           1.140           1.260
Worst thin-oxide voltage, IREF 0, bias off (V)  -               -               1.260           at fast
Ladder sum against the measured tap (mV)        3.75            6.31            2.10
CPU time (s)                                    402             603             850
==============================================  ==============  ==============  ==============  ==========================

The next table gives every run's level ratio before and after trim, the
logic's codes and cal_fail, and the CPU time of the run. Untrimmed is trim
code 8 on every cell.

=========  =======  ===========  ==========  ===============  ========  =======
Corner     Sample   Before trim  After trim  Codes and scale  cal_fail  CPU (s)
=========  =======  ===========  ==========  ===============  ========  =======
tt         nominal  0.99997      0.99997     8, 8, 8, 7       0         402
tt         1        0.99311      0.99311     8, 8, 8, 6       0         151
tt         2        0.99401      0.99681     9, 6, 8, 11      0         170
tt         3        0.99250      0.98827     9, 7, 9, 8       0         165
tt         4        0.99410      0.99615     9, 8, 8, 9       0         178
tt         5        0.99509      0.99421     7, 9, 9, 5       0         141
slow_cold  nominal  0.99998      0.99998     8, 8, 8, 2       0         603
slow_cold  1        0.99650      0.99873     8, 7, 8, 1       0         248
slow_cold  2        0.99245      0.99198     8, 6, 9, 4       0         229
slow_cold  3        0.99444      0.98456     9, 7, 9, 4       0         230
slow_cold  4        -            -           -                -         -
slow_cold  5        0.99485      0.99865     7, 8, 8, 1       0         204
fast       nominal  0.99999      0.99999     8, 8, 8, 13      0         850
fast       1        0.99259      0.99425     9, 7, 9, 11      0         208
fast       2        0.99224      -           10, 8, 12, 16    1         -
fast       3        0.99120      0.99461     7, 7, 9, 13      0         185
fast       4        0.99069      0.99526     8, 7, 8, 13      0         247
fast       5        0.99466      0.99810     7, 8, 8, 9       0         205
=========  =======  ===========  ==========  ===============  ========  =======

In samples 3 and 5 at tt the ratio after trim is lower than at code 8. In
sample 3 both offsets lie on the same side (+1.52 and +1.71 mV), and
chopping cancels only their difference. The likely cause is that the
common part moves the comparisons of cell 1 (level 1 against -1 unit) and
cell 3 (level 2 against +1 unit) the same way, which widens one outer step
and narrows the other by about that offset, about 0.6% of the ratio at
1.6 mV. Every run still meets the stretch goal of 0.98. The scale codes at
slow_cold (2 without mismatch) sit near the bottom of the scale range, as
CR5 of the design review expects before the ladder's fixed current is
lowered. Mismatch sample 2 at fast ended in CAL_FAIL with the scale at 16,
the top of the range that the logic takes today, so the run printed
cal_fail = 1 and stopped with an error, and its codes were not measured.

11.16 Codes against a transistor search
---------------------------------------

The codes of the logic on the measured plant have not been compared with
a trim searched on transistors. The earlier bench (benches/driver_search.py,
`make driver-search`) performs that search, but one of its runs at tt had
used 52 CPU minutes when it was stopped (note 11.2), and it was not run for
the two mismatch samples at tt and slow_cold. It also still searches the
scale over codes 0 to 16. This is open.

11.17 Comparator figures not measured here
------------------------------------------

The plant also reads the comparator's decision time and pad load, which
the bench does not measure. It writes the block testbench's figures at tt
(15.09 ns and 10.54 fF, note 9.10) at every corner. The decision time only
sets how many CK312M half periods the plant delays each answer, and the
pad load is not used by the trim, so neither moves the codes unless the
decision time at some corner exceeds the logic's wait. Measuring the
decision time on the driver bench needs a transient with the comparator,
which is open.

11.18 Tap held point in slow_cold sample 4 (open)
-------------------------------------------------

In mismatch sample 4 at slow_cold, the first held point of the plant_taps
session (tap code 1 at level 3, seeded without the tap cells' nodes) passed
the thermal limiter's NaN and failed dynamic gmin, true gmin and source
stepping, and the transient's operating point stopped on a time step too
small (same run as note 11.15). The run stopped there with an error, so
that sample has no figure. The plant needs the tap currents only to fill
cells.txt, since the trim runs at tap code 0. A seed at the tap code, as
in the model parameter runs' tap sweep (note 10.4), was not tried.
Note 11.20 gives the fix.

11.19 Held points above 27 C
----------------------------

At 27 C a held transient converges by plain Newton at every corner's
models, and a DC temperature sweep keeps each step's state (note 6.9). At
slow every held point is therefore first held at 27 C, with the seed's
sweep start for its nodesets and latch values, and the end state of that
transient is the exact nodeset of a DC sweep from 27 C to 105 C. The
sweep's last point is the held point, and it is checked against its level
as at any other corner. The transient at 27 C is checked on the slices
only, because its levels are those of 27 C. Each sweep is a session of its
own, because a nodeset cannot change between analyses, and its codes are
written into the deck (note 11.21).

On the plant deck at level 0 and trim code 1 at slow, the sweep converged
by plain Newton at every step. Sweeps of six, three, two and one step gave
the same near-end level to 0.06 uV, in 7.1, 5.9, 4.8 and 4.3 CPU s (about
2.5 CPU s of each is the deck's load). The bench takes three steps. A held
point at slow then costs about 3 CPU s at 27 C and 4 to 5 CPU s for its
sweep, against about 35 CPU s by true gmin stepping before. The same
plant point held at level 3 gave +371.27 mV at the near end, the mirror of
the model parameter runs' held level 0 at slow (note 10.12).

The trip points first took the ladder point's state at 105 C as their
guess at 27 C. Their start transient failed dynamic and true gmin stepping
and was still in source stepping after two minutes, so that run was
stopped by hand (first run of note 11.22). The trip points now start from
the ladder point's end state at 27 C. In the run without mismatch at slow
of note 11.22 that start converged, but each trip point's sweep fell to
dynamic gmin stepping at its first step and took 30 to 60 CPU s, because
the comparator's second stage has not settled at the end of the 200 ps
transient. The plant, its tap points and the ladder took about 3 CPU
minutes after the seed, and the trip points about 10. With about 7 CPU
minutes for the 84 trimmed points and 3 for the tap codes, the run
without mismatch at slow needs about 24 to 27 CPU minutes, above the 20
aimed at, and a mismatch sample about 15, above the 6 aimed at, most of
it in the trip points. A longer hold for the trip points, so that their
sweeps start settled, is the next step. The bench's time-out (140
minutes) stays above twice the slowest run.

11.20 Tap points at slow
------------------------

At slow the first tap point of the plant (tap code 1, level 3), held at
27 C from the seed without the tap cells' nodes, failed as in note 11.18:
NaN in the thermal limiter, failed dynamic gmin, true gmin and source
stepping, and a time step too small in the transient's operating point
(`signoff sim signoff/lane.toml driver --corner slow --samples 0`). Three
starts were tried for the tap points, each at 27 C and then swept to 105 C
as in note 11.19.

First, as the model parameter runs do at slow (note 10.12), a plain
operating point at 27 C and the tap code, from the seed without the tap
cells' nodes, gave every node but the latch nodes, which were left to the
hold of the following transient. In the run without mismatch the plain
points needed dynamic gmin stepping (24 CPU s for three points), and tap
codes 1, 2 and 4 gave +350.69, +330.71 and +292.13 mV at the near end,
which agree with the model parameter runs' retaken points at slow (350.7,
330.7 and 292.1 mV). In mismatch samples 1 and 2 the plain point at tap
code 1 failed every stepping and stopped on a time step too small (first
run of note 11.22).

Second, the held transient started at tap code 0, where it converges as
any level does, and the tap sources ramped to the code over 50 ps. The
transient's end state then seeded the DC sweep. The tap cells and vbn had
not settled 150 ps after the ramp (note 11.8), so the DC point's first
step was off: in sample 4 it fell to gmin stepping and balanced a latch
(+15.83 mV at the near end against +359.9 mV), and in sample 5 the DC
point at tap code 2 failed.

Third, which the bench keeps, the held transient at tap code 0 and 27 C
gives an exact state, and a DC sweep of the set tap bits from 0 to VDD in
12 steps, each from the last, carries it to the tap code at 27 C. Its last
point is then swept to the corner's temperature. At tt, slow_cold and fast
a tap session first runs as before, and only where it fails are its points
taken again by this route, which covers the failure of note 11.18.

11.21 Stray bytes in a raw file
-------------------------------

In the first run with the sweeps of note 11.19, each sweep session set its
codes by alterparam and reset. One sweep at slow wrote a raw file whose
date line and one saved node name (a latch node of slice 1) held stray
bytes, one of which counts as a line break to Python's splitlines(), so
the raw file reader found 3209 names for 3210 vectors and the run stopped.
The sweep sessions now write their codes into the deck and run no reset,
and the raw file reader splits its header on newlines alone, so a garbled
name can no longer shift the vectors. A garbled latch name would still fail
the slice check.

11.22 Figures at the four corners
---------------------------------

The tables below come from two runs. The first, `signoff sim signoff/lane.toml driver --corner slow,tt,slow_cold,fast --samples 5 -j 3 --out build/signoff/driver_levels`, gave the
figures at tt, slow_cold and fast. Its runs at slow stopped in the tap and
trip points of notes 11.20 and 11.19 while those were being changed, and
the run without mismatch at slow was then made on its own by `signoff sim signoff/lane.toml driver --corner slow --samples 0 --out build/signoff/driver_slow`
with the bench of notes 11.19 to 11.21. At slow the run without mismatch had passed its plant, tap and ladder points and was in its trip points when these tables were made, so its column holds only the level ratio before trim. The mismatch samples at slow were not run with the final bench.
The first table gives the runs without mismatch.

==============================================  ==============  ==============  ==============  ==============  ===================================
Figure                                          tt              slow            slow_cold       fast            Limit
==============================================  ==============  ==============  ==============  ==============  ===================================
Outer swing, far end, levels held (Vppd)        0.7152          -               0.6986          0.7247          at least 0.65 at slow and slow_cold
Level ratio before trim                         0.99997         0.99996         0.99998         0.99999         reported
Level ratio after trim                          0.99997         -               0.99213         0.99999         at least 0.95
Trim codes, cells 1 to 3, and scale             8, 8, 8, 17     -               8, 7, 8, 9      8, 8, 8, 21
Comparator offset, normal and chopped (mV)      +0.146, +0.147  -               +0.083, +0.085  +0.031, +0.032
Level pairs out of order, 20 settings           0               -               0               0               0
De-emphasis at tap code 0 (dB)                  0.0000          -               0.0000          0.0000          at most 0.1
De-emphasis at tap code 7 (dB)                  6.362           -               6.359           6.322           at least 6
De-emphasis reversals                           0               -               0               0               0
VCC current spread over held levels (%)         0.0002          -               0.0002          0.0000          at most 1
VCC current spread over codes (%)               0.296           -               0.179           0.589           at most 1
VCC current at level 0, trimmed (mA)            53.05           -               49.67           56.66
Worst VCE (V)                                   1.127           -               1.187           1.226
Worst forward base-collector voltage (V)        0.271           -               0.280           0.264
Worst reverse VBE (V)                           -0.243          -               -0.384          -0.386
Worst thin-oxide voltage (V)                    1.200           -               1.140           1.260
Worst thin-oxide voltage, IREF 0, bias off (V)  -               -               -               1.260           at fast
Ladder sum against the measured tap (mV)        2.17            -               4.78            1.13
CPU time (s)                                    375             -               588             748
==============================================  ==============  ==============  ==============  ==============  ===================================

The next table gives every run's level ratio before and after trim, the
logic's codes and cal_fail, and the CPU time of the run. Untrimmed is trim
code 8 on every cell, and a dash marks a run that stopped.

==========  ========  ============  ===========  ================  =========  ========
Corner      Sample    Before trim   After trim   Codes and scale   cal_fail   CPU (s)
==========  ========  ============  ===========  ================  =========  ========
tt          nominal   0.99997       0.99997      8, 8, 8, 17       0          375
tt          1         0.99311       0.99846      8, 7, 9, 16       0          149
tt          2         0.99401       0.99088      9, 6, 10, 19      0          149
tt          3         0.99250       0.98827      9, 7, 9, 18       0          159
tt          4         0.99410       0.99615      9, 8, 8, 19       0          144
tt          5         0.99509       0.99421      7, 9, 9, 15       0          128
slow        nominal   0.99996       -            -                 -          -
slow        1         -             -            -                 -          -
slow        2         -             -            -                 -          -
slow        3         -             -            -                 -          -
slow        4         -             -            -                 -          -
slow        5         -             -            -                 -          -
slow_cold   nominal   0.99998       0.99213      8, 7, 8, 9        0          588
slow_cold   1         0.99650       0.99256      9, 8, 8, 9        0          187
slow_cold   2         0.99245       0.99198      8, 6, 9, 11       0          229
slow_cold   3         0.99444       0.98848      8, 7, 9, 10       0          198
slow_cold   4         -             -            -                 -          -
slow_cold   5         0.99485       0.99865      7, 8, 8, 8        0          187
fast        nominal   0.99999       0.99999      8, 8, 8, 21       0          748
fast        1         0.99259       0.99425      9, 7, 9, 21       0          191
fast        2         0.99224       0.99283      9, 6, 9, 24       0          192
fast        3         0.99120       0.99106      8, 7, 9, 23       0          183
fast        4         0.99069       0.99693      9, 8, 8, 23       0          222
fast        5         0.99466       0.99810      7, 8, 8, 19       0          205
==========  ========  ============  ===========  ================  =========  ========

With the scale range at 0 to 31, mismatch sample 2 at fast, which ended in
CAL_FAIL at scale 16 in note 11.15, trims to scale 24. At slow_cold the run
without mismatch trims to 8, 7, 8 with the ratio at 0.99213, below its
0.99998 at code 8, as the common comparator offset of note 11.15 allows.
Mismatch sample 4 at slow_cold stopped in its plant tap points: the tap
session failed as in note 11.18, and its retake (note 11.20, third start)
left xdut.ep2_p at -0.201 V at level 3 after the tap sweep, so the slice
check stopped the run. The fallback to plain points was added after that
run.

11.23 Circuit fault and the cost at slow
----------------------------------------

The fault tap_companion_missing of note 11.7 reruns the driver bench
without mismatch at every corner. On a copy of the project with the patch
applied, `signoff sim signoff/lane.toml driver --corner tt --samples 0`
gave a VCC current spread over codes of 2.733 %, against 0.296 % without
the patch in the run of note 11.22, so supply_current_code (at most 1 %)
catches it. That run took 391 CPU s and trimmed to codes 8, 8, 8 and scale
17. It was made before the tap routes of note 11.20, which do not change
a run at tt unless a tap session fails.

Splitting the bench into one for the plant, trim and levels and one for
the de-emphasis and supply-current rows over the codes would shorten each
run, but every figure that the locked limits name carries the prefix
driver., which is the bench's name, so the figures cannot move to a second
bench. The bench stays whole.

11.24 Slow run without mismatch, trip points (open)
---------------------------------------------------

The run without mismatch at slow, on the tree of commit a0df9a7
(`signoff sim signoff/lane.toml driver --corner slow --samples 0`), passed
its plant, tap and ladder points and stopped in its comparator trip
points. The first trip point, carried from 27 C to 105 C by the
temperature sweep of note 11.19, read +1.54 mV at the near end where
level 3 is +367.0 mV, so a slice latch was lost or balanced on the way,
and the pad check stopped the run. Its level ratio before trim was
0.999963. The trip points' sweeps start from a state that has not settled
within the 200 ps hold (note 11.22), which is the likely cause. A longer
hold for the trip points, or the trip points taken from the comparator's
own DC sweep with the pads held by the plant's point, was not tried. The
eight driver rows stay pending at slow. Note 11.25 gives the fix.

11.25 Comparator trip points with the pads held
-----------------------------------------------

The trip points of note 11.24 were held transients whose second stage had
not settled in 200 ps, and the temperature sweep from their end state fell
to gmin stepping and lost a slice latch. They are now taken on a deck that
holds the pads and the die rail with ideal sources at the ladder point's
values (padp, padn and vcc_die) and cuts the package feed from the die rail
(rpkg ends on a node of its own). Every instance stays in its place, the
comparator last, so a sample's draws are those of the other sessions. The
output stage stays powered and biased as in the bench. Because the pads and
the rail are held, its latches cannot move the comparator's inputs, and the
trip points carry no slice check. Each polarity's four inputs about the trip
(note 11.13) are operating points, one alter of vprobe each, with the
ladder point's nodes and the comparator guess of note 11.11 as nodesets. At
tt, slow_cold and fast they are taken at the corner's temperature from the
ladder point. At slow they are taken at 27 C from the ladder point's start
and each is swept to 105 C in its own session, as the held points are (note
11.19). The correction of the taps at the reference scale (note 11.12) is
kept, with the taps read at the trip points.

Three other forms were tried first, on mismatch sample 1 at tt unless
stated.

=====================================================  ======================================================
Form                                                   Result
=====================================================  ======================================================
Output stage cut off, every port on ground             singular matrix inside the stage and at xbias.xqref,
                                                       dynamic and true gmin and source stepping failed and
                                                       the op stopped on a time step too small, also with
                                                       selft=0 on every HBT of a test copy (150 CPU s)
Stage powered, dc sweep of vprobe from the nodesets    thermal limiter NaN and gmin stepping at the first
                                                       point, stopped on a time step too small, where an op
                                                       of the same deck from the same nodesets converged by
                                                       plain Newton in 5.7 CPU s
Stage powered, ops at 105 C (slow, no mismatch)        first op by dynamic gmin stepping, about 110 CPU s,
                                                       so eight would cost about 15 CPU minutes
=====================================================  ======================================================

The draws were checked on mismatch sample 1 at tt against the held trip
points of commit 5436170, run in a copy of that tree (`signoff sim
signoff/lane.toml driver --corner tt --samples 2 -j 2 --out
build/signoff/old_tt2`), and the run of note 11.27. The difference of the
normal and chopped offsets, which is twice the input pairs' own offset,
was -2.0154 mV before and -2.0137 mV after, and the ladder's +3 unit tap at
the reference scale less its scaled value (ladder_sum_error_mv) was
2.65636 mV before and 2.66735 mV after, so the draws hold to a few
microvolts. Both offsets moved together by -0.215 mV (-1.11768 to -1.33223
mV normal, +0.89772 to +0.68145 mV chopped). In sample 2 the difference was
0.5217 against 0.5239 mV and both offsets moved by +0.287 mV. Without
mismatch at tt the offsets are unchanged (+0.146 mV both). The common part
is the second stage's, which chopping does not swap. The held transient
started it from the guess deck, whose draws differ, and read it before it
had settled, so the old figure carried part of that start. The new points
are settled operating points.

At tt the trip sessions took 42 CPU s against 65 for the held trip points
(sample 1). At slow each of the eight temperature sweeps took 15 to 146 CPU
s in the runs of note 11.27, because the first point of a DC sweep, even from the exact state of the
27 C op, often passed the thermal limiter's NaN and fell to gmin stepping,
as every tap sweep of note 11.26 did. Taking only one point per polarity
through the sweep and the other three as ops at 105 C from its exact state
would remove six sweeps, and was not tried.

11.26 Tap points at slow from tap code 0
----------------------------------------

With the third start of note 11.20, mismatch sample 2 at slow stopped in
its plant tap points. The dc sweep of the set tap bits for tap code 2
stopped at 0.57 V, half of VDD, where the code inputs switch, and the
plain points that follow stopped on a time step too small (an earlier run
into build/signoff/drv_slow5 on the bench of note 11.25, stopped by hand). Every tap sweep, also in the runs that passed, began
with the thermal limiter's NaN and gmin stepping at its first point,
although its nodeset was the exact state at tap code 0 and an op from that
nodeset converged by plain Newton. The following starts were tried. The
first three and the fourth's first result were run by hand on that
sample's tap code 2 deck, the rest in the bench.

=====================================================  ======================================================
Start at 27 C                                          Result
=====================================================  ======================================================
dc sweep in 48 steps in place of 12                    stopped at 0.57 V as before
ops in 12 steps, each from the last one's state        plain Newton up to 0.475 V, then gmin stepping and
                                                       the slices balanced (-21.7 mV at the near end); with
                                                       each failed step halved, up to eight times, the run
                                                       without mismatch and sample 1 stopped at 0.561 and
                                                       0.537 V
op at the tap code from the state at tap code 0        dynamic, true gmin and source stepping failed
the same with the set bits' code switches turned       dynamic gmin stepping, 11.6 CPU s, +352.7 mV at the
over (tap node at VDD, inv at 0, ton and toff          near end with the slices in place; in the bench,
exchanged)                                             samples 1 and 2 came out with xdut.e1_p turned over
                                                       (-0.225 V)
the same nodeset in a held transient, latch nodes      the transient's operating point failed (NaN, time
held by .ic                                            step too small) in samples 1 and 2
=====================================================  ======================================================

The bench keeps the fourth start. Where a slice latch has turned over, the
slice and post-cursor latch nodes are put back at their values at tap code
0 and the op is taken again from that state. The point then goes through
the temperature sweep and the pad check of note 11.19 unchanged. The
retake was needed at one to three of the three tap points of every slow
sample and at six of the seven tap codes of the run without mismatch
(note 11.27), and every retaken point passed its pad check.
A failed start still falls back to the plain points of note 11.20.

11.27 Figures at slow with the held trip and tap points
-------------------------------------------------------

The tables below come from the bench of notes 11.25 and 11.26. The slow
figures are from `signoff sim signoff/lane.toml driver --corner slow
--samples 5 -j 3 --out build/signoff/drv_slow5`, the tt figures from
`signoff sim signoff/lane.toml driver --corner tt --samples 2 -j 2 --out
build/signoff/drv_tt2` and the slow_cold figures from `signoff sim
signoff/lane.toml driver --corner slow_cold --samples 4 -j 2 --out
build/signoff/drv_cold4`. The first table gives the runs without mismatch.

=============================================  ==============  ==============  ==============  ===================================
Figure                                         tt              slow            slow_cold       Limit
=============================================  ==============  ==============  ==============  ===================================
Outer swing, far end, levels held (Vppd)       0.7152          0.6879          0.6986          at least 0.65 at slow and slow_cold
Level ratio before trim                        0.99997         0.99996         0.99998         reported
Level ratio after trim                         0.99997         0.99501         0.99213         at least 0.95
Trim codes, cells 1 to 3, and scale            8, 8, 8, 17     8, 7, 8, 9      8, 7, 8, 9
Comparator offset, normal and chopped (mV)     +0.146, +0.146  +0.568, +0.568  +0.091, +0.091
Level pairs out of order, 20 settings          0               0               0               0
De-emphasis at tap code 0 (dB)                 0.0000          0.0000          0.0000          at most 0.1
De-emphasis at tap code 7 (dB)                 6.362           6.376           6.359           at least 6
De-emphasis reversals                          0               0               0               0
VCC current spread over held levels (%)        0.0002          0.0014          0.0002          at most 1
VCC current spread over codes (%)              0.296           0.216           0.179           at most 1
VCC current at level 0, trimmed (mA)           53.05           50.58           49.67
Worst VCE (V)                                  1.127           -               1.187
Worst forward base-collector voltage (V)       0.271           -               0.280
Worst reverse VBE (V)                          -0.243          -               -0.384
Worst thin-oxide voltage (V)                   1.200           -               1.140
Ladder sum against the measured tap (mV)       2.18            5.93            4.79
CPU time (s)                                   375             -               625
=============================================  ==============  ==============  ==============  ===================================

The run without mismatch at slow printed every figure above and then
stopped in its device checks. One of its held states lacked the node
xdut.xs1.xl_e2.xt, so the checks' expression on it was invalid ("RHS ...
invalid" in device_checks.log), and the bench exited with an error, so
signoff counts its rows at slow as not measured. The node is in every
other state. `signoff sim signoff/lane.toml driver --corner slow --samples
0 --out build/signoff/drv_slow0` on the same bench stopped in the same way
with the same figures, so the loss is repeatable and not the random
garbled name of note 11.21. It was not traced to a session, because the
raw files are removed once read, and it is open. The runs took 29.6 and
22.3 minutes on the shared machine (by their files), and neither printed a
CPU total.

The next table gives the mismatch samples, with the number of tap points
whose op was taken again with the latch nodes put back (note 11.26).

=========  ======  ===========  ==========  ===============  ==============  ========  =======  =======
Corner     Sample  Before trim  After trim  Codes and scale  Offsets (mV)    cal_fail  Retakes  CPU (s)
=========  ======  ===========  ==========  ===============  ==============  ========  =======  =======
tt         1       0.99311      0.99619     8, 7, 8, 17      -1.332, +0.681  0         -        122
tt         2       0.99401      -           11, 8, 12, 19    +1.199, +0.675  1         -        -
slow       1       0.99151      0.99072     6, 7, 10, 8      -4.382, -1.849  0         1        653
slow       2       0.99410      0.99710     9, 6, 8, 12      +1.832, +1.143  0         2        542
slow       3       0.99455      0.98913     9, 7, 9, 10      +1.842, +2.093  0         3        959
slow       4       0.99687      0.99421     10, 7, 8, 10     +1.632, +1.329  0         3        418
slow       5       0.99154      0.99606     6, 9, 9, 8       -3.717, -1.920  0         3        795
slow_cold  1       0.99650      0.99477     9, 7, 8, 9       -0.765, +0.966  0         0        243
slow_cold  2       0.99245      0.99198     8, 6, 9, 11      +0.859, +0.579  0         0        235
slow_cold  3       0.99444      0.99444     8, 8, 8, 11      +0.040, +0.049  0         0        197
slow_cold  4       -            -           -                -               -         3        -
=========  ======  ===========  ==========  ===============  ==============  ========  =======  =======

Every slow sample and slow_cold samples 1 to 3 trimmed and met the level
ratio limit and its stretch goal (0.98913 at least, slow sample 3). Mismatch sample 2 at tt, however, ended
in CAL_FAIL at codes 11, 8, 12 and scale 19, with the plant's ratio at
0.98896 there, where the held trip points of commit 5436170 had trimmed it
to 9, 6, 10 and scale 19 with 0.99088 after trim. Its offsets moved by
+0.287 mV (note 11.25), so the trim's outcome turns on about 0.3 mV of
comparator offset in this sample. The bench prints cal_fail and stops with
an error, so level_ratio_trimmed is not met at tt in that sample. Why the
logic ends in CAL_FAIL there rather than at a code is open.

Mismatch sample 4 at slow_cold still stops in its plant tap points. Its
tap session at -40 C failed as in note 11.18, and the retake of note 11.26
gave every tap point at 27 C with its slices in place, after putting the
latch nodes back at all three. The temperature sweep of tap code 1 from
27 C to -40 C then passed the thermal limiter's NaN, needed true gmin
stepping at its first point and lost a latch, so its pad check stopped the
run (+134.92 mV at the near end against +370.2 mV less the tap's share).
Taking the tap points at slow_cold as ops at -40 C from the retaken 27 C
state, in place of the sweep, was not tried. Note 11.32 gives the fix.

At slow a mismatch sample took 418 to 959 CPU s, above the 6 CPU minutes
aimed at, most of it in the trip sweeps of note 11.25 (242 of 542 CPU s in
sample 2, 623 of 959 in sample 3). The slowest run, the one without
mismatch at slow, took 29.6 minutes, so the bench's time-out of 140
minutes is more than twice its slowest run. Fast was not run with this
bench.

11.28 Trim codes searched on transistors
----------------------------------------

The search of benches/driver_search.py now runs on the driver bench's own
circuit, imported from benches/driver.py as it stands (driver_circuit,
setting, hold_file, HeldPoints, end_of, transient_session, level_ratio and
the bench's constants), with the comparator's reference selection taken
from two parameters in place of its fixed +3 units. Each comparison is a
held point with the comparator on the pads, read as the logic reads it:
the decision at the item's held level against its reference, in both
polarities. The items of a pass are the logic's: the scale at level 3
against +3 units, cell 1 at level 1 against -1 unit and cell 3 at level 2
against +1 unit. Each polarity's flip is the lowest code at which it asks
for a lower code. Where both flips are equal the item takes the code below
them, and otherwise the middle of the disagreement band, rounded down, as
the trim loop does. Passes repeat with the new codes until a pass moves no
code, at most four, as the logic runs four. The mid-scale shift of the
logic follows. The scale is searched over codes 0 to 31 and the cells over
0 to 16.

A search over whole code ranges is not affordable, so each item is searched
in a window about the driver bench's codes. The first pass starts at the
driver bench's codes less its mid-scale shift, which cell 2 gives, because
the logic leaves cell 2 at code 8 until the shift. Each polarity is read at
that code and the next, and is widened by two codes on the side where its
flip lies outside, until the window holds a code that asks for a higher
code and one that asks for a lower code in both polarities. Both edges of
the band therefore lie inside the window read. Later passes start each
polarity at the two codes about its flip of the last pass. In mismatch
sample 1 at tt the first form of the bench read three codes about the
start in both polarities and widened both polarities together, which finds
the same flips at a higher cost.

Each comparison point is a 200 ps transient with the clocks static, whose
operating point holds the slice latches with .ic at the seed's values, as
in every held point of the driver bench, and is checked in the same two
ways. Its nodesets come from a plant point without the comparator at the
same codes and from the comparator's small guess deck on that point's pads
(note 11.11). The search reads the driver bench's codes from that bench's
run of the same sample, the folder whose header and netlist match its own
line for line, and driver_search.toml lists the cells in the driver
bench's order, so both runs draw the same mismatch. As a check, the far-end
held levels at the driver bench's codes are measured again in the search
run, and their level ratio equals the driver bench's own to six digits in
every run of the table below.

The runs were made as follows:

- driver bench, `signoff sim signoff/lane.toml driver --corner
  tt,slow_cold --samples 2 -j 1 --out build/signoff/driver_codes`
  (1732 CPU s of user time for the command, its four samples and the two
  runs without mismatch),
- search at tt, `signoff sim benches/driver_search.toml driver_search
  --corner tt --samples 2 -j 1 --out build/signoff/driver_search_tt`,
- search at slow_cold, the same with `--corner slow_cold --out
  build/signoff/driver_search_slow_cold`.

With --samples 2, signoff ran only the two mismatch samples of this bench.
A search at tt without mismatch, made on the first form of the bench
(`signoff sim benches/driver_search.toml driver_search --corner tt
--samples 0 --out build/signoff/driver_search_try`), found the driver
bench's codes (8, 8, 8 and scale 17) in one pass of 18 points and
236 CPU s. The table below gives the codes of both benches after the
mid-scale shift, the search's codes less the driver bench's, the far-end
level ratio at both sets of codes, and the CPU time of each run.

==========  ======  ============  ============  ============  ========  ========  ==========  ==========  ======  =======  =======
Corner      Sample  Driver bench  Search        Search less   Ratio at  Ratio at  Ratio       Passes      Points  Driver   Search
                    codes         codes         driver        driver    search    difference                      CPU (s)  CPU (s)
                                                              codes     codes
==========  ======  ============  ============  ============  ========  ========  ==========  ==========  ======  =======  =======
tt          1       8, 7, 9, 16   8, 8, 9, 16   0, +1, 0, 0   0.99846   0.99604   -0.00242    4, settled  112     150      1607
tt          2       9, 6, 10, 19  9, 6, 8, 20   0, 0, -2, +1  0.99088   0.99681   +0.00593    4, cycle    84      126      1185
slow_cold   1       9, 8, 8, 9    8, 7, 8, 9    -1, -1, 0, 0  0.99256   0.99873   +0.00617    4, cycle    80      207      1080
slow_cold   2       8, 6, 9, 11   9, 6, 10, 11  +1, 0, +1, 0  0.99198   0.98429   -0.00769    4, cycle    84      252      1079
==========  ======  ============  ============  ============  ========  ========  ==========  ==========  ======  =======  =======

The codes are cells 1 to 3 and the scale. The CPU times are the
benches' own cpu_s_total, the ngspice sessions of each run. The windows
read reached scale codes 7 to 22 and cell codes 5 to 14, and held the code
at and the code below both flips of every item in every pass. No point of
any run left its decision within 10% of VDD of the threshold.

The search and the logic agree within two codes on every item, and the
scale within one. The mid-scale shift moves the three cells together, so
a difference common to all three is one step of the shift, not a
different trim. Relative to cell 2, the search put cells 1 and 3 one code
lower in tt sample 1, cell 3 two codes lower in tt sample 2, cell 3 one
code higher in slow_cold sample 1 and cells 1 and 3 one code higher in
slow_cold sample 2. The level ratio moved by -0.0077 to +0.0062 between the
two sets of codes, higher at the search's codes in two samples and lower in
two, so neither trim is the better one on these four samples. Every ratio
stays above the stretch goal of 0.98. The cause of the differences was
not analysed. The plant of the driver bench gives the comparator one offset
per polarity, taken at level 3 against +3 units at the reset codes, while
the search reads each reference at its own level, which is one candidate.

Only tt sample 1 settled, in its fourth pass. The three others cycle: tt
sample 2 between scale 20 with cell 3 at 10 and scale 19 with cell 3 at 11
(codes before the shift), slow_cold sample 1 between scale 8 with cell 3
at 10 and scale 9 with cell 3 at 9, and slow_cold sample 2 through three
sets of codes within a code of each other in the scale and cell 1 and two
codes in cell 3. Each scale code moves the targets of cells 1 and 3 by
about a code, as in note 9.9 on a smaller scale, so on transistors the loop does not settle on one set of
codes in these samples. The codes above are those after the search's
fourth pass from the driver bench's codes. The logic runs four passes from
its reset codes and so ends at some member of such a cycle, and the driver
bench's codes and the search's can then differ by a code even where the
plant matches the circuit. The level ratio at the other members of
the cycles was not measured.

Each search took 18 to 27 CPU minutes for one sample, against 2 to 4
minutes for the driver bench, and the search of note 11.2, over whole code
ranges, had used 52 CPU minutes at tt when it was stopped. The samples
without mismatch at slow_cold and the corners slow and fast were not
searched, and the search runs only where a held point needs no
temperature sweep (not at slow). Note 11.16 stays open in part, because
four samples at two corners do not settle whether the logic's codes and a
transistor search agree in general.

11.29 Garbled vector names after a temperature sweep
----------------------------------------------------

The device checks' missing node of note 11.27 was traced with the run
without mismatch at slow made again with every raw file kept (`signoff sim
signoff/lane.toml driver --corner slow --samples 0 --out
build/signoff/drv_slow0_debug`, on the bench of note 11.27 with the files'
removal left out). In 6 of the 8 trimmed tap sessions (tap0.raw to
tap7.raw), each a held point at 27 C swept to 105 C, one vector name in
the raw file's header held stray bytes after its first 18 characters,
for example 'v(xdut.xs1.xl_e2.x' followed by binary bytes. The 123 other
raw files of the run, the plant's and the trip points' swept sessions
included, were clean. The data of each file was whole, so only that
node's name was lost, and the held state then lacked the node. In that run
the garbled names fell on nodes that no device check reads, so the run
passed every row at slow (outer swing 0.6879 Vppd, supply_current_code
0.2155 %), while the two runs of note 11.27 lost xdut.xs1.xl_e2.xt, which
the checks read, and stopped. Whether a run at slow passes therefore turns
on which name ngspice garbles, which looks like the heap damage after a
temperature sweep that note 6.9 met as a double free.

The bench now fails a held point whose raw file holds a name with bytes
outside printable ASCII, naming the file, so a lost node is never dropped
from the device checks unseen and the outcome at slow no longer turns on
which node was hit. The rows at slow stay pending. Writing the trimmed tap
points' states without a temperature sweep in the same session, or
recovering the name from the deck's node order, is the next step and was
not tried.

11.30 Fast and the mismatch samples in CI
-----------------------------------------

The driver bench of `.ci/run` on commit 8a56e55, the bench of notes 11.25,
11.26 and 11.29, ran fast for the first time. Its run without mismatch met
every driver row there: outer swing 0.7247 Vppd, de-emphasis 0.0000 dB at
tap code 0 and 6.322 dB at tap code 7 with no reversal, no level pair out
of order, VCC current spreads of 0.0000 and 0.589 %, and level ratios of
0.99999 before and after trim at codes 8, 8, 8 and scale 21, in 923 CPU s.
The table below gives the level ratio after trim of the 20 mismatch runs
of that CI run.

=========  ============================================  ==================
Corner     Samples 1 to 5                                CPU per sample (s)
=========  ============================================  ==================
tt         0.99619, CAL_FAIL, 0.99146, 0.99410, 0.99221  147 to 170
slow       0.99072, 0.99710, 0.98913, 0.99421, 0.99606   398 to 1036
slow_cold  0.99477, 0.99198, 0.99444, none, 0.99866      204 to 247
fast       0.99650, 0.99283, 0.99107, 0.99693, 0.99810   178 to 198
=========  ============================================  ==================

The two runs without a figure are those of note 11.27, tt sample 2 in
CAL_FAIL and slow_cold sample 4 in its tap sweep. The run without mismatch
at slow stopped on a garbled name in tap0.raw, as note 11.29 expects.

11.31 Garbled names put back
----------------------------

The garbled names of note 11.29 were traced on a copy of one trimmed tap
deck of the slow run, run alone. With the HBTs' collector currents
(@q...[ic]) saved next to every node, the temperature sweep wrote one node
name with stray bytes in 15 of 16 runs of that deck.
Without those saves it wrote every name whole in six runs of six. Saving
every node and the currents by two save commands wrote whole names in 24
runs of that deck, but in the bench it still garbled a name in tap2.raw at
slow, so it was taken back. The stray bytes always start after the first
18 characters of the name (the first 16 of the node's own name), and the
values are untouched. Three garbled files of the copy, with their names
put back, equal a clean run of the same deck in every name and value.

A swept point's node names are known from its start at 27 C, which is the
same circuit. The bench now puts each garbled name back from the one node
that is missing from the file and shares its first 18 characters, and
fails the file where no node or more than one fits, or where the counts
of missing nodes and garbled names differ. It prints each name it puts
back. Collector currents are still needed at 105 C for the de-emphasis,
and an op or a held transient at 105 C from the swept state as a nodeset or
.ic fell to gmin stepping and left that state (pads 0.366 and 0.449 V
against 0.370 V), so the currents stay in the sweep. The sweeps of one
session's points now also run four at a time.

`signoff sim signoff/lane.toml driver --corner slow --samples 0 --out
build/signoff/drv_slow0` then met every driver row at slow: outer swing
0.6879 Vppd, no level pair out of order, de-emphasis 0.0000 dB at tap code
0 and 6.376 dB at tap code 7 with no reversal, VCC current spreads of
0.0014 % over held levels and 0.216 % over codes, and level ratios of
0.99996 before and 0.99501 after trim at codes 8, 7, 8 and scale 9. Nine
names were put back in seven of the eight trimmed tap files (three in
tap3.raw). Its device checks gave a worst VCE of 1.114 V, forward VBC of
0.280 V, reverse VBE of -0.084 V and thin-oxide voltage of 1.14 V. The run
took 1426 CPU s and 17.8 minutes on the shared machine.

The `.ci/run` on commit e45eff2 put back seven such names at slow, but its
tap0.raw held a line break among the stray bytes, so the raw file reader
found one line too many in the header and failed the file, and the seven
driver rows at slow read as not measured (that run was stopped in its
faults check, its spec check having failed). The reader now finds each
variable by its index in turn, from one tab, index and tab to the next,
so a name keeps whatever bytes ngspice wrote into it, line breaks and tabs
included, and the bench puts it back or fails the file as above. A copy of
a clean tap file with a line break and a tab written into one name read
back, once the name was put back, equal to the clean file in every name and
value, and a file cut short or missing one variable's entry still fails.
A held point whose file lacks a node of its start now fails even where no
name is garbled.

The `.ci/run` on commit d4a785c met every driver row at slow with this
reader. Its faults check, however, did not count tap_companion_missing as
caught. The faulted copy's supply_current_code was 2.733, 2.749 and 2.636 %
at tt, slow_cold and fast, against 1 %, but its driver run at slow stopped
on a tap0.raw with two garbled names of the same readable start
('v(xdut.xs1.xl_e1.x'), which the bench can't tell apart, and an error is
not a catch. The fault is planted at the release only again until such a
file can be read, for example by taking the collector currents from a run
that saves no device vector in the sweep.

Putting names back works on the file, not at the cause. On the copy of the
tap0 deck, a sweep that saved only the 24 collector currents and five
nodes garbled one current's name ('i(@q.xdut.xm3.xqa_' and stray bytes) in
24 runs of 24, so the damage comes from the collector-current vectors in a
temperature sweep, whatever else is saved. Such a name is not put back,
and the run then stops where the probe is read. The fix at the cause is a
de-emphasis figure at 105 C that needs no device vector in the sweep. It is
open, and so are two smaller points of the bench: cold_point of note 11.32
repeats the op and latch put-back of tap_starts and tap_op at another
temperature, and the two could be one routine.

11.32 Tap points below 27 C
---------------------------

A tap session that fails at the corner's temperature is taken again at
27 C from tap code 0 (note 11.26). Above 27 C each retaken point is still
carried to the corner by the temperature sweep of note 11.19, so slow is
unchanged, and at tt the retake keeps its one-point sweep. Below 27 C each
point is now an operating point at the corner's temperature, with the
point's exact state at 27 C (the retaken state, latch nodes put back) as
its nodeset. Where that op leaves a slice latch turned over, the latch
nodes are put back at their 27 C values and the op is taken again, as at
27 C. The point then goes through the slice and pad checks of any held
point. Fast also runs at -40 C and takes this route wherever its tap
session fails, but it was not run with this bench.

The bench was run as `signoff sim signoff/lane.toml driver --corner
slow_cold --samples 4 -j 2 --out build/signoff/cold4b` (26.4 minutes of
user time for the command, 15.1 minutes of wall time). In mismatch sample
4 the tap session at -40 C failed as in note 11.18, with a time step too
small in the transient's operating point at xbias.xqfol, and the three tap
points were retaken at 27 C with the latch nodes put back at each, as in
note 11.27. The table below gives the ops at -40 C that followed.

========  =============================================  ===================================
Tap code  Op from the 27 C state                         Op with the latch nodes put back
========  =============================================  ===================================
1         thermal limiter NaN, dynamic gmin stepping     plain Newton, 2.5 CPU s, slices and
          failed, true gmin stepping, 31.7 CPU s,        pads in place
          xdut.e1_p turned over (-0.222 V)
2         plain Newton, 2.5 CPU s, slices and pads in    not needed
          place
4         plain Newton, 2.3 CPU s, slices and pads in    not needed
          place
========  =============================================  ===================================

Sample 4 then trimmed without CAL_FAIL. Its level ratio was 0.99411
before trim and 0.99743 after, at codes 9, 8, 8 and scale 10, with
comparator offsets of +0.134 mV normal and +0.100 mV chopped, in 299 CPU s
(cpu_s_total). The tap session and its retakes took 184 CPU s of that.
The shorter sweep in more steps and the start from the plant's level-3
point at -40 C with the code switches turned over were therefore not
tried. A first run into build/signoff/cold4 gave the same figures, but its
second op at -40 C had the session name of the 27 C retake and overwrote
that retake's log, so the ops at -40 C now have names of their own.

The run without mismatch and samples 1 to 3 take no retake at slow_cold,
and in the same run they gave exactly the figures of note 11.27: outer
swing 0.6986 Vppd, level ratio 0.99213 after trim at codes 8, 7, 8 and
scale 9, de-emphasis 0.0000 and 6.359 dB at tap codes 0 and 7, VCC
current spreads of 0.0002 and 0.179 %, and level ratios after trim of
0.99477, 0.99198 and 0.99444 in samples 1 to 3. The run without mismatch
alone, `signoff sim signoff/lane.toml driver --corner slow_cold --samples
0 --out build/signoff/cold0`, met every driver row at slow_cold and printed
the same figures to the last digit, in 627 CPU s.

11.33 De-emphasis from the cascodes' currents
---------------------------------------------

Note 11.31 left the cause of the garbled names open: the trimmed tap
sessions saved the 24 collector currents of the main and tap cells'
switches (@q...[ic]) in their temperature sweep, and such a sweep garbles
a name. The de-emphasis now takes each cell's current from the drain
current of its cascode (@n...[ids] of xmc1 to xmc3 and xmt1 to xmt3),
which feeds the cell's switch and carries every trim or tap segment that
is on. The plant's swept sessions saved exactly these currents in every
run of note 11.29 and wrote whole names. The trimmed tap sessions now save
them too, and no session of the bench saves an HBT vector.

A cascode's current reaches the pads less the base currents of the
switch's clock and data pairs, so the figure differs from the one taken
from the collector currents by the difference of those losses between the
main and tap cells. The two runs below measured that difference on the
same codes as the collector-current runs of the README's table.

===========================  ==========================  ==========================
Figure                       tt                          slow
===========================  ==========================  ==========================
De-emphasis at tap code 7,   6.362 dB (run of note       6.376 dB (run of note
collector currents           11.27, build/signoff/       11.31, build/signoff/
                             drv_tt2)                    drv_slow0)
De-emphasis at tap code 7,   6.358 dB                    6.367 dB
cascode currents
De-emphasis at tap code 0    0.0000 dB                   0.0000 dB
Names put back               none                        none
Other driver rows and trim   unchanged to the last       unchanged to the last
codes                        printed digit               printed digit
CPU (cpu_s_total)            325 s                       1272 s, 15.3 minutes of
                                                         wall time
===========================  ==========================  ==========================

The runs were `signoff sim signoff/lane.toml driver --corner tt --samples
0 --out build/signoff/q_tt0` and `signoff sim signoff/lane.toml driver
--corner slow --samples 0 --out build/signoff/q_slow0`, side by side. At
slow no raw file held a garbled name, against nine names put back in
seven files in the run of note 11.31. The put-back of note 11.31 stays in
the bench as a guard: it prints each name it puts back and fails a file it
can't read.

The same slow run on a copy of the tree with
tests/faults/tap_companion_missing.patch applied (`signoff sim
signoff/lane.toml driver --corner slow --samples 0 --out
build/signoff/f_slow0` in that copy) wrote every name whole and gave a
supply_current_code of 2.866 % against the limit of 1 %, in 1332 CPU s,
so the fault is planted in CI again.

The `.ci/run` on commit efc3c05, the first with this bench, ended SIGNOFF
OPEN in 104 minutes. Its 24 driver runs, at each of the four corners one
without mismatch and five mismatch samples, printed no garbled name (none
put back, no file failed), and the runs without mismatch gave
6.358, 6.367, 6.356 and 6.321 dB at tap code 7 at tt, slow, slow_cold and
fast. Its faults check caught logic_one_polarity, main_source_units_high
and tap_companion_missing in 1723 s. doc/plots/level_ratio.png is drawn
from that run's driver bench.

11.34 Hot start at 105 C
-----------------------

At slow every operating point of the bench now starts at 105 C with each
HBT marked off, one `alter @q.NAME.qnpn13g2[off]=1` line per HBT of the
deck, from nodesets near its solution (kit and tool notes, section 2).
ngspice's reset drops every alter, so the lines follow each reset and
precede each analysis, the held transient's own operating point included.
The 27 C holds, the temperature sweeps of notes 11.19 and 11.25 and the
tap routes of notes 11.20 and 11.26 are no longer used at slow, and no
session at slow saves an HBT vector or writes a garbled name. Every held
point keeps its latch hold and its two checks. tt, slow_cold and fast
start as before. Each point starts from the state in the table below.

=====================================  =====================================================
Points at 105 C                        Nodesets and latch holds
=====================================  =====================================================
Plant, levels 0 to 3                   seed of note 10.1 at 105 C, as at the other corners
Plant, trim code points at level 0     the plant's held level 0, code switches set by the
                                       point's codes
Comparator ladder                      the plant's held level 3 and the comparator guess of
                                       note 11.11
Trip points                            the ladder point and the guess, as at the other
                                       corners
Trimmed levels and order settings      the plant's held point at the same level, code
                                       switches set by the point's codes
Tap points, plant and trimmed          the held point at tap code 0 (plant or trimmed level
                                       3), tap switches set by the code, the tap cells'
                                       nodes from the plant's held point at tap code 1
First plant tap point (tap code 1)     an op of the copy without self-heating at that code,
                                       a guess only
=====================================  =====================================================

A code switch is set by its code input and inverter at 0 or VDD and by
its on and off gates, which are exchanged where the point's bit differs
from the held state's. The nodesets are expressions of the deck's level
and code parameters, so one session holds all its points. The tap cells
carry no current at tap code 0. In the first form of the change, run
uncommitted into build/signoff/driver_slow0_first, their nodes were left
to Newton, and all three plant tap points and all eight trimmed tap
points fell to source stepping (39 and 123 CPU s). An op of
the copy without self-heating at tap code 1 still needs dynamic gmin
stepping (5 CPU s), but its state starts the heated point at tap code 1
by plain Newton, and that point's tap cell nodes start every other tap
point.

A held transient at 105 C read at its end did not give the figures of the
swept points. The near end settles within 100 ps of the latches' release,
but the far end and the die rail still show the transient's own operating
point, in which the latch nodes sat at their .ic values, because the
channel and the package feed answer the release only after a nanosecond or
more. The table below gives trimmed level 1 of the run without mismatch and
plant levels of mismatch sample 1, run by hand on the bench's decks.

=============================  ============  ============  ============  ============
Far end (mV)                   At t = 0      At 200 ps     At 4 ns       Op from the
                                                                         200 ps state
=============================  ============  ============  ============  ============
Trimmed level 1, no mismatch   -114.0629     -114.0629     -114.0783     -114.0783
Plant level 0, sample 1        -351.4775     -351.4775     -351.0401     -
Plant level 3, sample 1        +359.0583     +359.0582     +359.6765     -
=============================  ============  ============  ============  ============

The near end of sample 1 moved by up to 0.64 mV between t = 0 and 200 ps,
and its ratio before trim read 0.99081 at 200 ps against 0.99150 at 4 ns
and 0.99151 in note 11.27. Read at 200 ps, the run without mismatch gave a
ratio after trim of 0.99492 against 0.99501 and comparator offsets of
+0.554 mV against +0.568 mV, the trip deck holding the die rail 10 uV below
its settled value. Each held point at 105 C is therefore also solved as an
op from its exact end state, with every HBT off, and that op is the point
read. The op must lie within 1 mV of the held near end, or the run stops.
Every such op converged by plain Newton, in 1.2 to 4.4 CPU s with the
deck's load (156 CPU s for the 106 held points of the run without
mismatch).

A session with many held points kept every plot in memory, and each reset
then grew slower. The 84 trimmed points took 451 CPU s in the bench and
140 CPU s when run alone with `destroy all` after each point's write, so
every held session now destroys its plots after each point, at every
corner.

The bench prints stepped_points, the operating points that fell to gmin
or source stepping, counted over its sessions' logs, and cpu_children_s.
At slow, with and without mismatch, five points stepped, all in decks that
give only a guess: seed_wake (the copy's power-up, note 10.1), the copy's
op at tap code 1 (plant_taps_guess), and the comparator guess decks
(comparator_guess_ladder, one op, and comparator_guess_trips, two ops),
which have no nodesets and step at 27 C too. No held point, op or trip
point stepped.

The runs were made as follows, each `signoff sim signoff/lane.toml
driver` with the options given:

- `--corner slow --samples 0 -j 1 --out build/signoff/driver_slow0_second`
  on commit 0d35cc9, held points read at the end of the hold,
- `--corner slow --samples 0 -j 1 --out build/signoff/driver_slow0` on
  commit 4f1acd6, with the ops from the end states,
- `--corner slow --samples 5 -j 2 --out build/signoff/driver_slow5` on
  commit 7937899, with the plots destroyed, which ran the run without
  mismatch and samples 1 to 5,
- `--corner tt --samples 0 -j 1 --out build/signoff/driver_tt0` and
  `--corner slow_cold --samples 0 -j 1 --out build/signoff/driver_cold0` on
  commit 7937899.

The table below gives the run without mismatch at slow before the change,
from the `.ci/run` on commit efc3c05 (the README's table), and after it.

==============================================  ==============  ==============  ==============
Figure                                          efc3c05         0d35cc9         7937899
==============================================  ==============  ==============  ==============
Outer swing, far end, levels held (Vppd)        0.6879          0.6879          0.6879
Level ratio before trim                         0.99996         0.99996         0.99996
Level ratio after trim                          0.99501         0.99492         0.99501
Trim codes, cells 1 to 3, and scale             8, 7, 8, 9      8, 7, 8, 9      8, 7, 8, 9
Comparator offset, normal and chopped (mV)      +0.568, +0.568  +0.554, +0.554  +0.568, +0.568
Level pairs out of order, 20 settings           0               0               0
De-emphasis at tap code 0 (dB)                  0.0000          0.0000          0.0000
De-emphasis at tap code 7 (dB)                  6.367           6.367           6.367
De-emphasis reversals                           0               0               0
VCC current spread over held levels (%)         0.0014          0.0015          0.0014
VCC current spread over codes (%)               0.216           0.206           0.216
VCC current at level 0, trimmed (mA)            50.58           50.58           50.58
Worst VCE (V)                                   1.114           1.114           1.114
Worst forward base-collector voltage (V)        0.280           0.280           0.280
Worst reverse VBE (V)                           -0.084          -0.084          -0.084
Worst thin-oxide voltage (V)                    1.140           1.140           1.140
Ladder sum against the measured tap (mV)        5.93            5.94            5.93
Stepped points                                  -               5               5
CPU (s)                                         1390            552.5           390.8
==============================================  ==============  ==============  ==============

The CPU is cpu_s_total for efc3c05 and cpu_children_s for the others.
Commit 4f1acd6, without the destroyed plots, gave the figures of 7937899
to the last printed digit in 734.2 CPU s. The next table gives the
mismatch samples at slow, from note 11.27 (the bench of notes 11.25 and
11.26) and from the run on commit 7937899.

======  ===============  ===============  ===============  ===============  ========  =======  ========
Sample  Before trim      After trim       Codes and scale  Offsets (mV)     Stepped   CPU (s)  CPU (s)
        11.27, now       11.27, now       11.27, now       now                        11.27    now
======  ===============  ===============  ===============  ===============  ========  =======  ========
1       0.99151 0.99151  0.99072 0.99072  6, 7, 10, 8      -4.382, -1.849   5         653      112.7
2       0.99410 0.99410  0.99710 0.99710  9, 6, 8, 12      +1.832, +1.143   5         542      120.0
3       0.99455 0.99455  0.98913 0.98913  9, 7, 9, 10      +1.842, +2.093   5         959      111.9
4       0.99687 0.99687  0.99421 0.99421  10, 7, 8, 10     +1.632, +1.329   5         418      114.1
5       0.99154 0.99154  0.99606 0.99606  6, 9, 9, 8       -3.717, -1.920   5         795      117.6
======  ===============  ===============  ===============  ===============  ========  =======  ========

Every sample gave the codes and offsets of note 11.27 to the printed
digit. Without mismatch the run at slow takes 6.5 CPU minutes against its
line of 11 in the cost table, and a sample about 2 against 3.5. At tt
and slow_cold the run without mismatch gave every figure of the README's
table to the printed digit, and the same figures to six digits as on
commit 0d35cc9, in 186.1 and 308.8 CPU s against 242.4 and 357.7 before
the plots were destroyed. They printed 4 and 15 stepped points, the guess
decks above and at slow_cold also the 11 tap points. Fast was not run.
`signoff sim signoff/lane.toml driver --corner tt --samples 2 -j 2 --out
build/signoff/driver_tt2` on commit 7937899 gave sample 1 0.99311 before
and 0.99619 after trim, and sample 2 0.99401 before trim and CAL_FAIL, as
in note 11.27. Sample 2 printed its ratio before trim and cal_fail and
then failed, without a ratio after trim. signoff voids every figure of a
run that exits non-zero, so level_ratio_untrimmed reads as not measured
at that sample, while its printed figure stays in the run's command.log,
which benches/plot_levels.py reads. The samples took 63.5 and 60.7
CPU s.

The fault tap_companion_missing was run on a copy of commit 7937899 with
tests/faults/tap_companion_missing.patch applied (`signoff sim
signoff/lane.toml driver --corner slow --samples 0 -j 1 --out
build/signoff/fault_slow0` in that copy). Its supply_current_code was
2.866 % against the specification's limit of 1 %, in 391.9 CPU s, so the
fault is still caught at slow. The same fault on commit 0d35cc9 gave
2.869 % in 543.1 CPU s. With 3.1, 5.1 and 6.5 CPU minutes at tt,
slow_cold and slow and the 14.9 of the `.ci/run` on commit efc3c05 at
fast, the fault's rerun at four corners comes to about 30 CPU minutes
against its line of 43, fast not having been run with this bench.

Three points stay open. slow_cold still takes its tap points by gmin or
source stepping at -40 C (note 11.18), where the tap start of this note
was not tried. The comparator guess decks step at every corner. The ops
from the held points' end states take 156 of the 391 CPU s of the run
without mismatch at slow, and a held point read later than 200 ps, or
latch holds closer to the point's own state, were not tried in their
place.

11.35 Bias-off point on the extracted core
------------------------------------------

The thin-oxide check at fast takes an operating point with IREF at 0 and
the bias off. On the extracted output core it failed under KLU in the
`.ci/run` on commit 93404ac: gmin and source stepping failed on singular
matrices at nodes of the core, the support and the comparator, and the
transient operating point stopped with a time step too small at
xbias.xqref. The point starts from the held point's 891 nodesets, which
describe a biased stage. By hand, the same deck failed under KLU without
the nodesets too (16 CPU s), and converged under Sparse without them by
source stepping (111 CPU s). A point that fails under KLU is now solved
again under Sparse from no nodesets. `signoff sim signoff/lane.toml driver
--corner fast --samples 0 -j 1` then met every driver row at fast (outer
swing 0.7247 Vppd, de-emphasis 6.321 dB, code current spread 0.589 %) in
575.5 CPU s, with 17 stepped points.

12. Return loss
===============

The return_loss bench measures the differential return loss at the pads
against 100 ohm from 10 MHz to 5 GHz. The output stage runs on the bias
block with its decoupling, pad_esd on each pad, the channel and receiver of
the model parameter runs, and the level comparator wired to the pads as in
the lane (controls through 200 ohm, ref_sel 0, chop 0, scale 18, the
logic's reset code). The stage
holds level 0 with the 5 GHz clock stopped, and its operating point is
seeded as in the model parameter runs (section 10).

A plain operating point holds no latch, so each held point is the end of a
short transient with the 5 GHz clock static (note 12.7). The transient's own
operating point holds the 48 slice and post-cursor latch nodes of the output
stage with .ic at the seed's values for the level, and the run lasts 200 ps
with the comparator enabled. For the disabled state the same run goes on,
enable falls 50 ps later through its 200 ohm over 50 ps, and the state is
read 20 ns after that. The end state of each run seeds the AC analysis's
operating point as an exact .nodeset, and the AC analysis keeps that
operating point (`.option keepopinfo`). The bench reads PADP minus PADN at
the end of the held run and at the AC operating point, and stops when either
lies more than 50 mV from the seed's pads for the level held or when the
comparator's gated bias disagrees with its enable. The seed is the copy
without self-heating, within 5 mV of the heated pads at every corner run.

Each pad is driven through a bias tee from a 50 ohm port source, and the two
sources run in opposite phase. The tee's 10 mH choke keeps the channel and
receiver on the pad for the operating point, so the stage sits where it sits
in the lane, and its 10 uF capacitor passes the port for the AC analysis, so
the port sees the die alone. The AC sweep runs at 20 points per decade from
9.98 MHz to exactly 5 GHz. The return_loss program of measure/ forms the
differential impedance Zd from the pad voltages and port currents and
prints the smallest return loss in the band and its frequency, and the
capacitance per pad at 5 GHz taken from Im(1/Zd).

The return loss is smallest at 5 GHz at every corner. The table below
gives the figures of `signoff sim signoff/lane.toml return_loss --corner
CORNER -j 1 --out build/signoff/rl_CORNER` on commit 954f56d, run one corner
at a time, with the HBT-off start at 105 C of note 12.10 and the solver and
second start of note 12.11. The comparator state in run (enable low) and
the enabled state are both measured, and the row takes the worse. A seed
that fails its slice check is solved once more from a second start, and
only the disabled seed at tt takes one. The AC operating points are solved
under KLU at every corner. Every figure but the CPU time equals that of
the bench of notes 12.8 and 12.9 to the printed digit (note 12.10). Before
the held points the same bench gave 11.843, 11.015, 13.041 and 10.460 dB
at tt, slow_cold, fast and slow (after the change of note 5.14), and
before that change 11.262, 10.574, 12.598 and 9.875 dB.

========================================  ============  ============  ============  ============
Figure                                    tt            slow_cold     fast          slow
========================================  ============  ============  ============  ============
Return loss, enable low (dB)              11.843        11.015        13.041        10.460
Return loss, enable high (dB)             11.843        11.015        13.041        10.460
Capacitance per pad at 5 GHz (fF)         339.25        357.41        298.53        389.91
Zd at 5 GHz (ohm)                         77.2 - j40.5  78.8 - j47.5  76.8 - j32.7  74.2 - j47.7
PADP minus PADN, seed, level 0 (mV)       -382.8        -375.6        -389.4        -367.0
PADP minus PADN, end of held run,         -385.0        -377.5        -390.1        -371.2
enable high (mV)
PADP minus PADN, AC operating point,      -385.0        -377.5        -390.1        -371.2
enable high (mV)
PADP minus PADN, end of held run,         -385.1        -377.6        -390.2        -371.3
enable low (mV)
PADP minus PADN, AC operating point,      -385.1        -377.6        -390.2        -371.3
enable low (mV)
CPU time of the children (s)              175.5         76.0          65.4          48.5
Operating points that stepped             5             2             2             2
========================================  ============  ============  ============  ============

12.1 Bias tee parts
-------------------

With a 1 H choke and a 1 F blocking capacitor, the port check of the measure
tests read 349.95 fF per pad for a known 350 fF. Parts twelve decades apart
in admittance cost the AC solution its last digits. The tee now uses 10 mH
and 10 uF, which read 350.00 fF and shunt or load the port by less than
1e-4 at 10 MHz.

12.2 Operating point with the comparator disabled
-------------------------------------------------

With cmp_enable low in the seed, the copy's operating point needed dynamic
gmin stepping (about 100 CPU s at tt), and so did the heated point seeded
from it, which had run for about 4 CPU minutes when it was stopped. The AC
analysis solves its own operating point again, so every state paid this
twice. The likely cause is the one of note 6.8: with enable low the
comparator's tails carry no current and several of its nodes are defined
only by leakage. The seed now has the comparator enabled, which converges by
plain Newton at tt. The bench solves and checks both states in one points
run, and each state's point then seeds its own AC run. The disabled state
still needed dynamic gmin stepping in both runs (the points and ports runs
took 52 and 202 CPU s at tt).

With the comparator's bleeds (note 9.10) the disabled point solved from the
enabled seed passed the thermal limiter's NaN at tt, failed dynamic gmin,
true gmin and source stepping, and had run a transient operating point for
five minutes when it was stopped. Each comparator enable now has its own
seed (wake and seed runs of the copy with that enable), and the points run
seeds each state from the seed of its own enable. The copy with enable low
now converges by plain Newton at tt. The heated disabled point seeded from
it still needs dynamic gmin stepping in the points and ports runs at tt,
and passes the thermal limiter's NaN on the way, so some node of the
disabled comparator or of its control is still poorly defined. This is
open.

12.3 Level 3
------------

From the level 0 seed with its latches swapped, level 3 needed dynamic gmin
stepping with the comparator enabled. With the comparator disabled it
failed dynamic gmin and source stepping and fell back to a transient
operating point, and was stopped after about 5 CPU minutes. The AC analysis
of level 3 with enable high, seeded from its own checked point, failed
dynamic gmin, true gmin and source stepping. Where level 3 did run (enable
high at tt), it gave 11.2617 dB against 11.2616 and 11.2617 dB for level 0
with enable high and low, and 366.81 fF per pad in all three
(`signoff sim signoff/lane.toml return_loss --corner tt` with an earlier
form of the bench that held all four states in one session). A held level
mirrors the stage's state between the pads, and Zd does not change when the
pads are exchanged, so the bench measures level 0 only.

12.4 Comparator state
---------------------

The comparator hides its input transistors behind 5.2 kohm, so its state
barely moves the pad load. Enable high and low differ by less than
0.001 dB and 0.02 fF at every corner.

12.5 Run time
-------------

The table below gives the time of each run in CPU seconds, from the runs of
the table in section 12. The wake runs' initial points need gmin or source
stepping, as before. The seeds converge by plain Newton, apart from the
disabled seed at tt, which needs its second start (note 12.8). The held
run's own operating point converges by plain Newton at tt, slow_cold and
fast, and at slow only by true gmin stepping after dynamic gmin stepping
failed, as note 6.9 foresaw. Its .ic holds keep the latch nodes through the
stepping. The AC operating points converge by plain Newton from the held
runs' end states, apart from the disabled state at tt, which needs its
second start (note 12.9), and both states at slow, which need dynamic gmin
stepping and keep their level.

==================================  =========  =========  =========  =========
Run                                 tt         slow_cold  fast       slow
==================================  =========  =========  =========  =========
seed_wake, enabled                  18.8       62.6       68.0       16.2
seed, enabled                       8.4        7.3        7.8        25.0
seed_wake, disabled                 26.9       54.0       27.4       21.8
seed, disabled                      101.1      5.6        9.2        26.2
seed_wake, disabled, second start   17.2
seed, disabled, second start        114.9
held_level0                         26.9       24.5       26.5       674.2
ports                               159.4      19.9       24.1       374.2
ports, second start                 97.2
total                               570.8      174.0      163.0      1137.6
==================================  =========  =========  =========  =========

The held run at slow took 674 CPU s against 386 CPU s before, all of it in
the stepping of its own operating point, and the slow run as a whole took
19.0 CPU minutes (20.4 minutes on a shared machine). The bench's time-out
of 40 minutes is 2.1 times that CPU time.

12.6 Pad capacitance at slow
----------------------------

At slow each pad carries 429 fF at 5 GHz, against 381 fF at slow_cold, and
the return loss is 9.875 dB. With the conductance that the bench measures at
5 GHz (Zd of 69.0 - j46.9 ohm, or 100.9 ohm in parallel with 214.6 fF
across the pads), 10 dB needs at most about 422 fF per pad, so about 7 fF
per pad is missing. The plan allowed 400 fF for 55.2 ohm of rppd alone.

The table below splits the load into its parts at the level 0 pad voltages
of each corner's return_loss run, each part solved alone in a small ngspice
deck on that run's models (the pad pair's mean for pad_esd, and the PADP
side of one main and one tap switch, times three each, with their bases and
tail held at the run's levels).

=====================================================  =========  =====
Part (fF per pad at 5 GHz)                             slow_cold  slow
=====================================================  =========  =====
pad_esd                                                212.3      217.1
Termination rppd and the 40 fF wiring estimate         45.7       45.8
Level comparator                                       6.2        6.2
Three main and three tap switches                      104.6      111.1
Sum of the parts                                       368.8      380.2
Whole bench                                            380.7      429.2
Not accounted for                                      11.9       49.0
=====================================================  =========  =====

The parts alone move by only 11 fF from slow_cold to slow, while the whole
load moves by 48.5 fF. The conductance across the pads beyond the
termination's own is also about three times that at slow_cold (0.85 against
0.27 mS at 5 GHz). The parts were solved with ideal sources on the data
pairs' bases and tail. In the bench at slow the bases of the on data
transistors move by 6% of the differential pad voltage at 5 GHz and their
emitters by 5.7%, against 0.13% for the emitters of the switch alone, and
the voltage across the on transistors' collector resistance is 3.5 times
that of the switch alone (the ports deck of the slow run at level 0, enable
high, solved by hand at 5 GHz with every node written, against the switch
deck of the table). The remainder therefore sits in the switches through
their base drive and tail, which the parts alone leave out. A tee of 1 nF
and 1 mH in place of 10 uF and 10 mH gave the same 429.23 fF, so the figure
is not an artefact of the tee.

Two changes would each recover more than the missing 7 fF. The main
cells' data pairs could be Nx=3 in place of 4 (1.8 mA per unit at most,
under ICMAX of 3.5 mA), which saves about 15 fF per pad if the switch's
24.8 fF scales with Nx. The pad plate estimate could be 135 fF in place of
150 fF (a smaller pad), which saves 16.5 fF per pad at the wcs corner. The
first belongs to the output stage and the second to the pad.

The remainder came from incomplete switching of the data pairs at 105 C
(note 5.14). With the mux bases' swing restored and Nx=3 data pairs in the
main cells, each pad carries 389.91 fF at slow and the return loss is
10.460 dB, which leaves about 30 fF per pad for the extracted wiring before
the row's 10 dB. The pad plate estimate is unchanged.

12.7 Held points
----------------

ngspice applies .ic only in a transient's own operating point and .nodeset
only in the first iterations, so the plain operating points that this bench
used to take held no latch (design review, Review of the corners work,
CR9). Each held point is now the end of a short transient, as section 12
describes. At every corner run the enabled state's end lies within 5 mV of
the seed, and its AC operating point, solved from the end state, lies
within 0.05 mV of that end. Its own operating point converges by plain
Newton except at slow (note 12.5).

The disabled state is open at tt. The table below gives the attempts, each
with `signoff sim signoff/lane.toml return_loss --corner tt` or by hand on
the decks of that run.

=================================================  ==================================  ==================================
Attempt                                            Figure reached                      Why it fell short
=================================================  ==================================  ==================================
Disabled state from its own seed, latch nodes      dynamic gmin stepping failed, true  the disabled comparator, as in
held with .ic, 200 ps run                          gmin stepping still running after   note 12.2
                                                   8.3 CPU minutes, stopped
Seeded from the enabled run's end outside the      dynamic gmin stepping after 4 CPU   as above
comparator and from its own seed inside            minutes, stopped
Enable falling 50 ps after the enabled state's     held run by plain Newton, pads      the AC operating point from the
200 ps, read 20 ns later (the bench now)           -385.0 mV; AC operating point by    end state fell to gmin stepping
                                                   dynamic gmin stepping at +383.3 mV  and lost the latch state
AC operating point by hand, itl1 = 500             no convergence in 3.5 CPU minutes   Newton does not settle
AC operating point by hand, rshunt 1e8             dynamic gmin stepping               not the shunt on floating nodes
AC operating point by hand, gminsteps = 20         spice3 gmin stepping failed, then   no stepping keeps the latches
                                                   source stepping
AC operating point by hand, 1 Mohm on dec_a and    dynamic gmin stepping               not these two nodes alone
ls (diagnostic copy only)
AC operating point by hand from the enabled end    thermal limiter's NaN, dynamic      not the control nodes
state with 24 control nodes at disabled values     gmin stepping
=================================================  ==================================  ==================================

The check of the AC operating point caught the lost latch state: the
disabled AC point sat at the mirror of level 0, and the bench stopped with
an error. A hand run of the held deck to 200 ns at tt shows what stays
poorly defined once enable is low. At 20 ns the third pair and its mirror
(d3, c3p and c3n) still move by 4.5, 2.6 and 1.9 mV/ns, and at 200 ns the
decision gate's inner node dec_a and the ladder's source node ls still move
by 0.15 and 0.10 mV/ns. dec_a lies between two PMOS that are both off, and
ls between the ladder's cascode and sources, all off, so only leakage
defines them. The bench prints the largest move of any node over the last
ns of each held state (held_drift): for the disabled state 3.1 mV at
slow_cold, 4.2 mV at fast and 104 mV at slow, where leakage is largest,
and the AC operating point still came out at level 0 at all three. Note
12.4 found the two enable states within 0.001 dB of each
other at every corner, but the bench still measures both, and at tt it gives
no figure until the disabled comparator's operating point is found without
gmin stepping.

With the holds of note 9.13, which were not kept, the disabled state held level 0 at tt and
slow_cold, and the bench gives 11.843 dB at tt (250.9 CPU s) and 11.015 dB
at slow_cold (162.9 CPU s). At fast the seed and at slow the enabled AC
operating point then lost the latch state, so the bench stopped there
(same command at each corner, note 9.13).

12.8 Seed with the comparator disabled
--------------------------------------

The copy's operating point with enable low, which note 12.2 found by plain
Newton at tt, now falls to dynamic gmin stepping there. The stepping starts
at 1e-3 S on every node, which takes the output stage's latches off their
state, and it ends with xdut.ep1_p at +0.188 V against level 0, so the bench
stopped in its seed. The `.ci/run` on commit a0df9a7 stopped in the same
way, as signoff/pending records. It was reproduced with the comparator at
scale code 8 (`signoff sim signoff/lane.toml
return_loss --corner tt --out build/signoff/rl_tt_base`, 179 CPU s) and
again at scale code 18 with the same figure (first route of the tt run in
the table below), so the scale code plays no part in it.

The comparator's scale is now the reset code of the logic (18), read from
the comparator testbench in place of the old copy of code 8. The scale sets
only the ladder current, and the ladder is off with the comparator, so the
disabled seed was not expected to depend on it.

Where a seed's slice check fails, the seed is solved again with `.option
gminfactor=1e4`, which starts dynamic gmin stepping at 1e-6 S. Every
other seed of the four corner runs converged by plain Newton and took the
first route. The following table gives the disabled seed at tt, from the first route and
from the second start of the same run.

==========================  ===================================  ==========
Start                       Result                               CPU time
                                                                 (s)
==========================  ===================================  ==========
Dynamic gmin from 1e-3 S    xdut.ep1_p at +0.188 V, level lost   101.1
Dynamic gmin from 1e-6 S    level 0, pads at -382.79 mV          114.9
==========================  ===================================  ==========

The disabled seed's pads lie 0.02 mV from those of the enabled seed
(-382.77 mV).

12.9 AC operating point with the comparator disabled
----------------------------------------------------

With the seed of note 12.8, the held run reached both states by plain
Newton at tt, and the disabled state's AC operating point again fell to
dynamic gmin stepping and came out at the mirror of level 0 (+383.3 mV
against the seed's -382.8 mV), as in note 12.7. A first form of the
second start solved that state again with the stepping from 1e-6 S of note
12.8 and reached the same mirror, and the bench stopped (`signoff sim
signoff/lane.toml return_loss --corner tt`, 678 CPU s, run folder kept as
build/signoff/rl_tt_try1). The table below gives the attempts on that
run's second ports deck, each run by hand on one thread.

=================================  ==================================  ===================================
Attempt                            Figure reached                      Why it fell short
=================================  ==================================  ===================================
Dynamic gmin stepping from 1e-6 S  +383.25 mV, the same solution to    after a failed first step the
(gminfactor 1e4), 169 CPU s        eight digits                        stepping of ngspice returns to 1e-3 S
Spice3 gmin stepping from 1e-4 S   stepping failed, source stepping    a step on the way down failed
(gminsteps 6), stopped after       still running
about 5 CPU minutes
KLU, dynamic gmin stepping from    level 0, pads at -385.05 mV,        met
1e-3 S, 90 CPU s                   stepping completed
=================================  ==================================  ===================================

Under KLU plain Newton still fails, but the stepping keeps the latches. An
AC operating point that fails its pad check is therefore solved again in a
second ports run under KLU, with only the states that failed. The enabled
state at tt and both states at the other corners take the first route
under Sparse. At tt the two states then agree
within 0.0001 dB and 0.01 fF (11.8429 and 11.8430 dB, 339.254 and
339.248 fF), as note 12.4 expects, so the solver does not move the
figure. The bench prints the route of each AC operating point
(ac_route_STATE, 1 or 2).

12.10 Operating points at 105 C
-------------------------------

At slow the held run's own operating point fell to dynamic and then true
gmin stepping (674 CPU s), and both AC operating points to dynamic gmin
stepping (374 CPU s), so the slow run took 19.0 CPU minutes against 9.5 at
tt (note 12.5). ngspice starts every HBT that is not marked off at VBE =
Vcrit, and at 105 C with self-heating that start meets a NaN in the
temperature limiter, so no plain start converged there.

At 105 C every operating point of the bench now starts with each of its
549 HBTs marked off (195 in the output stage, 352 in the level comparator
and 2 in the bias block, one `alter @q.NAME.qnpn13g2[off]=1` line each),
from nodesets near its solution. The held run's own operating point starts
from the seed with the latch nodes held, and each AC operating point from
the held run's end state. reset drops the alters, so in the ports run the
lines follow each state's reset. The seed copy without self-heating is
woken at 105 C and its operating point is solved there from the woken
state with every HBT off, in place of the wake at 27 C and the temperature
sweep to 105 C. Every held point keeps its latch holds and its pad checks.

A first form of the change kept the seed's wake at 27 C. Both seeds'
operating points at 105 C then fell to dynamic gmin stepping (11.3 and
12.0 CPU s) and kept level 0 (run folder build/signoff/rl_slow_first).
Woken at 105 C, they converge by plain Newton in 3.5 to 3.9 CPU s, with
the seed's pads at -367.02 mV in both forms.

The bench prints stepped_points, the number of operating points of its
ngspice runs that fell to gmin or source stepping, and names each such run
(rl_stepped). At slow two remain: the own operating points of the two wake
transients (seed_enable1/seed_wake and seed_enable0/seed_wake). They start
from nothing, with no nodeset, so an off start can't help them, and they
step at every corner.

The table below sets the figures before the change beside those after it.
Before are the runs of the table in section 12 as it stood with the bench
of notes 12.8 and 12.9 (CPU time from note 12.5, the sum of its ngspice
runs), and a rerun of that bench at slow beside the runs after the change
(commit 7f3bbfd with only the print of cpu_children_s added, `signoff sim
signoff/lane.toml return_loss --corner slow -j 1 --out
build/signoff/rl_slow_before`). After are the runs of commit 954f56d
(`signoff sim signoff/lane.toml return_loss --corner CORNER -j 1 --out
build/signoff/rl_CORNER`), one at a time. The CPU time is cpu_children_s,
the operating system's account of the bench's children.

==============================  ==============  ==============  ==============  ==============
Figure                          tt              slow_cold       fast            slow
==============================  ==============  ==============  ==============  ==============
Return loss before (dB)         11.843          11.015          13.041          10.460
Return loss after (dB)          11.843          11.015          13.041          10.460
Capacitance per pad before      339.25          357.41          298.53          389.91
(fF)
Capacitance per pad after (fF)  339.25          357.41          298.53          389.91
CPU time before (s)             570.8           174.0           163.0           1137.6
CPU time, rerun before (s)                                                      364.3
CPU time after (s)              175.5           76.0            65.4            48.5
Operating points that stepped,                                                  5
rerun before
Operating points that stepped,  5               2               2               2
after
==============================  ==============  ==============  ==============  ==============

The figures agree to the printed digit at every corner, and the bench
prints each one digit further (10.4596 dB and 389.906 fF at slow, before
and after). At slow the pads at the seed, at the end of the held run and
at each AC operating point agree with the rerun before within 0.01 mV. In
that rerun the held run's own operating point fell to true gmin stepping
after dynamic gmin stepping failed (189.6 CPU s) and both AC operating
points to dynamic gmin stepping (135.6 CPU s), as in note 12.5. The CPU
times of note 12.5 were taken on a busier machine, and the same bench
took 364.3 CPU s at slow in the rerun where note 12.5 gives 1137.6. The
tt run of commit 5abcf65, which changed nothing at tt, likewise took
269.4 CPU s against 570.8. The cost table of the architecture's benches
section allows 10, 5, 3 and 3 CPU minutes at tt, slow, slow_cold and fast,
against 2.9, 0.8, 1.3 and 1.1 measured after the change.

12.11 Second starts and the solver at tt
----------------------------------------

At tt the disabled seed still loses level 0 on dynamic gmin stepping
(note 12.8, 59.2 CPU s in the tt run of section 12). Its second start is
now the same operating point solved from the same woken state with every
HBT off. It still falls to dynamic gmin stepping, but keeps level 0 with
the pads at -382.79 mV, as the start from 1e-6 S of note 12.8 did, in
9.6 CPU s against 55.4 CPU s for the wake and seed of that start (run
folder build/signoff/rl_tt_first on commit 5abcf65).

The off start is no general start below 105 C. As the first route of the
seeds, it was run by hand on the seed decks of the slow_cold and fast runs
of commit 096c735, where the plain start converges by plain Newton in 3.3
to 4.2 CPU s. The table below gives the results.

==========  ======  =========================================  =====================================  ========
Corner      Enable  Start                                      Result                                 CPU (s)
==========  ======  =========================================  =====================================  ========
slow_cold   high    dynamic gmin stepping failed, true gmin    latches balanced, pads at -0.005 mV    13.6
                    stepping
slow_cold   low     dynamic gmin stepping failed, true gmin    latches balanced, pads at +0.001 mV    13.8
                    stepping
fast        high    dynamic gmin stepping                      xdut.e1_p at +0.203 V against level 0  9.2
fast        low     dynamic gmin stepping                      level 0, pads at -389.41 mV            7.7
==========  ======  =========================================  =====================================  ========

On the ports deck of the tt run of commit 5abcf65, an off start after each
reset made both AC operating points fall to dynamic gmin stepping, where
the enabled one had converged by plain Newton, and the disabled one again
came out at the mirror of level 0 (+383.25 mV, 23.3 CPU s). The off start
is therefore kept to 105 C and to the seed's second start.

The ports deck with both states under `.option klu` (and the deck's own
rshunt of 1e10) was run by hand at all four corners on the ports decks of
the runs of commit 096c735 (5abcf65 at slow, whose ports deck is the
same). The table below sets it beside the bench's
figures under Sparse from the same runs, where at tt the disabled state
came from the second ports run under KLU of note 12.9.

==========  =========================================  ==================  ==================  ==================  ==================
Corner      AC operating points under KLU              Return loss, high   Capacitance, high   CPU under KLU (s)   CPU under Sparse
                                                       and low (dB)        and low (fF)                            (s)
==========  =========================================  ==================  ==================  ==================  ==================
tt          enabled by plain Newton, disabled by       11.8429, 11.8430    339.254, 339.248    62.4                80.9 and 56.9
            dynamic gmin stepping at -385.05 mV
slow        both by plain Newton                       10.4596, 10.4596    389.906, 389.902    8.8                 11.8
slow_cold   both by plain Newton                       11.0151, 11.0152    357.409, 357.395    7.8                 10.3
fast        both by plain Newton                       13.0406, 13.0406    298.534, 298.533    9.8                 10.2
==========  =========================================  ==================  ==================  ==================  ==================

Every figure equals that under Sparse to the printed digit at every
corner. KLU was thus measured on this deck at tt, slow, slow_cold and
fast, and the bench now solves the ports deck under KLU at every corner in
one run. The second ports run and the ac_route figures are gone. The
seeds and the held run stay under Sparse.

At tt five operating points still step: the two wake transients' own
points, the disabled seed's first route and its second start, and the
disabled state's AC operating point under KLU, which keeps level 0. At
slow_cold and fast only the two wake transients' points step.

12.12 AC operating point at tt with the scale code fingers
---------------------------------------------------------

In the `.ci/run` on commit 0ad84db, after the scale code fingers of note
9.15, the bench at tt stopped: the disabled state's AC operating point under
KLU came out balanced (+0.0 mV at the pads against the seed's -382.8 mV).
The same ports deck run by hand under Sparse held level 0 in both states
(-385.05 and -385.03 mV, 46 CPU s). A state that loses its level under KLU
is now solved again under Sparse in a second ports run, and a state lost
there too fails the bench. `signoff sim signoff/lane.toml return_loss
--corner tt -j 1 --out build/signoff/rl_tt_fix` then gave 11.843 dB and
339.25 fF per pad, as before the fingers, with the second ports run for the
disabled state (186.4 CPU s in all).

12.13 Pad capacitance at the largest tap code
---------------------------------------------

Every deck of the bench used to hold tap code 0, where the tap DAC's
current runs in the dummy load and the tap cells carry none. At higher
codes that current runs in the three tap cells, whose data pairs have
their collectors on the pads, and the pads' capacitance at 5 GHz rises
with it. The bench now runs its whole session (seeds, held points and
ports) once at tap code 0 and once at tap code 7, each from its own seed,
and rl_min_db takes the worst of the four states.

On the extracted core of commit 1102b2d the bench gave the figures below
(`signoff sim signoff/lane.toml return_loss --corner
slow,tt,slow_cold,fast -j 4 --out build/signoff/rl_base`, four corners
side by side on a loaded machine). The return loss at slow misses the
specification's 10 dB at tap code 7.

==========================================  ========  ========  =========  ========
Figure                                      tt        slow      slow_cold  fast
==========================================  ========  ========  =========  ========
Return loss, tap code 0 (dB)                11.214    10.058    10.453     12.220
Return loss, tap code 7 (dB)                11.167    9.980     10.409     12.201
Capacitance per pad, tap code 0 (fF)        366.78    410.23    383.66     331.30
Capacitance per pad, tap code 7 (fF)        368.73    414.68    385.17     332.05
CPU time of the children (s)                524.3     175.7     297.1      272.2
==========================================  ========  ========  =========  ========

The CPU times are those of four benches run at once beside layout runs.

Each tap cell's data pairs were two units (Nx=2) for at most 1.75 mA, a
density of 0.875 mA per unit against the main cells' 1.8 mA. They are now
one unit each, as densely run as a main cell's data units and within
ICMAX of 3.5 mA per unit. The twelve tap data transistors on the pads
then carry half the collector area, and with it half the collector-base
and collector-substrate capacitance and the part of the load that follows
the tap current. The drawn tap columns close in around the narrower pairs
(note 14.18), and the wiring on the pad nets falls from 57.55 and 56.89 fF
to 55.67 and 54.94 fF (padp and padn, summed from the merged extraction
that `make layout` writes). DRC and LVS are clean
(`signoff run signoff/output_stage.toml --only drc,lvs,pex`).

The table below gives the bench on the mended core, from the same command
with `--out build/signoff/rl_fix1` in the work tree of the mend, again four
corners at once. At slow the return loss at tap code 7 rises from 9.980 to
10.356 dB, and the capacitance that the tap current adds at slow falls
from 4.45 to 3.90 fF per pad.

==========================================  ========  ========  =========  ========
Figure                                      tt        slow      slow_cold  fast
==========================================  ========  ========  =========  ========
Return loss, tap code 0 (dB)                11.592    10.419    10.822     12.595
Return loss, tap code 7 (dB)                11.558    10.356    10.797     12.586
Capacitance per pad, tap code 0 (fF)        349.75    391.32    365.57     315.89
Capacitance per pad, tap code 7 (fF)        351.29    395.22    366.68     316.21
CPU time of the children (s)                311.1     151.2     239.0      227.5
==========================================  ========  ========  =========  ========

On the same core the skew bench (`signoff sim signoff/output_stage.toml
skew --corner tt,slow,slow_cold,fast -j 4 --out build/signoff/skew_fix1`)
gives 0.852, 1.154, 1.217 and 1.034 ps at tt, slow, slow_cold and fast,
against 0.970, 1.045, 1.163 and 0.825 ps before. The driver bench without
mismatch (`signoff sim signoff/lane.toml driver --corner
slow,fast,tt,slow_cold --samples 0 -j 4 --out build/signoff/driver_fix1`)
gives de-emphasis at tap code 7 of 6.358, 6.367, 6.328 and 6.321 dB and
a VCC current spread over codes of at most 0.588 %, as before to the
printed digit, and every other driver row met.

The `.ci/run` on commit 6facc93 gave the return-loss figures of the table
above to the printed digit, in 376.5, 166.8, 276.2 and 272.0 CPU s at tt,
slow, slow_cold and fast. The two sessions cost about twice the one at tap
code 0, and slow_cold and fast exceed their lines of 3 CPU minutes in the
cost table of the plan in that run. The `.ci/run` on commit 313c75b gave
the same figures in 2.7 CPU minutes at each, within those lines. In that run the model chose tap
code 7 at tt, where it chose 6 before, and every row of the lane held at
every corner (README section 2.1). Its first run, on commit 203f9cf,
stopped in the lane's model stage at slow_cold (note 10.18).

The output stage's block bench on the same tree (`signoff sim
signoff/lane.toml blk_output_stage --corner tt,slow,slow_cold,fast -j 4
--out build/signoff/blk_os_fix`) gives the main cascode at slow_cold
0.166 V of VDS against 0.238 V of saturation voltage, 0.001 V less than
before (signoff/pending), and no pad symbol error in 113 at any corner.

13. Crossed corners
===================

The locked corners move process, temperature and both supplies together.
Every block bench was also run once at the crossings in the table below,
which the specification's ranges allow (supplies 5% either way, -40 to
105 C, any kit corner of the MOS devices, rppd, cap_cmim and npn13G2). They
are defined in benches/crossed/crossed.toml, which includes the sign-off
configuration and adds only corners. It lies outside signoff/, so CI does
not run it. `make crossed` runs every block bench at every crossing, two
ngspice runs at a time, keeps the logs in build/crossed and prints one line
per run with its main figures. A run was made as
`signoff sim benches/crossed/crossed.toml BENCH --corner CROSSING`, and the
header of each run deck was checked for the kit libraries, temperature and
both supplies of its crossing. signoff takes the ESD diodes' corner from
the process corner (dio_ss or dio_ff).

================  =======  =======  ========  ========  =====  =====  =====
Crossing          Process  Temp     VDD       VCC       res    cap    hbt
================  =======  =======  ========  ========  =====  =====  =====
ss_cold_high      ss       -40 C    1.26 V    2.625 V   wcs    wcs    wcs
ff_hot_low        ff       105 C    1.14 V    2.375 V   bcs    bcs    bcs
ss_fast_passives  ss       105 C    1.14 V    2.375 V   bcs    bcs    wcs
ff_slow_passives  ff       -40 C    1.26 V    2.625 V   wcs    wcs    bcs
ff_cold_low       ff       -40 C    1.14 V    2.375 V   wcs    wcs    wcs
================  =======  =======  ========  ========  =====  =====  =====

The first four cross the locked corners' supplies, temperature and
passives. The fifth, ff_cold_low, aims at the headroom of the HBT stacks,
which is tightest at low VCC and -40 C where VBE is largest (section 4 of
Biotex architecture puts the mux-switch stack's worst case at slow_cold). ff
tails carry the most current from the bias block (104 uA per unit at fast
against 93 uA at slow_cold, note 2.1) and wcs rppd loads drop the most
across every load, so every drop in the stacks is largest there.

13.1 Results
------------

The table below gives the outcome of every run before any mend. A run
passed when it converged, worked and met its block's own budget. A failed
run gives the figure that failed.

======================  ================  ================  ================  ================  ================
Bench                   ss_cold_high      ff_hot_low        ss_fast_passives  ff_slow_passives  ff_cold_low
======================  ================  ================  ================  ================  ================
blk_clock_rx_cml        passed            passed            passed            passed            passed
blk_clock_rx_cmos       passed            passed            passed            passed            passed
blk_serialiser_cmos     thin oxide        passed            passed            thin oxide        passed
                        1.348 V                                               1.321 V
blk_level_shifter       passed            passed            passed            passed            passed
blk_serialiser_cml      passed            passed            passed            forward VBC       passed
                                                                              0.322 V
blk_gray_decoder        passed            passed            passed            passed            passed
decoder                 passed            passed            passed            passed            passed
blk_bias                passed            no operating      no operating      passed            passed
                                          point             point
blk_pad_esd             passed            passed            passed            passed            passed
blk_decap               passed            passed            passed            passed            passed
blk_level_comparator    passed            passed            passed            passed            passed
blk_output_stage        forward VBC       no operating      outer swing       forward VBC       main cascode
                        0.477 V (5.5)     point at tap 3    0.575 Vppd        0.482 V (5.5)     VDS 0.13 V
======================  ================  ================  ================  ================  ================

A figure marked (5.5) is the open fault of note 5.5, which every locked
corner shares.

The figures behind the table are given below, as the range over the five
crossings against the range over the four locked corners. The crossing
ranges come from the runs of the table above, before any mend. The locked
ranges come from the same benches at tt, slow, slow_cold and fast
(`signoff sim signoff/lane.toml BENCH --corner CORNER`), for the two
serialisers after the mends of notes 3.8 and 4.6. The CMOS clock duty at
the locked corners is that of section 2.3 of the Biotex README, and the
comparator's locked figures are those of notes 6.8, 9.3 and 9.6. The
output stage has a table of its own in note 13.5.

=========================================  ======================  ======================  ==============
Figure                                     Crossings               Locked corners          Budget
=========================================  ======================  ======================  ==============
CML clock duty, c5, c2g5, c1g25            49.73 to 49.93 %        49.71 to 49.94 %        50 +/- 2 %
CML clock receiver current                 3.74 to 3.97 mA         3.60 to 4.04 mA         6 mA
CML clock receiver forward VBC, worst      0.182 V                 0.170 V                 0.3 V
CMOS clock duty, five outputs              49.19 to 50.37 %        49.06 to 50.47 %        50 +/- 2 %
CMOS clock receiver current                0.56 to 0.69 mA                                 2 mA
Level shifter swing                        0.250 to 0.322 V        0.278 to 0.290 V
Level shifter delay                        181 to 282 ps           172 to 289 ps
Level shifter current                      0.31 to 0.34 mA         0.30 to 0.34 mA         0.4 mA
Level shifter thin oxide, worst            1.26 V                  1.26 V                  1.32 V
CMOS serialiser order errors               0 of 128                0 of 128                0
CMOS serialiser thin oxide, worst          1.348 V, 1.314 V        1.315 V                 1.32 V
                                           after note 4.6          after note 4.6
CMOS path, CK625M pin to CML crossing      0.448 to 0.766 ns       0.430 to 0.788 ns       0.4 ns spread
CML serialiser order errors                0 of 40                 0 of 40                 0
CML serialiser forward VBC, worst          0.322 V, 0.2985 V       0.276 V                 0.3 V
                                           after note 3.8          after note 3.8
CML serialiser current                     12.35 to 13.71 mA       11.93 to 13.54 mA       20 mA
CML serialiser tail VDS, lowest            0.448 V                 0.454 V
Gray decoder forward VBC, worst            0.281 V                 0.261 V                 0.3 V
Gray decoder current                       2.96 to 3.27 mA         2.86 to 3.23 mA         4 mA
Gray decoder swing (t1)                    0.202 to 0.240 V        0.213 to 0.229 V
Gray decoder delay spread over steps       3.6 to 8.8 ps           4.0 to 8.7 ps
Gray decoder tail VDS, lowest              0.469 V                 0.474 V
Decoder cells per level step               1 and 1                 1 and 1                 1
Bias unit, npn (three crossings)           97.8 to 99.2 uA         96.6 to 99.3 uA         100 uA
Bias unit, hv NMOS (three crossings)       96.7 to 102.0 uA        92.9 to 104.3 uA        100 uA
Pad capacitance at 2.5 V                   192.5 to 214.9 fF       182.0 to 222.5 fF       200 fF
Decap resonance                            275 to 305 MHz          275 to 305 MHz
Decap Q                                    0.87 to 1.12            0.87 to 1.11            near 1
Rail step for 1 mA, decap bench            1.66 to 1.79 mV         1.67 to 1.79 mV         under 3 mV
Comparator offset, normal and chopped      -0.15 to +0.15 mV       within 0.09 mV
Comparator ladder unit at code 8           116.1 to 144.3 mV       123.3 to 136.4 mV
Comparator ladder step                     0.92 to 1.36 %          1.04 to 1.34 %
Comparator pad load                        10.0 to 11.4 fF         10.5 fF (tt)            20 fF
Comparator current                         0.89 to 0.96 mA                                 1.5 mA
Comparator thin oxide, worst               1.314 V                                         1.32 V
Comparator forward VBC, worst              0.214 V                                         0.3 V
=========================================  ======================  ======================  ==============

The CMOS path is the longer of the rising and falling clock-to-output
delays of the CMOS serialiser from the CK625M pin plus the longer of the
level shifter's two delays at the same corner. Over all nine corners it
spans 0.430 ns (fast) to 0.788 ns (slow), a spread of 0.358 ns, so the
crossings do not widen it. The locked figures of the two serialisers were
taken after the mends of notes 3.8 and 4.6, which moved no delay by more
than 1 ps at the crossings where they were checked.

13.2 Bias block at 105 C with bcs rppd
--------------------------------------

blk_bias stopped at ff_hot_low and ss_fast_passives on its first analysis,
the bias-off operating point with IREF at 0, after the thermal limiter's
NaN and failed gmin and source stepping (note 2.9). Because ss_fast_passives
differs from the locked slow corner only in its rppd and cap_cmim corners,
and capacitors play no part in an operating point, the rppd corner alone
decides whether the point is found. The bench prints no figure at
either crossing. Every other block bench at those crossings converged with
the same bias block in its testbench.

A copy of the bench deck at each of the two crossings, run by hand with
ngspice, was given start values for the bias-off state: iref, vbn, vbcml
and the bias block's xcol, refcol, ydrain, cdrain, fsup and fcol at 0 V,
and its off and pgate at VCC. The point then passed the same NaN, failed
dynamic gmin stepping and converged by true gmin stepping, and the whole
bench ran. Its figures are given below against the locked corners.

==================================  ===========  ================  ================
Figure                              ff_hot_low   ss_fast_passives  Locked corners
==================================  ===========  ================  ================
npn unit (uA)                       99.25        97.44             96.57 to 99.27
hv NMOS unit (uA)                   101.8        98.43             92.94 to 104.3
Reference npn VCE, IREF on (V)      1.007        0.894             0.841 to 1.235
Follower VCE, IREF on (V)           0.909        0.738             0.618 to 1.107
vbn settling after IREF (ns)        500          552               425 to 677
vbcml droop, 30 mA step, peak (mV)  20.0         27.2              16.5 to 22.0
==================================  ===========  ================  ================

The failure therefore lies in the bench's start and not in the circuit.
The proposed fix is to add those start values to the bias bench, as a
.nodeset for the bias-off point. The peak droop of vbcml at
ss_fast_passives, 27.2 mV against 22.0 mV at slow, has no budget of its
own and is reported only. Neither the bias block nor its bench was
changed, because the bias block is being reworked.

13.3 Serialisers
----------------

Two blocks failed their own voltage budgets and were mended (notes 3.8 and
4.6). The CML serialiser's forward base-collector voltage rose with the
swing at ff_slow_passives, where ff tails and wcs rppd multiply. The CMOS
serialiser's thin-oxide voltage rose above 1.32 V at the two crossings with
VDD at 1.26 V and wcs passives, and by 30 mV more at ss_cold_high than at
the locked fast corner, because the slow devices restore a kicked node
later. The table below gives the failing figure before and after each mend
at its crossing.

=====================  ================  ==========================  ==========  ==========  ======
Bench                  Crossing          Figure                      Before      After       Limit
=====================  ================  ==========================  ==========  ==========  ======
blk_serialiser_cml     ff_slow_passives  forward VBC, worst          0.322 V     0.2985 V    0.3 V
blk_serialiser_cml     ss_fast_passives  output swing (ev)           0.2247 V    0.2205 V
blk_serialiser_cmos    ss_cold_high      thin oxide, worst           1.348 V     1.314 V     1.32 V
blk_serialiser_cmos    ff_slow_passives  thin oxide, worst           1.321 V     1.309 V     1.32 V
=====================  ================  ==========================  ==========  ==========  ======

Both mended blocks were run again at the four locked corners
(`signoff sim signoff/lane.toml BENCH --corner CORNER`), with the results
below.

==========  ==========  ====================  ==========  ==========  ====================  ==========
Corner      CML order   CML forward VBC       CML swing   CMOS order  CMOS thin oxide       CMOS tq
            errors      (before, after)       (ev)        errors      (before, after)       max
==========  ==========  ====================  ==========  ==========  ====================  ==========
tt          0 of 40     0.285, 0.266 V        0.259 V     0 of 128    1.265, 1.252 V        354.5 ps
slow        0 of 40     0.288, 0.267 V        0.252 V     0 of 128    1.204, 1.186 V        499.1 ps
slow_cold   0 of 40     0.280, 0.262 V        0.250 V     0 of 128    1.235, 1.202 V        485.3 ps
fast        0 of 40     0.295, 0.276 V        0.269 V     0 of 128    1.318, 1.315 V        254.2 ps
==========  ==========  ====================  ==========  ==========  ====================  ==========

The figures before are those of notes 3.7 and 4.5. The CML serialiser's
setup and hold figures at the locked corners (-10 to 0 ps and 10 to 20 ps)
lie in the range that the crossings gave before the change, and it made no
phase error at any corner.

13.4 Level comparator
---------------------

The level comparator met every budget of its own at every crossing
(table in note 13.1). Its worst thin-oxide pair, 1.314 V across
xdut.xgchn.xmp_i at ss_cold_high, keeps 6 mV to the limit, so the slow
devices at 1.26 V set the comparator's margin as they do the CMOS
serialiser's. The ladder unit at code 8 spreads over 116.1 to 144.3 mV,
against 123.3 to 136.4 mV at the locked corners, and the trim must bring it
onto the pad unit with the scale DAC. The table below estimates the scale
code that trim reaches at each crossing as 8 plus the distance between pad
and ladder units in ladder steps, with the pad unit read from the output
stage bench at the same crossing as one sixth of its level 3 minus level 0
at the pads. These pad levels are taken with the clock running and the tap
off, not held as in trim, so the codes are estimates.

==================  ================  ================  ==============  ================
Crossing            Ladder unit       Pad unit          Step            Scale code
==================  ================  ================  ==============  ================
ss_cold_high        141.4 mV          134.7 mV          1.35 %          4.5
ff_hot_low          119.7 mV          no figure         0.93 %          no figure
ss_fast_passives    116.1 mV          105.3 mV          1.04 %          -0.9
ff_slow_passives    144.3 mV          140.6 mV          1.12 %          5.7
ff_cold_low         139.4 mV          136.9 mV          1.11 %          6.4
==================  ================  ================  ==============  ================

At ss_fast_passives the estimate lies below code 0. The ladder unit must
fall by 9.3% to meet the pad unit, while 8 codes of 1.04% move it by 8.3%,
so the trim would stop at code 0 still asking for less and raise CAL_FAIL.
The pad unit falls there with the termination's share of the cell current
(note 13.5), by 18% from tt, while the ladder falls by 10%. The same
estimate at the locked slow_cold corner, from the output stage bench there
(pad unit 129.7 mV) and the ladder of note 9.3, gives code 4.8, where the
model's trim run reached code 2 (section 2.2 of the Biotex README). The
estimate therefore reads about three codes high, and the code at
ss_fast_passives is likely lower still.
The comparator was not changed. The fix proposed for the swing in note 13.5,
a main current that follows the inverse of rppd, would also hold the pad
unit, and the ladder, which copies a main cell, would follow it. Failing
that, the scale DAC needs about two more codes downwards. At ff_hot_low the
step is 0.93%, the smallest seen, and the pad unit is unknown because the
output stage bench stopped there.

13.5 Output stage
-----------------

The output stage bench ran at each crossing with the bias block, pads,
decap and channel, as at the locked corners. Its figures are given below.

========================================  ==================  ==================  ==================  ==================  ==================
Figure                                    ss_cold_high        ff_hot_low          ss_fast_passives    ff_slow_passives    ff_cold_low
========================================  ==================  ==================  ==================  ==================  ==================
Main cell current, trim code 8 (mA)       4.91                failed              4.88                5.13                4.90
Outer swing, far end, tap off (Vppd)      0.734               failed              0.575               0.773               0.732
Pad unit, (level 3 - level 0) / 6 (mV)    134.7               failed              105.3               140.6               136.9
De-emphasis at tap code 7 (dB)            6.32                failed              6.35                6.32                6.33
VCC current spread over tap codes (%)     0.10                failed              0.54                0.10                0.13
VCC current spread over levels (%)        0.026               failed              0.023               0.010               0.044
Symbol errors at the pads, of 113         0                   failed              0                   0                   0
Symbol errors far end, tap 0, of 113      15                  failed              15                  15                  15
Main source VDS, VDSAT (V)                0.39, 0.21          failed              0.33, 0.27          0.44, 0.20          0.33, 0.20
Main cascode VDS, VDSAT (V)               0.32, 0.23          failed              0.35, 0.30          0.34, 0.23          0.13, 0.24
Lowest pad voltage at tap 7 (V)           2.077               failed              1.923               2.042               1.818
Worst VCE (V)                             1.367               failed              1.186               1.343               1.383
Worst forward VBC (V)                     0.477               failed              0.367               0.482               0.442
Worst reverse VBE (V)                     -0.362              failed              -0.105              -0.336              -0.363
Worst thin oxide (V)                      1.262               failed              1.141               1.262               1.143
========================================  ==================  ==================  ==================  ==================  ==================

At ff_hot_low the bench stopped at its fourth operating point (tap code 3),
so it gives no figure there (see below).

Apart from the forward base-collector voltage, which is open at every
corner (last paragraph), the bench met its own budgets at ss_cold_high and
ff_slow_passives. It failed at the other three crossings: it did not
converge at ff_hot_low, the swing falls short at ss_fast_passives, and the
main cascode leaves saturation at ff_cold_low, which the locked slow_cold
corner turns out to share.

At ff_hot_low the operating point at tap code 3 did not converge, and the
bench stopped there with no figure. The operating points at tap codes 0 to
2 had passed the thermal limiter's NaN, failed dynamic gmin stepping and
converged by true gmin stepping. At tap code 3 true gmin stepping, source
stepping and the transient operating point failed as well, from the same
kind of guess with selft=0 (note 5.1). As at slow (notes 6.7 and 10.10),
the guess holds every thermal node at 0 K of rise while the heated devices
sit tens of kelvin above 105 C. The output stage and its bench were not
changed. The proposed fix is to seed each thermal node of the guess with
its device's own rise, as the lane bench does (note 6.7), or to reach tap
code 3 from the converged point at tap code 2 by stepping the tap gates,
as the tap-7 sweep of note 10.4 does.

At ss_fast_passives the outer swing at the far end is 0.575 Vppd, under the
0.65 Vppd that the specification sets for the slow corner, against
0.662 Vppd at slow (note 5.7). The main cells still carry 4.88 mA, more than
at slow, and the pads still read every symbol. The loss comes from the
50 ohm termination, which is rppd. At bcs and 105 C it takes a larger share
of each cell current from the channel and leaves less for the far end, and
the trim codes (plus or minus 8% of a cell) cannot make up for it. The
output stage was not changed. Two fixes are proposed: the main cells' tail
current can follow the inverse of rppd, from a bias reference that sets a
voltage across an rppd resistor, so that the product with the termination
holds over the res corner, or the main cells can be raised by about 13%
(5.65 mA at tt), which costs about 5 mW at tt and moves the stack and pad
levels at fast. The first keeps the ladder of note 9.3 tracking as well.

At ff_cold_low the main cascode sits at 0.13 V of VDS against 0.24 V of
saturation voltage, while the main source below it keeps 0.33 V against
0.20 V. The main tail (top of the cascode) is at 0.466 V, a little above
the 0.40 to 0.45 V that section 4 of Biotex architecture plans at
slow_cold. The cell still carries 4.90 mA, the swing is 0.732 Vppd and the supply current
spreads by 0.044% over the held levels, so the cascode's loss of output
resistance does not show in these figures, but the cell's source is no
longer shielded from the pad. The same bench at the locked slow_cold
corner (`signoff sim signoff/lane.toml blk_output_stage --corner
slow_cold`) gives 0.167 V of cascode VDS against 0.238 V, with the main
source at 0.306 V against 0.204 V and the tail at 0.472 V, so the cascode
is already out of saturation at slow_cold and the crossing takes a further
0.04 V from it. Note 5.7 gives the source's VDS at slow_cold but not the
cascode's, and this is the first record of it. A lower cascode gate
(vcas) would share the 0.45 V between the two devices, which leaves each
about 0.23 V, at the edge of saturation for both. The stack is about 0.1 V
short at this crossing, and the proposed fix is to take vcas from a replica
of the clock pair's emitter node, so that the cascode follows the top of
the stack, together with about 0.1 V more at the clock pair's base, which
note 5.5 shows to cost forward base-collector voltage. Note 5.15 records
a first attempt by another route, cascodes three times wider under a
wide-swing gate, which met the headroom in this bench (0.196 V against
0.158 V at ff_cold_low) but was taken back because the other benches lost
their operating points.

The forward base-collector voltage of the main cells' clock pairs exceeds
0.3 V at every crossing, as at every locked corner (note 5.5), and reaches
0.482 V at ff_slow_passives and 0.477 V at ss_cold_high (xdut.xm1.xqc_a),
the highest figures seen so far. The retiming buffers (up to 0.408 V) and
the tap cells' clock pairs (up to 0.356 V) follow the same pattern. This stays open under note 5.5 and is
not counted as a new failure. The far end reads 15 of 113 symbols wrongly
at every crossing run and at slow_cold alike. The bench reads the far end
with the tap off at a fixed phase and holds no limit on it, and the lane
judges the far end at the model's tap code, so this is not counted either.

13.6 Crossings after the corners work
-------------------------------------

The crossed runs of this section were made before the ladder current of
note 9.11, the latch holds of notes 10.11 and 11.19 and the comparator on
the lane's pads. Of the blocks those changes touch, only the level
comparator changed as a circuit, and its block bench was not run again at
the crossings. A run at ss_fast_passives (`signoff sim
benches/crossed/crossed.toml blk_level_comparator --corner
ss_fast_passives`) passed its 20 minute time-out in its ladder sweep, on a
machine loaded with eight other runs, and the runs at the other crossings
were stopped with it, so the comparator's scale range at the crossings
(note 9.8) is not known for the new ladder. The failures of note 13.1
stand as the project's pending keys crossed-outer-swing,
crossed-cascode-headroom, crossed-operating-points and lane-forward-vbc,
and the comparator's crossings as crossed-comparator.

13.7 Level comparator at the crossings after the ladder change
--------------------------------------------------------------

The comparator's block testbench was run again at each crossing on the
ladder of note 9.11 (main source units of 8.62 um, scale codes 0 to 31, reset
code 18) and the iteration limit of note 9.12. The runs were made one at a
time, as `signoff sim benches/crossed/crossed.toml
blk_level_comparator --corner CROSSING --out build/crossed/cmp_CROSSING`,
and the header of each run deck held the kit libraries, temperature and
supplies of its crossing. The CPU time is that of the whole command
(user and system time of the signoff process and its children).

The table below gives the figures. A run passed when the testbench ended
without an error and met the limits of note 13.1, which are repeated in the
last column. The column for ss_fast_passives holds the figures of the
testbench's first session, read from its log, because the run stopped
before the testbench printed anything (see below).

==================================  ==============  ==============  ================  ================  ==============  ==========
Figure                              ss_cold_high    ff_hot_low      ss_fast_passives  ff_slow_passives  ff_cold_low     Limit
==================================  ==============  ==============  ================  ================  ==============  ==========
Outcome                             passed          passed          time-out          passed            passed
Offset, normal and chopped (mV)     -0.025, +0.025  -0.150, +0.151  -0.125, +0.125    -0.025, +0.025    -0.050, +0.050
+3 unit tap at code 0 (mV)          337.2           291.8           280.5             351.5             340.0
+3 unit tap at code 18 (mV)         440.9           352.3           346.7             438.8             423.9
+3 unit tap at code 31 (mV)         514.9           395.4           393.3             501.4             484.0
Step, mean (% of the unit)          1.30            0.95            1.05              1.10              1.10
Step, least and greatest (%)        1.29, 1.32      0.94, 0.96      1.02, 1.08        1.09, 1.11        1.09, 1.11
Decision time, chop set (ns)        15.80           13.04           15.74, by hand    13.29             14.40
Decision time, chop clear (ns)      13.13           9.61            12.47, by hand    10.42             11.57
Pad load (fF)                       10.02           11.35           10.46             10.66             10.01           20
Supply current at code 18 (mA)      0.993           0.939           0.969             0.950             0.911           1.5
Supply current, highest code (mA)   1.045           1.032           1.064             0.994             0.954           1.5
Supply current, disabled (mA)       0.032           0.027           0.027             0.031             0.028
Worst forward VBC (V)               0.190           0.173           not run           0.167             0.168           0.3
Worst thin oxide (V)                1.315           1.165           not run           1.292             1.176           1.32
Worst VCE (V)                       1.122           0.900           not run           1.185             1.196           1.4
Worst reverse VBE (V)               -0.524          -0.307          not run           -0.507            -0.538          -1.0
CPU time (s)                        324             909             1154, stopped     341               509
==================================  ==============  ==============  ================  ================  ==============  ==========

At ss_fast_passives the run reached its time-out of 20 minutes (the
testbench's minutes in the sign-off configuration) and was stopped after
1154 CPU s. Its first session had ended, ladder, trip sweeps, pad load and
both disabled points included, and the decision-time transient had run for
about one minute. At ff_hot_low that transient took about a minute, so the
run at ss_fast_passives needed about 21 minutes. Every one of the 46
operating points and sweep starts of the first session fell to dynamic
gmin stepping, as at every crossing, but at 105 C each costs two to three
times as much as at -40 C. The decision times and device voltages at
ss_fast_passives were therefore not measured by the testbench, and the run
counts as failed. The transient deck that the testbench had written
(transient.sp in the run folder) was then run by hand with ngspice on the
run's start-up file, one thread, in build/crossed/hand_ss_fast_passives. It
ended without error in 78 CPU s and gave decision times of 15.74 ns with
chop set and 12.47 ns with chop clear, with the decision high before chop
was set, within the 76.8 ns that a comparison allows. The device voltages
of that run were not scanned.

The testbench was then run again at ss_fast_passives with its ladder and
trip sweeps in sessions side by side (note 10.13), with the same command.
It passed in 6.1 minutes of wall time (1424 CPU s over every session) and
gave the figures of the table's column again to the printed digit, with
decision times of 15.74 and 12.47 ns. Its device voltages were scanned:
worst forward VBC 0.211 V, thin oxide 1.189 V, VCE 0.865 V and reverse VBE
-0.331 V, each inside its limit. The comparator therefore works at every
crossing.

Every other crossing met every limit. The thin-oxide voltage at
ss_cold_high, 1.315 V across xdut.xgchn.xmp_i in the transient, again
keeps only 5 mV to the limit, as in note 13.4. The offsets lie within
0.15 mV, the largest at the two crossings at 105 C. They are of opposite
sign in the two polarities, so the middle of the two trip points lies
within 0.001 mV of the reference at every crossing (offset_midpoint_mv,
0.000 mV at ss_fast_passives from its session log).

The testbench prints no scale code. The span of the +3 unit tap from code 0
to code 31 is the range of held level 3 that trim can meet, 337.2 to
514.9 mV at ss_cold_high, 291.8 to 395.4 mV at ff_hot_low, 280.5 to
393.3 mV at ss_fast_passives, 351.5 to 501.4 mV at ff_slow_passives and
340.0 to 484.0 mV at ff_cold_low. The held level 3 at the crossings was not
measured in this work, so the code that trim reaches there, and its margin
to code 0 or 31, is not known. The pad units that note 13.4 took from the
output stage bench, before the changes of note 5.14 and with the clock
running, would all lie inside these spans. The ladder's fixed part now
sits at the bottom of each span, which meets the concern of note 9.8 if
the held level at ss_fast_passives is near that earlier estimate. A held
level 3 from the model parameter runs at each crossing
(`signoff sim benches/crossed/crossed.toml blk_model_params --corner
CROSSING`) would settle it and was not run.

13.8 Trim range at the crossings
--------------------------------

The driver bench was run without mismatch at each crossing to find the
held level 3 that the trim meets and the scale code that the logic reaches
on it. Each run was made as `signoff sim benches/crossed/crossed.toml
driver --corner CROSSING --samples 0 -j 1 --out
build/signoff/crossed_driver_CROSSING`, two at a time, and the header of
each run deck held the kit libraries, temperature and supplies of its
crossing. The held level 3 is the near-end level of the bench's ladder
point (level 3 at trim code 8 with the comparator on), read from the pad
sources of comparator_trips0.sp in the run folder. The plant line of the
run's cells.txt gives the same level within 0.04 mV. The outer swing is
the far-end figure that the bench prints at the logic's codes, and the
margins are those of the logic's scale code to codes 0 and 31.

The table below gives the outcome of each run.

================  ============  ==============  ===========  ========  ======  =======  =============================================
Crossing          Held level 3  Outer swing,    Codes,       cal_fail  Margin  Margin   Run (--out)
                  near end      far end         cells 1 to             to 0    to 31
                  (mV)          (Vppd)          3, scale
================  ============  ==============  ===========  ========  ======  =======  =============================================
ss_cold_high      397.4         0.7382          8, 8, 8, 10  0         10      21       build/signoff/crossed_driver_ss_cold_high
ff_hot_low        not measured  not measured    none         none      none    none     build/signoff/crossed_driver_ff_hot_low
ss_fast_passives  330.5         0.6140 at code  9, 8, 8, 14  0         14      17       build/signoff/crossed_driver_ss_fast_passives
                                8, not printed
ff_slow_passives  417.0         0.7746          8, 8, 8, 13  0         13      18       build/signoff/crossed_driver_ff_slow_passives
ff_cold_low       395.9         0.7354          8, 8, 8, 12  0         12      19       build/signoff/crossed_driver_ff_cold_low
================  ============  ==============  ===========  ========  ======  =======  =============================================

The logic trimmed with CAL_DONE at every crossing where the bench reached
its trim, and the three runs at -40 C ended without an error in 406, 642
and 600 CPU s (ss_cold_high, ff_slow_passives and ff_cold_low, user and
system time of the whole command).

At ss_fast_passives the logic set cell 1 one code up, which raises the
near-end level 3 by 0.9 mV on the plant line. The bench then stopped in
its trimmed tap points after 1120 CPU s, because tap1.raw, a held point at
27 C swept to 105 C, held the garbled vector name
'v(xdut.xs1.xl_e2.x' followed by stray bytes, the fault of note 11.29 at
slow. The outer swing at the logic's codes was therefore not printed. The
table gives the far-end levels at trim code 8 that the bench wrote to
levels_untrimmed.txt in the same run. These runs used the bench before note
11.31, which now puts such a name back, and ss_fast_passives was not run
again with it.

At ff_hot_low the bench stopped in its first held session, plant_start,
after 365 CPU s and before any figure. Its seed converged at 27 C and at
105 C by dynamic gmin stepping, but each of the ten held points at 27 C
taken from the seed's sweep start then passed the thermal limiter's NaN
and failed dynamic gmin, true gmin and source stepping, the last trouble
being at the bias block's reference npn (xbias.xqref). The bias bench
failed in the same way at this crossing (note 2.9). The bench was not
changed. The held levels at ff_hot_low were then taken from `signoff sim
benches/crossed/crossed.toml blk_model_params --corner ff_hot_low -j 1
--out build/signoff/crossed_model_params_ff_hot_low`, whose operating
points at trim code 8, swept from 27 C to 105 C, converged and gave level
3 at +368.5 mV at the near end and +342.3 mV at the far end (0.6845 Vppd
of outer swing). Levels 0 and 3 mirror each other to 0.001 mV. The plain
point at level 1 lost a latch (-0.2 mV) and was taken again as a held
point at -122.8 mV by true gmin stepping. That run then stopped in its
step transient at tap code 7, whose operating point failed every stepping
as the output stage's at tap code 3 does at this crossing (note 5.13),
after 2846 CPU s over its sessions side by side. The logic's code at
ff_hot_low is therefore estimated from that level and the ladder of note
13.7.

Note 9.11 puts the three-sigma spread of the code that trim reaches at
5.84% divided by the ladder step at the crossing, from 1.95% of sigma for
the ladder's source units and scale DAC together with cell 2. At the
locked corners this leaves 4.5 codes above code 0 at slow, 5.4 at
slow_cold and 4.0 codes below code 31 at fast. The table below applies the
same rule at the crossings. The scale code is the one at which the +3 unit
tap of the run's comparator.txt meets the held level 3, interpolated
between the two codes around it, and the step is that of the same two
codes in percent of held level 3. At ff_hot_low the tap is that of the
block testbench in note 13.7 (352.3 mV at code 18 and 395.4 mV at code 31),
which lies within 1.0 mV of the driver bench's tap at codes 0, 18 and 31
at the other crossings.

================  =======  ============  ===========  ==============  =====================================
Crossing          Scale    Step at the   Three sigma  Range at three  Margin
                  code     crossing (%)  (codes)      sigma
================  =======  ============  ===========  ==============  =====================================
ss_cold_high      10.5     1.43          4.1          6.4 to 14.6     6.4 codes above code 0
ff_hot_low        22.9     0.90          6.5          16.4 to 29.4    1.6 codes below code 31, estimated
ss_fast_passives  13.8     1.08          5.4          8.4 to 19.1     8.4 codes above code 0
ff_slow_passives  13.6     1.15          5.1          8.5 to 18.7     8.5 codes above code 0
ff_cold_low       12.1     1.17          5.0          7.1 to 17.1     7.1 codes above code 0
================  =======  ============  ===========  ==============  =====================================

The logic's code sits within 0.6 code of the interpolated one at the four
crossings that trimmed. Those four keep more margin than any locked corner,
so the bottom of the scale is not reached at ss_fast_passives, whose code
is 13.8 on the present ladder against the estimate of -0.9 on the earlier
one (note 9.8). ff_hot_low is left. Its ladder step is the smallest of any
corner and its code the highest, so on the estimate its three-sigma range
ends 1.6 codes below code 31, less than the 4.0 codes at fast, and the
logic's trim was not run there. The crossed-trim-range item
therefore stays open for ff_hot_low.

The table below gives the driver bench's other figures at the three
crossings at -40 C, where every row of the locked corners was met.

==============================================  ============  ================  ============  ===================================
Figure                                          ss_cold_high  ff_slow_passives  ff_cold_low   Limit at the locked corners
==============================================  ============  ================  ============  ===================================
Outer swing, far end, levels held (Vppd)        0.7382        0.7746            0.7354        at least 0.65 at slow and slow_cold
Level ratio after trim                          0.99999       1.00000           0.99998       at least 0.95
Comparator offset, both polarities (mV)         +0.086        +0.000            +0.055
Level pairs out of order, 20 settings           0             0                 0             0
De-emphasis at tap code 0 (dB)                  0.0000        0.0000            0.0000        at most 0.1
De-emphasis at tap code 7 (dB)                  6.324         6.321             6.338         at least 6
De-emphasis reversals                           0             0                 0             0
VCC current spread over held levels (%)         0.0003        0.0000            0.0002        at most 1
VCC current spread over codes (%)               0.114         0.099             0.155         at most 1
VCC current at level 0, trimmed (mA)            52.41         54.65             51.75
Worst VCE (V)                                   1.207         1.173             1.199
Worst forward base-collector voltage (V)        0.293         0.305             0.292
Worst reverse VBE (V)                           -0.377        -0.357            -0.376
Worst thin-oxide voltage (V)                    1.260         1.260             1.140
CPU time of the bench (s)                       400           636               593
==============================================  ============  ================  ============  ===================================

At ss_fast_passives and ff_hot_low every driver row (outer_swing,
levels_ordered, deemphasis_range, deemphasis_off, deemphasis_monotonic,
supply_current_data and supply_current_code) reads as not measured,
because the bench stopped. At ss_fast_passives the far-end swing at trim
code 8 is 0.6140 Vppd, under 0.65 Vppd, as crossed-outer-swing records for
blk_output_stage (0.575 Vppd, note 5.11). At ff_hot_low the model
parameter bench's 0.6845 Vppd meets it. The worst forward base-collector
voltage at ff_slow_passives is 0.305 V, on xdut.xs3.xb_e.xq_p over the
held points, above the plan's 0.3 V. No row reads the driver bench's
device figures, and at the locked corners they stay between 0.264 and
0.280 V (note 11.22). The thin-oxide figure of 1.260 V at the crossings
with VDD at 1.26 V is the supply itself, inside the 1.32 V limit.

14. Layout
==========

14.1 Placement by two numbers
-----------------------------

A first probe of the kit's device cells placed every instance at the
origin. KLayout reads pya.DTrans(x, y) with two numbers as a rotation code
and a mirror flag, not as a shift. Every placement now passes a DVector.

14.2 Via stack pads under their via arrays
------------------------------------------

The retiming slice failed M2.c1 to V4.c1 at each level-shift resistor,
where a row of three vias sat in the 0.8 um square pad of the via stack.
The pads are now sized from the via array, with 0.1 um beyond it on each
side.

14.3 Base line beside the emitter Metal2
----------------------------------------

A Metal2 line drawn on the base bar of a turned npn13G2 ended 0.235 um from
the device's own emitter Metal2, under the 0.24 um that M2.e asks beside a
line wider than 0.195 um. The base line is drawn 5 nm further out
(1.145 um from the device centre), and the collector line, widened to
0.3 um, grows outwards only.

14.4 Via positions off the 5 nm grid
------------------------------------

Via stacks spread evenly along the source bar of the 16-finger follower
transistor fell off the drawing grid. Their positions are rounded to 5 nm.

14.5 Via4 arrays of more than three rows
----------------------------------------

The Via4 arrays of five rows that join the Metal4 straps to the supply
rails broke V4.b1, which asks for a wider spacing in arrays of more than
three rows and columns. The arrays have three rows.

14.6 Supply rails of one net in separate bands
----------------------------------------------

The slice's vcc and vss each lie on several Metal5 rails across the tile.
Labelled on one of them, LVS found the first-row shift resistors and the
follower collectors on a separate vcc net. Metal4 straps now join the
rails of each net inside the tile, so the tile holds one net each.

14.7 Unequal loads on the p and n sides of the slice
----------------------------------------------------

The first slice routing loaded the two sides of several differential nets
unequally. Extracted by signoff's pex check on the tile alone (a
configuration under build/ with output_core_slice as its cell) on commit
e014678, the buffer output carried 6.92 fF on e_p against 9.45 fF on e_n,
the second even latch output 17.96 fF (p) against 15.55 fF (n), k3 17.87
fF (p) against 26.74 fF (n), and lc 78.79 fF (p) against 95.72 fF (n). The
causes were runs of a pair with different lengths and different
neighbours in the channels. The channel runs are now ordered so that each
side has the same neighbours, the two runs of a data pair cover the same
span, the k3 pair lies between two vbn runs, and the two stage rows take
the lc pair in opposite order. The same check on commit 2abe3dd puts every
pair within 3%: e 11.78 and 11.87 fF, second even latch output 21.02 and
21.59 fF, k3 27.00 and 27.05 fF, lc 89.26 and 87.85 fF.

14.8 Clock followers too close to their clock pairs
---------------------------------------------------

The first cell row placed each clock follower 0.3 um from the npn13G2 of
its clock pair. The pSD rings of the two device cells then broke pSD.b
(0.31 um) at all twelve followers. The followers now sit 0.5 um away.

14.9 Follower sources meeting across a slice edge
-------------------------------------------------

The follower sources at the outer ends of two neighbouring columns came
within 0.1 um of each other across the slice edge, and their Metal3 buses
broke M3.b. Each source now ends 0.5 um inside the outer edge of its
follower, and the data pairs of a cell close up to 0.6 um in the middle to
keep the main and tap columns inside their slice.

14.10 Overlapping via stacks of one net
---------------------------------------

A padp via stack of the termination overlapped the via stack of the
nearest main cell collector. Both were padp, but the two arrays together
left vias of odd size and spacing (V2.a to V4.a, V2.b, V3.b). Via stacks of
one net are now placed apart, never over one another.

14.11 Pad net capacitance of the cell row
-----------------------------------------

The first cell row, extracted alone by signoff's pex check (a
configuration under build/ with the row as its cell, commit 884fa0b), put
99.3 fF of wiring on padp and 118.2 fF on padn, against about 40 fF that
the return loss at slow allows for the drawn pad nets. The pad rails were
7 um wide, each collector reached its rail through a Metal1 strap, and the
emitter buses of the data pairs lay over the collector bars. The rails are
now 4.5 um wide, each collector leaves its bar on Metal2 only as wide as
its drop (2.7 um in a main cell, 1.2 um in a tap cell), and the emitter
buses stop clear of the collectors. The whole core, extracted by
`signoff run signoff/output_stage.toml -v` on commit 0249e92 and summed from
build/signoff/output_stage/netlists/output_core.spice, carries 72.4 fF on
padp and 78.1 fF on padn. The following table gives the largest parts on
that commit.

=====================================  ===========  ===========
Counterpart                            padp (fF)    padn (fF)
=====================================  ===========  ===========
vss (substrate)                        50.1         51.9
The other pad                          10.1         10.1
Emitter nodes of the six cells         10.2         10.1
vcc                                    0.8          4.7
=====================================  ===========  ===========

By the Metal5 coefficients of the kit's Magic extraction (7.1 aF/um2 of
area and 27.5 aF/um of edge), about 25 fF of each pad's share to vss is
the rail itself, 288 um of Metal5 under the six cells, more than half of
it at the edges. The rails must reach cells that span the three slice
pitches, so the drawn pad nets stay above 40 fF in this floorplan.
Narrowing the rails from 4.5 to 3 um took off another 5.7 fF on padp and
6.2 fF on padn in a trial run of the same check, but left the rails
further under the current they carry. This stays open.

14.12 Unequal pad nets from stacked rails
-----------------------------------------

With padp in the upper band and padn in the lower one, every padn
collector crossed under the padp rail, and the core on commit 844b0da
carried 71.3 fF on padp against 82.9 fF on padn (the same check). The
rails now change places at two column gaps, and the climbing rail crosses
the falling one on Metal3 in the gap between the bands. With the changes
at x = 51.85 um and x = 200 um (commit 0249e92) padn still carried 5.7 fF
more than padp, 4.7 fF of it to vcc from the termination's vcc strap,
which passes under the upper band. With the second change moved to
x = 251.85 um, padp runs in the far band under more collector width, which
offsets the strap. The same check on commit 96b335d gives 75.2 fF
on padp and 75.4 fF on padn.

14.13 Supply feeds beside the data lines
----------------------------------------

The first vcc feeds from the row up to the tiles ran 0.3 um beside the
Metal4 line of one input of each data pair. On commit 844b0da e1_p carried
10.2 fF to vcc against 2.6 fF on e1_n, and op1_p 8.3 fF against 2.6 fF.
The vcc feeds now run only on the slice edges, the mt ports run midway
between the tap pairs, and each pair's channel runs are drawn to one
length. On commit 0249e92 the p and n inputs of every switch pair agree
within 6% (e1 23.7 and 24.5 fF, o1 38.0 and 39.0 fF, ep1 27.2 and 25.8 fF,
op1 25.1 and 24.5 fF). The o inputs carry about 14 fF more than the e
inputs. The tile's o pins lie at its east edge, over the tap cell, so their
channel runs are about 50 um long against 3 um for e. The rest of the
difference was not broken down.

14.14 Tap follower loads missing from the drawing
-------------------------------------------------

The six cap_cmim loads of note 5.16 came into the schematic after the core
was drawn, so `make layout` stopped on an LVS mismatch (six cap_cmim
missing), and the finger merge did not know the device. Each tap follower
output now carries the kit's cmim PCell of 4.6 by 4.6 um, placed over its
follower source. The Metal5 bottom plate overlaps the vss rail of that row
and needs no feed of its own. The TopMetal1 top plate reaches the
follower's Metal4 output line through a Metal5 island just north of the
plate. The west follower (tc_n) and the east one (tc_p) carry mirrored
copies, alike in all three tap columns. Magic extracts w and l of 4.6 um,
LVS matches, and the finger merge passes cap_cmim through unchanged.

The skew bench on the extraction (`signoff run signoff/output_stage.toml
-v` on commit 692a690) gave the following spreads of the six cells'
switching times.

=========  ================  ================  =========
Corner     Rise spread (ps)  Fall spread (ps)  Skew (ps)
=========  ================  ================  =========
tt         0.185             0.971             0.971
slow       0.075             1.046             1.046
slow_cold  0.207             1.164             1.164
fast       0.344             0.827             0.827
=========  ================  ================  =========

On the falling edge the tap cells switch about 1 ps after the main cells
at every corner, against 0.45 to 0.50 ps on the schematic. The drawn tc
nets carry about 1.5 fF more wiring than the mc nets (30.3 against 28.5 fF
on slice 1), part of it the top plate's strap. The row's 2 ps is met with
about 0.8 ps to spare.

14.15 Pad net capacitance against the return loss
-------------------------------------------------

With the MIM loads drawn, the extracted core carried 75.2 fF on padp and
75.4 fF on padn (note 14.12), and the return-loss bench at slow gave
9.59 dB, under the specification's 10 dB. The pad nets were cut in five
steps, each signed off clean in DRC and LVS with the skew row met:

1. The pad rails moved from Metal5 (4.5 um) to TopMetal2 (3 um). Each
   collector climbs to Metal5 at its bar and drops on Metal5 to its rail,
   where TopVia1, a TopMetal1 pad and TopVia2 reach the rail. The bands lie
   8.05 um apart, just beyond the 8 um sidehalo of the kit's Magic
   extraction, so the rails themselves do not couple. The termination stays at its old height with
   TopMetal2 strips from its heads to the rails (note 14.16).
2. The near band lies over the collectors' via stacks, so a near
   collector needs no Metal5 drop, and the far band moves up with it.
   The rails are 2 um wide (TopMetal2's minimum) and the bar stacks 0.8 um
   high.
3. One twist in the middle column gap replaces the two twists. The
   termination moved from that gap into the first one.
4. The outer rail ends stop 0.95 um past the last TopVia2 on them.
5. The collector via stacks lie south of the bars, 0.5 um high, and the
   Metal2 on a bar stops 0.075 um short of its north edge, away from the
   emitter's Metal2.

The following table gives each step's wiring on the pad nets, summed from
the merged extraction that `make layout` writes, and the return-loss
bench at slow (`signoff sim signoff/lane.toml return_loss --corner slow
-j 1 --out build/signoff/rl_slow_STEP`). The pad capacitance is the
bench's pad_capacitance_level0_ff, in which the coupling between the pads
counts twice.

=====  =======  =========  =========  ============  ===========  =========
Step   Commit   padp (fF)  padn (fF)  Between (fF)  Bench (fF)   RL (dB)
=====  =======  =========  =========  ============  ===========  =========
0      692a690  75.22      75.42      10.09         435.64       9.593
1      2dff908  65.04      66.69      5.23          421.46       9.849
2      f59db49  61.95      61.85      4.00          416.21       9.945
3      fde034c  60.43      59.92      2.99          413.42       9.998
4      e2252cf  59.68      59.06      2.99          412.61       10.013
5      411baa5  57.55      56.89      2.81          410.23       10.058
=====  =======  =========  =========  ============  ===========  =========

The return loss at slow now meets 10 dB by 0.06 dB. The other corners were
not run. The pad nets lost 17.7 fF (padp) and 18.5 fF (padn) and the
coupling between them 7.3 fF, short of the 40 fF per pad that was aimed
for. On commit 411baa5 each pad carries about 37 to 40 fF to vss, 2.8 fF
to the other pad, 10.9 fF to the six cells' emitter nodes and 1.8 to
5.1 fF to vcc, the last where the near rail runs 4.9 um from the vcc
rail's Metal5.

Three parts set the floor. TopMetal2's edge term in the kit's Magic
coefficients (31.2 aF/um) exceeds Metal5's (27.5 aF/um), so the higher
layer saves only the area term, and 2 um rails over about 285 um still
take about 20 fF per pad. Each pad has twelve collectors, and in scratch
Magic runs on the flattened layout of commit e2252cf with the bar vias cut
(Via1 or Via4 over the bars, scripts not kept) the npn13G2 collector bars
with their emitter coupling took about 9 to 11 fF per pad and the bar via
stacks about 12 fF. By the same coefficients each TopMetal1 pad
under a rail adds about 0.3 fF. Moving the six switches together near the middle of the south edge
was not tried: with their followers beside them they span about 250 um
against 285 um now, worth about 2.5 fF per pad, and about 5.5 fF if the
followers moved above the switches. This stays open.

14.16 Termination head against a data pair's pSD
------------------------------------------------

In the first TopMetal2 drawing the upper termination load moved up with
the near band to 15.5 um, and its head's pSD came within 0.31 um of the
pSD of the nearest main cell data transistor (pSD.b at 144.47, 16.17 um).
The loads went back to their earlier height (commit 2dff908), and
TopMetal2 strips join their heads to the rails. Since commit f59db49 they
sit 2 um higher, at 6.5 and 13 um, still clear of the cells.

14.17 Pad net balance after the rail changes
--------------------------------------------

Each change of the rails moved the balance between the pads, because the
near rail runs close to the vcc rail and the far rail is reached through
the longer drops. With the near band over the collector stacks and padn
near in the middle section, Magic's extraction of the tree (the same
script that signoff runs) gave 60.92 fF on padp against 62.91 fF on padn.
With padp near in the middle section instead, commit f59db49 gives 61.95
and 61.85 fF. The single twist first gave 59.23 fF on padp against 61.59 fF
on padn with padn near in the west half. With padp near there, commit
fde034c gives 60.43 and 59.92 fF.

14.18 One-unit data pairs of the tap cells
------------------------------------------

With the tap cells' data pairs at one unit (note 12.13), the column
formulas moved each tap cell's base lines inward, and the west outer base
line of each tap cell came to lie over the main source's Metal4 port run
at 68.0 um in its slice. LVS found ms1 to ms3 joined to slice nets. The
port run now sits at 71.1 um, midway between the two west base lines of
the tap cell and still over the source's bus.

The collector bar of a one-unit npn13G2 is 0.24 um high against 0.44 um
above one unit. The Metal2 of a collector drop stops 0.075 um short of the
bar's north edge, clear of the emitter's Metal2 (note 14.15), so Via1
centred in the bar broke M2.c1 at all 36 vias of the tap cells. On a
one-unit bar Metal1 now steps 0.15 um south of the bar, and the vias
straddle its south edge with 0.055 um of Metal2 beyond them to the north.

14.19 Substrate ties of the main cascode and source
---------------------------------------------------

The latch-up rule LU.b asks that every part of the N+ Activ outside NWell
lie within 20 um of a substrate tie. The main cascode (44.3 um wide) and
main source (50.5 um wide) of each slice had one tie, by the main
column's follower sources, so the middle of the cascode's north edge and
the east part of the source lay farther: six parts in the three slices,
at (23.5, 59.09), (123.5, 59.09), (223.5, 59.09) and on the three
sources. The kit's LU.b deck passes a device once any part of it lies
within the 20 um, so the drawing passed the sign-off DRC with them.

A ptap1 strip now fills the 3 um gap between the two devices, across the
width of both, 0.29 um clear of both thick-oxide regions (TGO.b 0.27 um),
and Metal1 tabs join it to the source's even strips, which are vss. No
part of either device lies more than about 12 um from it. A KLayout script
outside the project, which sizes the ties by 20 um in the kit deck's
octagon steps and keeps what remains of the N+ Activ, found the six parts
on the old drawing and none on the drawing of the `.ci/run` on commit
624ee6b; it is not one of the project's checks. That run's DRC, LVS and
extraction passed, the wiring rose from 4373 to 4380 fF, the pad nets
stayed at 55.7 and 54.9 fF, and the clock skew at tt read 1.0341 ps
against 1.0340 ps on the old drawing (`signoff sim
signoff/output_stage.toml skew --corner tt`).

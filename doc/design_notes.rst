Design notes
============

Each entry is a failure met while the channel was built, with its cause and the fix. Figures are
from the schematic at tt unless named otherwise.

Well junction cannot be simulated with the kit's card
-----------------------------------------------------
The plan puts the kit's p-well to deep n-well junction
(sky130_fd_pr__model__parasitic__diode_pw2dn) on each nfet follower of biquad1 and the buffer,
anode on the p-well at the follower's source and cathode on the deep n-well at vdd, sized from the
well's area and perimeter. An earlier version of this note said that the card drew 30 uA. That was
wrong: the junction itself draws picoamps, and the 30 uA was an error of the solution.

The card holds a series resistance of 9e-10 ohm, which ngspice divides by the instance area read
in um2, so a 256 um2 well has about 3.5e-12 ohm between its terminal and the junction. The
operating point is right, but the transient is not. The deck tests/cases/pw2dn_junction.sp holds a
node at 0.603 V with 67 uA into 9 kohm, as a biquad1 follower source is held, and hangs the card
from it to vdd with 256 um2 and 64 um, at ff and 85 C (``ngspice -b tests/cases/pw2dn_junction.sp``):

- operating point: the node at 0.603 V, the junction at -6.1 pA;
- transient, settled from 1 to 2 us: the node at 0.724 V, and -13.4 uA through the junction.

The same deck at tt reads 1.8 pA in the operating point and 7.75 uA, with the node at 0.533 V, in
the transient. In the channel at tt the operating point put 55.9 uA in the biquad1 follower against
67.3 uA in its sink, and 61.6 uA in the buffer follower against 41.4 uA in its sink. Each stand-in
met the same fault:

- a 200 ohm spreading resistance between the source and the card;
- a zero-volt branch in its place, which was right in biquad1 but carried 16 uA in the buffer's
  transient;
- the pw2dn_defet variant, whose minr does not reach the area-scaled resistance;
- the solver options pivrel, pivtol, gmin, abstol, rshunt, reltol and vntol;
- KLU, whose operating point was right but whose transient still carried microamps, and which is
  not usable with .noise.

Fix, and what stays open: the junction is a capacitor to vdd whose value follows the card at the
corner. That is the card's area term sw_pw_dnw_cj and its sidewall term, each evaluated at 1.2 V
reverse. The result is 85 fF on each biquad1 follower (256 um2, 64 um) and 63 fF on each buffer
follower (182 um2, 54 um) at tt. The card's own voltage dependence is left out. Over the 75 mV of
signal a side its capacitance moves by about 1.4 %. Through the follower's 1/gm of about 500 ohm at
1.7 MHz, that gives a third-order term near -100 dB below the tone, far under the IM3 row. The
junction's leakage (picoamps) is not simulated. The diodes themselves are not back in the
netlists, so this repair of the design review is not done as asked; the review table says so.

Resistor card
-------------
The biquad resistors now use sky130_fd_pr__res_high_po_1p41, the card that Magic extracts from a
drawn 1.41 um bar. In the models that the runs load, this card is the generic res_high_po at
w = 1.41 um, so the resistance and the channel figures are unchanged. The kit's separate
description of the 1.41 um card carries body coefficients of -1.24e-4 /V and 2.41e-4 /V^2. At
75 mV a side they bound the resistors' third-order product near -100 dBc (the first-order term in
abs(V)) and -120 dBc (the quadratic term). The simulated card is linear, so the IM3 figure covers
the followers, switches and junction capacitors only. The bias block's filter resistor moved from
w = 1 um, which is not a drawn width, to res_high_po_0p69 at l = 103 um, which keeps about 48 kohm.

pfet follower size
------------------
The follower's gate capacitance of about 4 pF, comparable to C2 of biquad2, lifts biquad2's
stopband floor to -29.0 dB at tt and pulls its notch down to 2.95 MHz. A sweep of the follower's W
and L was run at tt, code 6, with the capacitors unchanged, by a script that is not kept:

.. list-table::
   :header-rows: 1

   * - W / L / fingers
     - gain
     - Q2 (fit)
     - floor at 30 MHz
     - notch
     - channel, 5 to 30 MHz
   * - 1000 / 1.5 / 50
     - 0.9885
     - 1.242
     - -29.0 dB
     - 2.95 MHz
     - 63.9 dB
   * - 800 / 1.0 / 40
     - 0.9834
     - 1.223
     - -31.1 dB
     - 3.58 MHz
     - 66.5 dB
   * - 500 / 0.8 / 25
     - 0.9766
     - 1.193
     - -32.4 dB
     - 4.01 MHz
     - 68.0 dB
   * - 400 / 0.6 / 20
     - 0.9671
     - 1.155
     - -33.5 dB
     - 4.31 MHz
     - 69.1 dB

A shorter follower buys up to 4.5 dB of floor and a notch 1.4 MHz higher, but its gain falls, and
with it the Q that biquad2 can reach. The channel row from 5 to 30 MHz holds with at least 13 dB of
margin at every size. W = 1000 um, L = 1.5 um, 50 fingers is kept. The ac bench prints each
section's floor and biquad2's notch. For that size it reads -29.0, -30.6 and -27.9 dB and 2.95,
3.46 and 2.63 MHz at tt, slow and fast (``signoff sim signoff/secaf.toml ac``, schematic).

Start-up judged against the operating point
-------------------------------------------
The start-up figure used the last 5 % of its own record as the final level, so a channel that
settled with a bias at zero current would still have passed. The deck now runs a second transient
that starts from the operating point with the reference present. The figure counts from the end
of the supply ramp until both outputs are within 5 mV, vbn and vbp within 10 mV, and the supply
current within 10 % of that record, and stay there. At tt this reads 7.18 us, set by the outputs.

pfet follower gain caps Q2
--------------------------
With the pfet follower at W = 400 um, L = 0.5 um and 65 uA, its output conductance (41 uS against
a gm of 1.04 mS) held the gain at 0.956. The damping term R1·C1·(1 - G) then limits Q2, which
peaked near 1.2 however far C1/C2 was raised. The follower is now W = 1000 um, L = 1.5 um at
100 uA, which gives a gain near 0.985. The supply rises by 70 uA, to 0.82 mW against 0.9 mW.

Block fits mislead the cascade
------------------------------
Fitting 1/H of each block to a second-order section, with equal weight on every point, put both
fitted Q values on target while the channel's -3 dB frequency was 657 kHz and its Butterworth
error 1.57 dB. The stopband points dominated the fit. The fit now weighs each point by its
relative error, and the capacitors are set on the channel response itself, with the transistor
channel in the loop.

Each section also carries the feedthrough of its follower (the floor 1/(gm·R1) and its notch),
whose zeros droop the passband and add phase lead. A fit with a numerator places the poles of
biquad1 near 826 kHz with Q 0.45 and those of biquad2 near 598 kHz with Q 1.32, and the zeros make
up the rest of the Butterworth shape.

biquad2 natural frequency off target
------------------------------------
Minimising the Butterworth error alone gave 0.20 dB at tt, but put the -90 degree point of
out2/out1 at 687 kHz at tt and 720 kHz at slow, outside 613.5 kHz ±10%. The low-Q biquad1 can
absorb most of the section placement, so many placements give a similar channel response. The
fit now also holds the -90 degree point of biquad2 at 613.5 kHz. The result is 0.097 dB of
Butterworth error and a biquad2 natural frequency of 613.4 kHz at tt, 643 kHz at slow and 595 kHz
at fast. The fit is a Nelder-Mead search over the nominal values at tt, now committed as
netlist/fit_banks.py (``make fit``); its result is netlist/trim_banks.csv.

First centring missed code 6
----------------------------
With the first bank values from the block fits, tt trimmed to code 6 at 599 kHz, a residual of
-2.3 % and a Butterworth error of 0.62 dB. The four nominal values are now fitted with the
generated banks and the real bias in place, and tt trims to code 6 at 612.1 kHz (-0.23 %).

Temperature of the trim run
---------------------------
ngspice ignores ``option temp`` after ``reset``, so the trim deck could not reuse the header of a
hot or cold run as it is. The trim deck rewrites the header's ``.temp`` and vdd lines to 27 C and
1.8 V and keeps the circuit text, so the mismatch draw equals that of the run which applies the
code.

Supply current rang in the start-up record
------------------------------------------
The first crossings run (``make crossings``, schematic) gave no start-up figure at sf, -40 C,
1.62 V and at ff with res and cap high, -40 C. In the ramp record the supply current alternated
between -380 uA and -528 uA from one 20 ns step to the next, while its mean equalled the static
current, so it never stayed inside the 10 % band. The outputs and biases had settled by 7.7 us.
This is the trapezoidal rule ringing on the supply branch. The deck now integrates with gear, and
the two crossings read 7.13 us and 7.66 us (``signoff sim crossings/secaf_crossings.toml startup``).

Extracted wiring of biquad2 moved tt to code 3
----------------------------------------------
The first channel run with biquad2 drawn and extracted (``signoff sim signoff/secaf.toml ac
--corner tt``, bank values fitted on the schematic) trimmed tt to code 3. At code 6 the -3 dB
point was 547.0 kHz (-10.8 %), the Butterworth error 1.36 dB, and the fitted Q of biquad2 1.167
against 1.248 on the schematic. Magic's extraction put these capacitances on each half of biquad2:

- 706 fF between x and out, beside the fixed part of C1 (20.8 pF);
- 713 fF from the switched top plates of C1's units to out, and 548 fF from them to x, which
  couple the units that the code leaves off;
- 256 fF from y to vss, 11 % of C2 (2.29 pF), and 119 fF from x to vss;
- 836 fF from out to vss, the bottom plates of C1, which load the follower and not the section.

Most of it is the metal5 tracks that run over each row of the arrays to the buses at the sides:
each crosses the metal4 top plates of the units of other nets, and in the small C2 units the
tracks and dummies are a large part of the capacitance. The extra C2 and the capacitance from x to
vss lower biquad2's Q, which lowers the -3 dB point more than the natural frequency alone.

Fix: the bank values are refitted on the extracted channel. netlist/fit_banks.py redraws biquad2
with ``make layout`` in every trial, and the layout script takes the square sides and switch
widths from the banks' netlist, so each trial is extracted with its own arrays. Only biquad2's two
banks were refitted (``make fit BANKS="secaf_trim_bank_c1q2 secaf_trim_bank_c2q2"``); biquad1 is
schematic and its wiring did not change. Two starts from the schematic values and from a first
estimate of the wiring sat at codes 3 and 5, so the run that counts started from 19.37 pF and
1.80 pF, the schematic values less the wiring estimated from the list above. Its best of 14
trials gives C1 20.01 pF and C2 1.751 pF in biquad2 (from 20.80 and 2.294 pF): tt trims to code 6
at 612.3 kHz (-0.20 %), with 0.094 dB of Butterworth error and biquad2's -90 degree point at
612.8 kHz (extracted biquad2, tt).

Re-centring on code 6
---------------------
tt was checked against the centre of code 6 after each change of this work, on the ac bench at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - tt at code 6
     - Action
   * - p-well junctions as capacitors from the card, res_high_po_1p41, follower size kept
     - schematic with estimated biquad2 wires
     - 612.1 kHz, -0.23 %, 0.097 dB
     - none: the circuit values did not change
   * - estimated wire loads of biquad2 dropped
     - schematic
     - 614.8 kHz, +0.21 %, 0.18 dB
     - none: within a tenth of a code
   * - biquad2 drawn and extracted
     - extracted biquad2
     - 547.0 kHz, -10.8 %, code 3
     - biquad2's banks refitted: 612.3 kHz, -0.20 %, 0.094 dB

Model fit with R1 free
----------------------
The first fit of biquad2's section took R1 C1, R2 C2, (R1 + R2) C2, A, G and the follower's gate
capacitance as free, with R2 known. It matched the block response within 0.03 dB up to 10 MHz,
but with C2 = 0.63 pF, R1 = 218 kohm and A = 289, far from the drawn parts, because several
placements of the gate capacitance and the damping give the same response. Without the gate
capacitance the fit could not follow biquad2 at all (0.77 dB off at 900 kHz, 1.5 dB at 5 MHz).
The fit now takes both resistors as known (R2 from the kit's card at the corner by an operating
point, R1 as R2 plus the source that drives the section) and fits C1, C2, gm, G and the gate
capacitance. At tt this gives C1 20.05 pF, C2 2.50 pF and cg 3.8 pF for biquad2, within 0.2 dB
of the block up to 5 MHz (``signoff sim signoff/secaf.toml model --corner tt``, biquad2
extracted).

Follower distortion from its static curve
-----------------------------------------
The third-order coefficient first came from a dc sweep of each follower's static curve. The model
then read -130.1 dBc for IM3 at tt, against -107.6 dBc from the transistors. Most of the product is
made while the follower carries the jammers' current into C1, which a static curve does not see.
The coefficient now comes from a two-tone transient of the channel: the complex product at each
block's output, less what arrived from the block before, over the product that the gate tones
make through the follower's transfer. The model then reads -108.9 dBc at tt.

Noise stretch row missed
------------------------
The channel met the noise row (160 uV) but missed the stretch row of 120 uV, with 148.3 uV at
slow and 85 C and 149.1 uV at the crossing ff with res and cap high, 85 C (biquad2 extracted).
The model bench splits the noise by source: at tt R2 of biquad2 gives 103 uV of the 127 uV,
because its noise reaches the output through (1 + sR1C1)/D, which peaks with biquad2's large C1.
The noise is set by kT/C, so it falls only with more capacitance at the same corner frequency.
Three changes were tried on the model fitted at tt, 85 C and 1.62 V (``make noise-scaling``, run
secaf-records, with the transistor figures of the channel run projected by the model's change):

.. list-table::
   :header-rows: 1

   * - Change, same follower currents unless named
     - Noise, model
     - Noise, projected
     - 5 to 30 MHz, projected
     - Power
   * - none
     - 138.6 uV
     - 148.3 uV
     - 60.6 dB
     - 0.823 mW
   * - biquad2's R1/R2 from 1 to 0.5, C1 and C2 solved again
     - 124.7 uV
     - 133.4 uV
     - 57.1 dB
     - 0.823 mW
   * - impedance of both biquads divided by 1.5
     - 116.9 uV
     - 125.1 uV
     - 55.9 dB
     - 0.823 mW
   * - impedance divided by 1.5, gm raised 1.5 times to hold the floor
     - 113.8 uV
     - 121.7 uV
     - 60.6 dB
     - 1.120 mW
   * - impedance divided by 2
     - 105.1 uV
     - 112.5 uV
     - 52.3 dB
     - 0.823 mW

Another split moves the noise from R2 to R1 and barely lowers it. Raising gm with the impedance
holds the floor 1/(gm·R1) but breaks the power row. Dividing the impedance at the same currents
meets the stretch row by the model but costs 8 dB of stopband floor, since A = gm·R1 falls with
R1.

Three changes were then built on transistors, each with the four banks refitted by ``make fit`` and
the channel run whole (``signoff run signoff/secaf.toml``), in a copy of the project. The first two
shorten the resistors of both biquads, with biquad2 drawn and extracted. The third, since biquad2's
R2 gives most of the noise, shortens biquad2's resistors alone and keeps biquad1 at 36 kohm for its
floor, with biquad2's follower at l = 1.0 to lower its cgs and so its floor; its banks need MIM
squares the layout script refuses, so biquad2 ran as its schematic, the layout key taken out of the
copy's configuration and the fit run without redrawing:

.. list-table::
   :header-rows: 1

   * - Figure
     - present (36 kohm)
     - impedance / 2 (18.0 kohm, l = 76.83 um)
     - impedance / 1.85 (19.4 kohm, l = 83.15 um)
     - biquad2 alone / 1.85, follower l = 1.0 (schematic biquad2)
   * - noise, worst (slow, 85 C)
     - 148.3 uV
     - 109.6 uV
     - 113.8 uV
     - 120.9 uV
   * - least rejection, 5 to 30 MHz (fast)
     - 60.6 dB
     - 51.8 dB
     - 52.7 dB
     - 59.4 dB
   * - IM3, worst (fast)
     - -103.1 dBc
     - -89.1 dBc
     - -90.6 dBc
     - -97.5 dBc
   * - Butterworth error at tt
     - 0.094 dB
     - 0.065 dB
     - 0.062 dB
     - 0.107 dB
   * - C1 and C2 of biquad2 at code 6
     - 20.01, 1.751 pF
     - 40.51, 3.431 pF
     - 37.66, 3.166 pF
     - 43.27, 3.674 pF
   * - largest MIM square
     - 21.5 um
     - 30.70 um
     - 29.60 um
     - 31.74 um

The first two meet the stretch row with every binding row held; the crossings were run for the first
(113.0 uV, least rejection 51.8 dB, ``signoff run crossings/secaf_crossings.toml``). Impedance / 2
needs MIM squares beyond the 30 um bound of the kit's generator, which clamps a larger side without
a message; the layout script now stops on such a side. At impedance / 1.85 the planted fault with
biquad1's follower body on vss no longer fails the Butterworth row (0.357 dB at tt, against
0.91 dB now), because the trim takes back most of the shift. The impedance is kept at 36 kohm for
its stopband margin: dividing it trades 8 dB of the 10.6 dB margin on the 5 to 30 MHz row, a
floor set by the followers' feedthrough, for a stretch row that gates nothing. The third holds the
stopband (59.4 dB) and every binding row (its planted faults were not run, since their build draws
the layout) but misses the stretch row by 0.9 uV at slow and 85 C: before the refit, with biquad2
drawn, it gave 115.6 uV at biquad2's Q of 1.20, and the refit brings Q back to 1.24 and the noise
with it. It also needs C1 of 43.3 pF, beyond the 30 um squares. The same change with l = 0.6 and impedance / 1.7 gave 121.3 uV before any refit
(``signoff sim signoff/secaf.toml noise --corner slow``), with biquad2's Q at 1.16 against 1.24.
Within the kit's 30 um squares, then, the stretch row is met only by lowering biquad1's impedance
as well, which takes the stopband floor with it. The stretch row stays listed as missed, with
113.8 uV as its best transistor figure of a channel that can be drawn.

Switch fingers fixed in the layout script
-----------------------------------------
The impedance trials refitted biquad2's C1 bank with switches of four fingers, but the layout
script drew the switches with the finger counts of the first banks, two for C1's bit 0 and one for
C2's. The extracted netlist then differed from the schematic in every switch of C1, which
``signoff sim`` does not compare, so a fit would have run on the wrong layout without a message.
The script now reads each bank's finger count of bit 0 from the banks' netlist. With the present
banks it draws the same layout as before (KLayout's layout comparison of the two GDS files reads
equal). Magic in batch also ends with status 0 after a Tcl error, so the script's stops now exit
with status 1.

Screened MIM plate capacitance in the extraction
------------------------------------------------
The kit's MIM generator contacts the whole top plate by default, with the contact and its metal4
over 100 % of the plate's width. Magic extracts that metal4 as capacitance to the metal3 bottom
plate, although the capm plate between them screens it. One unit drawn alone reads 41.35 fF on a
21.53 um C1 unit (4.4 %) and 3.96 fF on a 6.27 um C2 unit (4.8 %), and on the first drawing most of
the 681.6 fF between x and out of each half was this term. The banks were fitted on it.

Fix: the units are drawn with the generator's contact coverage at 3 %, metal4 reaches a top plate
only over its contact, and the straps between units cross the gaps between plates. The term falls
to 4.01 fF (0.43 %) and 1.04 fF (1.26 %) (``make mim-unit``). What remains is the fringe of the
contact strip's edges, and a C2 unit is already at the kit's minimum cut. Between x and out of
each half 67.7 fF remain (``signoff extract signoff/secaf_biquad2.toml secaf_biquad2``). The bank
values still carry the old term, so the redrawn biquad2 trims to code 7 at tt (631.4 kHz), code 2
at slow (647.6 kHz) and code 15 at fast (607.6 kHz) in ``signoff run signoff/secaf_biquad2.toml``
(extracted). The banks must be refitted to bring tt back to code 6.

Trim ties shorted the bit lines to vss
--------------------------------------
On the first redrawn layout, LVS found t0 to t3 shorted to vss while Magic's DRC read zero. The
strip outside each array had been sized from the height of the bank's switches alone. In C2 the
switches are 0.42 um wide, so the tie pfets, with their n-well and guard ring, are taller than the
switches. Each tie's gate via stack then landed on C2's vss bus. Metal of two nets that overlaps is
one net to Magic's DRC, not a violation. Fix: the strip's height counts the ties as well.

Buffer bias shorted to vss by its sink's gate bar
-------------------------------------------------
The first drawing of the buffer extracted (``signoff extract signoff/secaf_buffer.toml
secaf_buffer``) with vbn and vss as one net, while Magic's full DRC read zero. The vbn column
leaves the sink's lower gate row 1.5 um right of the device's centre, and the bar that joins the
gate contacts was drawn about the column rather than about the device, so its right end reached
the guard ring's metal1, which is tied to vss. Fix: the bar is centred on the device, and only the
column moves. The extraction then gives both followers with their bodies on their sources and
both sinks as two 15 um fingers each on vbn, and LVS matches.

Buffer p-well junction counted twice once extracted
---------------------------------------------------
The extracted buffer carries 120.3 fF from each output to vdd. In a scratch copy of the layout
with the deep n-well and the followers' p+ rings erased, which is not kept, the same term reads
59.8 fF. About 60 fF is therefore Magic's p-well over deep n-well capacitance, 120 aF/um2 on the
497 um2 of each isolated p-well. The testbench's junction stand-in (63 fF a follower at tt, sized
for 614 um2 and 118 um) comes on top of it, so a run with the extracted buffer counts the junction
twice. As drawn, each follower's p-well is 35.3 by 14.1 um (497 um2, 98.7 um). Beside the 2 pF
load the extra 60 fF does not move buffer_gain at 100 kHz (0.9846 at tt). Not fixed: the stand-in
must stay while the channel runs the buffer from its schematic, and has to go, or be cut to the
part that Magic does not give, once the extracted buffer is in the channel.

Junction stand-ins leave the testbench
--------------------------------------
The plan holds that Magic extracts no p-well to deep n-well junction, so the followers' junctions
were carried as capacitors, first in the block netlists and then, once the blocks were drawn, in
the testbench beside whatever netlist the run used (signoff refuses ideal elements in a drawn
block's schematic). Magic extracts no diode there, but it does give the junction's area and
perimeter capacitance: about 60 fF a buffer follower (above) and, in ``signoff extract
signoff/secaf_biquad1.toml secaf_biquad1``, 18.9 fF in all from each biquad1 output to vdd. With
every block extracted in the channel's configurations the stand-ins counted the junctions twice,
so they were removed from the testbench. Runs that still take biquad1 or the buffer from its
schematic, the leaf benches' neighbours and ``--schematic`` runs, now leave the junctions out, as
they leave out the wiring.

Switch finger pitch from generated widths
-----------------------------------------
The layout script takes the switches' finger pitch from the widths of generated devices. Taken
from one and two fingers it read 0.52 um against the true 0.48 um, because a one-finger nfet is
0.04 um narrower than the pitch predicts. The stripe straps of C1's switches then missed their
stripes and broke metal1 and metal2 spacing. The pitch is now taken from two and four fingers.

Floating free plate of an off trim unit
---------------------------------------
Each trim unit is a MIM from the bank's terminal a to its own node, with an nfet switch from that
node to terminal b. While the unit's bit is low, nothing but the switch's off junction and
leakage held that node, so its level was set by the jammers. On their negative peaks the node
went below vss, forward-biased the switch's drain junction and let its channel conduct, and the
charge so pumped moved the node's mean over tens of microseconds. The 100 kHz product then
depended on the signal's history, and did not settle within 60 us.

The fix is a tie in every unit: a pfet_01v8_lvt of W = 1 um, L = 0.5 um from the unit's node to
terminal a, gate on the unit's bit and n-well on a. It conducts while the bit is low and holds the
node at a's level, so the node follows a and stays above vss. While the bit is high its gate sits
at vdd. With 1.0 V jammers a rises at most 0.1 V above vdd (slow, 1.62 V), well short of the
pfet's threshold, so the tie stays off. It only has to hold dc against leakage, so it is small.
The switches keep their Ron x C (at most 2.33 ns, against 5.19 ns for
1/(2 pi x 50 x 613.5 kHz)).

The large-jammer bench (``signoff sim signoff/secaf_datasheet.toml jammer --corner CORNER
--samples 0``, biquad2 extracted) was run with the banks before the tie and with the tie. The
drawn biquad2 does not yet hold the ties, so in both runs its banks (c1q2, c2q2) are untied, and the
tie acts on biquad1's banks alone. The same bench with ``--schematic`` simulates biquad2 with its
ties.

.. list-table::
   :header-rows: 1

   * - Corner, banks
     - Code
     - IM3 at 0.3 / 0.6 / 1.0 V
     - Drift at 1.0 V
     - Least free plate, c1q1 / c2q1 / c1q2 / c2q2
   * - tt, no tie
     - 6
     - -94.3 / -76.7 / -69.3 dBc
     - 0.84 dB
     - -0.380 / -0.359 / -0.211 / -0.234 V
   * - tt, tie
     - 6
     - -95.2 / -82.8 / -72.8 dBc
     - 0.001 dB
     - 0.497 / 0.737 / -0.219 / -0.240 V
   * - slow, no tie
     - 1
     - -97.6 / -74.8 / -67.9 dBc
     - 1.23 dB
     - -0.454 / -0.379 / -0.275 / -0.261 V
   * - slow, tie
     - 1
     - -96.8 / -84.2 / -72.9 dBc
     - 0.001 dB
     - 0.488 / 0.720 / -0.288 / -0.273 V
   * - fast, tie
     - 13
     - -92.0 / -79.7 / -70.1 dBc
     - 0.001 dB
     - 0.506 / 0.748 / -0.181 / -0.160 V
   * - tt, tie, biquad2 schematic
     - 9
     - -95.6 / -83.3 / -73.5 dBc
     - 0.001 dB
     - 0.536 / 0.781 / 0.823 / 0.319 V
   * - slow, tie, biquad2 schematic
     - 4
     - -97.8 / -85.4 / -74.7 dBc
     - 0.002 dB
     - 0.534 / 0.778 / 0.951 / 0.243 V
   * - fast, tie, biquad2 schematic
     - 15
     - -92.1 / -79.8 / -70.2 dBc
     - 0.001 dB
     - 0.330 / 0.508 / 0.338 / 0.011 V

The drift is the change of the product between the 40 us windows that end at 100 us and at 140 us.
At code 15 no unit is off, so the bench watches the free plates in runs of their own at code 0,
where every unit is off. The wanted tone's gain moved by at most 0.021 dB without the tie and
0.012 dB with it. With the tie every tied plate stays above 0.01 V at every corner, and the
product at 1.0 V improves by 3.5 dB at tt and 5.0 dB at slow. Until biquad2 is drawn with its
ties, the datasheet's free-plate row fails on biquad2's untied plates (-0.288 V at slow).

Buffer sink under 1.0 V jammers at fs, 85 C, 1.62 V
---------------------------------------------------
The jammer record (``make jammer-record``, biquad2 extracted) meets the -55 dBc row at every
crossing, but at fs, 85 C, 1.62 V only by 2.3 dB: the product reads -93.1, -77.5 and -57.3 dBc at
0.3, 0.6 and 1.0 V, a rise of 20.2 dB over the last step where a third-order term gives 8.9 dB. The
same crossing at 1.98 V reads -72.4 dBc. A transient of that crossing at 1.0 V with the channel's
nodes saved (a deck that is not kept) puts out2 at 0.85 V and the output at 0.36 V at rest, and
the n output swings down to 0.10 V. The buffer's sink has 0.245 V of margin at rest there (the
crossings record), so it leaves saturation on the jammers' peaks and clips. The other followers
and sources keep their room in the same run. The nearest are biquad1's sinks, whose drains (out1)
fall to 0.27 V against a saturation voltage near 0.09 V. A change that moves out2 down, as
the design review proposes for the in-band signal range, takes the buffer's margin with it and
must be checked with the jammer record at this crossing.


Full scale at the low-supply crossings
--------------------------------------
The full scale is the 100 kHz input level, in V peak differential, at which THD (second to fifth
harmonic of the differential output) reaches 1 %. The full-scale bench finds it by bisection
between 0.2 and 1.6 V after trim. Before the change below it read 1.139 V at tt but 0.415 V at
sf, -40 C, 1.62 V, with biquad2 extracted (the runs are named under the last table of this
entry). There biquad2's pfet source leaves saturation first: out2 rests
at 1.338 V, 0.28 V under the supply, and the source keeps 0.194 V above its vdsat.

out2 is 1.1 V less the Vgs of biquad1's nfet follower plus the Vsg of biquad2's pfet follower, and
the output sits one buffer Vgs lower. The kit moves the pfet_01v8_lvt threshold by about 0.15 V each
way between sf and fs, against 0.027 V for the nfet_01v8_lvt, and the Vsg of the wide pfet follower,
in weak inversion, falls by 1.8 mV/K. Over the 1.62 V crossings out2 therefore spans 0.85 to 1.34 V,
and the output falls to 0.357 V at fs, 85 C, where the buffer sink keeps 0.245 V. Moving out2 down
alone trades sf, -40 C for fs, 85 C, since fs, 85 C read only 0.668 V. The room at both ends grows
only where the buffer's Vgs falls (a wider follower at less current), and the shift of out2 is then
taken from biquad1's Vgs. A narrower biquad1 follower raises its Vgs, and raising its current with
it keeps its gm, and with it the floor 1/(gm R1) and the follower's noise. biquad2 and its layout
are unchanged in every attempt.

Three changes were tried, each from the schematic of biquad2 with the banks as fitted on the
extracted layout, so tt trims to code 9 and the noise and Butterworth figures sit above those of
the extracted channel. They are compared with the same schematic before the change. The full
scale is from ``signoff sim crossings/secaf_crossings.toml full_scale --corner
sf_cold_low,fs_hot_low --samples 0 --schematic``, the rows from ``signoff sim signoff/secaf.toml
ac noise im3 selectivity step startup power --corner tt,slow,fast --samples 0 --schematic``.

.. list-table:: Full-scale attempts (schematic of biquad2)
   :header-rows: 1

   * - Figure
     - before
     - 1
     - 2
     - 3 (kept)
   * - biquad1 follower, a side
     - W 100 um at 65 uA
     - W 15 um at 65 uA
     - W 20 um at 100 uA
     - W 20 um at 100 uA
   * - buffer follower, a side
     - W 80 um at 40 uA
     - W 320 um at 20 uA
     - W 320 um at 20 uA
     - W 400 um at 15 uA
   * - full scale at sf_cold_low
     - 0.415 V
     - 0.633 V
     - 0.639 V
     - 0.639 V
   * - full scale at fs_hot_low
     - not run
     - 0.622 V
     - 0.612 V
     - 0.663 V
   * - biquad2 source margin at sf_cold_low
     - 0.194 V
     - 0.292 V
     - not run
     - not run
   * - buffer sink margin at fs_hot_low
     - 0.246 V
     - 0.225 V
     - not run
     - not run
   * - -3 dB frequency at tt, slow, fast
     - 606.7, 621.9, 617.0 kHz
     - 602.5, 651.7, 611.6 kHz
     - 607.0, 622.7, 617.2 kHz
     - 607.0, 622.8, 617.2 kHz
   * - trim code at tt, residual
     - 9, -1.11 %
     - 9, -1.80 %
     - 9, -1.07 %
     - 9, -1.06 %
   * - noise, slow, 85 C
     - 160.7 uV
     - 166.2 uV
     - 161.9 uV
     - 162.4 uV
   * - Butterworth error at tt
     - 0.610 dB
     - 0.901 dB
     - 0.596 dB
     - 0.599 dB
   * - least rejection, 5 to 30 MHz
     - 59.2 dB (fast)
     - 56.7 dB (fast)
     - 60.3 dB (fast)
     - 61.0 dB (fast)
   * - IM3, worst
     - not run
     - -103.4 dBc (fast)
     - not run
     - -111.2 dBc (fast)
   * - supply power at tt
     - 0.823 mW
     - 0.747 mW
     - 0.876 mW
     - 0.857 mW

The followers' Vgs and gm were first read from a lone follower at the models of each crossing (an
operating point, by a script that is not kept). The first attempt narrowed biquad1's follower at its
old current. Its gm fell from 1.58 to 1.04 mS at sf, -40 C, which cost 5.5 uV of noise at slow, 85
C, 0.29 dB of Butterworth error and 2.5 dB of stopband, so it was dropped. The second keeps
biquad1's gm near 1.56 mS by running 100 uA in W = 20 um, and spends the 72 uW that the buffer
saves. Its noise, Butterworth and stopband figures stay within 1.2 uV, 0.02 dB and 1.1 dB of the
channel before, but fs, 85 C fell to 0.612 V, because biquad1's Vgs there rises by 0.131 V against
0.101 V at sf, -40 C. The third takes the buffer to W = 400 um at 15 uA, whose Vgs at fs, 85 C is
0.362 V against 0.490 V before (ac bench, extracted biquad2), and balances the two ends. The
schematic rows of the third were run before the estimated well capacitors of the followers were
scaled to their new sizes. Every figure below is from the netlists as committed.

The kept change, every size of it:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - biquad1 followers xfp, xfn (nfet_01v8_lvt, L 0.5 um)
     - W 100 um, 10 fingers, 65 uA
     - W 20 um, 2 fingers, 100 uA
   * - biquad1 sinks xsp, xsn (nfet_01v8, L 2 um)
     - W 130 um, 4 fingers
     - W 200 um, 4 fingers
   * - biquad1 follower well (estimate)
     - 256 um2, 64 um
     - 128 um2, 48 um
   * - buffer followers xfp, xfn (nfet_01v8_lvt, L 0.5 um)
     - W 80 um, 8 fingers, 40 uA
     - W 400 um, 40 fingers, 15 uA
   * - buffer sinks xsp, xsn (nfet_01v8, L 2 um)
     - W 80 um, 2 fingers
     - W 30 um, 1 finger
   * - buffer follower well (estimate)
     - 182 um2, 54 um
     - 614 um2, 118 um

With biquad2 extracted, the kept change reads as follows at the corners of the specification
(``signoff sim signoff/secaf.toml ac noise im3 selectivity step startup power model --corner
tt,slow,fast --samples 0``). tt trims to code 6 with a residual of -0.22 % (612.16 kHz), slow to
code 1 and fast to code 13. The Butterworth error at tt is 0.095 dB. The -3 dB frequency lies
between 595.0 and 647.5 kHz after trim and between 588.8 and 649.4 kHz at the ends of supply and
temperature. Rejection at 1.7 MHz is at least 33.7 dB and from 5 to 30 MHz at least 62.4 dB. The
noise is at most 150.0 uV (slow, 85 C, against 148.3 uV before), IM3 at most -109.8 dBc,
selectivity at least 33.7 dB, overshoot at most 10.95 %, start-up at most 7.75 us, supply power
0.857 mW at tt, and the model's 1.7 MHz rejection within 0.07 dB of the transistors. At fs,
85 C, 1.62 V the buffer sink keeps 0.243 V (0.245 V before) with the output at 0.355 V, and at
sf, -40 C, 1.62 V the biquad2 source keeps 0.294 V with out2 at 1.238 V (``signoff sim
crossings/secaf_crossings.toml ac --corner fs_hot_low,sf_cold_low --samples 0``).

The full scale before and after the change, with biquad2 extracted, from ``signoff sim
signoff/secaf_datasheet.toml full_scale --corner tt,slow,fast --samples 0`` and ``signoff sim
crossings/secaf_crossings.toml full_scale --corner NAME --samples 0`` (the crossings at 1.98 V
were run after the change alone):

.. list-table:: Full scale (V peak differential) and THD at 0.6 V, extracted biquad2
   :header-rows: 1

   * - Point
     - Before
     - THD at 0.6 V, before
     - After
     - THD at 0.6 V, after
   * - tt
     - 1.139
     - 0.032 %
     - 0.909
     - 0.044 %
   * - slow
     - 0.659
     - 0.477 %
     - 0.790
     - 0.124 %
   * - fast
     - 1.091
     - 0.019 %
     - 0.969
     - 0.044 %
   * - sf_cold_low
     - 0.415
     - 4.53 %
     - 0.639
     - 0.616 %
   * - sf_hot_low
     - 0.689
     - 0.381 %
     - 0.923
     - 0.082 %
   * - fs_cold_low
     - 0.849
     - 0.061 %
     - 0.773
     - 0.146 %
   * - fs_hot_low
     - 0.668
     - 0.534 %
     - 0.664
     - 0.558 %
   * - ss_rclow_cold
     - 0.662
     - 0.453 %
     - 0.785
     - 0.125 %
   * - ss_rclow_hot
     - 0.911
     - 0.053 %
     - 0.856
     - 0.094 %
   * - ff_rchigh_cold
     - 0.910
     - 0.061 %
     - 0.917
     - 0.042 %
   * - ff_rchigh_hot
     - 1.022
     - 0.151 %
     - 0.949
     - 0.134 %
   * - sf_cold_high
     - not run
     -
     - 0.956
     - 0.025 %
   * - sf_hot_high
     - not run
     -
     - 1.014
     - 0.062 %
   * - fs_cold_high
     - not run
     -
     - 0.785
     - 0.130 %
   * - fs_hot_high
     - not run
     -
     - 0.691
     - 0.427 %

Every 1.62 V crossing now passes 0.6 V, the least being 0.639 V at sf_cold_low. The middle of the
range is given up for it: out1 sits 0.1 V lower, so biquad1's sink keeps 0.38 V at tt instead of
0.50 V, and the full scale at tt falls from 1.139 to 0.909 V. At the crossings that the noise row
reads hot, the noise is at most 150.7 uV (ff_rchigh_hot, 149.1 uV before, ``signoff sim
crossings/secaf_crossings.toml noise --corner NAME --samples 0``).

Search state lost with its plot
-------------------------------
The full-scale bench bisects inside one ngspice run. ngspice keeps a vector in the plot that made
it, so the THD computed after each transient was gone once the search went back to the const plot
to move its bounds, and the branch read nothing (``vector thd is not available``). The THD now
crosses ``setplot const`` and ``destroy all`` in a shell variable. Python reads every step's
written record again, and the bench stops if its THD and the search's lie on opposite sides of 1 %.

Ideal reference in the testbench
--------------------------------
The testbench fed iref from an ideal 10 uA source on the supply node. During start-up that source
drove the reference node to 1.39 V against 0.69 V at rest, and present during the supply ramp it
drove the node to 594 V and the run stopped, so the start-up bench could only bring the reference
in after the supply. A host's reference is a mirror with a compliance.

Fix: the testbench now holds a host reference, a 10 uA current into an nfet_01v8 mirror whose copy
feeds a pfet_01v8 mirror from the supply (W 60 um, L 2 um), so iref sees the compliance and the
output resistance of a long pfet and can never rise above the supply. The host's mirrors run from
the supply but are measured apart from SECAF's own pin (vdd_pin), and the power deck adds the
reference's current entering iref to that pin's current, as before. The start-up deck now runs
both orders, the reference 2 us after a 10 us supply ramp and the reference ramping with the
supply, against the same record from the operating point, and the figure is the slower of the
two.

Re-centring after the compact drawing
-------------------------------------
The compact biquad2 drops the screened MIM term and most of the wiring beside its banks, and the
full-scale change moved biquad1's and the buffer's followers, so tt trimmed to code 7 with 645.9
kHz at code 6 and biquad2's -90 degree point at 631.0 kHz. The banks were scaled by hand to a
starting point (biquad2's by 1.0285, biquad1's by 1.04) and refitted with ``make fit`` twice, 14
trials each (tt, biquad2 extracted). The fit kept C1 and C2 at 4.676 and 5.811 pF in biquad1 and
21.327 and 1.888 pF in biquad2: code 6 at 615.74 kHz (+0.37 %), a Butterworth error of 0.109 dB
and biquad2's -90 degree point at 617.7 kHz.

Body fault below the Butterworth row
------------------------------------
The planted slip that ties biquad1's follower bodies to vss read 0.91 dB of Butterworth error at
tt on the weak-inversion follower (W 100 um, 65 uA). With the follower at W 20 um and 100 uA,
kept for the full scale, its body transconductance is a smaller part of its gm and the source
sits 0.1 V lower, so the slip lowers the channel's gain by 1.2 dB and biquad1's fitted Q from
0.448 to 0.426. The trim takes back the 2.1 % drop of f3db, and the Butterworth error at tt is
0.343 dB, inside the 0.5 dB row (``signoff run signoff/secaf.toml``, faults, biquad2 extracted).
The slip's THD at 0.6 V stays at 0.14 % at slow. No row of the specification reaches it, so the
fault is kept and listed in signoff/pending as a miss. The follower was not weakened to catch it.
After the refit for both bandwidth modes the trimmed channel at tt carries 0.319 dB of Butterworth
error of its own, and the same slip reads 1.335 dB (``signoff run signoff/secaf.toml``, faults,
biquad2 extracted), so the row catches it again and the listed miss was removed.

Power-down current from the running channel
-------------------------------------------
A record that takes en low from the running channel does not give a power-down figure. With the
sinks and sources off, each follower keeps charging its output and the capacitors on it in weak
inversion, and the supply current falls roughly as the inverse of the time since the edge. At
fast (schematic, en falling at 20 us, in a copy of the power-down deck that is not kept) the pin
read 321 nA 5 us after the edge, 30 nA after 80 us, 5.1 nA after about 1 ms and 3.35 nA after
about 5 ms, so the figure was set by the window and not by the circuit.

Fix: the power-down deck starts its transient from the operating point with en low, where every
floating node already rests at the balance of its leakages. It averages the pin current from
1 ms to 2 ms and prints the change from the 100 us to 200 us window beside it. At fast that reads
3.19 nA with a drift below 1e-14 A, the value the record from the running channel approaches.

Mode-change settling judged against the record's own end
--------------------------------------------------------
The first mode-change bench took each output's final level from the last 5 % of its record, as
the step bench does. A test record that relaxes with a 100 us time constant moves less than 5 mV
over that window, so it passed as settled 60 us after the edge. The bench now also takes the
drift of each output over the last 20 us of its record (the mean of the last quarter less that
of the first) and stops when it exceeds 1 mV, a fifth of the tolerance. On the schematic both
outputs step by 2.3 to 3.2 mV when wide changes, both ways, and drift by less than 1e-8 mV at
the end, so the settling time is zero at tt, slow and fast. That run had only biquad2's switches.
With biquad1's half banks in and biquad2 extracted (``signoff run signoff/secaf_datasheet.toml``),
the outputs step by 33 mV from the narrow to the wide mode and by 378 to 402 mV back, when the
reconnected half banks take their charge from out1, and settle within 5 mV in 1.0 and 3.0 us at
worst.

Resistor halves in the layout script
------------------------------------
After R1 and R2 of biquad2 were split into series halves with a wide-mode switch across the first
half of each, ``make layout`` stopped with "no device xr1p", because the script read one length
for four whole bars. It now reads the length of all eight halves and the size of the four
switches from the schematic, and stops if they differ. The halves lie in two rows of six bars
that meet end to end in the band under the followers, both in the order dummy, P, N, N, P, dummy.
The lower row holds the first halves of R1 and the second halves of R2, so every pair meets across
the middle, where its mid node is a short metal1 join. With its contact heads and guard ring a
half is 82.6 um long, and the two rows take 168.9 um of the band against 164.3 um for the single
bars, more than the script's flat allowance of 20 um for the risers left. The check now counts
the risers' own room (14 um for six risers at a 2 um pitch), and the rows fit with 2 um to spare.

The switches stand in a row under the middle. Each one's mid node leaves its join on metal2, and
its far end (inp, inn, xn or xp) runs on metal3 over the half that the switch shorts and comes down
on metal4, so the block keeps its 445.7 by 232.1 um. Extraction
(``signoff extract signoff/secaf_biquad2.toml secaf_biquad2``) gives every half as
sky130_fd_pr__res_high_po_1p41 with l = 76.82, the schematic's card and length. At tt a pair reads
35.856 kohm against 35.885 kohm for one 154.86 um bar (operating point of the two cards in
ngspice). Against the drawing before the split, the wiring adds 13.3 to 13.9 fF to the in nodes
and 12.5 to 13.6 fF to the x nodes, and each mid node carries about 10 fF. The far-end wire puts
4.1 fF across each first half, and wide couples 0.8 to 1.1 fF into each mid node. These are wiring
capacitances alone, since the switches' junctions sit in their device cards. In ``signoff run
signoff/secaf_biquad2.toml`` (extracted) biquad2_f0 reads 615.8, 639.1 and 604.1 kHz at tt, slow
and fast, at codes 6, 1 and 13, against 617.7, 641.5 and 605.5 kHz at the same codes before the
split.

Mode switch off its model bin
-----------------------------
The first C2 mode switch of biquad1 was 40 fingers of 0.42 um (w = 16.8 um). In floating point
16.8/40 is 0.42000000000000004, which lies outside every bin of nfet_01v8 at l = 0.15 um, and
ngspice stopped with ``could not find a valid modelname`` for xm2p. The capacitor fit that was
running stopped on its fourth trial with a KeyError, because it read the figures of a failed bench.

Fix: 39 fingers (w = 16.38 um), whose quotient is exactly 0.42 um. A test holds the finger width of
every MOS of biquad1, biquad2 and the banks to its drawn value, and the fit now stops with the
bench's output when a figure it needs is missing.

Wide mode with equal half banks
-------------------------------
With biquad1's banks split into equal halves at the values fitted on the extracted biquad2, the
schematic at tt trimmed to code 7 (653.0 kHz at code 6), and the wide mode read 1142.5 kHz and
2.37 dB of Butterworth error against a 1227 kHz Butterworth. In the wide mode biquad2's Q fell
from 1.335 to 1.229 and its notch from 4.65 to 3.42 times its f0, while biquad1's f0 rose by 1.83
rather than 2 and its Q stayed at 0.459, because its wiring, its follower and the mode switches'
junctions do not halve.

Fix: the capacitor fit gained the wide mode's Butterworth error as a second term, and biquad1's
shares that stay in the wide mode became free values of the table. The values were found on the
schematic at tt by trials, each step set from the measured section responses with biquad1's and
biquad2's f0 and Q moved as ideal sections. The step that raised biquad2's C2 by 15 % overshot
(Q2 1.160, code 5, 1.60 dB) and was halved. The trials ended at C1 and C2 of 6.157 and 5.915 pF
in biquad1, with shares of 0.385 and 0.399, and 19.03 and 2.234 pF in biquad2 (0.332 dB narrow,
0.191 dB wide). From there ``python3 netlist/fit_banks.py --schematic --trials 24`` kept C1 and C2
of 6.247 and 5.899 pF in biquad1, with shares of 0.381 and 0.400, and 19.433 and 2.246 pF in
biquad2. It puts code 6 at 610.83 kHz with 0.136 dB of Butterworth error and the wide mode at
1219.5 kHz with 0.240 dB, so in the wide mode biquad1 runs at 1593 kHz with a Q of 0.500 and
biquad2 at 1258 kHz with a Q of 1.140.
Because the b half of C1 now holds 62 % of it, its mode switch is sized for ron x c at code 15
under half the trim switches' target (1.25 ns) rather than a quarter. These values are fitted on
the schematic, and the extracted biquad2 still needs its own fit (``make fit``).

Refit of both modes on the extracted biquad2
--------------------------------------------
The schematic values above moved biquad1's narrow-mode Q to 0.510. biquad1's own layout will be
judged on that Q against 0.426 to 0.471 (0.4485 within 5 %), and the trim cannot move it, so the
fit's cost gained a third term that holds biquad1's narrow Q near 0.4485 (2 % of it costs as much
as 0.1 dB). The fit was then restarted from the last values fitted on the extracted biquad2 (4.676,
5.811, 21.327 and 1.888 pF, section totals) with the schematic shares of 0.381 and 0.400.

With those totals held and the shares alone free (``python3 netlist/fit_banks.py
secaf_trim_bank_c1q1_split secaf_trim_bank_c2q1_split --trials 12 --step 0.06``, biquad2
extracted), the narrow mode stayed at 0.123 dB but the wide mode did not get below 0.516 dB: the
response rose 0.45 dB above Butterworth near 800 kHz and fell 0.5 dB below it from 1.5 to 1.8 MHz,
because biquad2's Q falls from 1.27 to 1.18 in the wide mode and biquad1's two shares can set its
wide f0 and Q but not biquad2's. With every value free (``python3 netlist/fit_banks.py --trials 24
--step 0.04``) the fit traded the two modes by lowering biquad2's C1. Its best cost was trial 9
(0.364 dB narrow, 0.199 dB wide, code 6 at -1.25 %). Trial 23 was kept instead, because it
centres code 6 within 0.1 % and leaves both Butterworth rows the same margin: C1 and C2 of 4.743
and 5.932 pF in biquad1 with shares of 0.385 and 0.390, and 20.502 and 1.855 pF in biquad2. At tt
(``signoff sim fit/secaf_fit.toml ac ac_wide --corner tt --samples 0``, biquad2 extracted) code 6
reads 612.92 kHz (-0.09 %) with 0.319 dB of Butterworth error, biquad1 at 784.1 kHz and Q 0.448,
biquad2 at 630.5 kHz and Q 1.259, and the wide mode 1227.9 kHz with 0.317 dB, biquad1 at
1788.7 kHz and Q 0.454, biquad2 at 1238.5 kHz and Q 1.178. The banks' code table was then read
again from the redrawn biquad2 (``make bank-law``).

Large-jammer product after the refit
------------------------------------
After the refit for both modes, ``make jammer-record`` (biquad2 extracted) reads the 100 kHz
product with jammers of 1.0 V peak differential each at -52.0 dBc at fs, 85 C, 1.62 V, against
-57.6 dBc in the record made before the wide mode, so the -55 dBc level falls to 0.94 V at that
crossing. Every other crossing stays at -64.0 dBc or below, and the jammer_im3 row holds at tt,
slow and fast (-74.6, -69.8 and -75.6 dBc). The product rises 22.6 dB from 0.6 to 1.0 V there, so
it comes from clipping, not from a third-order term. Replacing biquad1's C1 mode switches with
1 ohm in a scratch copy left the product at -52.0 dBc, so the switches are not its source. In a
60 us transient of the same deck, out1 falls to 0.161 V and the output to 0.196 V on the jammers'
negative peaks, within about 0.1 V of the saturation voltage of biquad1's and the buffer's sinks.
Which change of the refit moved the product by 5.6 dB was not isolated. No fix was made; raising
out1 and the output at fs and 85 C, or sinks with a lower saturation voltage, are the candidates.

Switch check without the kit's start-up file
--------------------------------------------
The first in-circuit check of biquad2's wide-mode switches ran ngspice without the start-up file
that signoff writes for this kit. At ss the 0.42 um trim-switch fingers then stopped on BSIM4's
parameter check (Pclm -0.747 and Drout -1.66 in bin 24 of nfet_01v8). signoff gives ngspice
``set ngbehavior=hsa`` for sky130, and the check now writes the same start-up file in its own
folder. With it, every switch stays under 0.77 % of its 18.4 kohm half, the worst at ss, 85 C,
with out1 at 0.470 V, so W stays at 15 um.

biquad1 layout script
---------------------
biquad1 is drawn by its own script in the manner of biquad2. Each of its four banks (the a and b
halves of C1 and of C2) is one common-centroid array of both sides with the bank drawing of
biquad2, in which terminal a is the top plate of every square, as the bank netlists order it. The
followers, sinks, mode switches, wide-mode ties and the inverter stand in one row under a channel
of metal3 tracks, and the four resistors lie turned under that row in the order dummy, P, N, N, P,
dummy. Three faults were met while the script was written.

The resistor masters were generated while a bank cell was still the edit cell, so Magic left
generated instances inside that bank and its full DRC reported poly resistor contacts and layers
overlapping between subcells. Fix: the script returns to the scratch cell after it reads each
piece's bounding box.

The first deep n-well took its height from the follower's half width, so the n-well ring cut
through the follower's p+ guard ring (diff/tap.3, nwell.5a). Fix: the deep n-well is the guard
ring's box grown by 1.53 um on every side, which leaves 0.5 um between the guard ring and the
n-well ring's inner edge.

The risers of the resistors' x ends came up through the device row and met a device's riser, which
the script's own check on shared columns stopped. Fix: those ends are carried on metal2 past the
device row before they rise.

Extraction (``signoff extract signoff/secaf_biquad1.toml secaf_biquad1``) gives the followers as
nfet_01v8_lvt with their bodies on their sources and the resistors as res_high_po_1p41 with
l = 154.86, the schematic's card and length, and LVS matched on the first full run. The wire loads
estimated in the schematic were removed. With the layout extracted, the row's bench reads Q 0.4456
and f0 712.4 kHz at code 7 at tt, against Q 0.4483 and f0 723.4 kHz at code 8 from the schematic
(``signoff sim signoff/secaf_biquad1.toml biquad1 --corner tt``, with and without ``--schematic``).

Bias block rings abutted between instances
------------------------------------------
The first drawing of the bias block placed the generated fingers so that neighbouring guard rings
shared a side. Magic's full DRC then read about 1,500 overlaps of contacts, implants and LVT
markers between the instances, with n-well spacing and latch-up errors in their wake. Fix: the
rings stand apart by the n-well spacing plus their well margins (1.7 um between the rings), and
an li strip joins them along the edge that faces the gate bank, so one tap per row ties them all.

Generated masters made inside the bias block
--------------------------------------------
A master is generated at the origin and deleted once its box is read. Made after the first
fingers were placed, this deleted a placed finger in place of the new master, and the DRC read
overlaps everywhere. Fix: every master of the block is made and read in an empty cell before the
block is started.

Ring size taken as its centreline
---------------------------------
The master's box less the well margin is the centreline of the guard ring, not its outer edge.
Used as the outer edge, it put the p-row n-wells 1.17 um apart, under the 1.27 um rule, and the
row's tap riser 0.085 um from the first stripe's via. Fix: half the ring's width is added to both
half sizes, and the tap riser is set out 1 um to the left of the ring.

Filter resistor heads read as one
---------------------------------
The filter resistor's end contacts were read as the bounding box of both heads, so both end vias
landed at its middle and the extraction shorted iref to vbn. Fix: the upper head is read from the
master's upper half alone, and the lower head is its mirror.

Top cell columns left off their trunks
--------------------------------------
The top cell's runs put a via3 at every bend but none at the far end, where a metal4 column stops
on its metal3 trunk. The columns from biquad1's and biquad2's vdd, from both vbn pins and from the
left-edge wide pin therefore crossed their trunks without joining them. Magic's DRC read zero, and
LVS read vdd, vbn and wide each split in two. Fix: a run that ends on a trunk takes a via3 at its
last point too. The same open, on biquad2's wide alone, is kept as the top cell's planted fault.

biquad1's circuit faults left in its netlist
--------------------------------------------
The two circuit faults planted in biquad1 (its C1 and C2 half banks exchanged, and its follower
bodies on vss) patched its netlist alone. Once the channel ran biquad1 from its extracted layout,
that netlist was only the LVS reference, so a fault run simulated the unchanged drawing. Fix: each
patch changes the netlist and the layout script alike, and its fault entries rebuild the layout
with ``make layout``. The banks fault exchanges the subcircuits in the script's list of banks, so
the C1 arrays are drawn with C2's squares and switches and the reverse. The body fault takes each
follower's guard ring to the vss track. In a copy with either patch, Magic's DRC reads zero,
KLayout's DRC passes, LVS against the patched netlist matches, and ``signoff extract
signoff/secaf_biquad1.toml secaf_biquad1`` shows the slip: 797.5 um2 of fixed squares and 0.42 um
switch fingers at each C1 position in place of 627 um2 and 6 um, or both followers' bodies on vss.

Butterworth match lost with every block extracted
-------------------------------------------------
With every block extracted, the trimmed channel at tt reads 0.966 dB of Butterworth error at
code 5 (617.0 kHz), against the 0.5 dB row, and the model check reads 1.013 dB (the clean run of
``signoff run signoff/secaf.toml --only faults -j 2``, and ``make check-model``). The banks were
last fitted with biquad2 alone extracted, where code 6 read 0.319 dB, and the extracted biquad1
moves its own f0 and Q (biquad1 layout script). In the same run the banks fault reads 0.642 dB and
the body fault 0.843 dB at tt, both below the clean channel, so neither fault is caught, and the
model check fails on the clean copy, so its fault is no catch either. The three faults stand in
signoff/pending. Fix: the banks were refitted on the channel with every block extracted (next
entry), the pending rows were removed, and the faults run again in ``signoff run
signoff/secaf.toml``.

Refit with every block extracted
--------------------------------
With biquad1, the buffer and the bias block extracted beside biquad2 (junction stand-ins removed),
the values of the two-mode refit put tt at code 5 with 0.967 dB of Butterworth error, code 6 at
592.9 kHz, and the wide mode at 1160.8 kHz with 0.875 dB (``signoff sim fit/secaf_fit.toml ac
ac_wide --corner tt``). biquad1's extracted wiring lowered its narrow f0 from 784 to 770 kHz and its
wide f0 from 1789 to 1544 kHz, because the wiring and switch junctions of its b half banks stay on
its nodes in the wide mode. The fit was restarted from the four section values scaled by 0.966 and
shares of 0.30 (``python3 netlist/fit_banks.py --trials 20 --step 0.04 --jobs 6``), which read
0.629 dB and 0.429 dB. Trial 17 was best: C1 and C2 of 4.661 and 5.607 pF in biquad1 with shares of
0.3005 and 0.3060, and 21.077 and 1.808 pF in biquad2, for code 6 at 612.69 kHz (-0.13 %), 0.258 dB
of Butterworth error, biquad1's Q 0.452, and the wide mode at 1219.9 kHz with 0.326 dB. The b half
banks now hold 70 % of biquad1's capacitors, so their mode switches run at 0.72 ns (C1) and 0.53 ns
(C2) of worst on-resistance times capacitance at code 15, still inside the 1.25 ns they were sized
for.


Follower drop read across the wrong terminals
---------------------------------------------
The first crossings run with every block extracted printed biquad1's follower Vgs as -0.880 to
-0.520 V (``make crossings``), the gate's level less the supply. Magic extracts one finger of each
follower with vdd on its source terminal, and the ac bench took the device's own vgs. Fix: the
bench reads every follower's drop as the voltage of its gate node less that of its output node,
each found from the device's terminals through the top cell and the testbench, and prints each
node once. tests/test_ac_bench.py holds a follower named either way round. At tt the drop reads
0.625 V (``signoff sim signoff/secaf.toml ac --corner tt``), and the crossings were run again.

Large-jammer product with every block extracted
-----------------------------------------------
With every block extracted, ``make jammer-record`` reads the 100 kHz product with jammers of 1.0 V
peak differential each at -53.4 dBc at fs, 85 C, 1.62 V, against the datasheet's -55 dBc, and
-55 dBc is reached at 0.97 V there. The product rises 22.4 dB from 0.6 to 1.0 V, where a
third-order term rises 8.9 dB, so it is still clipping, as in the record with biquad2 alone
extracted (-52.0 dBc). Every other crossing reads -66.6 dBc or below (ff with res and cap high,
85 C), and the jammer_im3 row holds at tt, slow and fast (-75.5, -71.6 and -76.0 dBc). The same
crossing sets the buffer sink's least margin at rest (0.240 V, ``make crossings``). No fix is made
here. The miss stands in signoff/pending until the sink room at out1 and at the output is raised
at that crossing and the case is held as a row in CI.

Model's wide mode without biquad1's parked half banks
-----------------------------------------------------
With every block extracted the model read the rejection at 3.4 MHz in the wide mode 3.52, 3.71 and
3.11 dB below the transistors at tt, slow and fast, and its wide -3 dB frequency at 1328 kHz
against 1219.9 kHz at tt (``signoff sim signoff/secaf_datasheet.toml model_wide --corner tt``, and
slow, fast). The model's wide biquad1 kept only the connected share of each fitted capacitor, but
with ``wide`` high each b half bank's terminal b and its units' free plates are held at x or y by
the ties, so the mode switches' junctions and overlaps, the unit switches, the ties and the banks'
wiring to the substrate and to the other side stay on x and y; in the narrow mode they sat on out1
and vss, where they are not seen. Fix: the model bench reads that capacitance from the run's
extracted biquad1 at the trimmed code. It copies the block with each x and y node split in two, so
that every element joining the node to a parked net reaches it through a port of its own, drives x
(then y) in antiphase at the input common mode with every other node held at its level, and takes
the current into the parked nets at 1.227 MHz. It reads 562, 560 and 596 fF at x and 284, 286 and
284 fF at y at tt, slow and fast (about 4 % lower at x at 3.4 MHz, where the ties' resistance
begins to show); about half at x is wiring and half the switches' junctions and overlaps (the
schematic alone gives 311 fF at x and 35 fF at y at fast). The model's section carries it as a
capacitance from x to ground (a new term, cx, in the nodal equations, tests/test_model.py against
the closed form) and in C2. The model then reads 0.83, 0.78 and 0.63 dB below the transistors at
tt, slow and fast, and 1244 kHz at tt, and model_wide_rej_3p4 became a row of 1.5 dB either way.
What is left was not traced further: the model takes the parked nets' 53 fF to out1 as to ground,
and the connected share of fitted capacitors that include x's own wiring.

Large-jammer product at fs, 85 C, 1.62 V: biquad1's ties, not its sinks
-----------------------------------------------------------------------
The review put the -53.4 dBc product at fs, 85 C, 1.62 V (R30) on the sinks of biquad1 and the
buffer, which come within about 0.1 V of their saturation voltage on the jammers' peaks, and asked
for more sink room. The sinks are not its source. A deck that is not kept runs the channel with
every block extracted at that crossing, at code 6 as trimmed, with jammers of 1.0 V peak
differential each for 140 us, and takes the 100 kHz product over the last 40 us against a 100 kHz
tone of 1.0 V, as the jammer bench does. It reads -53.45 dBc, and the product is made in biquad1:
1818 uV at out1, 1831 uV at out2 and 1797 uV at the output. With each sink replaced by an ideal
current source of its own current, the product reads -54.18 dBc (biquad1's sinks), -53.99 dBc
(the buffer's) and -54.97 dBc (both), so all the sink room there is buys 1.5 dB.

The x node of biquad1 sits at the 1.1 V input level and rises to 1.654 V on the jammers' peaks,
34 mV over the supply. Every lvt pfet tie whose gate sits at vdd and whose ends are x and a node
joined to out1 then conducts: the ties of the C1 banks' units whose bits are high (they tie the
unit's free plate, which its switch holds at out1, to x) and biquad1's own ties of the narrow mode,
xh1p and xh1n (c1b, which the mode switch holds at out1, to x). At W 1 um and L 0.5 um each carries
0.18 uA at the peak, and five of them a side (two bits on in each C1 half at code 6, and xh1) make
a third-order path across C1. Removing the ties whose gate is high reads -73.07 dBc; removing
xh1p, xh1n, xh2p and xh2n alone reads -55.05 dBc. Every tie of biquad1 at L 2 um reads -71.93 dBc
(-80.10 dBc with ideal sinks as well), at W 0.42 um and L 1 um -70.05 dBc, at W 1 um and L 1 um
-66.93 dBc.

Fix, in biquad1's own netlist: its four narrow-mode ties are W 0.42 um, L 2 um (W/L 0.21 against
2), which cuts their conduction at vdd on the gate and keeps their gate area near the old 0.5 um2.
In the wide mode they still hold dc with their gate on vss: the disconnected half banks' nodes stay
above 0.476 V and rise at most 0.069 V above their other terminal under 1.0 V jammers at 1.8 and
3.4 MHz (``make wide-plates``, schematic), against 0.476 V and 0.048 V with the ties as they were.
``signoff run signoff/secaf_large_signal.toml -j 2`` (every block extracted) then reads -55.08 dBc at
fs, 85 C, 1.62 V, which meets the -55 dBc row by 0.08 dB, and -75.15 dBc at sf, -40 C, 1.62 V.

What stays open: the margin lies in the banks' unit ties, which netlist/gen_trim_banks.py writes
(W 1 um, L 0.5 um, lvt) and which this change leaves alone. In a copy of the project with every
tie of the generated banks at L 2 um (and biquad1's narrow-mode ties at W 1 um, L 2 um, a first
cut of the fix above), the layout redrawn from it, the jammer bench reads
-70.53 dBc at fs, 85 C, 1.62 V with the least free plate at 0.193 V (``signoff sim
signoff/secaf_large_signal.toml jammer --corner fs_hot_low``); the tie's larger gate moved that
copy's trim to code 5 (+1.56 %), so a tie of W 0.42 um and L 1 um (-70.05 dBc in the deck above,
gate area 0.42 um2 against 0.5) is the smaller change to the banks' fit. The sink room was not
raised: at the sinks' present room the product moves by at most 1.5 dB, and raising out1 would
raise out2 and take the room of biquad2's source at sf, -40 C, 1.62 V, where the full scale is
least.

Power-down pulls on out2 forward-biased biquad2's C1 ties
---------------------------------------------------------
R35 and R36 asked for the outputs to be held at vss with en low, with out2p and out2n pulled to
vss first, so that the buffer's followers are off and feed no current into the output pulls. The
first cut put an nfet of W 1 um and L 0.5 um on en_bar from each of out2p, out2n, outp and outn to
vss, with an inverter on en in the buffer. The power-down deck (``signoff sim
signoff/secaf_datasheet.toml powerdown --corner tt,slow,fast --schematic``) read 0.68 uA at tt,
0.016 uA at slow and 3.87 uA at fast into the vdd pin, against 1 uA, where the channel read 0.50 nA
to 3.3 nA before. With en low biquad1's follower still lifts out1 to 0.745 V (tt), and through
biquad2's resistors x2 sits at 0.733 V. biquad2's C1 banks run from out2 (terminal a, on which each
unit's tie has its n-well) to x2, and a unit whose bit is high holds its tie's p+ drain at x2
through its switch. With out2 pulled to vss each such drain junction is forward-biased by 0.73 V:
0.17 uA in each of the two ties on at code 6 (tt, operating point), which biquad1's follower
supplies from vdd. At fast it grows to 3.9 uA, and more at a code with more bits on.

Fix: out2 is left where it rests, and a pfet header (pfet_01v8, W 20 um in four fingers, L 0.35 um)
between vdd and the drains of both buffer followers, on en_bar, cuts them off; only the outputs are
pulled to vss. The header drops 10, 11 and 14 mV at fast, tt and slow with 31 uA through it
(operating point, every block extracted). The buffer draws its own en_bar from en with an inverter
of its own, as the bias block and biquad1 do, and the top cell carries en from its column beside
the bias block across the gap over biquad2 to the buffer's upper edge. With every block extracted
(``signoff sim signoff/secaf_datasheet.toml powerdown --corner tt,slow,fast``) the vdd pin reads
0.50, 0.37 and 3.09 nA at tt, slow and fast, the outputs sit 8.0, 6.4 and 10.6 nV above vss and
out2 rests at 606, 313 and 743 mV; the deck prints both levels (out2_mv, out_mv). buffer_gain reads
0.9846, 0.9845 and 0.9843 at tt, slow and fast (``signoff run signoff/secaf_buffer.toml``, 0.9846,
0.9846 and 0.9843 before), and wake 4.95, 5.85 and 3.91 us.

With both changes the rows that they could move stay where they were, every block extracted
(``signoff sim signoff/secaf.toml ac noise --corner tt,slow,fast``): the -3 dB frequency reads
612.45, 634.02 and 598.80 kHz at tt, slow and fast, the Butterworth error at tt 0.262 dB, the least
rejection from 5 to 30 MHz 62.58 dB (fast), out1 0.475, 0.423 and 0.522 V, out2 0.975, 1.126 and
0.838 V, the output 0.590, 0.651 and 0.535 V, the buffer's Vgs 0.385, 0.475 and 0.304 V, and the
noise 153.4 uV at slow, 85 C. biquad1_q reads 0.4515, 0.4515 and 0.4534 (``signoff run
signoff/secaf_biquad1.toml``) and top_rej_stop 65.75, 69.40 and 62.58 dB (``signoff run
signoff/secaf_top.toml``). The full scale reads 0.645 V at sf, -40 C, 1.62 V and 0.649 V at fs,
85 C, 1.62 V (``signoff sim crossings/secaf_crossings.toml full_scale --corner
sf_cold_low,fs_hot_low``), and the THD of the 0.6 V tone there 0.568 and 0.654 %, the same figures
as the one transient of the large-signal configuration's thd bench.

biquad2 at half the impedance
-----------------------------
The noise stretch row was missed with 153.4 uV at slow and 85 C, most of it from biquad2's R2.
biquad2's R1 and R2 now total half of the former 71.8 kohm, on res_high_po_2p85 bars twice the
length of 1.41 um bars of the same value, which is the card Magic extracts for a 2.85 um xhrpoly
(``signoff extract signoff/secaf_biquad2.toml secaf_biquad2``). Each resistor is still two equal
halves, and the wide-mode switches grew to W 45 um (12 fingers), which keeps them under 0.49 % of
the 9.6 kohm half (``make wide-switch``, schematic). The follower keeps its 100 uA. At W 480 um and l 1.5 um
its 1/gm rose from 660 to 763 ohm (tt), while W 720 um at l 1.0 um keeps 666 ohm with 1.84 pF of
gate capacitance against 3.98 pF and a gain of 0.984 against 0.990 (operating point of the device
alone at 100 uA), so that size was taken.

C1 of biquad2 is near 44 pF at code 6, so its fixed elements and units are two MIM squares each,
placed one above the other in the bank's array and strapped where they stand. The C1 trim switches
grew with their units to five 6 um fingers for bit 0, which keeps the worst Ron x C at 2.1 ns.

The values were fitted on the schematic first (``make fit FIT_OPTIONS="--schematic --jobs 2
--trials 30 --step 0.03"``) and then on the channel with every block extracted, where trial values
were set by hand from the sensitivities of the fit's first trials (``signoff sim fit/secaf_fit.toml
ac ac_wide --corner tt``). The drawn values are C1 and C2 of 4.143 and 5.208 pF in biquad1 with
shares of 0.275 and 0.2533 in the wide mode, and 43.665 and 3.570 pF in biquad2. At tt code 6 gives
607.8 kHz (-0.93 %), 0.181 dB of Butterworth error, biquad2's -90 degree point at 636.2 kHz and its
Q at 1.211, and the wide mode 1205.0 kHz with 0.484 dB.

The first build used R1 of 14.0 and R2 of 23.4 kohm (next entry). With R1 and R2 of 18.7 kohm each,
every block extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - before (35.9 kohm each)
     - R1 14.0, R2 23.4 kohm
     - R1 and R2 18.7 kohm
   * - noise, slow, 85 C
     - 153.4 uV
     - 110.6 uV
     - 119.8 uV
   * - noise, slow, -40 C
     -
     - 88.9 uV
     - 96.4 uV
   * - least rejection 5 to 30 MHz, tt / fast
     - 65.7 / 62.6 dB
     - 63.5 / 60.4 dB
     - 66.0 / 62.9 dB
   * - wide mode, least rejection 10 to 60 MHz, fast
     - 56.3 dB
     - 49.8 dB
     - 51.8 dB
   * - IM3 at fast
     - -112.1 dBc
     - -104.5 dBc
     - -106.4 dBc

Every block is extracted. The last column comes from ``signoff run signoff/secaf.toml``, but for
the wide mode, which comes from ``signoff sim signoff/secaf_datasheet.toml ac_wide --corner fast``.
The middle column comes from ``signoff sim`` of the noise, ac, ac_wide and im3 benches at the
corners named. With R1 equal to R2 the noise reads 113.3 uV at tt and 106.0 uV at fast (85 C), and
the stretch row holds by 0.2 uV. Lowering the noise further costs the wide mode's floor, since R1
sets both.

Wide-mode floor at R1 of 14 kohm
--------------------------------
With R1 of 14.0 kohm and R2 of 23.4 kohm (R1/R2 of 0.6) the channel read 110.6 uV at slow and
85 C, but the wide mode's 10 to 60 MHz rejection fell to 49.8 dB at fast, against 50 dB
(``signoff sim signoff/secaf_datasheet.toml ac_wide --corner fast``). With the follower's gate
capacitance halved, biquad2's floor is the resistive one, 1/(gm R1) in the narrow mode and
1/(gm R1/2) in the wide mode: -19.6 dB at 30 MHz there, with 1/gm of 738 ohm at fast. Fix: R1 is
kept equal to R2, 18.7 kohm each, which raises the wide rejection to 51.8 dB at fast and the noise
to 119.8 uV. A floor with more margin needs more gm than 100 uA gives.

Wide-mode Butterworth error at half the impedance
-------------------------------------------------
In the wide mode R1 and R2 halve but the follower's C1/gm term does not, so biquad2's Q falls
further than before (1.051 wide against 1.211 narrow at tt). The first schematic fit held both
Butterworth errors near 0.4 dB only by moving biquad2's -90 degree point up to 670 to 686 kHz, near
the edge of biquad2's own row, because the fit weighed 10 % of that frequency as 0.1 dB. The weight
is now 4 %. On the extracted channel the schematic values put tt at code 5 with the wide mode at
1117 kHz and 1.92 dB, so the shares of biquad1's half banks were set again by hand (C2's from 0.345
to 0.253) before fitting.

Fit stopped on a half bank below its least unit
-----------------------------------------------
A trial of the extracted fit took biquad1's c1 share low enough that the a half bank's unit came
out at 4.99 um, below the 5 um that netlist/gen_trim_banks.py allows, and the fit ended with the
error and wrote no value. Fix: such a trial costs 10 and the search goes on.

Resistor piece drawn into the previous one
------------------------------------------
The first drawing of biquad2 with two resistor pieces read 50 DRC errors where R1's rows meet
(``make layout``): the generated masters of R2 were made inside R1's cell, and looking into them
removed one row of R1 and left R2's master in its place. Fix: the script returns to the empty
scratch cell after every piece, as biquad1's script does.

biquad2's outp shorted to wide
------------------------------
In the first extraction of the new floorplan LVS found outp and wide shorted (``signoff extract
signoff/secaf_biquad2.toml secaf_biquad2``): outp came down on metal3 from the MOS row's left side
across the wide-mode switches' gate line. Fix: outp comes down on metal4.

Top cell past its area
----------------------
With biquad2 at 457 by 373 um the top cell read 490,700 um² against 450,000 (``make layout``):
the bias block sat 16 um over biquad2, and the buffer, placed level with biquad2's outputs at its
lower edge, hung 50 um below the other blocks. Fix: biquad2's outputs leave its right edge beside
the MOS row, and the bias block sits 6 um over biquad2. The first trunk then ran 0.5 um under the
end of biquad2's wide drop, and LVS found wide shorted to vbn (``signoff run
signoff/secaf_top.toml --only lvs``), so the trunks start 4.5 um under the lowest block.

Bank unit ties shortened for the large-jammer product
-----------------------------------------------------
The jammer_im3 row held at fs, 85 C, 1.62 V by 0.08 dB, because the ties of the banks' units,
which netlist/gen_trim_banks.py writes, were still W 1 um and L 0.5 um. A unit whose bit is high
leaves its tie's gate at vdd, and where x rises above the supply on the jammers' peaks the tie
conducts across C1. Fix: every unit tie is W 0.42 um, L 1 um (lvt, gate 0.42 um² against 0.5),
and the layout draws them from the generated netlist. With every block extracted the jammer bench
reads -66.01 dBc with the least free plate at 0.193 V at fs, 85 C, 1.62 V (``signoff sim
signoff/secaf_large_signal.toml jammer --corner fs_hot_low``, trim code 6). The fit was not run
again: at tt code 6 gives 608.07 kHz (-0.88 %), 0.171 dB of Butterworth error and the wide mode
1208.8 kHz with 0.489 dB (``signoff sim fit/secaf_fit.toml ac ac_wide --corner tt``), against
607.8 kHz, 0.181 dB, 1205.0 kHz and 0.484 dB with the old ties.

The other rows stay where they were, every block extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - noise at 85 C / -40 C
     - 113.35 / 91.37 uV
     - 119.86 / 96.42 uV
     - 106.06 / 85.57 uV
     - ``signoff run signoff/secaf.toml``
   * - least rejection, 5 to 30 MHz
     - 66.05 dB
     - 69.62 dB
     - 62.93 dB
     - same
   * - trim code, biquad2's Q
     - 6, 1.212
     - 1, 1.256
     - 13, 1.164
     - same
   * - wide mode, least rejection 10 to 60 MHz
     -
     -
     - 51.75 dB
     - ``signoff sim signoff/secaf_datasheet.toml ac_wide --corner fast``
   * - biquad1_q
     - 0.4514
     - 0.4499
     - 0.4521
     - ``signoff run signoff/secaf_biquad1.toml``

The power reads 0.846 mW at tt (same run), and the top cell 443,840 um² (``signoff run
signoff/secaf_top.toml``). In the wide mode biquad1's parked plates stay above 0.434 V and rise at
most 0.081 V over their other terminal (``make wide-plates``, schematic), against 0.476 and 0.069 V
with the old ties, most likely because the weaker tie lets the plate follow less closely. The worst bit step of
biquad2's extracted banks is 3.29 % (``make bank-law``).

biquad2 at 16.5 kohm past the top cell's area
---------------------------------------------
For the noise row, biquad2's R1 and R2 were taken from 18.7 to 16.5 kohm (l 71.32 um on the
2.85 um card) with its follower at W 500 um, l 1.0 um, and C1 and C2 scaled to 49.49 and 4.05 pF.
The C1 arrays' squares grew from 22.50 to 23.96 um, biquad2 from 449.9 by 366.9 um to 473.2 by
380.9 um, and the top cell to 467,970 um² against 450,000 (``make layout``). The follower at
W 500 um with R1 and R2 left at 18.7 kohm did not draw: the script stopped with "the in risers
reach the MOS row's outputs" (``make layout``). Neither was kept. A lower impedance in biquad2
needs a floorplan with room for its C1 arrays, such as the bias block moved off biquad2's top
edge, where its height and the bias block's set the top cell's height.

biquad1 at 1/1.2 of its impedance
---------------------------------
With biquad1's resistors at l 129.05 um (1.41 um card) and its four half banks scaled by 1.2, the
top cell stays at 443,500 um², since biquad1 grew only in height (``make layout``), and the noise
reads 118.58 uV at slow, 85 C against 119.86 uV (``signoff sim signoff/secaf.toml noise --corner
slow``). But the
wide mode moved the wrong way: at tt the 10 to 60 MHz rejection fell from 53.07 to 52.71 dB, and
its Butterworth error rose to 0.711 dB against 0.5, with biquad1's wide f0 at 2154 kHz against
2062 kHz (``signoff sim fit/secaf_fit.toml ac ac_wide --corner tt``). The fitted wide shares no
longer hold, most likely because the parked half banks' capacitance at x (about 560 fF) is a
smaller part of the larger C1, and no refit was run. The change was not kept, since the wide floor
it was meant to raise fell instead.

Noise row at ff with res and cap high, 85 C
-------------------------------------------
With biquad2 at 18.7 kohm and the shorter bank ties the channel reads 119.86 uV at slow, 85 C
(``signoff run signoff/secaf.toml``) and 120.17 uV at ff with res and cap high, 85 C, 1.62 V
(``signoff sim crossings/secaf_crossings.toml noise --corner ff_rchigh_hot``), a crossing that CI
does not run, against noise_low's 120 uV. The three attempts at more margin are the entries above:
R1/R2 of 0.6 (110.6 uV, wide floor 49.8 dB at fast), biquad2 at 16.5 kohm with a follower of
W 500 um (top cell 467,970 um² against 450,000) and biquad1's impedance divided by 1.2 (118.6 uV,
wide Butterworth error 0.711 dB against 0.5). No fix is made here. The miss stands in
signoff/pending with its figure. More margin needs more gm in biquad2's follower than its 100 uA
gives, which the power margin (0.846 mW against 0.855) leaves little room for, or a floorplan with
room for a larger C1.

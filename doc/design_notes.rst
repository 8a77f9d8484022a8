Design notes
============

Each entry is a failure met while the channel was built, with its cause and the fix. Figures are
from the schematic at tt unless named otherwise.

Parasitic well diode draws current
----------------------------------
The kit's p-well to deep n-well diode, placed on each nfet follower source with its area in
square microns, drew about 30 uA in reverse at 1.2 V and pulled the biquad1 follower from 65 uA
to 100 uA. The junction is now an estimated capacitor to vdd (125 fF on each biquad1 follower and
105 fF on each buffer follower) among the wire loads.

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
at fast. The fit was a Nelder-Mead search over the four nominal values at tt, run with a script
that is not part of the project, and its result is the table in netlist/gen_trim_banks.py.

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

SECAF datasheet
===============

SECAF is a fourth-order Butterworth low-pass channel filter for one I or Q baseband path of a
narrowband receiver on SKY130 (sky130A). Its -3 dB frequency is 613.5 kHz, and it rejects jammers
at 900 kHz and 1.7 MHz ahead of the baseband ADC. The path is pseudo-differential, with its input
common mode of 1.1 V set by the mixer, and runs from one supply of 1.62 to 1.98 V over -40 to
85 C. It draws 0.846 mW at tt, the reference included. A static pin (wide) selects a second
channel of twice the bandwidth, 1227 kHz, on the same trim code, and another (en) powers the
channel down to leakage.

Two unity-gain Sallen-Key biquads, each with a MOS source follower in place of the op-amp, give
the fourth-order response. Biquad1 (Q 0.541) uses nfet_01v8_lvt followers in isolated p-wells and
biquad2 (Q 1.307) pfet_01v8_lvt followers in their own n-wells, each body tied to its source, so
the two gate-source drops cancel instead of stacking down the supply. An nfet buffer drives 2 pF
per side. Every capacitor is a 4-bit cap_mim_m3_1 trim bank. The host sets one code per part
from a trim run at 27 C and 1.8 V, and that code holds over supply and temperature.

Block diagram
-------------

::

             200 R   +------------+   +------------+   +------------+
     inp o---/\/\----| biquad1    |---| biquad2    |---| buffer     |---o outp   2 pF
     inn o---/\/\----| nfet SF    |---| pfet SF    |---| nfet SF    |---o outn   2 pF
                     | Q 0.541    |   | Q 1.307    |   |            |
                     +------------+   +------------+   +------------+
                        |  |  |          |  |  |          |      |
          t[3:0] o------+--)--)----------+  |  |          |      |
            wide o---------+--)-------------+  |          |      |
                              | vbn            | vbp      | vbn  |
                     +----------------------------------------+  |
       iref 10 uA o--| bias: wide-swing cascode mirrors,      |  |
                     |       power-down switches              |  |
                     +----------------------------------------+  |
                        |                                        |
           en o---------+----------------------------------------+

Each biquad side is R1 from the input to node x, R2 from x to the follower's gate y, C1 from x to
the follower's output and C2 from y to ground. The follower's sink (biquad1, buffer) or source
(biquad2) is a single long-channel device biased from vbn or vbp. The eight trim banks share the
four code pins.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Contents
     - Current
   * - secaf_bias
     - 10 uA reference into wide-swing cascode nfet and pfet mirrors, vbn and vbp filtered; a
       vbp feed of one reference finger (5 uA) and two cascode-bias feeds of a reference finger
       at twice the length (about 2.5 uA each); power-down switches on every bias and on iref,
       one inverter for the complement of en
     - about 20 uA
   * - secaf_biquad1
     - R1, R2 of 36 kOhm (res_high_po_1p41), C1 4.143 pF and C2 5.208 pF at code 6, each in two
       half banks of which 27.5 % and 25.33 % stay with wide high, the other behind an nfet_01v8
       mode switch with a pfet_01v8_lvt tie (W 0.42 um, L 2 um); nfet_01v8_lvt followers W 20 um
       L 0.5 um, nfet_01v8 sinks
     - 100 uA a side
   * - secaf_biquad2
     - R1, R2 of 18.7 kOhm, each two equal series halves of res_high_po_2p85 (l 80.83 um) with an
       nfet_01v8 (W 45 um in 12 fingers, L 0.15 um) across the first, on with wide high; C1
       43.665 pF and C2 3.570 pF at code 6; pfet_01v8_lvt followers W 720 um L 1.0 um
       (36 fingers), pfet_01v8 sources
     - 100 uA a side
   * - secaf_buffer
     - nfet_01v8_lvt followers W 400 um L 0.5 um into 2 pF, nfet_01v8 sinks; with en low a
       pfet_01v8 header (W 20 um, L 0.35 um) cuts both followers from vdd and two nfets pull outp
       and outn to vss, one inverter for the complement of en
     - 15 uA a side
   * - secaf_trim_bank_*
     - fixed part of 0.72 C in 16 elements and binary units of 0.047 C, each element one MIM
       square (two in biquad2's C1), each unit switched by an nfet_01v8, its free plate tied to
       the bank's terminal a by a pfet_01v8_lvt (W 0.42 um, L 1 um) while the bit is low
     - none

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - inp, inn
     - input
     - 1.1 V common mode, 150 mV peak differential tested
     - differential input, driven through 200 ohm per side
   * - outp, outn
     - output
     - 0.355 to 0.828 V common mode (crossings), gain near 0.96 at DC
     - differential output into 2 pF per side, held at vss while en is low
   * - iref
     - input
     - about 0.6 V
     - 10 uA reference current into the pin
   * - t0 to t3
     - input
     - 0 V or vdd, static
     - trim code, t0 the least significant bit, shared by all twelve banks
   * - wide
     - input
     - 0 V or vdd, static
     - bandwidth: low 613.5 kHz, high 1227 kHz
   * - en
     - input
     - 0 V or vdd, static
     - enable: high on, low power-down with every bias current cut
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - supply; the deep n-wells and the pfet sources' n-well tie here
   * - vss
     - supply
     - 0 V
     - ground and substrate

DC levels
---------

The levels below are printed by the ac bench after trim at each point. The specification's
corners give tt, ss and ff at both ends of temperature and supply, and the crossings run gives sf
and fs. The least Vds - Vdsat is the smallest of the biquad1 sink, the biquad2 source and the
buffer sink. The output common mode is lowest at fs, hot and low supply, where the nfet followers
have their largest Vgs and the pfet follower its smallest, and highest at sf, cold and high supply.

.. include:: levels.rst

Signal range
------------

The full scale is the 100 kHz input level at which THD (second to fifth harmonic of the
differential output) reaches 1 %, in V peak differential. The full-scale bench trims, then finds it
by bisection between 0.2 and 1.6 V. It also gives the THD of a 0.6 V tone, which must be at most
1 % at tt, slow, fast and the crossings. The range is set at the low supply by biquad2's pfet
source at sf, -40 C (out2 near the supply) and by the buffer sink at fs, 85 C (the output near
ground). At tt the biquad1 sink has the least margin (0.38 V). The figures below are from
``signoff run signoff/secaf_datasheet.toml`` (tt, slow, fast) and ``make crossings``, with every
block extracted.

.. list-table:: Full scale after trim
   :header-rows: 1

   * - Point
     - Full scale (V)
     - THD at 0.6 V (%)
   * - tt
     - 0.900
     - 0.064
   * - slow
     - 0.793
     - 0.119
   * - fast
     - 0.959
     - 0.059
   * - sf_cold_low
     - 0.645
     - 0.568
   * - sf_cold_high
     - 0.952
     - 0.033
   * - sf_hot_low
     - 0.925
     - 0.066
   * - sf_hot_high
     - 1.000
     - 0.042
   * - fs_cold_low
     - 0.774
     - 0.144
   * - fs_cold_high
     - 0.778
     - 0.140
   * - fs_hot_low
     - 0.647
     - 0.663
   * - fs_hot_high
     - 0.673
     - 0.530
   * - ss_rclow_cold
     - 0.791
     - 0.120
   * - ss_rclow_hot
     - 0.852
     - 0.103
   * - ff_rchigh_cold
     - 0.925
     - 0.051
   * - ff_rchigh_hot
     - 0.936
     - 0.071

Enable and bandwidth
--------------------

Both pins are static levels from the host, like the trim code. With wide high, biquad1 keeps one
half bank of each capacitor (27.5 % of C1 and 25.33 % of C2) and disconnects the other through an
nfet_01v8 mode switch, whose free terminal a pfet_01v8_lvt then holds at the bank's other plate,
and biquad2 shorts the first half of R1 and of R2 with an nfet_01v8 of W 45 um in 12 fingers and
L 0.15 um. Every R·C product of the channel then halves. The trim is found with wide low and the
same code holds with wide high, because both modes scale every capacitor by the code's factor. The
split of biquad1's banks is fitted so that both modes meet their rows at tt on code 6, since the
followers' gm and gate capacitance do not scale. With wide high biquad2's fitted Q falls from 1.21
to 1.05 at tt, because its C1/gm term stays while R1 and R2 halve, and biquad1's wide-mode f0 and Q
make up for it.

With en low, switches in the bias block pull vbn and the nfet cascode bias to vss and vbp and the
pfet cascode bias to vdd, and an nfet takes the host's reference current to vss, so no follower,
sink or source conducts. In the buffer a pfet header cuts both followers from vdd and two nfets
hold outp and outn at vss, within 11 nV. out2, the buffer's input, rests at 0.31 to 0.74 V and is
not pulled, because biquad2's C1 ties have their n-well on it and a pull would forward-bias their
drain junctions. The host's 10 uA keeps flowing into iref, 18 uW at 1.8 V, unless the host cuts it;
that current flows to vss inside the part and is not counted in the power-down current. When en
rises, the channel starts as from a supply ramp.

Every row below is judged after the trim with wide low at its corner, by ``signoff run
signoff/secaf_datasheet.toml`` on the channel with every block extracted. Noise is given at both
ends of temperature.

.. list-table:: Rows of the modes
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - -3 dB frequency, wide high (kHz)
     - 1104.3 to 1349.7
     - 1208.8
     - 1271.9
     - 1162.0
   * - the same at the ends of supply and temperature (kHz)
     - 1104.3 to 1349.7
     - 1153 to 1278
     - 1164 to 1287
     - 1153 to 1281
   * - rejection at 3.4 MHz, wide high (dB)
     - at least 30
     - 33.5
     - 32.8
     - 32.8
   * - least rejection, 10 to 60 MHz, wide high (dB)
     - at least 50
     - 53.1
     - 54.8
     - 51.8
   * - departure from Butterworth at 1227 kHz up to 1.8 MHz (dB)
     - at most 0.5, tt
     - 0.489
     -
     -
   * - output noise, 10 kHz to 4 MHz, wide high, -40 C / 85 C (uV)
     - at most 226
     - 96.6 / 120.1
     - 102.0 / 127.0
     - 90.4 / 112.3
   * - IM3 at 200 kHz, 150 mV peak differential tones at 1.8 and 3.4 MHz (dBc)
     - at most -55
     - -97.6
     - -92.4
     - -94.0
   * - settling of both outputs within 5 mV after wide changes, worse direction (us)
     - at most 20
     - 3.55
     - 3.40
     - 3.12
   * - current into vdd with en low (nA)
     - at most 1000
     - 0.69
     - 0.52
     - 3.41
   * - host reference into iref with en low, reported (uA)
     -
     - 10.14
     - 9.71
     - 10.44
   * - wake, rising edge of en to a settled channel (us)
     - at most 50
     - 5.07
     - 5.94
     - 4.04

The trim codes are 6, 1 and 13 at tt, slow and fast, as in the narrow mode. The mode switches carry
no DC current, so the supply power does not change with wide. The power-down current is averaged
from 1 to 2 ms of a transient that starts at the operating point with en low, where every floating
node already rests at the balance of its leakages. The wake criteria are those of the start-up
bench: outputs within 5 mV, vbn and vbp within 10 mV and the supply current within 10 % of their
levels with en high.

.. figure:: response_wide_tt.png

   Trimmed response at tt with wide high against Butterworth at 1227 kHz (signoff run
   signoff/secaf_datasheet.toml, ac_wide, every block extracted), drawn by doc/plot_response.py.

Electrical characteristics
--------------------------

Every row is judged after the trim at its corner. The corners are tt (1.8 V, 27 C), slow (ss, res
and cap high, 1.62 V, -40 C) and fast (ff, res and cap low, 1.98 V, 85 C). Points with a temperature
and supply named are the same process with the code of its 27 C trim. Margin is the distance of the
worst figure from the limit, in the row's unit. The generated table below, the DC levels, the
sections and the plots come from the channel with every block drawn and extracted (capacitance
only). The noise stretch row is met, and the project's row noise_low holds the same figure to
120 uV as a gate: 119.9 uV at slow, 85 C, with biquad2's impedance halved (R1 and R2 of 18.7 kohm).
Its margin is 0.1 uV. A split of R1 below R2, a further division of biquad2's impedance and a lower
impedance in biquad1 each lowered the noise but cost the wide mode's floor, the top cell's area or
the wide Butterworth row (Design notes, "biquad2 at half the impedance" and the entries after it).

.. include:: characteristics.rst

The figure of merit P/(4·fc·DR) takes the supply power, the -3 dB frequency and the output noise at
tt and 85 C from the channel's run, and the full scale at tt from the datasheet's run, with DR the
power ratio of the full scale's rms to the noise.

.. include:: merit.rst

The IM3 figure covers the followers and the trim switches. The p-well capacitance that Magic
extracts is linear, and so is the simulated res_high_po card. The kit's coefficients for the 1.41 um
card bound the resistors' third-order product near -100 dBc at 75 mV a side.

.. figure:: response_corners.png

   Trimmed response at tt, slow and fast against Butterworth (signoff run signoff/secaf.toml,
   every block extracted), drawn by doc/plot_corners.py.

.. figure:: noise_density.png

   Differential output noise density at tt, -40 C and 85 C (signoff run signoff/secaf.toml, .noise,
   every block extracted), drawn by doc/plot_noise.py.

The crossings of process, supply and temperature that CI does not run are listed figure by figure
in the Crossings record (``make crossings``, every block extracted), in both modes. Every row of the
specification holds at all 12. The noise stretch row and the margin row noise_low are missed by
0.2 uV at ff with res and cap high, 85 C, 1.62 V (120.2 uV), which stands in signoff/pending. That
crossing is also the worst for start-up (8.7 us) and wake (6.3 us). The lowest -3 dB frequency is
579.7 kHz (fs, 85 C, 1.62 V), IM3 is at most -102.5 dBc (ss with res and cap low, -40 C), and the
full scale is at least 0.623 V peak differential (fs, 85 C, 1.62 V). With wide high the -3 dB
frequency spans 1142 kHz (fs, 85 C, 1.62 V) to 1285 kHz (sf, -40 C, 1.98 V), and the least
rejection from 10 to 60 MHz is 50.6 dB (ss with res and cap low, -40 C). The jammer record over
the crossings (``make jammer-record``) was run again on this design. The large-signal
configuration holds its rows at the two crossings where they are worst.

Sections
--------

Each biquad side has three nodes, so its model has three poles. The follower's output impedance
1/gm lets part of the input pass C1 to the output, which gives a zero pair at the notch and a
stopband floor of 1/(gm·R1) = 1/A. The follower's gate capacitance (about 1.8 pF in biquad2)
raises its output impedance at high frequency, so biquad2's zero pair lies below the estimate
f0·sqrt(A) of the Sallen-Key Low Pass Filter Design Routine (section on the feedthrough transfer
function). At half the former impedance biquad2's floor is mostly the resistive one, 1/(gm·R1)
with wide low and 1/(gm·R1/2) with wide high, since both resistors halve but gm does not.
Biquad1's Q is below 0.5 once the follower's loss is in, so its pole pair splits into two real
poles. Biquad2's dominant pair sits above the design Q of 1.307, which makes up for biquad1's
droop and the zeros' phase lead.

.. include:: sections.rst

Each section's floor at 30 MHz and biquad2's notch as simulated on transistors are printed by the
ac bench and given in the table above (signoff run signoff/secaf.toml, every block extracted).

Linearity
---------

Two jammers at 900 kHz and 1.7 MHz make a product at 100 kHz, inside the channel. At 150 mV peak
differential per tone the transistors give -113.5 dBc at tt and -112.3 dBc at slow, against the
row's -55 dBc. The model, fitted with a third-order coefficient per follower, reads 0.6 to 1.1 dB
below the transistors at every records point (Jammer level sweep record, ``make jammer-sweep``).

The jammer bench drives jammers of 0.3, 0.6 and 1.0 V peak differential each, settles for 100 us
after trim and reads the product against a 100 kHz tone of the jammers' level. At tt the
transistors give -100.3, -87.2 and -75.5 dBc, and at 1.0 V -71.6 dBc at slow and -76.0 dBc at fast
(rows jammer_im3, ``signoff run signoff/secaf_datasheet.toml``). Over the twelve crossings the
product at 1.0 V was highest at fs, 85 C, 1.62 V, with -53.4 dBc, and at most -66.6 dBc at the
other eleven (Large-jammer record, ``make jammer-record``). It came from the lvt pfet ties whose
gate sits at vdd, which conduct across C1 where x rises above the supply on the jammers' peaks.
biquad1's narrow-mode ties are therefore W 0.42 um, L 2 um and the banks' unit ties
W 0.42 um, L 1 um (Design notes, "Large-jammer product at fs, 85 C, 1.62 V: biquad1's ties, not its
sinks" and "Bank unit ties shortened for the large-jammer product"). The rows jammer_im3,
free_plate and the THD at 0.6 V run at sf, -40 C, 1.62 V and fs, 85 C, 1.62 V in ``signoff run
signoff/secaf_large_signal.toml``. The model holds within 3 dB of the transistors up to 0.3 V at tt
and reads 3.2 dB low at 0.6 V and 5.9 dB low at 1.0 V. A 150 mV tone at 125 kHz keeps its gain
within 0.115 dB with the jammers present, and the free plate of every off trim unit stays above
0.13 V (row free_plate, 0.148 V at slow). With wide high and jammers of 1.0 V peak differential
each at 1.8 and 3.4 MHz, no node of a disconnected half bank of biquad1 falls below 0.434 V or
rises more than 0.081 V above the bank's other terminal over 140 us at sf, -40 C, 1.62 V, slow and
fast (``make wide-plates``, schematic, with the ties above).

.. figure:: im3_level.png

   IM3 against jammer level from the model fitted at tt, with the transistors at 150 mV at the
   five records points (signoff run records/secaf_records.toml, every block extracted), drawn by
   records/jammer_sweep.py.

Trim
----

Untrimmed, the -3 dB frequency at code 6 spreads from 504.5 kHz (slow) to 766.0 kHz (fast). A
code scales every capacitor of the channel by 0.72 + 0.047·code of its nominal value, a step of
about 4.7 % of f3db. The trim procedure is:

1. Simulate the channel's .ac response at 27 C and 1.8 V at the process of the part, for the 16
   codes in one ngspice run (secaf/trim.py, which every bench runs first on its own circuit).
2. Take the -3 dB frequency of each code's differential response normalised to DC.
3. Apply the code whose -3 dB frequency lies nearest 613.5 kHz on t3 to t0.

The trimmed code is 6 at tt (612.7 kHz, -0.13 %), 1 at slow (-0.13 %) and 13 at fast (+1.18 %),
and at the crossings 1, 6 or 14 (signoff run signoff/secaf.toml and ``make crossings``). With
every RC product drawn from 0.7 to 1.3 of nominal, the model's trim on the drawn bank law leaves
a residual within -2.92 to +2.92 % at 27 C, and every draw holds the -3 dB row at both ends of
temperature and supply (``make trim-statistics``, 2000 draws, seed 2026, model). Draws below
0.704 of nominal lie beyond code 15.

Banks as drawn
~~~~~~~~~~~~~~

A bank is its fixed part and four binary units. Each unit's MIM runs from the bank's terminal a to
the unit's own node, an nfet_01v8 switch joins that node to terminal b when the bit is high, and a
small pfet_01v8_lvt (W 0.42 um, L 1 um) on the same bit ties the node to terminal a when the bit is
low, so an off unit follows terminal a and never floats. Every element of a bank is one MIM square,
except in biquad2's C1 of about 44 pF, where each fixed element and unit is two squares of 22.5 um,
since the kit's generator draws no side above 30 um. Those switches grow with their units (bit 0 is
five 6 um fingers), which keeps the worst Ron·C near 2.1 ns. The bank_law bench reads every bank of
the drawn biquad2 at its 16 codes from the extracted netlist, C1 across from x to out and C2 as the
admittance of y, and compares each bit's step with its binary weight of the mean step. The row
bank_law holds the worst bit's departure to at most 10 % with every bank rising with the code
(``signoff run signoff/secaf_datasheet.toml``, extracted). biquad1's banks, both half banks
together, are read from the banks' schematic, not from the extracted biquad1, because the bench
drives each bank through block ports and biquad1 does not bring its x and y nodes out, so biquad1's
wiring is not in its rows of the table. The model takes each bank's law from this table
(netlist/bank_law.csv, ``make bank-law``).

.. figure:: trim_codes.png

   Untrimmed -3 dB frequency and trimmed code at the corners and crossings (signoff run
   signoff/secaf.toml and make crossings, every block extracted), drawn by doc/plot_trim.py.

.. figure:: trim_residual.png

   Residual of the -3 dB frequency after trim over 2000 draws of RC spread, from the model
   (make trim-statistics), drawn by records/trim_statistics.py.

Model
-----

secaf/model.py describes each side of each biquad by its Sallen-Key transfer with a follower of
transconductance gm, gain G and gate capacitance cg, after the Sallen-Key Low Pass Filter Design
Routine (sections on the derivation and the feedthrough transfer function A1(s)). The buffer is a
gain with one pole into 2 pF. The model bench trims the transistor channel, then fits every block
at that code, each driven by its real predecessor and loaded by its successor: C1, C2, gm, G and
cg from .ac with R1 and R2 from the kit's card, the follower's white and flicker noise from
.noise, and a third-order coefficient from a two-tone transient.

.. list-table:: Model against transistors, signoff run signoff/secaf.toml (model bench, every block extracted)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - rejection at 1.7 MHz, model (dB)
     - 35.41
     - 33.47
     - 36.71
   * - rejection at 1.7 MHz, transistors (dB)
     - 35.54
     - 33.56
     - 36.90
   * - difference (row: at most 1.5 dB)
     - 0.132
     - 0.086
     - 0.185
   * - output noise, model (uV)
     - 103.7
     - 96.7
     - 106.5
   * - output noise, transistors .noise (uV)
     - 103.4
     - 96.4
     - 106.1
   * - the routine's lumped estimate 4kT(R1+R2)+Vn² through the low-pass shape (uV)
     - 59.0
     - 54.6
     - 61.2
   * - IM3 at 150 mV, model (dBc)
     - -109.5
     - -108.6
     - -108.4
   * - rejection at 3.4 MHz with wide high, model less transistors (dB, row: within 1.5 dB), signoff run
       signoff/secaf_datasheet.toml (model_wide)
     - -1.42
     - -1.40
     - -1.31

The routine's lumped noise term reads about 4.9 dB low, because R2's noise reaches the output
through (1 + sR1C1)/D, which peaks with biquad2's large C1, and the follower's noise through its
own gain. The model carries each source through its own transfer, and ``make noise-scaling``
prints its output noise split by source. With wide high the model keeps biquad1's connected half
banks and gives biquad2 the resistors that its switches leave in circuit, measured at the out1
level. What biquad1's disconnected half banks keep on its nodes (their ties, the mode switches'
junctions and the banks' wiring) is read by the model bench from the run's extracted biquad1 at
the trimmed code, by an .ac of the block with x and y driven and the current into the parked nets
measured. The model's wide biquad1 carries that capacitance to ground at x and in C2, and the row
model_wide_rej_3p4 holds its rejection at 3.4 MHz within 1.5 dB of the transistors' either way.

Integration
-----------

- Reference: 10 uA into iref from a current source that stays in saturation at about 0.7 V. The
  testbench feeds it from a host mirror, a pfet_01v8 of W 60 um and L 2 um from the supply, which
  cannot drive the pin above the supply. With no reference every bias rests at zero and the
  channel draws no follower current. The channel settles within 7.7 us of the end of a 10 us
  supply ramp (slow) with the reference arriving 2 us after the ramp, and within 2.8 us with the
  reference ramping with the supply. While en is low the reference still flows into iref and to
  vss inside the part (18 uW at 1.8 V), so the host should cut it. The supply power of 0.846 mW
  at tt counts the reference's 18.1 uW.
- Trim pins: t0 to t3 are static logic levels from the host, at 0 V or vdd, set before the
  channel is used and held. SECAF holds no logic, register or clock; the host stores the code.
  A code change moves every capacitor at once and settles like a step of the channel.
- Mode pins: wide and en are static levels at 0 V or vdd, like the code. After wide changes both
  outputs are within 5 mV of their final level in at most 3.6 us, and after en rises the channel
  is settled within 5.9 us (see Enable and bandwidth).
- Input: 1.1 V common mode from the mixer. The figures hold with 200 ohm per side; a larger source
  resistance adds to R1 of biquad1 and lowers its Q. An in-band tone of 0.6 V peak differential
  stays under 1 % THD at every corner and crossing (see Signal range), and jammers of 1.0 V peak
  differential each leave the wanted tone's gain within 0.03 dB (see Linearity).
- Load: 2 pF per side, the ADC's input. The output common mode moves with process and temperature
  over 0.355 to 0.828 V and must be within the ADC's input range. The gain at DC is near 0.96
  (model at tt, product of the three followers' gains).
- Supply: one supply of 1.62 to 1.98 V. The deep n-wells of biquad1's and the buffer's followers
  and the n-well of biquad2's pfet sources tie to vdd. The output common mode follows the supply
  at -30.5 dB at 100 kHz and -22.7 dB at 1 MHz (tt, no mismatch), which the ADC must reject; the
  differential output follows it through mismatch at -83.2 dB and -69.1 dB at worst over 10
  samples at tt (rows psrr_cm and psrr_diff, ``signoff run signoff/secaf_datasheet.toml``). Slow
  and fast read within 1 dB of tt for the common mode.

Layout
------

Every block is drawn by its own Magic script from the kit's generated devices and straight wires
(layout/secaf_biquad1.tcl, secaf_biquad2.tcl, secaf_buffer.tcl, secaf_bias.tcl), and the top cell
by layout/secaf.tcl, which reads the four blocks from their GDS and adds only straight wires, the
ports and a p+ ring on the cell's edge. Both biquads draw their trim banks with one procedure
(layout/trim_bank.tcl), which takes each bank's sizes, and the number of MIM squares in one
element, from its generated subcircuit. Each block and the top cell is signed off on its own by
``signoff run signoff/CELL.toml``: Magic's and KLayout's DRC, LVS, extraction, one row that the
block's own layout can move and the trim cannot, and a planted layout fault that LVS catches. Every
one of them ends in SIGNOFF PASS. The channel's own configurations simulate every block from its
extracted layout.

.. list-table:: Drawn cells, from the area figure of each cell's own run
   :header-rows: 1

   * - Cell
     - Script
     - Size (um)
     - Area (um²)
   * - secaf_biquad1
     - layout/secaf_biquad1.tcl
     - 283.3 by 438.6
     - 124,245
   * - secaf_biquad2
     - layout/secaf_biquad2.tcl
     - 449.9 by 366.9
     - 165,043
   * - secaf_buffer
     - layout/secaf_buffer.tcl
     - 52.3 by 75.3
     - 3,935
   * - secaf_bias
     - layout/secaf_bias.tcl
     - 101.3 by 136.1
     - 13,781
   * - secaf
     - layout/secaf.tcl
     - 825.9 by 537.0
     - 443,840 (limit 450,000)

Biquad1 holds its four banks (the a and b halves of C1 and C2) as four common-centroid arrays of
both sides, stacked above one row of followers, sinks, mode switches, ties and the inverter, with
the resistors in one interleaved row at the bottom. Each nfet_01v8_lvt follower sits in its own
p-well tied to its source inside a deep n-well with an n+ ring at vdd. Biquad2's C1 banks share one
array across its top and its C2 banks another below it, beside the MOS row, P and N columns
interleaved about one centroid, each bit's units strapped within their own column and a narrow
column of dummies at each side. Each C1 element is two MIM squares of 22.5 um stacked in its
column. Each pfet follower sits in its own n-well tied to its source. The resistors, on
res_high_po_2p85 bars of l 80.83 um, lie turned in one band under C2 and the MOS row, R2 and R1
meeting end to end at x, and the four wide-mode switches stand in a row under them, each under the
half that it shorts. The MIM top plates are contacted over 3 % of their width, so Magic's
extraction counts 0.42 % (C1 unit) and 0.90 % (C2 unit) of screened plate capacitance instead of
4.48 % and 4.64 % (``make mim-unit``). The buffer's followers are stacked, each in its own p-well
inside one deep n-well, and its sinks share one row as P N N P about one centroid. The bias block
has an nfet row and a pfet row of single fingers, each in its own guard ring, the mirrors' fingers
placed about one centroid with a tied-off unit finger of the copies in the other blocks (biquad1's
sinks, biquad2's sources), and the filter resistor upright beside them. The vbp feed is one
reference finger and each cascode-bias feed a finger of the same width at twice the length.

In the top cell biquad1 stands at the left and biquad2 to its right, so that biquad1's outputs and
biquad2's inputs lie on the same two tracks. The buffer sits right of biquad2's outputs and the
bias block 6 um above biquad2's right end, and biquad2 and the bias block together set the cell's
height. en runs from its pin beside the bias block across the gap over biquad2 to the buffer's
upper edge. Every P and N pair runs on neighbouring tracks of equal length. The inputs and outputs
sit on opposite edges, because about 11 fF of unbalanced coupling from the input pair to the output
pair would bring the stopband rejection down to 50 dB.

.. list-table:: Pins of the LEF abstract (build/layout/secaf.lef)
   :header-rows: 1

   * - Edge
     - Pins
     - Layer
   * - left
     - wide, inp, inn (top to bottom)
     - metal3
   * - top
     - vdd, vss, iref, en (left to right)
     - metal4
   * - right
     - outp, outn (top to bottom)
     - metal2
   * - bottom
     - t3, t2, t1, t0 (left to right)
     - metal4

.. figure:: layout_secaf.png

   The top cell as drawn (make layout), drawn from the GDS by doc/plot_layout.py.

.. figure:: layout_biquad1.png

   Biquad1 as drawn.

.. figure:: layout_biquad2.png

   Biquad2 as drawn.

.. figure:: layout_buffer.png

   The buffer as drawn.

.. figure:: layout_bias.png

   The bias block as drawn.

Change history
--------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Every bank value set from the simulated channel at code 6, not from the ideal formulas
     - The follower's 1/gm and its gain below one lowered Q2 from 1.31 to about 1.24, which missed
       the Butterworth row by 0.6 dB.
   * - pfet follower from W 400 um, L 0.5 um at 65 uA to W 1000 um, L 1.5 um at 100 uA
     - Its gain of 0.956 capped Q2 near 1.2. The supply rose by 70 uA to 0.82 mW.
   * - Capacitor fit holds biquad2's -90 degree point at 613.5 kHz
     - A fit on the Butterworth error alone put biquad2's natural frequency at 720 kHz at slow.
   * - tt centred on code 6
     - The 4.7 % step leaves up to 0.77 dB of Butterworth error off centre, and slow needs a code
       below the nominal.
   * - p-well to deep n-well junctions carried as capacitors from the kit's card
     - The kit's junction card gives a wrong transient (microamps through a reverse junction).
   * - Resistors on res_high_po_1p41, the bias filter resistor on res_high_po_0p69
     - The drawn bars extract to these cards, so schematic and layout differ only in wiring.
   * - Start-up counted against a second transient from the operating point
     - A channel that settled with a bias at zero would have passed on its own final level.
   * - Start-up deck integrates with gear
     - The trapezoidal rule rang on the supply branch at two crossings.
   * - Biquad2 drawn and extracted, its two banks refitted (C1 20.80 to 20.01 pF, C2 2.294 to
       1.751 pF)
     - The extracted wiring moved tt to code 3.
   * - Model fitted with R1 and R2 known
     - With R1 free the fit placed C2 at 0.63 pF and A at 289.
   * - Follower third-order coefficient from a two-tone transient
     - The static curve left out the product made by the jammers' current into C1 and read
       22 dB low.
   * - biquad1 follower from W 100 um at 65 uA to W 20 um at 100 uA, buffer follower from W 80 um
       at 40 uA to W 400 um at 15 uA
     - The full scale at sf, -40 C, 1.62 V was 0.415 V peak differential, where biquad2's pfet
       source left saturation. out2 now rests 0.1 V lower and the buffer's Vgs 0.13 V lower, so
       the worst 1.62 V crossing reads 0.640 V. The supply rises by 34 uW.
   * - Each trim unit's free plate tied to its bank's terminal a by a pfet_01v8_lvt while its bit
       is low
     - Under jammers of 1.0 V peak differential the floating plates of off units went to -0.45 V,
       forward-biased the switch junctions and pumped charge, so the 100 kHz product drifted.
   * - Biquad2 redrawn compact (217,646 to 103,440 um²), each bit's units strapped in their own
       columns, MIM top plates contacted over 3 % of their width, banks refitted (C1 4.68 and
       21.33 pF, C2 5.81 and 1.89 pF)
     - Every array row carried every bit's track, so the drawn banks were not binary, and Magic
       counted the metal4 over each plate as 4.4 % of capacitance that capm screens.
   * - Testbench reference from a host pfet mirror, start-up with the reference late and with it
       ramping with the supply
     - The ideal reference drove the iref node to 594 V during a supply ramp.
   * - en pin with power-down switches in the bias block
     - A receiver that sleeps between bursts needs the channel off; with en low the vdd pin draws
       at most 3.6 nA (fast), the host's reference counted apart.
   * - wide pin: biquad1 in half banks behind mode switches, biquad2's resistors in halves with a
       switch across one half of each
     - A second channel of 1227 kHz on the same trim code; the capacitor fit gained the wide
       mode's Butterworth error and holds biquad1's Q near 0.4485 (C1 4.74 and 20.50 pF, C2 5.93
       and 1.86 pF).
   * - biquad1, the buffer, the bias block and the top cell drawn, every block simulated from its
       extracted layout, the junction stand-ins removed, banks refitted for both modes (C1 4.66
       and 21.08 pF, C2 5.61 and 1.81 pF, 30.0 % and 30.6 % of biquad1's banks kept with wide
       high)
     - A macro for integration needs every block drawn. The extracted biquad1 moved tt to code 5
       with 0.97 dB of Butterworth error, and Magic gives the p-well capacitance that the stand-ins
       counted a second time.
   * - Follower drops read as gate node less output node
     - The extracted biquad1 follower names vdd its source, and its own vgs read -0.70 V at tt.
   * - biquad1's narrow-mode ties W 0.42 um L 2 um; the large-signal rows run in CI at sf, -40 C,
       1.62 V and fs, 85 C, 1.62 V (signoff/secaf_large_signal.toml)
     - With x at the supply on 1.0 V jammers, lvt ties with their gate at vdd conducted across C1,
       and the 100 kHz product read -53.4 dBc at fs, 85 C, 1.62 V; it reads -55.08 dBc.
   * - Buffer header and output pulls on en, inverter in the buffer
     - With en low the outputs floated; a pull on out2 would forward-bias biquad2's C1 ties.
   * - biquad2 at half the impedance (R1 and R2 of 18.7 kOhm on res_high_po_2p85, pfet followers
       W 720 um L 1.0 um, wide-mode switches W 45 um), its C1 elements of two MIM squares, one bank
       procedure for both biquads, banks refitted on the extracted channel (C1 4.143 and
       43.665 pF, C2 5.208 and 3.570 pF, 27.5 % and 25.33 % of biquad1's banks kept with wide
       high), bank unit ties W 0.42 um L 1 um, bias feeds halved, margin rows for noise, stopband
       rejection and power
     - The noise stretch row read 153.4 uV at slow, 85 C, most of it from biquad2's R2, and reads
       119.8 uV at half the impedance. R1 stays equal to R2, because R1 of 14.0 kOhm took the wide
       mode's 10 to 60 MHz rejection below 50 dB at fast. The unit ties conducted across C1 where
       x rose above vdd on 1.0 V jammers. The halved feeds take the supply power from 0.862 to
       0.846 mW at tt, under the margin row's 0.855 mW.

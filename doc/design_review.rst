Design review
=============

Six reviews are kept here: the review of the plan before design work (R1 to R10), the review
of the first transistor cut (R11 to R17), the review of the drawn biquad2, the model and the
datasheet (R18 to R26), the review of the plan for the enable pin, the wide mode and the
whole channel drawn (R27 to R29), the review of the whole channel drawn (R30 to R35) and the review
of the plan for the noise step and the I/Q pair (R36 to R40). Each finding came with a failing case. The tables keep
the finding, its severity, what was done about it and the test or run that covers it. Runs are
named by the command that makes them, and each figure says whether it is from the schematic or
from the channel with biquad2 extracted.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The follower's 1/gm in series with C1 and its gain below one lower Q2 from 1.31 to about
       1.24, so the trimmed channel misses the Butterworth row by 0.6 to 0.7 dB.
     - serious
     - C1 and C2 of both biquads are set from the simulated channel response at code 6, with gm,
       gain, gate, well and wire capacitance included. The pfet follower was lengthened and its
       current raised because at 65 uA and L = 0.5 um its gain of 0.956 capped Q2 near 1.2.
     - Row butterworth at tt (``signoff run signoff/secaf.toml``). The ac bench prints the fitted
       biquad1_q and biquad2_q. tests/test_model.py::test_follower_lowers_fitted_q (A = 46.8, 36 kOhm,
       18.83 pF, 2.76 pF gives Q 1.24 ± 0.01).
   * - R2
     - A biquad2 bench that trims the -3 dB point of biquad2 alone drives f0 to about 446 kHz, and
       one that reads the -3 dB point as f0 reads 853 kHz.
     - serious
     - The biquad2 bench builds the channel around the extracted biquad2, runs the channel trim
       and reads f0 of out2/out1 at -90 degrees: 612.8, 638.7 and 610.1 kHz at tt, slow and fast,
       at the codes of the channel's ac bench.
     - tests/test_measure.py::test_biquad_figures (613.5 kHz, Q 1.3066 reads f0 613.5 kHz and
       its -3 dB point 852.7 kHz). Row biquad2_f0 (``signoff run signoff/secaf_biquad2.toml``).
   * - R3
     - The 4.7 % trim step leaves up to 0.77 dB of Butterworth error at 900 kHz, so about 40 % of
       tt landings fail.
     - serious
     - Every bank value was scaled so that tt lands at code 6 with a residual of -0.23 %.
       The Butterworth reference is always 613.5 kHz.
     - tests/test_measure.py::test_butterworth_error (0.00, 0.49 and 0.66 dB cases). The ac bench
       prints trim_code and trim_residual_pct. Row butterworth at tt.
   * - R4
     - At sf, -40 C the output common mode falls to 0.25 V, below the 0.29 V that the buffer sink
       needs with the signal swing.
     - serious
     - Followers run at gm/I near 20 /V (nfet) and 15 /V (pfet), the sinks have vdsat near 0.09 V,
       and the longer pfet follower raises out2 by about 0.1 V. The output sits at 0.54 to 0.66 V
       over tt, slow and fast.
     - The ac bench prints out1_v, out2_v and out_v at every run. Over the crossings the output
       sits at 0.357 to 0.837 V, with at least 0.245 V of Vds - Vdsat on every sink at fs, 85 C,
       1.62 V, and IM3 holds at every crossing (``make crossings``, biquad2 extracted). The
       selectivity bench is not part of the crossings run.
   * - R5
     - out2 reaches 1.40 V at fs, leaving 0.22 V for the pfet source at 1.62 V.
     - serious
     - The pfet source has vdsat near 0.1 V. At slow (ss, -40 C, 1.62 V) out2 is 1.23 V, which
       leaves 0.39 V.
     - Row f3db_supply_temp at tt, slow and fast. Over the crossings out2 reaches 1.345 V at sf,
       -40 C, and the least source margin is 0.194 V at sf, -40 C, 1.62 V (``make crossings``).
   * - R6
     - A model fitted at an arbitrary code is 9 to 10 dB off a trimmed channel at slow.
     - moderate
     - The model bench runs the trim routine on the same circuit text and seed, then fits every
       block at that code. The model is within 0.011, 0.033 and 0.057 dB of the transistors at
       1.7 MHz at tt, slow and fast (biquad2 extracted).
     - Row model_rej_1p7 at tt, slow and fast (``signoff run signoff/secaf.toml``).
   * - R7
     - The lumped noise term 4kT(R1+R2)+Vn² through the low-pass shape reads 4.8 dB low.
     - moderate
     - The model carries R1 through A1, R2 through (1 + sR1C1)/D and the follower's noise through
       its own transfer, and prints the lumped term beside it: 127.0 uV against 128.9 uV from
       .noise at tt, with the lumped estimate at 68.5 uV (biquad2 extracted).
     - tests/test_model.py::test_resistor_noise_through_own_transfers (R1 27.2 uV, R2 71.1 uV); the model bench's
       noise_uv, sim_noise_uv and worksheet_noise_uv.
   * - R8
     - With the biquad2 n-well on vdd the overshoot still passes 16 %, so a fault aimed at
       stability escapes.
     - moderate
     - The circuit faults name butterworth. The body fault was planted in biquad1, which stays
       schematic, with its follower body on vss: the Butterworth error reads 0.95 dB at tt.
     - The [[fault]] entries of signoff/secaf.toml.
   * - R9
     - An nfet cascode bias fed from the pfet mirror that the nfet mirror feeds can rest at zero.
     - moderate
     - Every feed device in secaf_bias is an uncascoded copy of the reference, so vbp, vcasp and
       vcasn follow from vbn and no bias depends on itself.
     - Row startup at tt, slow and fast, with the supply ramped first and the reference after it
       (worst 8.0 us at slow).
   * - R10
     - Once Q loss moves tt to code 4, slow needs a scale below code 0.
     - moderate
     - tt is centred on code 6. The trimmed codes are 1 at slow, 6 at tt and 13 at fast, so each
       corner lies at least one code from the ends, with slow on the edge of that margin.
     - The ac bench prints trim_code at every run.

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - The p-wells of the nfet followers carried linear capacitors in place of the kit's p-well
       to deep n-well junctions, on a design note that read the card's current wrongly.
     - serious
     - Not done as asked: the diodes are not back in the netlists. The note is corrected: the
       junction draws picoamps in the operating point (-6.1 pA at ff and 85 C), but the card's
       series resistance, divided by the area in um2, is 3.5e-12 ohm, and the transient then
       settles with -13.4 uA through the junction and the node 0.12 V off its operating point.
       Five stand-ins met the same fault. The junction stays a capacitor to vdd from the card's
       area and sidewall terms at 1.2 V reverse (85 fF in biquad1, 63 fF in the buffer); its
       voltage dependence and leakage are not simulated.
     - tests/cases/pw2dn_junction.sp (``ngspice -b``), with its figures in the design notes
       (well junction). This finding stays open.
   * - R12
     - The README gave the output common mode as 0.54 to 0.66 V, while the crossings reach
       0.357 V and 0.836 V, and the least source headroom sat at a crossing not in any run.
     - serious
     - A crossings configuration outside signoff/ runs ac, noise, im3, step and startup at the
       twelve crossings of the review, after the trim on each. Its page lists every figure, the
       node levels and the least Vds - Vdsat of each sink and source with its crossing. The port
       table takes the output range from it. No block left saturation and no row failed, so no
       device was resized.
     - ``make crossings`` (doc/crossings.rst, biquad2 extracted).
   * - R13
     - Biquad2's floor near -28 dB and its notch near 3 MHz come from the follower's gate
       capacitance, and the fit cancels each section's error against the other's.
     - moderate
     - The ac bench prints each section's floor at 30 MHz and biquad2's notch. A sweep of four
       follower sizes traded up to 4.5 dB of floor against the Q that biquad2 can reach; W 1000
       um, L 1.5 um, 50 fingers is kept, with its tt, slow and fast figures beside the device.
       The poles and zeros of each fitted section are in the datasheet, generated by
       doc/gen_sections.py.
     - The ac bench at tt, slow and fast (biquad1_floor_db, biquad2_floor_db,
       biquad2_notch_khz); design notes, pfet follower size.
   * - R14
     - The IM3 figure leaves out resistor distortion, and the schematic's resistor card need not
       be the one that the drawn bar extracts to.
     - minor
     - The biquad resistors use sky130_fd_pr__res_high_po_1p41, which the drawn bars of biquad2
       extract to. The im3 bench and the README say that the figure covers the followers,
       switches and junction capacitors, and give the bound from the kit's coefficients (near
       -100 dBc).
     - The im3 bench; LVS of biquad2 (``signoff run signoff/secaf_biquad2.toml``).
   * - R15
     - A circuit fault planted in biquad2 stops moving any figure once biquad2 is extracted.
     - moderate
     - The layout fault leaves one trim switch's gate off its bit line in a patched copy of the
       layout script (tests/faults/c2_switch_gate_off_bit.patch) and must fail lvs. The two
       circuit faults go into biquad1, which stays schematic: its C1 and C2 banks exchanged
       (Butterworth error 1.16 dB at tt, and the model fitted on that copy misses the Butterworth
       match, checked by ``make check-model``), and its follower body on vss (0.95 dB).
     - The [[fault]] entries of signoff/secaf_biquad2.toml and signoff/secaf.toml.
   * - R16
     - The startup figure took each output's final level from its own record, so a channel that
       settled with a bias at zero current would pass. The table said that no bias depends on
       itself, while the loop vbn, vbp, vcasn, reference cascode, vbn exists.
     - moderate
     - The startup deck saves vbn, vbp and the supply current, and runs a second transient from
       the operating point with the reference present; the figure counts once both outputs sit
       within 5 mV, vbn and vbp within 10 mV and the supply current within 10 % of that record.
       The loop: the reference current enters iref, whose cascode is gated by vcasn, which
       comes from vbp, which comes from vbn, which is filtered from iref. It cannot rest at zero
       while the reference is forced: with vcasn at zero the reference current has nowhere to
       go but into the iref node, which rises until the uncascoded feed from vbn conducts, pulls
       vbp down and turns on the vcasn feed and with it the cascode. With no reference every
       bias rests at zero, as meant.
     - Row startup at tt, slow and fast and at every crossing (``make crossings``).
   * - R17
     - The capacitor values and the switch sizes came from scripts that were not kept.
     - moderate
     - ``make switches`` (netlist/characterise_switches.py) writes netlist/trim_switches.csv,
       ``make fit`` (netlist/fit_banks.py) writes netlist/trim_banks.csv, and
       netlist/gen_trim_banks.py builds the banks from both. The layout takes the bank sizes
       from the banks' netlist. Each re-centring of this work is in the design notes.
     - ``make fit`` (design notes, re-centring on code 6); the ac bench prints trim_code.
   * - Smaller
     - Operating point drops and currents were derived; the bias filter resistor was not a
       drawn width; a comment gave the wrong current density; slow trims to code 1.
     - minor
     - The ac bench prints each follower's current and gate-source drop, and the README's table
       takes them from it. The filter resistor is res_high_po_0p69. The comment reads 0.5 uA/um.
       The code at slow is printed at every run and in the crossings page.
     - The ac bench; doc/crossings.rst.

Review of the drawn biquad2, the model and the datasheet
--------------------------------------------------------

Figures below are from ``signoff run signoff/secaf.toml``, ``signoff run
signoff/secaf_biquad2.toml`` and ``signoff run signoff/secaf_datasheet.toml`` on the compact
biquad2, drawn and extracted (capacitance only), with the other blocks as schematics, unless a
record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R18
     - Magic extracts the metal4 over every MIM top plate as capacitance to the bottom plate,
       41.35 fF on a 21.53 um unit (4.4 %), which the capm plate screens. The banks were fitted on
       it, so silicon would run biquad2 about 4 % high at code 6.
     - serious
     - The top plates are contacted over 3 % of their width with the generator's own coverage
       parameter, so metal4 reaches a plate only over its contact. The term left is 0.42 % of a
       C1 unit and 1.22 % of a C2 unit, the fringe of the minimum contact, and signoff/pending
       states it as a 'tool:' row. Before the refit the redrawn biquad2 trimmed to codes 7, 2 and
       15; after it, 6, 1 and 13.
     - ``make mim-unit`` (tests/cases/mim_unit.tcl, one unit alone at 3 % and at the kit's
       full contact). Row biquad2_f0: 617.7, 641.5 and 605.5 kHz at tt, slow and fast.
   * - R19
     - Every array row carried a track for every bit, so the extracted steps ran 41 to 122 fF in
       C2 against an 82.4 fF unit, and the model's law and trim statistics described banks that
       were not drawn.
     - serious
     - Each bit's units sit in their own columns and are strapped down them on metal4, and no
       bit's wiring passes under a plate on vss. The bank_law bench reads every bank of the drawn
       biquad2 at its 16 codes, and the model takes each bank's law from that table
       (netlist/bank_law.csv, ``make bank-law``). The trim statistics were rerun on it.
     - Rows bank_law (worst bit 5.45 %, limit 10 %) and bank_law_monotonic at tt.
       tests/test_banks.py (a swapped bit order is not monotonic, the committed table is).
   * - R20
     - biquad2 was 217,646 um², a third of it empty, with its inputs labelled in the middle.
     - moderate
     - Resistors turned under the followers, C2 beside the MOS row, 2 um dummy columns at the
       array sides, ports on the block's edges: inp and inn on the left, outp and outn on the
       right. The block is 103,440 um². The arrays carry dummies at their sides only, because the
       straps leave through their top and bottom edges.
     - Figure secaf_biquad2.area_um2 of ``signoff run signoff/secaf_biquad2.toml``.
   * - R21
     - The in-band range fell to 0.415 V peak differential at 1 % THD at sf, -40 C, 1.62 V, where
       biquad2's pfet source left saturation, and the datasheet gave no maximum signal.
     - serious
     - biquad1's follower runs at W 20 um and 100 uA, which puts out2 0.1 V lower, and the
       buffer's follower at W 400 um and 15 uA, which keeps the output where it was at fs, 85 C,
       1.62 V. Three attempts are in the design notes. The full scale is now at least 0.640 V at every corner and crossing (sf, -40 C, 1.62 V), and 0.900 V at tt.
     - Rows thd_full_scale and full_scale at tt, slow and fast, and at the 12 crossings
       (``make crossings``).
   * - R22
     - The off units' free plates floated and swung to -0.31 V under 1.0 V jammers, forward-biasing
       the switch junction, and the 100 kHz product drifted over 200 us.
     - serious
     - An lvt pfet on each unit's bit ties its free plate to the bank's terminal a while the bit is
       low. The least free-plate level at 1.0 V jammers is now 0.20, 0.14 and 0.25 V at tt, slow
       and fast, and the product moves by at most 0.05 dB between windows.
     - Rows jammer_im3 (-73.8, -68.0 and -75.9 dBc) and free_plate at tt, slow and fast.
   * - R23
     - The model's jammer sweep was 7 to 11 dB optimistic above 0.3 V and extrapolated the
       -55 dBc level beyond the supply.
     - moderate
     - The jammer record gives transistor points at 0.3, 0.6 and 1.0 V at tt and every crossing
       beside the model and says where the model stops holding. The sweep no longer extrapolates.
       At tt the model holds within 3 dB up to 0.6 V and reads 5.7 dB low at 1.0 V. At fs,
       85 C, 1.62 V, the worst crossing (-57.6 dBc at 1.0 V, where the buffer's sink leaves
       saturation on the peaks), it reads 4.9 dB low at 0.3 V already. The -55 dBc level lay
       beyond 1.0 V at every corner. After the refit for both bandwidth modes the same record
       reads -52.0 dBc at 1.0 V at that crossing, which puts the -55 dBc level at 0.94 V there
       (design notes, "Large-jammer product after the refit").
     - ``make jammer-record`` (doc/jammer_record.rst).
   * - R24
     - The testbench's reference was an ideal 10 uA source, which drove the reference node to
       594 V when present during the supply ramp.
     - moderate
     - The testbench holds a host reference, a 10 uA current mirrored by nfet and pfet pairs from
       the supply, and the start-up deck runs the reference after the supply and ramping with it.
     - Row startup at tt, slow and fast: 7.35, 7.85 and 6.39 us with the reference after the supply, 0.36 and 3.04 us at tt and slow with both ramping (fast settles within the ramp).
   * - R25
     - Supply rejection was not characterised.
     - minor
     - The psrr bench gives the supply to output common mode without mismatch and to the
       differential output over 10 samples, at 100 kHz and 1 MHz, after trim.
     - Reported rows psrr_cm_100k and psrr_cm_1m (-30.6 and -23.0 dB at tt), psrr_diff_100k and
       psrr_diff_1m (worst -81.5 and -67.6 dB over 10 samples at tt).
   * - R26
     - Trim tests mapped a code straight to a response; the start-up and power decks ran at code
       6 without saying so; stale comments on biquad2's floor, biquad1's Q and the IM3 figure;
       README and datasheet described a layout that was not drawn; typed-in generator constants;
       the sweep's -55 dBc at 3.3 V; the pw2dn note's cause.
     - minor
     - tests/test_banks.py holds the simulated code table monotonic. Both decks say that they run
       at code 6. The comments carry the run's figures. The layout text describes the compact
       drawing, whose pitches, plate offsets and ring margins come from the generated devices;
       the well-to-ring gap and ring width of the MOS row and the wiring clearances remain typed
       in. The sweep stops at
       1.0 V. The design note on the well junction names the series resistance as the cause.
     - tests/test_banks.py; the ac bench's section figures; ``make layout``.

Review of the plan for the enable pin, the wide mode and the channel drawn
--------------------------------------------------------------------------

R27 was answered with biquad2 extracted and the other blocks as schematics; R28 and R29 with every
block drawn. Each figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R27
     - The planned power-down figure averaged the supply source, which also feeds the host's
       reference, so it read the 10 uA reference plus leakage against a 1 uA limit at every
       corner.
     - serious
     - The testbench feeds SECAF's vdd pin through its own zero-volt source, apart from the host's
       reference mirror. The powerdown deck starts from the operating point with en low, averages
       the pin current from 1 to 2 ms and prints the reference's current apart. The datasheet
       tells the host that 10 uA (18 uW at 1.8 V) keeps flowing into iref while en is low unless
       it is cut.
     - Row powerdown_current at tt, slow and fast: 0.31, 0.20 and 3.56 nA; reported row
       powerdown_reference: 10.14, 9.71 and 10.44 uA. Row power unchanged at 0.863 mW.
   * - R28
     - Leaf rows on the channel's -3 dB frequency or stopband cannot fail for their own leaf,
       because the trim re-centres the channel and the other drawn blocks enter a leaf's bench as
       bare schematics.
     - moderate
     - Each leaf row is a figure that its own layout can move and the trim cannot: biquad1's fitted
       Q (biquad1_q), the buffer's gain into 2 pF (buffer_gain) and the channel's start-up from the
       extracted bias block (bias_startup). The capacitor fit holds biquad1's narrow-mode Q near
       0.4485, the centre of its row. Every row of the specification and the comparison of trim
       codes stay in the channel's configuration, where every block is extracted.
     - Rows biquad1_q (0.4515, 0.4516 and 0.4534 at tt, slow and fast, 0.426 to 0.471),
       buffer_gain (0.9846, 0.9846, 0.9843, at least 0.95) and bias_startup (7.40, 7.58, 7.29 us,
       at most 50 us), each in ``signoff run signoff/CELL.toml`` with that leaf extracted and the
       other blocks as schematics. Those benches trim to codes 8, 2 or 3, and 15, one or two above
       the channel's 6, 1 and 13 in ``signoff run signoff/secaf.toml``, as the finding expects.
   * - R29
     - No run saw the top cell's wiring in the stopband; about 11 fF of unbalanced coupling from
       the input pair to the output pair would take the narrow stopband from 60.6 to 50 dB, and
       3.5 fF would fail the wide mode at 60 MHz.
     - moderate
     - The top cell places the inputs on its left edge and the outputs on its right, and is judged
       on the least rejection from 5 to 30 MHz of the whole extracted channel after trim
       (top_rej_stop).
     - Row top_rej_stop in ``signoff run signoff/secaf_top.toml``, on the whole extracted top cell:
       65.73, 69.39 and 62.56 dB at tt, slow and fast, at the channel's codes 6, 1 and 13, with the
       LEF abstract checked against the layout. The wide mode's least rejection from 10 to 60 MHz
       is 56.3 dB at worst (fast) in ``signoff run signoff/secaf_datasheet.toml``, every block
       extracted but without the top cell's wiring.

Review of the whole channel drawn and the modes
-----------------------------------------------

Every item was answered with every block extracted. Each figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R30
     - With jammers of 1.0 V peak differential each the 100 kHz product read -53.4 dBc at fs, 85 C,
       1.62 V against -55 dBc, a crossing that CI did not run, and the miss was not listed.
     - serious
     - The sinks were not the cause. With every sink of biquad1 and the buffer made ideal the
       product fell only to -55.0 dBc. On the jammers' peaks biquad1's x node rises about 34 mV
       above vdd, and the lvt pfet ties whose gate sits at vdd (biquad1's mode ties and the bank
       units' ties) conducted from x into out1. The mode ties are now W 0.42 um, L 2 um and the
       bank units' ties W 0.42 um, L 1 um. The sinks keep their size, since a higher out1 would
       cost full scale at sf, -40 C.
     - Rows jammer_im3, free_plate and thd_full_scale at sf, -40 C, 1.62 V and fs, 85 C, 1.62 V in
       ``signoff run signoff/secaf_large_signal.toml``: jammer_im3 -69.9 and -66.0 dBc,
       free_plate 0.191 and 0.193 V, THD at 0.6 V 0.34 and 0.83 % at sf, -40 C and fs, 85 C. The
       jammer record over every crossing (``make jammer-record``), run again on this design.
   * - R31
     - With biquad1 extracted, the ac bench printed the follower's gate-to-drain voltage as its
       Vgs (-0.880 to -0.520 V over the crossings), because one extracted finger names vdd its
       source.
     - moderate
     - Every follower drop is the gate node's voltage less the output node's, both found from the
       device's terminals through the top cell and the testbench.
     - tests/test_ac_bench.py (a follower named either way round); q1_follower_vgs_v 0.625 V at tt
       in ``signoff run signoff/secaf.toml`` and 0.569 to 0.687 V over the crossings in ``make
       crossings``.
   * - R32
     - The model read the wide mode's rejection at 3.4 MHz 3.1 to 3.7 dB below the transistors,
       and the README still gave 0.93 to 1.08 dB.
     - moderate
     - The model bench reads the capacitance that biquad1's parked half banks hold at x and y from
       the run's extracted biquad1 by a small .ac at the trimmed code with wide high, and the
       model's wide biquad1 carries it (a capacitance from x to ground and an addition to C2).
       model_wide_rej_3p4 is a row of 1.5 dB either way.
     - Row model_wide_rej_3p4 in ``signoff run signoff/secaf_datasheet.toml``: the figures at tt, slow and
       fast are in the datasheet's Electrical characteristics.
   * - R33
     - The third noise attempt (biquad2's impedance divided by 1.85) was stopped by the 30 um side
       of the kit's MIM generator, which bounds a square, not a capacitor.
     - moderate
     - A bank's fixed part and each unit are as many equal squares as they need, drawn by one
       procedure (layout/trim_bank.tcl) that both biquads place. biquad2's C1 elements are two
       squares each. biquad2's resistors total half their former value, R1 and R2 of 18.7 kohm
       each on the 2.85 um card.
     - Rows noise, noise_stretch and noise_low at tt, slow and fast at -40 and 85 C, and rej_stop
       and rej_stop_margin at tt, slow and fast, in ``signoff run signoff/secaf.toml``: noise at most
       119.9 uV (slow, 85 C) against 120 uV, least rejection 62.9 dB (fast) against 55 dB.
   * - R34
     - Output offset and the match of two channels were not stated.
     - minor
     - A plain deck at code 6 runs 20 mismatch samples (seeds 1 to 20) at tt. Two channels share
       one code, so no sample is trimmed on itself.
     - Reported rows mismatch_offset, mismatch_gain and mismatch_phase in ``signoff run
       signoff/secaf_datasheet.toml``: the figures are in the datasheet's Electrical characteristics.
   * - R35
     - With en low the outputs floated, the bank was drawn twice, and the README's usage and model
       sections were out of date.
     - minor
     - With en low the buffer's followers are cut from vdd by a pfet header and outp and outn are
       pulled to vss (R36). The bank array is one procedure. The README's usage and model
       sections describe the channel as it now stands.
     - Row powerdown_current with the levels printed by the power-down deck: under 1 uA at tt, slow and fast
       (``signoff run signoff/secaf_datasheet.toml``).

Review of the plan for the noise step and the I/Q pair
------------------------------------------------------

R39 belongs to the I/Q pair, which is not built yet, and is not answered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R36
     - Pulling the outputs to vss with en low would feed the buffer's followers from out2, which
       rests at 0.61 to 0.74 V.
     - serious
     - The plan's answer, out2 pulled to vss first, was built and failed the row (0.68 uA at tt and
       3.87 uA at fast, schematic): biquad2's C1 ties have their n-well on out2, so a low out2
       forward-biases the junction of every tie whose bit is high. The buffer instead cuts its
       followers from vdd with a pfet header on its own inverted en (10 to 14 mV of drop when on)
       and pulls outp and outn to vss. out2 is left where it rests.
     - Row powerdown_current at tt, slow and fast in ``signoff run signoff/secaf_datasheet.toml``,
       with out2 and the outputs printed: the figures are in the
       datasheet's Rows of the modes.
   * - R37
     - The plan's impedance factors missed 120 uV on the extracted channel.
     - serious
     - The factors came from the model's split by source on the extracted channel (``make
       noise-scaling``): biquad2's R2 gave 13,312 of 20,960 uV² at tt, 85 C, 1.62 V. biquad2's
       impedance alone was divided, since dividing biquad1's gains little and costs floor. An
       R1/R2 split of 0.6 met the noise (110.6 uV) but took the wide mode's floor to 49.8 dB at
       fast, so R1 stays equal to R2.
     - Rows noise_low, wide_rej_stop and rej_stop_margin: noise_low 119.9 uV at slow, 85 C, and
       120.2 uV at ff with res and cap high, 85 C, 1.62 V (``make crossings``), a miss listed in
       signoff/pending with the three attempts; rej_stop_margin 62.9 dB at fast; the wide mode's
       10 to 60 MHz rejection at least 50.6 dB over the crossings.
   * - R38
     - A large-signal configuration run after the others would take CI past 30 minutes.
     - serious
     - The large-signal configuration holds only the two crossings and judges THD from one
       transient at 0.6 V. ``make signoff`` runs the drawn leaves' configurations side by side,
       then the channel's three configurations side by side, and prints each one's time.
     - CI's printed times: each configuration's time in the log of ``.ci/run``.
   * - R40
     - Shortened res_high_po bars would spread 1.4 times more, and the phase match of two channels
       rests mostly on biquad2's resistors.
     - moderate
     - biquad2's resistors are res_high_po_2p85 bars of 80.83 um a half, about twice the length of a
       1.41 um bar of the same value, which keeps the spread of the 35.9 kohm bars.
     - Reported row mismatch_phase over 20 samples: the figure is in the datasheet's Electrical
       characteristics.

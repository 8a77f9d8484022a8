Design review
=============

The ten findings below were raised against the plan before design work, each with a failing
case. The table keeps the finding, its severity, what was done about it and the test or run that
covers it. Runs are named by the command that makes them, and every figure is from the schematic.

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
       biquad1_q and biquad2_q. The model test with A = 46.8 is not written yet, because the
       model is not built (listed in signoff/pending).
   * - R2
     - A biquad2 bench that trims the -3 dB point of biquad2 alone drives f0 to about 446 kHz, and
       one that reads the -3 dB point as f0 reads 853 kHz.
     - serious
     - The biquad2 bench will build the channel around the extracted biquad2, run the channel
       trim and read f0 of out2/out1 at -90 degrees. The layout and that bench are not built yet.
       The ac bench already prints biquad2_f0_90_khz on the schematic.
     - tests/test_measure.py::test_biquad_figures (613.5 kHz, Q 1.3066 reads f0 613.5 kHz and
       its -3 dB point 852.7 kHz). Row biquad2_f0 is pending with the layout.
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
     - The ac bench prints out1_v, out2_v and out_v at every run. The sf and fs crossings and the
       im3 and selectivity runs there have not been run yet (listed in signoff/pending).
   * - R5
     - out2 reaches 1.40 V at fs, leaving 0.22 V for the pfet source at 1.62 V.
     - serious
     - The pfet source has vdsat near 0.1 V. At slow (ss, -40 C, 1.62 V) out2 is 1.23 V, which
       leaves 0.39 V.
     - Row f3db_supply_temp at tt, slow and fast. The fs crossing at 1.62 V has not been run yet.
   * - R6
     - A model fitted at an arbitrary code is 9 to 10 dB off a trimmed channel at slow.
     - moderate
     - The model bench will trim first on the same sample. Not built yet.
     - Row model_rej_1p7, pending.
   * - R7
     - The lumped noise term 4kT(R1+R2)+Vn² through the low-pass shape reads 4.8 dB low.
     - moderate
     - The model will carry each source through its own transfer. Not built yet.
     - Pending with the model.
   * - R8
     - With the biquad2 n-well on vdd the overshoot still passes 16 %, so a fault aimed at
       stability escapes.
     - moderate
     - The fault will name butterworth, with f3db as a second entry. Not built yet.
     - Pending with the planted faults.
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

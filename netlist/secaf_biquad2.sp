* secaf_biquad2: Sallen-Key section, pfet followers, fitted Q 1.259 narrow and 1.178 wide in the trimmed channel
.subckt secaf_biquad2 vdd vss vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3 wide

* p side
* R1 and R2 each in two equal series halves; the pair carries two contact heads, so each half is
* 0.61 um shorter than half the single 154.86 um bar and the pair keeps its 35.9 kohm
xr1ap inp m1p vss sky130_fd_pr__res_high_po_1p41 l=76.82
xr1bp m1p xp vss sky130_fd_pr__res_high_po_1p41 l=76.82
xr2ap xp m2p vss sky130_fd_pr__res_high_po_1p41 l=76.82
xr2bp m2p yp vss sky130_fd_pr__res_high_po_1p41 l=76.82
* wide mode: an nfet across the first half of R1 and of R2, on when wide is high, halves both, so
* every R C product of the section halves and the R1 = R2 split, where Q is largest, stays; at the
* out1 level of 0.41 to 0.53 V, W/L 100 keeps its on-resistance under 0.8 % of the 18 kohm half at
* every process at 1.62 V and both ends of temperature, at about 7 fF of junction a terminal
xw1p inp wide m1p vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32
xw2p xp wide m2p vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32
xc1p outp xp t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2p yp vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
* 100 uA and l=1.5 hold the gain near 0.988 and 1/gm near 650 ohm, body on its own n-well at the source
* its cgs of about 4 pF sets the floor at 30 MHz to -30.3 dB (tt), -31.5 dB (slow), -29.3 dB (fast) and the
* notch to 2.95, 3.41 and 2.67 MHz; l=0.6 would give about 4.5 dB more floor but a gain of 0.967 and Q2 near 1.16
xfp vss yp outp outp sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 nf=50 ad=290 as=290 pd=2029 ps=2029
* 100 uA source at the vbp density of 6 um/uA
xsp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=12 ad=174 as=174 pd=1207 ps=1207

* n side
xr1an inn m1n vss sky130_fd_pr__res_high_po_1p41 l=76.82
xr1bn m1n xn vss sky130_fd_pr__res_high_po_1p41 l=76.82
xr2an xn m2n vss sky130_fd_pr__res_high_po_1p41 l=76.82
xr2bn m2n yn vss sky130_fd_pr__res_high_po_1p41 l=76.82
xw1n inn wide m1n vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32
xw2n xn wide m2n vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32
xc1n outn xn t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2n yn vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
xfn vss yn outn outn sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 nf=50 ad=290 as=290 pd=2029 ps=2029
xsn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=12 ad=174 as=174 pd=1207 ps=1207
.ends secaf_biquad2

* secaf_biquad2: Sallen-Key section, pfet followers, fitted Q 1.211 narrow and 1.051 wide in the trimmed channel
.subckt secaf_biquad2 vdd vss vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3 wide

* p side
* R1 and R2 of 18.7 kohm, half the impedance of the 35.9 kohm pair; R1 is kept equal to R2, since
* the wide mode's floor 1/(gm R1/2) missed 50 dB at fast with R1 of 14.0 kohm; the 2.85 um card at
* about twice the length of a 1.41 um bar of the same value keeps the mismatch of the longer bars;
* each in two equal series halves
xr1ap inp m1p vss sky130_fd_pr__res_high_po_2p85 l=80.83
xr1bp m1p xp vss sky130_fd_pr__res_high_po_2p85 l=80.83
xr2ap xp m2p vss sky130_fd_pr__res_high_po_2p85 l=80.83
xr2bp m2p yp vss sky130_fd_pr__res_high_po_2p85 l=80.83
* wide mode: an nfet across the first half of R1 and of R2, on when wide is high, halves both, so
* every R C product of the section halves and the R1 = R2 split stays; at the out1 level of 0.41 to
* 0.53 V, W/L 300 keeps its on-resistance under 1 % of the 9.35 kohm half at every process at
* 1.62 V and both ends of temperature, at about 20 fF of junction a terminal
xw1p inp wide m1p vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=13.05 as=13.05 pd=96.96 ps=96.96
xw2p xp wide m2p vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=13.05 as=13.05 pd=96.96 ps=96.96
xc1p outp xp t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2p yp vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
* 100 uA, body on its own n-well at the source; l=1.0 at W/L 720 keeps 1/gm at 666 ohm (tt) as the
* l=1.5, W 1000 device did, with 0.46 of its gate capacitance (1.84 pF), which holds the floor and
* the notch against the lower R1; gain 0.984 against 0.990, where l=0.6 gives 0.967 and Q2 near 1.16
xfp vss yp outp outp sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=36 ad=208.8 as=208.8 pd=1460.88 ps=1460.88
* 100 uA source at the vbp density of 6 um/uA
xsp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=12 ad=174 as=174 pd=1207 ps=1207

* n side
xr1an inn m1n vss sky130_fd_pr__res_high_po_2p85 l=80.83
xr1bn m1n xn vss sky130_fd_pr__res_high_po_2p85 l=80.83
xr2an xn m2n vss sky130_fd_pr__res_high_po_2p85 l=80.83
xr2bn m2n yn vss sky130_fd_pr__res_high_po_2p85 l=80.83
xw1n inn wide m1n vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=13.05 as=13.05 pd=96.96 ps=96.96
xw2n xn wide m2n vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=13.05 as=13.05 pd=96.96 ps=96.96
xc1n outn xn t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2n yn vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
xfn vss yn outn outn sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=36 ad=208.8 as=208.8 pd=1460.88 ps=1460.88
xsn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=12 ad=174 as=174 pd=1207 ps=1207
.ends secaf_biquad2

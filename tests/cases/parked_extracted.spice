* biquad1's four parked half banks, flat as Magic extracts them, with wiring capacitance, for
* tests/test_model_bench.py; with wide high each parked net follows its x or y node, so the
* capacitance read at each of xp and xn is 100 + 20 + 4 x 5 fF to held nets and 5 fF to the other
* side's parked net (twice, in antiphase), 150 fF, and at each of yp and yn 40 + 4 x 2.5 fF,
* 50 fF; the 30 fF from c1bp to xp, shorted by the tie, and the 77 fF from xp to vss are
* not theirs
.subckt secaf_biquad1 vdd vss vbn inp inn outp outn t0 t1 t2 t3 wide
X0 inp xp vss sky130_fd_pr__res_high_po_1p41 l=154.86
X1 xp yp vss sky130_fd_pr__res_high_po_1p41 l=154.86
X2 xp c1bp sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 xp xc1bp_u0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 xc1bp_u0 t0 c1bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X5 xc1bp_u0 t0 xp xp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 xp xc1bp_u1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 xc1bp_u1 t1 c1bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X8 xc1bp_u1 t1 xp xp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X9 xp xc1bp_u2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 xc1bp_u2 t2 c1bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X11 xc1bp_u2 t2 xp xp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X12 xp xc1bp_u3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X13 xc1bp_u3 t3 c1bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X14 xc1bp_u3 t3 xp xp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X15 c1bp narrow outp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X16 c1bp narrow xp xp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X17 yp c2bp sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X18 yp xc2bp_u0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X19 xc2bp_u0 t0 c2bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X20 xc2bp_u0 t0 yp yp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X21 yp xc2bp_u1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X22 xc2bp_u1 t1 c2bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X23 xc2bp_u1 t1 yp yp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X24 yp xc2bp_u2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X25 xc2bp_u2 t2 c2bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X26 xc2bp_u2 t2 yp yp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X27 yp xc2bp_u3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X28 xc2bp_u3 t3 c2bp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X29 xc2bp_u3 t3 yp yp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X30 c2bp narrow vss vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X31 c2bp narrow yp yp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X32 inn xn vss sky130_fd_pr__res_high_po_1p41 l=154.86
X33 xn yn vss sky130_fd_pr__res_high_po_1p41 l=154.86
X34 xn c1bn sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X35 xn xc1bn_u0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X36 xc1bn_u0 t0 c1bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X37 xc1bn_u0 t0 xn xn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X38 xn xc1bn_u1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X39 xc1bn_u1 t1 c1bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X40 xc1bn_u1 t1 xn xn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X41 xn xc1bn_u2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X42 xc1bn_u2 t2 c1bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X43 xc1bn_u2 t2 xn xn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X44 xn xc1bn_u3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X45 xc1bn_u3 t3 c1bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X46 xc1bn_u3 t3 xn xn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X47 c1bn narrow outn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X48 c1bn narrow xn xn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X49 yn c2bn sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X50 yn xc2bn_u0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X51 xc2bn_u0 t0 c2bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X52 xc2bn_u0 t0 yn yn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X53 yn xc2bn_u1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X54 xc2bn_u1 t1 c2bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X55 xc2bn_u1 t1 yn yn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X56 yn xc2bn_u2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X57 xc2bn_u2 t2 c2bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X58 xc2bn_u2 t2 yn yn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X59 yn xc2bn_u3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X60 xc2bn_u3 t3 c2bn vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X61 xc2bn_u3 t3 yn yn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X62 c2bn narrow vss vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X63 c2bn narrow yn yn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X64 narrow wide vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X65 narrow wide vss vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
Cw0 xc1bp_u0 vss 5e-15
Cw1 xc1bp_u1 vss 5e-15
Cw2 xc1bp_u2 vss 5e-15
Cw3 xc1bp_u3 vss 5e-15
Cw4 xc2bp_u0 vss 2.5e-15
Cw5 xc2bp_u1 vss 2.5e-15
Cw6 xc2bp_u2 vss 2.5e-15
Cw7 xc2bp_u3 vss 2.5e-15
Cw8 c1bp vss 100e-15
Cw9 c1bp outp 20e-15
Cw10 c1bp xp 30e-15
Cw11 xp vss 77e-15
Cw12 c2bp vss 40e-15
Cw13 xc1bn_u0 vss 5e-15
Cw14 xc1bn_u1 vss 5e-15
Cw15 xc1bn_u2 vss 5e-15
Cw16 xc1bn_u3 vss 5e-15
Cw17 xc2bn_u0 vss 2.5e-15
Cw18 xc2bn_u1 vss 2.5e-15
Cw19 xc2bn_u2 vss 2.5e-15
Cw20 xc2bn_u3 vss 2.5e-15
Cw21 c1bn vss 100e-15
Cw22 c1bn outn 20e-15
Cw23 c1bn xn 30e-15
Cw24 xn vss 77e-15
Cw25 c2bn vss 40e-15
Cw26 c1bp c1bn 5e-15
.ends secaf_biquad1

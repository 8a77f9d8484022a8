* two trim banks of a biquad, as a schematic instances them, for tests/test_jammer.py
.subckt secaf_biquad2 vdd vss outp xp yp t0 t1 t2 t3
xc1p outp xp t0 t1 t2 t3 vss secaf_trim_bank_c1q2
xc2p yp vss t0 t1 t2 t3 vss secaf_trim_bank_c2q2
xfp vss yp outp outp sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
.ends secaf_biquad2

* biquad1's parked half banks as its schematic instances them, for tests/test_model_bench.py
.subckt secaf_biquad1 vdd vss vbn inp inn outp outn t0 t1 t2 t3 wide
xc1bp xp c1bp t0 t1 t2 t3 vss secaf_trim_bank_c1q1b
xc2bp yp c2bp t0 t1 t2 t3 vss secaf_trim_bank_c2q1b
xc1bn xn c1bn t0 t1 t2 t3 vss secaf_trim_bank_c1q1b
xc2bn yn c2bn t0 t1 t2 t3 vss secaf_trim_bank_c2q1b
.ends secaf_biquad1

* secaf: channel filter top cell
.subckt secaf vdd vss iref inp inn outp outn t0 t1 t2 t3 en wide
xbias vdd vss iref en vbn vbp secaf_bias
xq1 vdd vss vbn inp inn out1p out1n t0 t1 t2 t3 wide secaf_biquad1
xq2 vdd vss vbp out1p out1n out2p out2n x2p x2n y2p y2n t0 t1 t2 t3 wide secaf_biquad2
xbuf vdd vss vbn en out2p out2n outp outn secaf_buffer
.ends secaf

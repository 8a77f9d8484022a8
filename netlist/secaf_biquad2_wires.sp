* secaf_biquad2_wires: estimated wire and well loads of the schematic biquad2
* the top cell drops this instance once biquad2 is simulated from its extracted layout
.subckt secaf_biquad2_wires vss inp inn outp outn xp xn yp yn
cwip inp vss 20f
cwin inn vss 20f
cwxp xp vss 20f
cwxn xn vss 20f
cwyp yp vss 15f
cwyn yn vss 15f
cwop outp vss 30f
cwon outn vss 30f
* follower n-well to substrate, about 600 um2 at 0.1 fF/um2
cnwp outp vss 60f
cnwn outn vss 60f
.ends secaf_biquad2_wires

* the same two banks, flat and named by coordinates as Magic extracts them, for tests/test_jammer.py
* c1 units have their MIM bottom plate on a, c2 units on the free plate; bit 3 of c1 has two
* switch fingers; a dummy unit and a dummy switch sit on vss
.subckt secaf_biquad2 vdd vss outp xp yp t0 t1 t2 t3
X0 net_n145_51_48 outp sky130_fd_pr__cap_mim_m3_1 l=21.53 w=21.53
X1 xp t0 net_n145_51_48 vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 net_n146_47_37 outp sky130_fd_pr__cap_mim_m3_1 l=21.53 w=21.53
X3 net_n146_47_37 t1 xp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X4 net_n148_39_26 outp sky130_fd_pr__cap_mim_m3_1 l=21.53 w=21.53
X5 xp t2 net_n148_39_26 vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X6 net_n152_23_15 outp sky130_fd_pr__cap_mim_m3_1 l=21.53 w=21.53
X7 xp t3 net_n152_23_15 vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X8 net_n152_23_15 t3 xp vss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X9 xp outp sky130_fd_pr__cap_mim_m3_1 l=21.07 w=21.07
X10 yp net_n116_96_n277_88 sky130_fd_pr__cap_mim_m3_1 l=6.27 w=6.27
X11 vss t0 net_n116_96_n277_88 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X12 yp net_n117_46_n272_46 sky130_fd_pr__cap_mim_m3_1 l=6.27 w=6.27
X13 net_n117_46_n272_46 t1 vss vss sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1302 ps=1.46 w=0.42 l=0.15
X14 yp net_n118_42_n267_04 sky130_fd_pr__cap_mim_m3_1 l=6.27 w=6.27
X15 vss t2 net_n118_42_n267_04 vss sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X16 yp net_n120_34_n261_62 sky130_fd_pr__cap_mim_m3_1 l=6.27 w=6.27
X17 vss t3 net_n120_34_n261_62 vss sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X18 yp vss sky130_fd_pr__cap_mim_m3_1 l=6.13 w=6.13
X19 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.27 w=6.27
X20 vss t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 vss yp outp outp sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1.5
X22 net_n146_47_37 t1 outp outp sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
+ mult=1
.ends secaf_biquad2

* secaf_biquad1: Sallen-Key section, nfet followers, fitted Q 0.448 narrow and 0.454 wide in the trimmed channel
.subckt secaf_biquad1 vdd vss vbn inp inn outp outn t0 t1 t2 t3 wide

* p side
xr1p inp xp vss sky130_fd_pr__res_high_po_1p41 l=154.86
xr2p xp yp vss sky130_fd_pr__res_high_po_1p41 l=154.86
* each capacitor in two half banks on the same bits; the second reaches its node through a mode
* switch, off in the wide mode, at the trim switches' level; ron x c at code 15 stays under 1.25 ns
xc1ap xp outp t0 t1 t2 t3 vss secaf_trim_bank_c1q1a
xc1bp xp c1bp t0 t1 t2 t3 vss secaf_trim_bank_c1q1b
xm1p c1bp narrow outp vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=55.68 as=55.68 pd=402.56 ps=402.56
xc2ap yp vss t0 t1 t2 t3 vss secaf_trim_bank_c2q1a
xc2bp yp c2bp t0 t1 t2 t3 vss secaf_trim_bank_c2q1b
xm2p c2bp narrow vss vss sky130_fd_pr__nfet_01v8 w=16.38 l=0.15 nf=39 ad=4.7502 as=4.7502 pd=55.38 ps=55.38
* in the wide mode the switched half's own terminal is held at its other plate, so no plate of it
* floats under jammers. W 0.42 um, L 2 um, where the banks' unit ties are W 0.42 um, L 1 um: in the
* narrow mode the gate sits at vdd, and where x rises to vdd on 1.0 V jammers (fs, 85 C, 1.62 V) a
* tie of W/L 2 conducts about 0.18 uA from x into out1 at each peak, a third-order path across C1
* (design notes, large-jammer product at fs, 85 C, 1.62 V); W/L 0.21 still holds dc in the wide
* mode, with its gate on vss, and its 0.84 um2 of gate adds about 3 fF to x there
xh1p c1bp narrow xp xp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p c2bp narrow yp yp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 uA in a narrow device keeps gm near 1.5 mS and the floor 1/(gm R1) near -34 dB, and lifts vgs
* to about 0.6 V, which keeps out2 clear of the supply at sf, -40 C
xfp vdd yp outp outp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 100 uA sink, vdsat about 0.09 V
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=4 ad=58 as=58 pd=402.32 ps=402.32

* n side
xr1n inn xn vss sky130_fd_pr__res_high_po_1p41 l=154.86
xr2n xn yn vss sky130_fd_pr__res_high_po_1p41 l=154.86
xc1an xn outn t0 t1 t2 t3 vss secaf_trim_bank_c1q1a
xc1bn xn c1bn t0 t1 t2 t3 vss secaf_trim_bank_c1q1b
xm1n c1bn narrow outn vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=55.68 as=55.68 pd=402.56 ps=402.56
xc2an yn vss t0 t1 t2 t3 vss secaf_trim_bank_c2q1a
xc2bn yn c2bn t0 t1 t2 t3 vss secaf_trim_bank_c2q1b
xm2n c2bn narrow vss vss sky130_fd_pr__nfet_01v8 w=16.38 l=0.15 nf=39 ad=4.7502 as=4.7502 pd=55.38 ps=55.38
xh1n c1bn narrow xn xn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n c2bn narrow yn yn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn vdd yn outn outn sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=4 ad=58 as=58 pd=402.32 ps=402.32

* complement of wide for the mode switches, a static level
xinvp narrow wide vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn narrow wide vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends secaf_biquad1

* secaf_buffer: nfet source followers into the 2 pF load, cut from vdd and pulled to vss with en low
.subckt secaf_buffer vdd vss vbn en inp inn outp outn

* wide and at 15 uA, so vgs stays near 0.37 V at fs, 85 C, where out2 sits lowest; drains on the
* header's node
xfp fdrain inp outp outp sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
* 15 uA sink, same density as the biquad sinks
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

xfn fdrain inn outn outn sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* power-down
* with en low the bias block cuts every current, but biquad1's follower still lifts out1 from the
* 1.1 V input, so out2 (inp, inn here) rests at 0.61 to 0.74 V, and a pull on the outputs alone
* would draw 2.8 to 66 uA through these followers. out2 is not pulled to vss: biquad2's C1 ties
* have their n-well on out2 and their drains at the x2 level (about 0.73 V, out1 less nothing),
* so each on bit's tie junction would conduct into the pull, 0.68 uA at tt and 3.9 uA at ff, 85 C,
* 1.98 V at code 6 (design notes, power-down pulls). A header between vdd and the followers'
* drains cuts them off instead, and the outputs alone are pulled to vss.
* The header, the pulls and their inverter live here, beside the devices they cut and the nodes
* they hold, so no block exports a control line; the inverter makes en_bar locally, as the bias
* block and biquad1 make the complements they need.
* complement of en, a static level: minimum width and L 0.5 um, as the bias block's inverter
xen_invert_p en_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_invert_n en_bar en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* header for both followers, 31 uA: W 20 um at L 0.35 um drops 10, 11 and 14 mV at fast, tt and slow, and
* off it leaks nanoamps, the power-down current's largest part
xhead fdrain en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* each pull carries only the header's leakage once the followers are cut, so W 1 um at L 0.5 um
* holds its output within microvolts; off with en high it adds about 1 fF of junction and
* picoamps of leakage to each 2 pF output
xoff_outp outp en_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_outn outn en_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends secaf_buffer

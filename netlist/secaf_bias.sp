* secaf_bias
.subckt secaf_bias vdd vss iref en vbn vbp

* nfet reference
* 10 uA at 0.5 uA/um and L=2, the density of every vbn sink
xref_bottom ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* short cascode, only its vdsat matters
xref_cascode iref vcasn ref_mid vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vbn filter
* about 49 kohm, a pole near 400 kHz with the decap and the vbn sinks of the channel
xvbn_filter iref vbn vss sky130_fd_pr__res_high_po_0p69 l=103
* about 3.5 pF
xvbn_decap vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* pfet input
* the feed has no cascode, so it conducts before vcasn exists and no mirror loop can rest at zero
* one reference finger, 5 uA
xpfet_feed vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA at 6 um/uA and L=2, the density of every vbp source
xpfet_bottom pfet_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* lvt cascode keeps the stack inside 1.62 V, pfet_01v8 needs about 1.1 V of vsg at this current
xpfet_cascode vbp vcasp pfet_mid vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* about 3.7 pF to vdd
xvbp_decap vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* pfet cascode bias
* a reference finger at twice the length, about 2.5 uA; only the diode's drop matters
xcasp_feed vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long and narrow, vsg near 1.25 V puts pfet_mid about 0.6 V below vdd
xcasp_diode vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet cascode bias
* the vbp finger at twice the length, about 2.5 uA
xcasn_feed vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* long and narrow, vgs near 1.0 V puts ref_mid near 0.3 V
xcasn_diode vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* en low pulls every bias to its off rail and sinks the host's reference inside the block
* long minimum-width inverter, its speed does not matter and L=0.5 keeps its leakage low
xen_invert_p en_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_invert_n en_bar en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* holds iref within 6 mV of vss with the host's 10 uA at tt, slow and fast
xoff_iref iref en_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the rest carry no current once off, so they are small and long to keep leakage and load low
xoff_vbn vbn en_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcasn vcasn en_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcasp vcasp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends secaf_bias

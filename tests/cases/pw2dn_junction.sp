* p-well to deep n-well junction of the kit, alone on a biased node, at ff and 85 C
* The node is held at about 0.6 V by 67 uA into 9 kohm, as a biquad1 follower source is, and the
* kit's sky130_fd_pr__model__parasitic__diode_pw2dn hangs from it to vdd with the well's 256 um2 and
* 64 um. The operating point and the settled transient should agree and the junction should carry
* picoamps. Run: ngspice -b tests/cases/pw2dn_junction.sp (with PDK_ROOT set); figures in doc/design_notes.rst
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.option num_threads=1
vdd vdd 0 1.8
iload vdd s 67u
rload s 0 9k
vsense s a 0
xjunction a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=256 perim=64
.control
op
print v(s) i(vsense)
tran 1n 2u
meas tran settled_v find v(s) at=1.9u
meas tran settled_i avg i(vsense) from=1u to=2u
.endc
.end

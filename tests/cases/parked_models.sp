* stand-ins for the kit's cards in the parked half-bank case, for tests/test_model_bench.py:
* switches of 1 ohm on and 1 Tohm off with no junctions, MIM of 2 fF/um^2, plain resistors
.temp 27
.param vdd=1.8
.model nswitch sw vt=0.5 ron=1 roff=1e12
.model pswitch sw vt=0.5 ron=1 roff=1e12
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
s1 d s g 0 nswitch
.ends sky130_fd_pr__nfet_01v8
* a pfet conducts when its gate lies below its body
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
s1 d s b g pswitch
.ends sky130_fd_pr__pfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
s1 d s b g pswitch
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
c1 a b {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
.subckt sky130_fd_pr__res_high_po_1p41 a b sub l=1
r1 a b {232*l}
.ends sky130_fd_pr__res_high_po_1p41

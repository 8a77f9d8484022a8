* secaf channel testbench, included by every deck and command bench

* trim code, bit k to vdd or to ground through 10 kohm
.param code=6
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
rtrim_high0 supply t0 {bit0 > 0.5 ? 10k : 1e12}
rtrim_low0 t0 0 {bit0 > 0.5 ? 1e12 : 10k}
rtrim_high1 supply t1 {bit1 > 0.5 ? 10k : 1e12}
rtrim_low1 t1 0 {bit1 > 0.5 ? 1e12 : 10k}
rtrim_high2 supply t2 {bit2 > 0.5 ? 10k : 1e12}
rtrim_low2 t2 0 {bit2 > 0.5 ? 1e12 : 10k}
rtrim_high3 supply t3 {bit3 > 0.5 ? 10k : 1e12}
rtrim_low3 t3 0 {bit3 > 0.5 ? 1e12 : 10k}

* supply and reference
* a supply_ramp above zero starts the supply at zero; a ref_delay above zero holds the host's
* reference current at zero until then and brings it in over ref_rise, for the start-up bench
.param supply_ramp=0 ref_delay=0 ref_rise=1u supply_ac=0
.param supply_start={supply_ramp > 0 ? 0 : vdd} ref_start={ref_delay > 0 ? 0 : 10u}
vsupply supply 0 pwl(0 {supply_start} {max(supply_ramp, 1n)} {vdd}) ac {supply_ac}
* secaf's own supply pin, measured apart from the host's reference mirror
vdd_pin supply vdd dc 0

* host reference: a 10 uA current mirrored by nfet and pfet pairs on the same supply, so the
* reference pin sees the compliance and output resistance of an L = 2 um pfet
ihost 0 host_gate pwl(0 {ref_start} {max(ref_delay, 1n)} {ref_start} {max(ref_delay, 1n) + ref_rise} 10u)
xhost_n_diode host_gate host_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhost_n_copy host_p host_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhost_p_diode host_p host_p supply supply sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xhost_p_copy host_out host_p supply supply sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
vref_pin host_out iref dc 0

* enable and bandwidth pins, static levels from the host's register file, in fractions of the
* supply so that they ramp with it; a pin's time above zero moves it from its level before to its
* level there, with a 10 ns edge, for the wake and mode-change benches
.param en=1 en_before={en} en_time=0 wide=0 wide_before={wide} wide_time=0
ven_level en_level 0 pwl(0 {en_before} {max(en_time, 1n)} {en_before} {max(en_time, 1n) + 10n} {en})
ben en 0 v=v(supply)*v(en_level)
vwide_level wide_level 0 pwl(0 {wide_before} {max(wide_time, 1n)} {wide_before} {max(wide_time, 1n) + 10n} {wide})
bwide wide 0 v=v(supply)*v(wide_level)

* differential drive, amplitudes in volts peak per side
* each side is a series stack: common mode, ac drive, three tones and a step, n side in antiphase
.param input_ac=0.5 tone_a=0 freq_a=100k tone_b=0 freq_b=900k tone_c=0 freq_c=1.7meg
.param step_size=0 step_delay=10u
vcmp inp_cm 0 dc 1.1
vacp inp_a inp_cm dc 0 ac {input_ac} 0 sin(0 {tone_a} {freq_a})
vtonepb inp_b inp_a sin(0 {tone_b} {freq_b})
vtonepc inp_c inp_b sin(0 {tone_c} {freq_c})
vstepp inp_source inp_c pulse(0 {step_size} {step_delay} 10n 10n 1 2)
rsourcep inp_source inp 200
vcmn inn_cm 0 dc 1.1
vacn inn_a inn_cm dc 0 ac {input_ac} 180 sin(0 {-tone_a} {freq_a})
vtonenb inn_b inn_a sin(0 {-tone_b} {freq_b})
vtonenc inn_c inn_b sin(0 {-tone_c} {freq_c})
vstepn inn_source inn_c pulse(0 {-step_size} {step_delay} 10n 10n 1 2)
rsourcen inn_source inn 200

* channel and its load
xdut vdd 0 iref inp inn outp outn t0 t1 t2 t3 en wide secaf
cloadp outp 0 2p
cloadn outn 0 2p

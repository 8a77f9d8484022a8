* secaf wake from power-down, supply and reference present and en rising
.include netlist/secaf.sp
.include benches/testbench.sp

* the first record starts at the power-down operating point and raises en at 10 us
* the second starts from the operating point with en high and gives the static levels
* gear, for the supply current as in the start-up bench
* the deck runs at code 6, the nominal code, because wake does not depend on the trim
.option method=gear
.control
save v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)
alterparam en_before=0
alterparam en=1
alterparam en_time=10u
reset
tran 20n 110u 0 20n
wrdata wake.txt v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)
destroy all

alterparam en_before=1
alterparam en_time=0
reset
tran 20n 20u 0 20n
wrdata wake_static.txt v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)
.endc
.end

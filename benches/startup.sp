* secaf start-up, reference after the supply and reference ramping with it
.include netlist/secaf.sp
.include benches/testbench.sp

* the first record ramps the supply over 10 us and brings the reference in from 12 us to 13 us
* the second ramps both together, the host's mirror following the supply from zero
* the third starts from the operating point, so a channel that settles in another state is caught
* the decks run at code 6, the nominal code, because start-up does not depend on the trim
* trapezoidal integration rings on the supply current at some corners, so gear is used
.option method=gear
.control
save v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)
alterparam supply_ramp=10u
alterparam ref_delay=12u
reset
tran 20n 110u 0 20n
wrdata startup.txt v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)
destroy all

alterparam ref_delay=0
reset
tran 20n 110u 0 20n
wrdata startup_together.txt v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)
destroy all

alterparam supply_ramp=0
reset
tran 20n 20u 0 20n
wrdata startup_static.txt v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)
.endc
.end

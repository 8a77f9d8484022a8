* secaf supply power, inputs at rest and code 6
.include netlist/secaf.sp
.include benches/testbench.sp

* current taken from a transient, so a failed operating point cannot hide a wrong state
* the reference's 10 uA enters at iref and leaves through vss, so it is counted with secaf's pin
.tran 50n 40u
.meas tran pin_current avg i(vdd_pin) from=20u to=40u
.meas tran reference_current avg i(vref_pin) from=20u to=40u
.meas tran supply_mw param='(pin_current+reference_current)*vdd*1000'
.meas tran reference_uw param='reference_current*vdd*1e6'
.end

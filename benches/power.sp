* secaf supply power, inputs at rest and code 6
.include netlist/secaf.sp
.include benches/testbench.sp

* current taken from a transient, so a failed operating point cannot hide a wrong state
.tran 50n 40u
.meas tran supply_current avg i(vsupply) from=20u to=40u
.meas tran supply_mw param='-supply_current*vdd*1000'
.end

* secaf supply power, inputs at rest and code 6
.include netlist/secaf_biquad2_wires.sp
.include netlist/secaf.sp

vsupply vdd 0 {vdd}
iref vdd iref 10u

vcmp inp_source 0 dc 1.1
vcmn inn_source 0 dc 1.1
rsourcep inp_source inp 200
rsourcen inn_source inn 200

rtrim0 0 t0 10k
rtrim1 vdd t1 10k
rtrim2 vdd t2 10k
rtrim3 0 t3 10k

xdut vdd 0 iref inp inn outp outn t0 t1 t2 t3 secaf
cloadp outp 0 2p
cloadn outn 0 2p

* current taken from a transient, so a failed operating point cannot hide a wrong state
.tran 50n 40u
.meas tran supply_current avg i(vsupply) from=20u to=40u
.meas tran supply_mw param='-supply_current*vdd*1000'
.end

* secaf start-up, supply first and the reference after it
.include netlist/secaf_biquad2_wires.sp
.include netlist/secaf.sp

* supply ramps over 10 us, the reference follows from 12 us to 13 us
vsupply vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 12u 0 13u 10u)

vcmp inp_source 0 dc 1.1
vcmn inn_source 0 dc 1.1
rsourcep inp_source inp 200
rsourcen inn_source inn 200

* code 6, bits from vdd through 10 kohm
rtrim0 0 t0 10k
rtrim1 vdd t1 10k
rtrim2 vdd t2 10k
rtrim3 0 t3 10k

xdut vdd 0 iref inp inn outp outn t0 t1 t2 t3 secaf
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn)
tran 20n 110u 0 20n
wrdata startup.txt v(outp) v(outn)
.endc
.end

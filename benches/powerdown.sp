* secaf power-down current, en low with the supply and the host's reference present
.include netlist/secaf.sp
.include benches/testbench.sp

.param en=0

* the deck runs at code 6, the nominal code, because nothing conducts with en low

* the transient starts from the power-down operating point, where every floating node (follower
* outputs, capacitor plates) already rests at the balance of its leakages
* a record that drops en from the running channel decays for milliseconds, so its figure would
* depend on the window
* the two windows a decade apart print the drift, which stays far below the figure while that
* operating point holds
.option method=gear
.tran 1u 2m 0 20u
.meas tran pin_early avg i(vdd_pin) from=100u to=200u
.meas tran pin_current avg i(vdd_pin) from=1m to=2m
.meas tran reference_current avg i(vref_pin) from=1m to=2m
.meas tran iref_level avg v(iref) from=1m to=2m
* the levels that the buffer's pulls hold: its inputs (out2) and the outputs, the farther of each pair from vss
.meas tran out2p_level avg v(xdut.out2p) from=1m to=2m
.meas tran out2n_level avg v(xdut.out2n) from=1m to=2m
.meas tran outp_level avg v(outp) from=1m to=2m
.meas tran outn_level avg v(outn) from=1m to=2m
.meas tran pin_ua param='pin_current*1e6'
.meas tran pin_drift_ua param='(pin_current-pin_early)*1e6'
.meas tran reference_ua param='reference_current*1e6'
.meas tran iref_mv param='iref_level*1e3'
.meas tran out2_mv param='max(abs(out2p_level),abs(out2n_level))*1e3'
.meas tran out_mv param='max(abs(outp_level),abs(outn_level))*1e3'
.end

* secaf over mismatch at code 6: differential output offset, and gain and phase at 600 kHz
.include netlist/secaf.sp
.include benches/testbench.sp

* the two channels of an I/Q pair share one trim code, so a sample is not trimmed on itself: each
* runs at the nominal code 6 (the testbench's), and the spread over samples is what two channels
* on the same code differ by
* the gain and phase are of the differential output over the 1 V differential source; the sweep
* from 10 kHz lets cph follow the phase through -180 degrees, and 600 kHz is its last point
.control
op
let offset_mv = 1000*(v(outp)-v(outn))
print offset_mv
destroy all
ac lin 60 10k 600k
let response = v(outp)-v(outn)
let last = length(response)-1
let gain_db = db(response[last])
let phase = cph(response)*180/pi
let phase_deg = phase[last]
print gain_db
print phase_deg
.endc
.end

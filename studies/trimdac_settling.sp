Trim DAC settling, full-scale code step into 1 pF, tt
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include ../design/trimdac/trimdac.spice
.param supply=3.3
.temp 27

* every bit of both codes steps from 0 to 1 at 2 us, code 0 to code 63
vdd vdd 0 {supply}
vstep step 0 pulse(0 {supply} 2u 10n 10n 1 2)
xdut vdd 0 step step step step step step step step step step step step vtunep vtunen trimdac
cp vtunep 0 1p
cn vtunen 0 1p

.tran 10n 60u

.control
set num_threads=1
run
meas tran initial find v(vtunep) at=1.9u
meas tran final find v(vtunep) at=60u
let lsb = (final - initial) / 63
let half_lsb = lsb / 2
let error = abs(v(vtunep) - final)
meas tran settled when error=$&half_lsb fall=LAST
let settle_us = (settled - 2u) * 1e6
let lsb_mv = lsb * 1e3
print lsb_mv settle_us
.endc
.end

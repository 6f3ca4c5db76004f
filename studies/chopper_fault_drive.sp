preamp drive lines and switch nodes through one ph1 and one ph2, inputs at 1.3 V, clock running at 500 kHz
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vcm common 0 1.3
vclk clk 0 pulse({vdd} 0 1u 5n 5n 995n 2u)
vip inp 0 1.3
vin inn 0 1.3
cdp drvp 0 240.6f
cdn drvn 0 240.6f
cp outp 0 1p
cn outn 0 1p

* The script adds the offset bench's .nodeset line after the kit's models.
.option noopiter gminsteps=0 srcsteps=0
.option reltol=1e-4

* counter held at zero until 50 ns
vcount count 0 pulse({vdd} 0 50n 1n 1n 1 1)
.model counter sw vt={vdd/2} ron=10 roff=1e15
sdutq0 xdut.xcore.xclock.q0 0 count 0 counter
sdutq1 xdut.xcore.xclock.q1 0 count 0 counter
sdutq2 xdut.xcore.xclock.q2 0 count 0 counter
sdutq3 xdut.xcore.xclock.q3 0 count 0 counter
sdutq4 xdut.xcore.xclock.q4 0 count 0 counter
sdutheld0 xdut.xcore.xclock.held0 0 count 0 counter
sdutbit1held xdut.xcore.xclock.xbit1.held 0 count 0 counter
sdutbit2held xdut.xcore.xclock.xbit2.held 0 count 0 counter
sdutbit3held xdut.xcore.xclock.xbit3.held 0 count 0 counter
sdutbit4held xdut.xcore.xclock.xbit4.held 0 count 0 counter
sdutfirst xdut.xcore.xclock.first 0 count 0 counter
sdutsecond xdut.xcore.xclock.second 0 count 0 counter
.tran 10n 4u

* clk is high from 2 to 3 us and low from 3 to 4 us
.control
run
meas tran ph1_first avg v(xdut.xcore.ph1) from=2.25u to=2.75u
meas tran ph1_second avg v(xdut.xcore.ph1) from=3.25u to=3.75u
meas tran ph2_first avg v(xdut.xcore.ph2) from=2.25u to=2.75u
meas tran ph2_second avg v(xdut.xcore.ph2) from=3.25u to=3.75u
meas tran drvp_first avg v(drvp) from=2.25u to=2.75u
meas tran drvp_second avg v(drvp) from=3.25u to=3.75u
meas tran drvn_first avg v(drvn) from=2.25u to=2.75u
meas tran drvn_second avg v(drvn) from=3.25u to=3.75u
meas tran switchp_first avg v(xdut.xcore.switchp) from=2.25u to=2.75u
meas tran switchp_second avg v(xdut.xcore.switchp) from=3.25u to=3.75u
meas tran switchn_first avg v(xdut.xcore.switchn) from=2.25u to=2.75u
meas tran switchn_second avg v(xdut.xcore.switchn) from=3.25u to=3.75u
.endc
.end

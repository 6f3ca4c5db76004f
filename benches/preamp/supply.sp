preamp supply current, clock running at 500 kHz
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
vcm common 0 1.3

cpp drvp inp 120.3f
cpn drvn inp 120.3f
cnp drvp inn 120.3f
cnn drvn inn 120.3f
cp outp 0 1p
cn outn 0 1p

* Find the operating point by ngspice's pseudo-transient alone. Newton, gmin and source
* stepping can step past the range of the kit's res_xhigh_po, whose resistance turns negative
* some hundred volts across it, and settle on false operating points or stop on an overflow.
.option noopiter gminsteps=0 srcsteps=0

* Start the reset counter in its last state, so that the block resets the sense nodes from 2
* to 4 us, before the average, and next at 68 us.
* The pseudo-transient ignores .ic, so switches of the bench hold the counter's latches through
* the operating point and let go at 50 ns.
vcount count 0 pulse({vdd} 0 50n 1n 1n 1 1)
.model counter sw vt={vdd/2} ron=10 roff=1e15
sdutq0 xdut.xcore.xclock.q0 vdd count 0 counter
sdutq1 xdut.xcore.xclock.q1 vdd count 0 counter
sdutq2 xdut.xcore.xclock.q2 vdd count 0 counter
sdutq3 xdut.xcore.xclock.q3 vdd count 0 counter
sdutq4 xdut.xcore.xclock.q4 vdd count 0 counter
sdutheld0 xdut.xcore.xclock.held0 vdd count 0 counter
sdutbit1held xdut.xcore.xclock.xbit1.held 0 count 0 counter
sdutbit2held xdut.xcore.xclock.xbit2.held 0 count 0 counter
sdutbit3held xdut.xcore.xclock.xbit3.held 0 count 0 counter
sdutbit4held xdut.xcore.xclock.xbit4.held 0 count 0 counter
sdutfirst xdut.xcore.xclock.first 0 count 0 counter
sdutsecond xdut.xcore.xclock.second 0 count 0 counter

* Tighten the relative tolerance from 1e-3. With the default, the fingered schematic at ff_cold
* took one step at a clock edge to a false state with the tail 0.6 V above vdd, held by the
* tail's n-well diode, under signoff's HSPICE compatibility mode.
.option reltol=1e-4

* Start the node under the bias resistor (sbias) 0.1 V under vdd, the divider's upper tap (ref)
* at vdd/2, and the outputs, the midpoint of RL (cm) and the CMFB's setpoint at the outputs'
* common mode, 0.4 vdd (cmfb.setpoint of specs/preamp.toml). Without these starts the
* pseudo-transient has ended on states where the kit's res_xhigh_po reads negative, or stopped on
* a timestep too small; doc/preamp.rst, Operating point, lists the cases.
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xdut.xcore.cm)={0.4*vdd} v(xdut.xcore.setpoint)={0.4*vdd} v(xdut.xcore.ref)={vdd/2} v(xdut.xcore.sbias)={vdd-0.1}
.tran 2n 12u

.control
run
let supply = -i(vdd)
meas tran average avg supply from=4u to=12u
let idd_ua = average * 1e6
print idd_ua
.endc
.end

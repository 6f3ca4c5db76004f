preamp with a fixed capacitive bridge, clock running at 500 kHz
* xdut sees no imbalance and xone 1 g: each of its sense nodes gains 0.369 fF to one drive
* line and loses it to the other. Both run in one transient from one operating point, because
* a second operating point after an alter of the bridge could settle on a false state.
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
xone vdd 0 inp1 inn1 common drvp1 drvn1 outp1 outn1 clk preamp
vdd vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 1u 5n 5n 995n 2u)
vcm common 0 1.3

cpp drvp inp 120.3f
cpn drvn inp 120.3f
cnp drvp inn 120.3f
cnn drvn inn 120.3f
cpp1 drvp1 inp1 120.669f
cpn1 drvn1 inp1 119.931f
cnp1 drvp1 inn1 119.931f
cnn1 drvn1 inn1 120.669f
cp outp 0 1p
cn outn 0 1p
cp1 outp1 0 1p
cn1 outn1 0 1p

* Find the operating point by ngspice's pseudo-transient alone. Newton, gmin and source
* stepping can step past the range of the kit's res_xhigh_po, whose resistance turns negative
* some hundred volts across it, and settle on false operating points or stop on an overflow.
.option noopiter gminsteps=0 srcsteps=0

* Start both reset counters in their last state, so that each block resets its sense nodes
* from 2 to 4 us, before the windows, and next at 68 us (design review R24).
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
soneq0 xone.xcore.xclock.q0 vdd count 0 counter
soneq1 xone.xcore.xclock.q1 vdd count 0 counter
soneq2 xone.xcore.xclock.q2 vdd count 0 counter
soneq3 xone.xcore.xclock.q3 vdd count 0 counter
soneq4 xone.xcore.xclock.q4 vdd count 0 counter
soneheld0 xone.xcore.xclock.held0 vdd count 0 counter
sonebit1held xone.xcore.xclock.xbit1.held 0 count 0 counter
sonebit2held xone.xcore.xclock.xbit2.held 0 count 0 counter
sonebit3held xone.xcore.xclock.xbit3.held 0 count 0 counter
sonebit4held xone.xcore.xclock.xbit4.held 0 count 0 counter
sonefirst xone.xcore.xclock.first 0 count 0 counter
sonesecond xone.xcore.xclock.second 0 count 0 counter

* Tighten the relative tolerance from 1e-3. With the default, the fingered schematic at ff_cold
* took one step at a clock edge to a false state with the tail 0.6 V above vdd, held by the
* tail's n-well diode, under signoff's HSPICE compatibility mode.
.option reltol=1e-4

* Start the node under the bias resistor (sbias) 0.1 V under vdd, the divider's upper tap (ref)
* at vdd/2, and the outputs, the midpoint of RL (cm) and the CMFB's setpoint at the outputs'
* common mode, 0.4 vdd (cmfb.setpoint of specs/preamp.toml). Without these starts the
* pseudo-transient has ended on states where the kit's res_xhigh_po reads negative, or stopped on
* a timestep too small; doc/preamp.rst, Operating point, lists the cases.
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(outp1)={0.4*vdd} v(outn1)={0.4*vdd}
.nodeset v(xdut.xcore.sbias)={vdd-0.1} v(xone.xcore.sbias)={vdd-0.1} v(xdut.xcore.cm)={0.4*vdd} v(xdut.xcore.setpoint)={0.4*vdd} v(xdut.xcore.ref)={vdd/2} v(xone.xcore.cm)={0.4*vdd} v(xone.xcore.setpoint)={0.4*vdd} v(xone.xcore.ref)={vdd/2}
.tran 2n 20u

.control
run
let difference = v(outp) - v(outn)
meas tran zero avg difference from=10u to=20u
let imbalanced = v(outp1) - v(outn1)
meas tran one_g avg imbalanced from=10u to=20u
let common = (v(inp) + v(inn)) / 2
meas tran sense_cm_v avg common from=10u to=20u
let zero_g_mv = zero * 1e3
let sensitivity_mv_per_g = (one_g - zero) * 1e3
print zero_g_mv sensitivity_mv_per_g sense_cm_v
.endc
.end

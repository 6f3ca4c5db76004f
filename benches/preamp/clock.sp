preamp clock phases, clock running at 500 kHz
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
* The counter's state is left as the pseudo-transient leaves it, because the reset gates only
* the drive and never ph1 or ph2.
.option noopiter gminsteps=0 srcsteps=0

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
.tran 0.1n 4.5u

.control
run
let half = v(vdd) / 2
let ph1 = v(xdut.xcore.ph1) - half
let ph2 = v(xdut.xcore.ph2) - half
meas tran ph1_fall when ph1=0 fall=1 td=2.1u
meas tran ph2_rise when ph2=0 rise=1 td=2.1u
meas tran ph2_fall when ph2=0 fall=1 td=2.1u
meas tran ph1_rise when ph1=0 rise=1 td=2.1u
let gap_ph1_to_ph2 = (ph2_rise - ph1_fall) * 1e9
let gap_ph2_to_ph1 = (ph1_rise - ph2_fall) * 1e9
let nonoverlap_ns = min(gap_ph1_to_ph2, gap_ph2_to_ph1)
meas tran ph1_at_clk_high find v(xdut.xcore.ph1) at=2.5u
let ph1_follows_clk = ph1_at_clk_high gt half[0]
print gap_ph1_to_ph2 gap_ph2_to_ph1 nonoverlap_ns ph1_follows_clk
.endc
.end

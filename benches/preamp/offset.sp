preamp residual offset and chopped gain, clock running at 500 kHz
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
.param vcm=1.3
vcm common 0 {vcm}
vclk clk 0 pulse({vdd} 0 1u 5n 5n 995n 2u)
cdp drvp 0 240.6f
cdn drvn 0 240.6f
cp outp 0 1p
cn outn 0 1p

* inputs at the common mode until 8 us, then each follows the block's own drive by half of
* delta = 1 mV, as a bridge's sense node would, so that the second half gives the chopped gain
vtest test 0 pulse(0 1 8u 10n 10n 1 1)
bip inpdc 0 v = {vcm} + 0.5m * v(test) * (v(drvp) - v(drvn)) / {vdd}
bin inndc 0 v = {vcm} - 0.5m * v(test) * (v(drvp) - v(drvn)) / {vdd}
vip inp inpdc dc 0 ac 0.5
vin inn inndc dc 0 ac -0.5

* Find the operating point by ngspice's pseudo-transient alone. Newton, gmin and source
* stepping can step past the range of the kit's res_xhigh_po, whose resistance turns negative
* some hundred volts across it, and settle on false operating points or stop on an overflow.
.option noopiter gminsteps=0 srcsteps=0

* Start the reset counter at zero, so that its first reset falls at 64 us, after the windows
* (design review R24).
* The pseudo-transient ignores .ic, so switches of the bench hold the counter's latches through
* the operating point and let go at 50 ns.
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

* Tighten the relative tolerance from 1e-3, as the other transient benches do. At 1e-3 the
* bridge bench took a step at a clock edge to a false state under signoff's HSPICE mode.
.option reltol=1e-4

* Start the node under the bias resistor (sbias) 0.1 V under vdd, the divider's upper tap (ref)
* at vdd/2, and the outputs, the midpoint of RL (cm) and the CMFB's setpoint at the outputs'
* common mode, 0.4 vdd (cmfb.setpoint of specs/preamp.toml). Without these starts the
* pseudo-transient has ended on states where the kit's res_xhigh_po reads negative, or stopped on
* a timestep too small; doc/preamp.rst, Operating point, lists the cases.
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xdut.xcore.cm)={0.4*vdd} v(xdut.xcore.setpoint)={0.4*vdd} v(xdut.xcore.ref)={vdd/2} v(xdut.xcore.sbias)={vdd-0.1}
.tran 10n 14u

* Average over three whole chop periods from 2 us and over two from 2 us after the test input
* starts. Against windows of five periods each from 6 and 18 us in a 28 us run, residue_uv moved
* by at most 0.14 uV and gain_chopped by at most 0.0004 over the 40 samples at tt after
* extraction, and a run took about a third less.
.control
run
let difference = v(outp) - v(outn)
meas tran residue avg difference from=2u to=8u
meas tran driven avg difference from=10u to=14u
let residue_uv = residue * 1e6
let gain_chopped = (driven - residue) / 1m

* Take the averaging resolution at the output as 0.15 uV. Between this deck and a copy at
* .tran 2n 14u, both run by signoff sim on the 40 samples at tt after extraction, residue_uv
* changed by at most 0.133 uV (sample 15, studies/mismatch_summary.py --against).
let resolution_uv = 0.15
print residue_uv gain_chopped resolution_uv

* The operating point and ac analysis below see the clock at its initial level, so they give
* the unchopped offset of the same sample with the clock held in ph1. A vector made here
* is lost when ac opens its own plot, so each figure is printed where it is made.
op
let static_uv = (v(outp) - v(outn)) * 1e6
print static_uv
ac lin 1 10k 10k
let static_gain = mag(v(outp) - v(outn))
print static_gain
.endc
.end

preamp common-mode rejection at 500 kHz, clock held in ph1
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vcm common 0 dc 1.3 ac 0
vip inp common dc 0 ac 0.5
vin inn common dc 0 ac -0.5
cdp drvp 0 240.6f
cdn drvn 0 240.6f
cp outp 0 1p
cn outn 0 1p

* Find the operating point by ngspice's pseudo-transient alone. Newton, gmin and source
* stepping can step past the range of the kit's res_xhigh_po, whose resistance turns negative
* some hundred volts across it, and settle on false operating points or stop on an overflow.
.option noopiter gminsteps=0 srcsteps=0

* The inputs come from sources, so the sense-node hold of the transient benches is not needed,
* and an ac analysis needs none of their tighter reltol.

* Start the node under the bias resistor (sbias) 0.1 V under vdd, the divider's upper tap (ref)
* at vdd/2, and the outputs, the midpoint of RL (cm) and the CMFB's setpoint at the outputs'
* common mode, 0.4 vdd (cmfb.setpoint of specs/preamp.toml). Without these starts the
* pseudo-transient has ended on states where the kit's res_xhigh_po reads negative, or stopped on
* a timestep too small; doc/preamp.rst, Operating point, lists the cases.
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xdut.xcore.cm)={0.4*vdd} v(xdut.xcore.setpoint)={0.4*vdd} v(xdut.xcore.ref)={vdd/2} v(xdut.xcore.sbias)={vdd-0.1}

* Run the differential and the common-mode stimulus as two ac analyses of the one instance,
* because a second instance would draw its own mismatch. The second reads the first figure from
* its plot, ac1.
.control
ac lin 1 500k 500k
let differential_db = db(v(outp) - v(outn))
print differential_db
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 500k 500k
let common_db = db(v(outp) - v(outn))
let cmrr_db = ac1.differential_db - common_db
print common_db cmrr_db
.endc
.end

preamp differential gain and bandwidth, clock held in ph1
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
.param vcm=1.3
vcm common 0 {vcm}
vdiff diff 0 dc 0 ac 1
eip inp common diff 0 0.5
ein inn common diff 0 -0.5
cp outp 0 1p
cn outn 0 1p
xrep replica 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=18.95
vrep replica 0 1

* Find the operating point by ngspice's pseudo-transient alone. Newton, gmin and source
* stepping can step past the range of the kit's res_xhigh_po, whose resistance turns negative
* some hundred volts across it, and settle on false operating points or stop on an overflow.
.option noopiter gminsteps=0 srcsteps=0

* Start the node under the bias resistor (sbias) 0.1 V under vdd, the divider's upper tap (ref)
* at vdd/2, and the outputs, the midpoint of RL (cm) and the CMFB's setpoint at the outputs'
* common mode, 0.4 vdd (cmfb.setpoint of specs/preamp.toml). Without these starts the
* pseudo-transient has ended on states where the kit's res_xhigh_po reads negative, or stopped on
* a timestep too small; doc/preamp.rst, Operating point, lists the cases.
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xdut.xcore.cm)={0.4*vdd} v(xdut.xcore.setpoint)={0.4*vdd} v(xdut.xcore.ref)={vdd/2} v(xdut.xcore.sbias)={vdd-0.1}

.control
op
let tail_vsd_v = v(vdd) - v(xdut.xcore.tail)
let pair_vsd_v = v(xdut.xcore.tail) - v(xdut.xcore.cm)
let cmfb_ictl_ua = 1e6 * (v(xdut.xcore.scp) + v(xdut.xcore.scn)) / 2 * abs(i(vrep))
print tail_vsd_v pair_vsd_v cmfb_ictl_ua
ac dec 50 1k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10k
let drop = gain - gain_db + 3
meas ac f3db_hz when drop=0 fall=1
.endc
.end

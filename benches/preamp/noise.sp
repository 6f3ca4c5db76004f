preamp input-referred noise, clock held in ph1
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vcm common 0 1.3
vdiff diff 0 dc 0 ac 1
eip inp common diff 0 0.5
ein inn common diff 0 -0.5
cp outp 0 1p
cn outn 0 1p
xrep replica 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=18.95
vrep replica 0 1

* The kit's res_xhigh_po body is a behavioural resistor, which .noise treats as noiseless.
* Give each resistor body in the signal path its thermal noise back: an ideal resistor of the
* body's value beside a conductance of minus that value adds 4kT/R of noise current and nothing else.
* Replicas of the three sizes read the value at the corner.
xrepgain gainsize 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=28.25
vrepgain gainsize 0 1
xrepfixed fixedsize 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=9.45
vrepfixed fixedsize 0 1
rnoiselp xdut.xcore.ap xdut.xcore.cm 40k
gnoiselp xdut.xcore.ap xdut.xcore.cm xdut.xcore.ap xdut.xcore.cm -25u
rnoiseln xdut.xcore.cm xdut.xcore.an 40k
gnoiseln xdut.xcore.cm xdut.xcore.an xdut.xcore.cm xdut.xcore.an -25u
rnoisefp xdut.xcore.sfp 0 40k
gnoisefp xdut.xcore.sfp 0 xdut.xcore.sfp 0 -25u
rnoisefn xdut.xcore.sfn 0 40k
gnoisefn xdut.xcore.sfn 0 xdut.xcore.sfn 0 -25u
rnoisecp xdut.xcore.scp 0 40k
gnoisecp xdut.xcore.scp 0 xdut.xcore.scp 0 -25u
rnoisecn xdut.xcore.scn 0 40k
gnoisecn xdut.xcore.scn 0 xdut.xcore.scn 0 -25u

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
let cmfb_ictl_ua = 1e6 * (v(xdut.xcore.scp) + v(xdut.xcore.scn)) / 2 * abs(i(vrep))
print tail_vsd_v cmfb_ictl_ua

* resistor bodies at this corner
let gain_ohm = 1 / abs(i(vrepgain))
let fixed_ohm = 1 / abs(i(vrepfixed))
let control_ohm = 1 / abs(i(vrep))
let gain_siemens = -1 / gain_ohm
let fixed_siemens = -1 / fixed_ohm
let control_siemens = -1 / control_ohm
alter rnoiselp = $&gain_ohm
alter rnoiseln = $&gain_ohm
alter rnoisefp = $&fixed_ohm
alter rnoisefn = $&fixed_ohm
alter rnoisecp = $&control_ohm
alter rnoisecn = $&control_ohm
alter gnoiselp gain = $&gain_siemens
alter gnoiseln gain = $&gain_siemens
alter gnoisefp gain = $&fixed_siemens
alter gnoisefn gain = $&fixed_siemens
alter gnoisecp gain = $&control_siemens
alter gnoisecn gain = $&control_siemens
noise v(outp, outn) vdiff dec 20 100 10meg
setplot noise1
let density = inoise_spectrum * 1e9

* the sweep has 20 points a decade from 100 Hz, so 100 kHz is point 60 and 1 MHz point 80
if abs(frequency[60] - 100e3) < 1
  let vn_100k_nv = density[60]
  print vn_100k_nv
end

* flicker corner where the density has risen to sqrt(2) times the 1 MHz floor
let excess = density / density[80] - sqrt(2)
let point = 80
while excess[point] < 0
  let point = point - 1
end
let above = point
let below = point + 1
let weight = excess[above] / (excess[above] - excess[below])
let fcorner_hz = frequency[above] * (frequency[below] / frequency[above]) ^ weight
print fcorner_hz
.endc
.end

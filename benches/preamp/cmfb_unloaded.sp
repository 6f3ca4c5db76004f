preamp common-mode loop, nothing on the outputs
xdut vdd 0 inp inn common drvp drvn outp outn clk mirror loadgate preamp_core
vtian loadgate mirror dc 0 ac 0 pulse(0 1m 1u 1n 1n 1 1)
itian 0 mirror dc 0 ac 0
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vcm common 0 1.3
vip inp common 0
vin inn common 0

* Find the operating point by ngspice's pseudo-transient alone. Newton, gmin and source
* stepping can step past the range of the kit's res_xhigh_po, whose resistance turns negative
* some hundred volts across it, and settle on false operating points or stop on an overflow.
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
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xdut.cm)={0.4*vdd} v(xdut.setpoint)={0.4*vdd} v(xdut.ref)={vdd/2} v(xdut.sbias)={vdd-0.1}

.control
op

* voltage injection, then current injection (Tian's method)
alter vtian acmag=1
ac dec 50 10k 1g
let forward = v(mirror)
let back = v(loadgate)
alter vtian acmag=0
alter itian acmag=1
ac dec 50 10k 1g
let voltage_ratio = -ac1.forward / ac1.back
let current_ratio = (1 + i(vtian)) / (-i(vtian))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi

* a margin only for a single 0 dB crossing
let above = loop_db gt 0
let count = length(above)
let crossings = (count - 1) * mean(abs(above[1, count - 1] - above[0, count - 2]))
if crossings = 1
  meas ac unity_hz when loop_db=0
  meas ac unity_phase find loop_phase when loop_db=0
  let pm_deg = 180 + unity_phase
  print pm_deg
else
  echo "the loop gain crosses 0 dB $&crossings times"
end

* closed-loop step: 1 mV in series at the loop break, read at the mirror node
tran 1n 6u
meas tran before avg v(mirror) from=0.5u to=1u
meas tran settled avg v(mirror) from=5u to=6u
meas tran highest max v(mirror) from=1u to=6u
meas tran lowest min v(mirror) from=1u to=6u
let swing = abs(settled - before)
let reach = max(abs(highest - before), abs(lowest - before))
let overshoot_pct = 100 * (reach - swing) / swing
print overshoot_pct
.endc
.end

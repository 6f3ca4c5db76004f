preamp start-up from a supply ramp of 10 us, clock running at 500 kHz
* The sense nodes have the bridge of the bridge bench and no other bias, and no initial
* condition. start_us is the first sample from which both nodes stay within 20 mV of vcm to the
* end of the run (design review R27); a run that never gets there prints its length, 170 us.
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 pwl(0 0 10u {vdd})
.param vcm=1.3
vcm common 0 {vcm}
cpp drvp inp 120.3f
cpn drvn inp 120.3f
cnp drvp inn 120.3f
cnn drvn inn 120.3f
cp outp 0 1p
cn outn 0 1p

* Scale a unit clock by the supply, so that its amplitude follows the ramp. Its edges fall on
* odd multiples of 0.5 us, so every whole microsecond is the middle of a half period, clear of
* the drive edges that kick the sense nodes for a few ns.
vphase phase 0 pulse(0 1 0.5u 5n 5n 995n 2u)
bclk clk 0 v = v(vdd) * v(phase)

* Find the operating point by ngspice's pseudo-transient alone, as the other benches do. It
* starts from a supply at 0 V here.
.option noopiter gminsteps=0 srcsteps=0

* Tighten the relative tolerance from 1e-3. At 1e-3 the last reading at tt moved by 42 mV
* between maximum steps of 10, 20 and 50 ns; at 1e-4 it moved by 0.3 mV.
.option reltol=1e-4

* The step of 1 us sets the grid of linearize, whose points are the samples.
.tran 1u 170u 0 50n

.control
run
linearize v(inp) v(inn) v(common)
let vcm_v = v(common)[1]
let away = abs(v(inp) - vcm_v) gt 20m | abs(v(inn) - vcm_v) gt 20m
let last = length(away) - 1

* last sample away from vcm
let sample = last
while sample > 0
  if away[sample]
    break
  end
  let sample = sample - 1
end
if sample = last
  let start_us = last
else
  let start_us = sample + 1
end
let inp_last_v = v(inp)[last]
let inn_last_v = v(inn)[last]
print start_us inp_last_v inn_last_v
.endc
.end

preamp with a fixed capacitive bridge, clock running at 500 kHz
xdut vdd 0 inp inn drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 1u 5n 5n 995n 2u)
vcm common 0 1.3
rbp inp common 1g
rbn inn common 1g

* hold the sense nodes at the common mode until 50 ns, as a switched sense bias would, so that
* the operating point starts them at 1.3 V instead of where the power-up leaves them
vhold hold 0 pulse({vdd} 0 50n 1n 1n 1 1)
shp inp common hold 0 bias
shn inn common hold 0 bias
.model bias sw vt={vdd/2} ron=1k roff=1e16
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

* Tighten the relative tolerance from 1e-3. With the default, the fingered schematic at ff_cold
* took one step at a clock edge to a false state with the tail 0.6 V above vdd, held by the
* tail's n-well diode, under signoff's HSPICE compatibility mode.
.option reltol=1e-4
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.tran 2n 20u

.control

* no imbalance, then 1 g: each sense node gains 0.369 fF to one drive line and loses it to the other
run
let difference = v(outp) - v(outn)
meas tran zero avg difference from=10u to=20u
let common = (v(inp) + v(inn)) / 2
meas tran sense_cm_v avg common from=10u to=20u
alter cpp = 120.669f
alter cpn = 119.931f
alter cnp = 119.931f
alter cnn = 120.669f
run
let difference = v(outp) - v(outn)
meas tran one_g avg difference from=10u to=20u
let zero_g_mv = tran1.zero * 1e3
let sensitivity_mv_per_g = (one_g - tran1.zero) * 1e3
let sense_cm_v = tran1.sense_cm_v
print zero_g_mv sensitivity_mv_per_g sense_cm_v
.endc
.end

preamp supply current, clock running at 500 kHz
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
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

* Start the node under the bias resistor (sbias) at vdd. The pseudo-transient alone ended
* once with it at -359 V, the bridge bench at sf, 27 C and 3.6 V in the corner sweep.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xcore.sbias)={vdd}
.tran 2n 12u

.control
run
let supply = -i(vdd)
meas tran average avg supply from=4u to=12u
let idd_ua = average * 1e6
print idd_ua
.endc
.end

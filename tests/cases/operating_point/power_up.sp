preamp after a supply ramp, sense nodes on 1 Gohm only, clock running at 500 kHz
* Keep out the benches' switch that holds the sense nodes at the common mode until 50 ns. The
* pseudo-transient then leaves them where the supply ramp put them (design review R18).
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 1u 5n 5n 995n 2u)
vcm common 0 1.3
rbp inp common 1g
rbn inn common 1g
cpp drvp inp 120.3f
cpn drvn inp 120.3f
cnp drvp inn 120.3f
cnn drvn inn 120.3f
cp outp 0 1p
cn outn 0 1p

* the bridge bench's solver settings and node sets, for the reasons given there
.option noopiter gminsteps=0 srcsteps=0
.option reltol=1e-4
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xcore.sbias)={vdd}
.tran 2n 6u

.control
run
let common = (v(inp) + v(inn)) / 2
meas tran sense_cm_v avg common from=2u to=6u
let headroom = v(vdd) - v(xdut.xcore.tail)
meas tran tail_vsd_v avg headroom from=2u to=6u
let outputs = (v(outp) + v(outn)) / 2
meas tran output_cm_v avg outputs from=2u to=6u
print sense_cm_v tail_vsd_v output_cm_v
.endc
.end

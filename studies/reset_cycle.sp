Preamp gain and sensitivity over a whole reset cycle, tt
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include ../design/preamp/preamp.spice
.param supply=3.3
.temp 27

* xdut sees a bridge without imbalance and xone one at 1 g, as in the bridge bench. xgain's inputs
* follow its own drive by half of 1 mV each, as in the offset bench, so its output over 1 mV is
* the chopped gain. Each block resets its sense nodes itself.
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
xone vdd 0 inp1 inn1 common drvp1 drvn1 outp1 outn1 clk preamp
xgain vdd 0 inp2 inn2 common drvp2 drvn2 outp2 outn2 clk preamp
vdd vdd 0 {supply}
vclk clk 0 pulse({supply} 0 1u 5n 5n 995n 2u)
vcm common 0 1.3
cpp drvp inp 120.3f
cpn drvn inp 120.3f
cnp drvp inn 120.3f
cnn drvn inn 120.3f
cpp1 drvp1 inp1 120.669f
cpn1 drvn1 inp1 119.931f
cnp1 drvp1 inn1 119.931f
cnn1 drvn1 inn1 120.669f
cdp drvp2 0 240.6f
cdn drvn2 0 240.6f
bip inp2 0 v = 1.3 + 0.5m * (v(drvp2) - v(drvn2)) / {supply}
bin inn2 0 v = 1.3 - 0.5m * (v(drvp2) - v(drvn2)) / {supply}
cp outp 0 1p
cn outn 0 1p
cp1 outp1 0 1p
cn1 outn1 0 1p
cp2 outp2 0 1p
cn2 outn2 0 1p

* Start every counter in its last state, so that each block resets from 2 to 4 us and again
* from 66 to 68 us. ngspice's pseudo-transient operating point ignores .ic, so this deck uses
* the default search, as the transient benches do.
.ic v(xdut.xcore.xclock.q0)={supply} v(xdut.xcore.xclock.q1)={supply} v(xdut.xcore.xclock.q2)={supply} v(xdut.xcore.xclock.q3)={supply} v(xdut.xcore.xclock.q4)={supply} v(xdut.xcore.xclock.held0)={supply}
.ic v(xdut.xcore.xclock.xbit1.held)=0 v(xdut.xcore.xclock.xbit2.held)=0 v(xdut.xcore.xclock.xbit3.held)=0 v(xdut.xcore.xclock.xbit4.held)=0 v(xdut.xcore.xclock.first)=0 v(xdut.xcore.xclock.second)=0
.ic v(xone.xcore.xclock.q0)={supply} v(xone.xcore.xclock.q1)={supply} v(xone.xcore.xclock.q2)={supply} v(xone.xcore.xclock.q3)={supply} v(xone.xcore.xclock.q4)={supply} v(xone.xcore.xclock.held0)={supply}
.ic v(xone.xcore.xclock.xbit1.held)=0 v(xone.xcore.xclock.xbit2.held)=0 v(xone.xcore.xclock.xbit3.held)=0 v(xone.xcore.xclock.xbit4.held)=0 v(xone.xcore.xclock.first)=0 v(xone.xcore.xclock.second)=0
.ic v(xgain.xcore.xclock.q0)={supply} v(xgain.xcore.xclock.q1)={supply} v(xgain.xcore.xclock.q2)={supply} v(xgain.xcore.xclock.q3)={supply} v(xgain.xcore.xclock.q4)={supply} v(xgain.xcore.xclock.held0)={supply}
.ic v(xgain.xcore.xclock.xbit1.held)=0 v(xgain.xcore.xclock.xbit2.held)=0 v(xgain.xcore.xclock.xbit3.held)=0 v(xgain.xcore.xclock.xbit4.held)=0 v(xgain.xcore.xclock.first)=0 v(xgain.xcore.xclock.second)=0

.option reltol=1e-4
.nodeset v(outp)={supply/2} v(outn)={supply/2} v(outp1)={supply/2} v(outn1)={supply/2}
.nodeset v(outp2)={supply/2} v(outn2)={supply/2}
.nodeset v(xdut.xcore.sbias)={supply} v(xone.xcore.sbias)={supply} v(xgain.xcore.sbias)={supply}
.tran 10n 72u

* The whole cycle runs from 6 to 70 us and holds the reset at 66 to 68 us. Between resets the
* average runs over the 25 periods from 10 to 60 us.
.control
set num_threads=1
run
let zero = v(outp) - v(outn)
let one = v(outp1) - v(outn1)
let driven = v(outp2) - v(outn2)
meas tran zero_between avg zero from=10u to=60u
meas tran one_between avg one from=10u to=60u
meas tran driven_between avg driven from=10u to=60u
meas tran zero_cycle avg zero from=6u to=70u
meas tran one_cycle avg one from=6u to=70u
meas tran driven_cycle avg driven from=6u to=70u
let sensitivity_between_mv_per_g = (one_between - zero_between) * 1e3
let sensitivity_cycle_mv_per_g = (one_cycle - zero_cycle) * 1e3
let gain_between = driven_between / 1m
let gain_cycle = driven_cycle / 1m
let sensitivity_loss_pct = 100 * (1 - sensitivity_cycle_mv_per_g / sensitivity_between_mv_per_g)
let gain_loss_pct = 100 * (1 - gain_cycle / gain_between)
meas tran reset_start when v(xdut.xcore.reset)=1.65 rise=1
meas tran reset_end when v(xdut.xcore.reset)=1.65 fall=1
let reset_start_us = reset_start * 1e6
let reset_end_us = reset_end * 1e6
let common = (v(inp) + v(inn)) / 2
meas tran sense_cm_v avg common from=10u to=60u
print sensitivity_between_mv_per_g sensitivity_cycle_mv_per_g sensitivity_loss_pct
print gain_between gain_cycle gain_loss_pct reset_start_us reset_end_us sense_cm_v
.endc
.end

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
* from 66 to 68 us. The pseudo-transient operating point ignores .ic, so switches hold the
* counters' latches through it and let go at 50 ns, as in the transient benches.
.option noopiter gminsteps=0 srcsteps=0
vcount count 0 pulse({supply} 0 50n 1n 1n 1 1)
.model counter sw vt={supply/2} ron=10 roff=1e15
sdutq0 xdut.xcore.xclock.q0 vdd count 0 counter
sdutq1 xdut.xcore.xclock.q1 vdd count 0 counter
sdutq2 xdut.xcore.xclock.q2 vdd count 0 counter
sdutq3 xdut.xcore.xclock.q3 vdd count 0 counter
sdutq4 xdut.xcore.xclock.q4 vdd count 0 counter
sdutheld0 xdut.xcore.xclock.held0 vdd count 0 counter
sdutbit1held xdut.xcore.xclock.xbit1.held 0 count 0 counter
sdutbit2held xdut.xcore.xclock.xbit2.held 0 count 0 counter
sdutbit3held xdut.xcore.xclock.xbit3.held 0 count 0 counter
sdutbit4held xdut.xcore.xclock.xbit4.held 0 count 0 counter
sdutfirst xdut.xcore.xclock.first 0 count 0 counter
sdutsecond xdut.xcore.xclock.second 0 count 0 counter
soneq0 xone.xcore.xclock.q0 vdd count 0 counter
soneq1 xone.xcore.xclock.q1 vdd count 0 counter
soneq2 xone.xcore.xclock.q2 vdd count 0 counter
soneq3 xone.xcore.xclock.q3 vdd count 0 counter
soneq4 xone.xcore.xclock.q4 vdd count 0 counter
soneheld0 xone.xcore.xclock.held0 vdd count 0 counter
sonebit1held xone.xcore.xclock.xbit1.held 0 count 0 counter
sonebit2held xone.xcore.xclock.xbit2.held 0 count 0 counter
sonebit3held xone.xcore.xclock.xbit3.held 0 count 0 counter
sonebit4held xone.xcore.xclock.xbit4.held 0 count 0 counter
sonefirst xone.xcore.xclock.first 0 count 0 counter
sonesecond xone.xcore.xclock.second 0 count 0 counter
sgainq0 xgain.xcore.xclock.q0 vdd count 0 counter
sgainq1 xgain.xcore.xclock.q1 vdd count 0 counter
sgainq2 xgain.xcore.xclock.q2 vdd count 0 counter
sgainq3 xgain.xcore.xclock.q3 vdd count 0 counter
sgainq4 xgain.xcore.xclock.q4 vdd count 0 counter
sgainheld0 xgain.xcore.xclock.held0 vdd count 0 counter
sgainbit1held xgain.xcore.xclock.xbit1.held 0 count 0 counter
sgainbit2held xgain.xcore.xclock.xbit2.held 0 count 0 counter
sgainbit3held xgain.xcore.xclock.xbit3.held 0 count 0 counter
sgainbit4held xgain.xcore.xclock.xbit4.held 0 count 0 counter
sgainfirst xgain.xcore.xclock.first 0 count 0 counter
sgainsecond xgain.xcore.xclock.second 0 count 0 counter

.option reltol=1e-4
.nodeset v(outp)={supply/2} v(outn)={supply/2} v(outp1)={supply/2} v(outn1)={supply/2}
.nodeset v(outp2)={supply/2} v(outn2)={supply/2}
.nodeset v(xdut.xcore.sbias)={supply-0.1} v(xone.xcore.sbias)={supply-0.1} v(xgain.xcore.sbias)={supply-0.1}
.nodeset v(xdut.xcore.cm)={supply/2} v(xone.xcore.cm)={supply/2} v(xgain.xcore.cm)={supply/2}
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

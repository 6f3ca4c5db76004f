preamp operating point by ngspice's default search, clock held in ph1
* Keep out the benches' .option noopiter gminsteps=0 srcsteps=0 and their node sets. Newton,
* gmin and source stepping as ngspice does them by default are the case (design review R17).
xdut vdd 0 inp inn common drvp drvn outp outn clk preamp
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vcm common 0 1.3
vdiff diff 0 dc 0 ac 1
eip inp common diff 0 0.5
ein inn common diff 0 -0.5
cp outp 0 1p
cn outn 0 1p

.control
op
echo operating point begins
print all
echo operating point ends
ac dec 10 1k 100k
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10k
.endc
.end

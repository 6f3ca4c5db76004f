clock generator alone, non-overlap gap at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/preamp/clockgen.spice
vdd vdd 0 3.3
vclk clk 0 pulse(0 3.3 0 1n 1n 999n 2u)
xdut clk ph1 ph1b ph2 ph2b vdd 0 clockgen
cl1 ph1 0 200f
cl2 ph2 0 200f
cl3 ph1b 0 200f
cl4 ph2b 0 200f
.tran 0.1n 6u
.control
run
meas tran f1 when v(ph1)=1.65 fall=1 td=2.1u
meas tran r2 when v(ph2)=1.65 rise=1 td=2.1u
meas tran f2 when v(ph2)=1.65 fall=1 td=2.1u
meas tran r1 when v(ph1)=1.65 rise=1 td=2.1u
print f1 r2 f2 r1
.endc
.end

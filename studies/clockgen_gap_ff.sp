Clock generator gap, ff
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ff
.include ../design/preamp/clockgen.spice
.param supply=3.6
.temp -40

vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 0 1n 1n 999n 2u)
xdut clk ph1 ph1b ph2 ph2b drive1 drive1b drive2 drive2b reset resetb vdd 0 clockgen
cl1 ph1 0 200f
cl2 ph2 0 200f
cl3 ph1b 0 200f
cl4 ph2b 0 200f

.tran 0.1n 4.5u

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* gaps after the clk falling edge at 3 us and the rising edge at 4 us
meas tran first_gap trig v(ph1) val=$&half fall=1 td=2.1u targ v(ph2) val=$&half rise=1 td=2.1u
meas tran second_gap trig v(ph2) val=$&half fall=1 td=2.1u targ v(ph1) val=$&half rise=1 td=2.1u
let gap_ph1_fall_to_ph2_rise = first_gap*1e9
let gap_ph2_fall_to_ph1_rise = second_gap*1e9

* phases in mid half-cycle, clk high at 2.5 us and low at 3.5 us
meas tran ph1_clk_high find v(ph1) at=2.5u
meas tran ph2_clk_high find v(ph2) at=2.5u
meas tran ph1_clk_low find v(ph1) at=3.5u
meas tran ph2_clk_low find v(ph2) at=3.5u
let ph1_follows_clk = ph1_clk_high gt half and ph1_clk_low lt half and ph2_clk_high lt half and ph2_clk_low gt half
let ph2_follows_clk = ph2_clk_high gt half and ph2_clk_low lt half and ph1_clk_high lt half and ph1_clk_low gt half

echo
echo gap_ph1_fall_to_ph2_rise = $&gap_ph1_fall_to_ph2_rise
echo gap_ph2_fall_to_ph1_rise = $&gap_ph2_fall_to_ph1_rise
echo ph1_follows_clk = $&ph1_follows_clk
echo ph2_follows_clk = $&ph2_follows_clk
.endc
.end

.subckt preamp vdd vss inp inn drvp drvn outp outn clk
xcore vdd vss inp inn drvp drvn outp outn clk mirror mirror preamp_core
.ends

.subckt preamp_core vdd vss inp inn drvp drvn outp outn clk mirror loadgate
xm1 an inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=1 m=16 mult=16
xcm an vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

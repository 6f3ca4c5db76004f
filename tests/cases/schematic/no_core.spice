.subckt preamp vdd vss inp inn drvp drvn outp outn clk
xdpu drvp clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xdpd drvp clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends

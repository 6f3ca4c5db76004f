.subckt inverter_hv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

.subckt delay_hv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
.ends

.subckt nand_hv a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends

.subckt clockgen clk ph1 ph1b ph2 ph2b vdd vss
xin clk clkb vdd vss inverter_hv
xg1 clk fb2 n1 vdd vss nand_hv
xg2 clkb fb1 n2 vdd vss nand_hv
xd1a n1 d1a vdd vss delay_hv
xd1b d1a d1b vdd vss delay_hv
xd1c d1b d1c vdd vss delay_hv
xd1d d1c fb1 vdd vss delay_hv
xd2a n2 d2a vdd vss delay_hv
xd2b d2a d2b vdd vss delay_hv
xd2c d2b d2c vdd vss delay_hv
xd2d d2c fb2 vdd vss delay_hv
xo1 fb1 ph1 vdd vss inverter_hv
xo1b ph1 ph1b vdd vss inverter_hv
xo2 fb2 ph2 vdd vss inverter_hv
xo2b ph2 ph2b vdd vss inverter_hv
.ends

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

.subckt nand3_hv a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xna y a upper vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xnb upper b lower vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xnc lower c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends

.subckt nor2_hv a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xpb y b mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

* static latch, transparent while c is high
.subckt latch_hv d q qb c cb vdd vss
xtn d c store vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xtp d cb store vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xi1 store qb vdd vss inverter_hv
xi2 qb q vdd vss inverter_hv
xfn q cb store vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xfp q c store vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends

* Toggles on each rising edge of its clock. Both latches open at once make an inverting ring, so
* the bit makes both clock senses with two light inverters of its own, whose skew is far shorter
* than the ring's delay.
.subckt toggle_hv clock q qb vdd vss
xclockb clock cb vdd vss inverter_hv
xclock cb c vdd vss inverter_hv
xmaster qb held heldb cb c vdd vss latch_hv
xslave held q qb c cb vdd vss latch_hv
.ends

.subckt clockgen clk ph1 ph1b ph2 ph2b drive1 drive1b drive2 drive2b reset resetb vdd vss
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

* Count ph1 periods with a 5-bit ripple counter, which is valid from any power-up state, and
* decode the state in which all bits are high. The first bit's latches open in ph2 and ph1, which
* never overlap, through light inverters of their own. The output chopper's load makes the edges
* of ph1b and ph2b slow, about 2 ns at ff and -40 C, and a bit clocked from them or from ph1
* alone was left open in both latches and toggled twice.
xlocal1b ph1 local1b vdd vss inverter_hv
xlocal1 local1b local1 vdd vss inverter_hv
xlocal2b ph2 local2b vdd vss inverter_hv
xlocal2 local2b local2 vdd vss inverter_hv
xbit0a q0b held0 held0b local2 local2b vdd vss latch_hv
xbit0b held0 q0 q0b local1 local1b vdd vss latch_hv
xbit1 q0b q1 q1b vdd vss toggle_hv
xbit2 q1b q2 q2b vdd vss toggle_hv
xbit3 q2b q3 q3b vdd vss toggle_hv
xbit4 q3b q4 q4b vdd vss toggle_hv
xlow q0 q1 q2 lowb vdd vss nand3_hv
xhigh q3 q4 highb vdd vss nand_hv
xfull lowb highb full vdd vss nor2_hv

* Retime the decoded state into ph2 (first) and ph1 (second), so that each only changes early
* in a phase and is steady through the other phase and both gaps. The first gates the next ph1
* of the drive, the second the ph2 after it, so the reset spans one whole period.
xfirst full first firstb local2 local2b vdd vss latch_hv
xsecond first second secondb local1 local1b vdd vss latch_hv

* The hold spans the gap before the reset's ph1 to the gap after its ph2. The drive and the
* reset are cross-coupled through the last gate signals that each drives, so that each turns
* on only once the other's switches are off.
xholda first local2b holda vdd vss nand_hv
xholdb second local1b holdb vdd vss nand_hv
xhold holda holdb hold vdd vss nand_hv
xgate1 ph1 firstb released drive1b vdd vss nand3_hv
xgate2 ph2 secondb released drive2b vdd vss nand3_hv
xgater hold idle1 idle2 resetb vdd vss nand3_hv
xo3 drive1b drive1 vdd vss inverter_hv
xo4 drive2b drive2 vdd vss inverter_hv
xo5 resetb reset vdd vss inverter_hv
xo6 drive1 idle1 vdd vss inverter_hv
xo7 drive2 idle2 vdd vss inverter_hv
xo8 reset released vdd vss inverter_hv
.ends

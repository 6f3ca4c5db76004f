* made by tansel size preamp --spec specs/preamp.toml
.include clockgen.spice

.subckt preamp vdd vss inp inn vcm drvp drvn outp outn clk
xcore vdd vss inp inn vcm drvp drvn outp outn clk mirror mirror preamp_core
.ends

.subckt preamp_core vdd vss inp inn vcm drvp drvn outp outn clk mirror loadgate
xclock clk ph1 ph1b ph2 ph2b drive1 drive1b drive2 drive2b reset resetb vdd vss clockgen

* bridge drive chopper
xdpu switchp drive1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xdpd switchp drive2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xdnu switchn drive2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xdnd switchn drive1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* Slow the drive edges with a resistor in each line, so that a skew between the pull-up and the
* pull-down cannot kick the sense nodes' common mode up and open the reset switches' drain diodes.
xrdrivep drvp switchp vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
xrdriven drvn switchn vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8

* drive lines shorted and held at the divider's vdd/2 while the sense nodes are reset
xshortn drvp reset drvn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xshortp drvp resetb drvn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xparkn drvn reset ref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xparkp drvn resetb ref vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* reset of the sense nodes to vcm, each switch in an n-well of its own at vcm
xresetp inp resetb vcm vcm sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xresetn inn resetb vcm vcm sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* constant-gm bias, xpa a replica of the input pair
* Devices of more than one finger give the finger's width as w and the finger count as m and as
* mult, because the kit's models depend on the finger width and its mismatch term divides by mult.
* xpa and xpb share the input pair's finger width so that their ratio holds.
xpa replica replica vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.6 l=1 m=4 mult=4
xpb nbias replica sbias vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.6 l=1 m=32 mult=32
xrb vdd sbias vss sky130_fd_pr__res_xhigh_po_1p41 l=15.35
xna replica nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.65 l=8 m=2 mult=2
xnb nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.65 l=8 m=2 mult=2
xnc vbp nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.65 l=8 m=2 mult=2
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.4 l=4 m=3 mult=3

* start-up, by rule
xsp start vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xsn start nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
xss replica start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

* load reference
xpr vbn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.4 l=4 m=3 mult=3
xnr vbn vbn sref vss sky130_fd_pr__nfet_g5v0d10v5 w=7.75 l=8
xrr sref vss vss sky130_fd_pr__res_xhigh_po_1p41 l=28.4

* tail and input pair, the pair's body at its source
xt tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.4 l=4 m=24 mult=24
xm1 an inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=11.6 l=1 m=16 mult=16
xm2 ap inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=11.6 l=1 m=16 mult=16

* fixed loads
xlfn an vbn sfn vss sky130_fd_pr__nfet_g5v0d10v5 w=11.6 l=8 m=2 mult=2
xlfp ap vbn sfp vss sky130_fd_pr__nfet_g5v0d10v5 w=11.6 l=8 m=2 mult=2
xrsn sfn vss vss sky130_fd_pr__res_xhigh_po_1p41 l=9.45
xrsp sfp vss vss sky130_fd_pr__res_xhigh_po_1p41 l=9.45

* loads controlled by the common-mode loop
xlcn an loadgate scn vss sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=2
xlcp ap loadgate scp vss sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=2
xrcn scn vss vss sky130_fd_pr__res_xhigh_po_1p41 l=18.95
xrcp scp vss vss sky130_fd_pr__res_xhigh_po_1p41 l=18.95

* gain resistors, their midpoint the common-mode sense
xrlp ap cm vss sky130_fd_pr__res_xhigh_po_1p41 l=28.25
xrln cm an vss sky130_fd_pr__res_xhigh_po_1p41 l=28.25

* common-mode feedback
xrdh vdd ref vss sky130_fd_pr__res_xhigh_po_0p35 l=101.7
xrdm ref setpoint vss sky130_fd_pr__res_xhigh_po_0p35 l=20.35
xrdl setpoint vss vss sky130_fd_pr__res_xhigh_po_0p35 l=81.4
xcpark vdd ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.95 l=8 m=2 mult=2
xcref vss setpoint vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.55 l=8 m=2 mult=2
xct ctail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.4 l=4 m=3 mult=3
xcs vss cm ctail ctail sky130_fd_pr__pfet_g5v0d10v5 w=7.7 l=4
xcr mirror setpoint ctail ctail sky130_fd_pr__pfet_g5v0d10v5 w=7.7 l=4
xmd mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* output chopper, nfets at L = 1 um or more so that .noise stays finite
xo1n ap ph1 outp vss sky130_fd_pr__nfet_g5v0d10v5 w=11.45 l=1
xo1p ap ph1b outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=0.5 m=5 mult=5
xo2n an ph1 outn vss sky130_fd_pr__nfet_g5v0d10v5 w=11.45 l=1
xo2p an ph1b outn vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=0.5 m=5 mult=5
xo3n ap ph2 outn vss sky130_fd_pr__nfet_g5v0d10v5 w=11.45 l=1
xo3p ap ph2b outn vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=0.5 m=5 mult=5
xo4n an ph2 outp vss sky130_fd_pr__nfet_g5v0d10v5 w=11.45 l=1
xo4p an ph2b outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=0.5 m=5 mult=5
.ends

v {xschem version=3.4.7 file_version=1.2 made by: tansel size preamp --spec specs/preamp.toml
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=drvp}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=drvn}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=clk}
C {clockgen.sym} 360 50 0 0 {name=xclock}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 440 50 0 1 {name=l2 lab=ph1}
C {devices/lab_pin.sym} 440 70 0 1 {name=l3 lab=ph1b}
C {devices/lab_pin.sym} 440 90 0 1 {name=l4 lab=ph2}
C {devices/lab_pin.sym} 440 110 0 1 {name=l5 lab=ph2b}
C {devices/lab_pin.sym} 440 130 0 1 {name=l6 lab=drive1}
C {devices/lab_pin.sym} 440 150 0 1 {name=l7 lab=drive1b}
C {devices/lab_pin.sym} 440 170 0 1 {name=l8 lab=drive2}
C {devices/lab_pin.sym} 440 190 0 1 {name=l9 lab=drive2b}
C {devices/lab_pin.sym} 440 210 0 1 {name=l10 lab=reset}
C {devices/lab_pin.sym} 440 230 0 1 {name=l11 lab=resetb}
C {devices/lab_pin.sym} 280 70 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 280 90 0 0 {name=l13 lab=vss}
T {bridge drive chopper} 300 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 410 0 0 {name=xdpu spiceprefix="" model=pfet_g5v0d10v5 W=4 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 440 0 1 {name=l14 lab=switchp}
C {devices/lab_pin.sym} 340 410 0 0 {name=l15 lab=drive1b}
C {devices/lab_pin.sym} 380 380 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 380 410 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 410 0 0 {name=xdpd spiceprefix="" model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 380 0 1 {name=l18 lab=switchp}
C {devices/lab_pin.sym} 580 410 0 0 {name=l19 lab=drive2}
C {devices/lab_pin.sym} 620 440 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 410 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 410 0 0 {name=xdnu spiceprefix="" model=pfet_g5v0d10v5 W=4 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 440 0 1 {name=l22 lab=switchn}
C {devices/lab_pin.sym} 820 410 0 0 {name=l23 lab=drive2b}
C {devices/lab_pin.sym} 860 380 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 860 410 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 410 0 0 {name=xdnd spiceprefix="" model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l26 lab=switchn}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l27 lab=drive1}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l29 lab=vss}
T {Slow the drive edges with a resistor in each line, so that a skew between the pull-up and the} 300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 620 0 0 {name=xrdrivep spiceprefix="" model=res_xhigh_po_0p35 L=6.8 mult=1}
C {devices/lab_pin.sym} 360 650 0 0 {name=l30 lab=drvp}
C {devices/lab_pin.sym} 360 590 0 0 {name=l31 lab=switchp}
C {devices/lab_pin.sym} 340 620 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 620 0 0 {name=xrdriven spiceprefix="" model=res_xhigh_po_0p35 L=6.8 mult=1}
C {devices/lab_pin.sym} 600 650 0 0 {name=l33 lab=drvn}
C {devices/lab_pin.sym} 600 590 0 0 {name=l34 lab=switchn}
C {devices/lab_pin.sym} 580 620 0 0 {name=l35 lab=vss}
T {drive lines shorted and held at the divider's vdd/2 while the sense nodes are reset} 300 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 830 0 0 {name=xshortn spiceprefix="" model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 800 0 1 {name=l36 lab=drvp}
C {devices/lab_pin.sym} 340 830 0 0 {name=l37 lab=reset}
C {devices/lab_pin.sym} 380 860 0 1 {name=l38 lab=drvn}
C {devices/lab_pin.sym} 380 830 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 830 0 0 {name=xshortp spiceprefix="" model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 860 0 1 {name=l40 lab=drvp}
C {devices/lab_pin.sym} 580 830 0 0 {name=l41 lab=resetb}
C {devices/lab_pin.sym} 620 800 0 1 {name=l42 lab=drvn}
C {devices/lab_pin.sym} 620 830 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 830 0 0 {name=xparkn spiceprefix="" model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 800 0 1 {name=l44 lab=drvn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l45 lab=reset}
C {devices/lab_pin.sym} 860 860 0 1 {name=l46 lab=ref}
C {devices/lab_pin.sym} 860 830 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 830 0 0 {name=xparkp spiceprefix="" model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 860 0 1 {name=l48 lab=drvn}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l49 lab=resetb}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l50 lab=ref}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l51 lab=vdd}
T {reset of the sense nodes to vcm, each switch in an n-well of its own at vcm} 300 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1040 0 0 {name=xresetp spiceprefix="" model=pfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l52 lab=inp}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l53 lab=resetb}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l55 lab=vcm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1040 0 0 {name=xresetn spiceprefix="" model=pfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l56 lab=inn}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l57 lab=resetb}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l59 lab=vcm}
T {constant-gm bias, xpa a replica of the input pair} 300 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1250 0 0 {name=xpa spiceprefix="" model=pfet_g5v0d10v5 W=11.6 L=1 nf=1 mult=4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l60 lab=replica}
C {devices/lab_pin.sym} 340 1250 0 0 {name=l61 lab=replica}
C {devices/lab_pin.sym} 380 1220 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 380 1250 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1250 0 0 {name=xpb spiceprefix="" model=pfet_g5v0d10v5 W=11.6 L=1 nf=1 mult=32 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l64 lab=nbias}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l65 lab=replica}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l66 lab=sbias}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 1250 0 0 {name=xrb spiceprefix="" model=res_xhigh_po_1p41 L=15.35 mult=1}
C {devices/lab_pin.sym} 840 1280 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 840 1220 0 0 {name=l69 lab=sbias}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1250 0 0 {name=xna spiceprefix="" model=nfet_g5v0d10v5 W=8.65 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 1220 0 1 {name=l71 lab=replica}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l72 lab=nbias}
C {devices/lab_pin.sym} 1100 1280 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1100 1250 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 1250 0 0 {name=xnb spiceprefix="" model=nfet_g5v0d10v5 W=8.65 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1340 1220 0 1 {name=l75 lab=nbias}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l76 lab=nbias}
C {devices/lab_pin.sym} 1340 1280 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1340 1250 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1250 0 0 {name=xnc spiceprefix="" model=nfet_g5v0d10v5 W=8.65 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1580 1220 0 1 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 1540 1250 0 0 {name=l80 lab=nbias}
C {devices/lab_pin.sym} 1580 1280 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1580 1250 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1250 0 0 {name=xpd spiceprefix="" model=pfet_g5v0d10v5 W=9.4 L=4 nf=1 mult=3 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l83 lab=vbp}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 1820 1220 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l86 lab=vdd}
T {start-up, by rule} 300 1380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1460 0 0 {name=xsp spiceprefix="" model=pfet_g5v0d10v5 W=0.42 L=20 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1490 0 1 {name=l87 lab=start}
C {devices/lab_pin.sym} 340 1460 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 380 1460 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1460 0 0 {name=xsn spiceprefix="" model=nfet_g5v0d10v5 W=8 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l91 lab=start}
C {devices/lab_pin.sym} 580 1460 0 0 {name=l92 lab=nbias}
C {devices/lab_pin.sym} 620 1490 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 620 1460 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1460 0 0 {name=xss spiceprefix="" model=nfet_g5v0d10v5 W=1 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l95 lab=replica}
C {devices/lab_pin.sym} 820 1460 0 0 {name=l96 lab=start}
C {devices/lab_pin.sym} 860 1490 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 860 1460 0 1 {name=l98 lab=vss}
T {load reference} 300 1590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1670 0 0 {name=xpr spiceprefix="" model=pfet_g5v0d10v5 W=9.4 L=4 nf=1 mult=3 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1700 0 1 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 340 1670 0 0 {name=l100 lab=vbp}
C {devices/lab_pin.sym} 380 1640 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 1670 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1670 0 0 {name=xnr spiceprefix="" model=nfet_g5v0d10v5 W=7.75 L=8 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1640 0 1 {name=l103 lab=vbn}
C {devices/lab_pin.sym} 580 1670 0 0 {name=l104 lab=vbn}
C {devices/lab_pin.sym} 620 1700 0 1 {name=l105 lab=sref}
C {devices/lab_pin.sym} 620 1670 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 1670 0 0 {name=xrr spiceprefix="" model=res_xhigh_po_1p41 L=28.4 mult=1}
C {devices/lab_pin.sym} 840 1700 0 0 {name=l107 lab=sref}
C {devices/lab_pin.sym} 840 1640 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l109 lab=vss}
T {tail and input pair, the pair's body at its source} 300 1800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1880 0 0 {name=xt spiceprefix="" model=pfet_g5v0d10v5 W=9.4 L=4 nf=1 mult=24 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1910 0 1 {name=l110 lab=tail}
C {devices/lab_pin.sym} 340 1880 0 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 380 1850 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 380 1880 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1880 0 0 {name=xm1 spiceprefix="" model=pfet_g5v0d10v5 W=11.6 L=1 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1910 0 1 {name=l114 lab=an}
C {devices/lab_pin.sym} 580 1880 0 0 {name=l115 lab=inp}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l116 lab=tail}
C {devices/lab_pin.sym} 620 1880 0 1 {name=l117 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1880 0 0 {name=xm2 spiceprefix="" model=pfet_g5v0d10v5 W=11.6 L=1 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 1910 0 1 {name=l118 lab=ap}
C {devices/lab_pin.sym} 820 1880 0 0 {name=l119 lab=inn}
C {devices/lab_pin.sym} 860 1850 0 1 {name=l120 lab=tail}
C {devices/lab_pin.sym} 860 1880 0 1 {name=l121 lab=tail}
T {fixed loads} 300 2010 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 2090 0 0 {name=xlfn spiceprefix="" model=nfet_g5v0d10v5 W=11.6 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 2060 0 1 {name=l122 lab=an}
C {devices/lab_pin.sym} 340 2090 0 0 {name=l123 lab=vbn}
C {devices/lab_pin.sym} 380 2120 0 1 {name=l124 lab=sfn}
C {devices/lab_pin.sym} 380 2090 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2090 0 0 {name=xlfp spiceprefix="" model=nfet_g5v0d10v5 W=11.6 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 2060 0 1 {name=l126 lab=ap}
C {devices/lab_pin.sym} 580 2090 0 0 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 620 2120 0 1 {name=l128 lab=sfp}
C {devices/lab_pin.sym} 620 2090 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 2090 0 0 {name=xrsn spiceprefix="" model=res_xhigh_po_1p41 L=9.45 mult=1}
C {devices/lab_pin.sym} 840 2120 0 0 {name=l130 lab=sfn}
C {devices/lab_pin.sym} 840 2060 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 820 2090 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 2090 0 0 {name=xrsp spiceprefix="" model=res_xhigh_po_1p41 L=9.45 mult=1}
C {devices/lab_pin.sym} 1080 2120 0 0 {name=l133 lab=sfp}
C {devices/lab_pin.sym} 1080 2060 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1060 2090 0 0 {name=l135 lab=vss}
T {loads controlled by the common-mode loop} 300 2220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 2300 0 0 {name=xlcn spiceprefix="" model=nfet_g5v0d10v5 W=5.2 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 2270 0 1 {name=l136 lab=an}
C {devices/lab_pin.sym} 340 2300 0 0 {name=l137 lab=mirror}
C {devices/lab_pin.sym} 380 2330 0 1 {name=l138 lab=scn}
C {devices/lab_pin.sym} 380 2300 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2300 0 0 {name=xlcp spiceprefix="" model=nfet_g5v0d10v5 W=5.2 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l140 lab=ap}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l141 lab=mirror}
C {devices/lab_pin.sym} 620 2330 0 1 {name=l142 lab=scp}
C {devices/lab_pin.sym} 620 2300 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 2300 0 0 {name=xrcn spiceprefix="" model=res_xhigh_po_1p41 L=18.95 mult=1}
C {devices/lab_pin.sym} 840 2330 0 0 {name=l144 lab=scn}
C {devices/lab_pin.sym} 840 2270 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 2300 0 0 {name=xrcp spiceprefix="" model=res_xhigh_po_1p41 L=18.95 mult=1}
C {devices/lab_pin.sym} 1080 2330 0 0 {name=l147 lab=scp}
C {devices/lab_pin.sym} 1080 2270 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=l149 lab=vss}
T {gain resistors, their midpoint the common-mode sense} 300 2430 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 2510 0 0 {name=xrlp spiceprefix="" model=res_xhigh_po_1p41 L=28.25 mult=1}
C {devices/lab_pin.sym} 360 2540 0 0 {name=l150 lab=ap}
C {devices/lab_pin.sym} 360 2480 0 0 {name=l151 lab=cm}
C {devices/lab_pin.sym} 340 2510 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 2510 0 0 {name=xrln spiceprefix="" model=res_xhigh_po_1p41 L=28.25 mult=1}
C {devices/lab_pin.sym} 600 2540 0 0 {name=l153 lab=cm}
C {devices/lab_pin.sym} 600 2480 0 0 {name=l154 lab=an}
C {devices/lab_pin.sym} 580 2510 0 0 {name=l155 lab=vss}
T {common-mode feedback} 300 2640 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 2720 0 0 {name=xrdh spiceprefix="" model=res_xhigh_po_0p35 L=101.7 mult=1}
C {devices/lab_pin.sym} 360 2750 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 360 2690 0 0 {name=l157 lab=ref}
C {devices/lab_pin.sym} 340 2720 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2720 0 0 {name=xrdm spiceprefix="" model=res_xhigh_po_0p35 L=20.35 mult=1}
C {devices/lab_pin.sym} 600 2750 0 0 {name=l159 lab=ref}
C {devices/lab_pin.sym} 600 2690 0 0 {name=l160 lab=setpoint}
C {devices/lab_pin.sym} 580 2720 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 2720 0 0 {name=xrdl spiceprefix="" model=res_xhigh_po_0p35 L=81.4 mult=1}
C {devices/lab_pin.sym} 840 2750 0 0 {name=l162 lab=setpoint}
C {devices/lab_pin.sym} 840 2690 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 820 2720 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 2720 0 0 {name=xcpark spiceprefix="" model=pfet_g5v0d10v5 W=6.95 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 2750 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1060 2720 0 0 {name=l166 lab=ref}
C {devices/lab_pin.sym} 1100 2690 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1100 2720 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 2720 0 0 {name=xcref spiceprefix="" model=nfet_g5v0d10v5 W=6.55 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1340 2690 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1300 2720 0 0 {name=l170 lab=setpoint}
C {devices/lab_pin.sym} 1340 2750 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1340 2720 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2720 0 0 {name=xct spiceprefix="" model=pfet_g5v0d10v5 W=9.4 L=4 nf=1 mult=3 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1580 2750 0 1 {name=l173 lab=ctail}
C {devices/lab_pin.sym} 1540 2720 0 0 {name=l174 lab=vbp}
C {devices/lab_pin.sym} 1580 2690 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1580 2720 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2720 0 0 {name=xcs spiceprefix="" model=pfet_g5v0d10v5 W=7.7 L=4 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1820 2750 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1780 2720 0 0 {name=l178 lab=cm}
C {devices/lab_pin.sym} 1820 2690 0 1 {name=l179 lab=ctail}
C {devices/lab_pin.sym} 1820 2720 0 1 {name=l180 lab=ctail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 2720 0 0 {name=xcr spiceprefix="" model=pfet_g5v0d10v5 W=7.7 L=4 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 2060 2750 0 1 {name=l181 lab=mirror}
C {devices/lab_pin.sym} 2020 2720 0 0 {name=l182 lab=setpoint}
C {devices/lab_pin.sym} 2060 2690 0 1 {name=l183 lab=ctail}
C {devices/lab_pin.sym} 2060 2720 0 1 {name=l184 lab=ctail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 2930 0 0 {name=xmd spiceprefix="" model=nfet_g5v0d10v5 W=1 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 2900 0 1 {name=l185 lab=mirror}
C {devices/lab_pin.sym} 340 2930 0 0 {name=l186 lab=mirror}
C {devices/lab_pin.sym} 380 2960 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 380 2930 0 1 {name=l188 lab=vss}
T {output chopper, nfets at L = 1 um or more so that .noise stays finite} 300 3060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 3140 0 0 {name=xo1n spiceprefix="" model=nfet_g5v0d10v5 W=11.45 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 3110 0 1 {name=l189 lab=ap}
C {devices/lab_pin.sym} 340 3140 0 0 {name=l190 lab=ph1}
C {devices/lab_pin.sym} 380 3170 0 1 {name=l191 lab=outp}
C {devices/lab_pin.sym} 380 3140 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 3140 0 0 {name=xo1p spiceprefix="" model=pfet_g5v0d10v5 W=4.6 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 3170 0 1 {name=l193 lab=ap}
C {devices/lab_pin.sym} 580 3140 0 0 {name=l194 lab=ph1b}
C {devices/lab_pin.sym} 620 3110 0 1 {name=l195 lab=outp}
C {devices/lab_pin.sym} 620 3140 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 3140 0 0 {name=xo2n spiceprefix="" model=nfet_g5v0d10v5 W=11.45 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 3110 0 1 {name=l197 lab=an}
C {devices/lab_pin.sym} 820 3140 0 0 {name=l198 lab=ph1}
C {devices/lab_pin.sym} 860 3170 0 1 {name=l199 lab=outn}
C {devices/lab_pin.sym} 860 3140 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 3140 0 0 {name=xo2p spiceprefix="" model=pfet_g5v0d10v5 W=4.6 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 3170 0 1 {name=l201 lab=an}
C {devices/lab_pin.sym} 1060 3140 0 0 {name=l202 lab=ph1b}
C {devices/lab_pin.sym} 1100 3110 0 1 {name=l203 lab=outn}
C {devices/lab_pin.sym} 1100 3140 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 3140 0 0 {name=xo3n spiceprefix="" model=nfet_g5v0d10v5 W=11.45 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1340 3110 0 1 {name=l205 lab=ap}
C {devices/lab_pin.sym} 1300 3140 0 0 {name=l206 lab=ph2}
C {devices/lab_pin.sym} 1340 3170 0 1 {name=l207 lab=outn}
C {devices/lab_pin.sym} 1340 3140 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 3140 0 0 {name=xo3p spiceprefix="" model=pfet_g5v0d10v5 W=4.6 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1580 3170 0 1 {name=l209 lab=ap}
C {devices/lab_pin.sym} 1540 3140 0 0 {name=l210 lab=ph2b}
C {devices/lab_pin.sym} 1580 3110 0 1 {name=l211 lab=outn}
C {devices/lab_pin.sym} 1580 3140 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 3140 0 0 {name=xo4n spiceprefix="" model=nfet_g5v0d10v5 W=11.45 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1820 3110 0 1 {name=l213 lab=an}
C {devices/lab_pin.sym} 1780 3140 0 0 {name=l214 lab=ph2}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l215 lab=outp}
C {devices/lab_pin.sym} 1820 3140 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 3140 0 0 {name=xo4p spiceprefix="" model=pfet_g5v0d10v5 W=4.6 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 2060 3170 0 1 {name=l217 lab=an}
C {devices/lab_pin.sym} 2020 3140 0 0 {name=l218 lab=ph2b}
C {devices/lab_pin.sym} 2060 3110 0 1 {name=l219 lab=outp}
C {devices/lab_pin.sym} 2060 3140 0 1 {name=l220 lab=vdd}
C {devices/code_shown.sym} 0 3330 0 0 {name=s1 only_toplevel=false place=end value=".include clockgen.spice"}

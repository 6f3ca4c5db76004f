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
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=drvp}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=drvn}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=clk}
C {clockgen.sym} 360 50 0 0 {name=xclock}
C {devices/lab_pin.sym} 280 50 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 440 50 0 1 {name=l2 lab=ph1}
C {devices/lab_pin.sym} 440 70 0 1 {name=l3 lab=ph1b}
C {devices/lab_pin.sym} 440 90 0 1 {name=l4 lab=ph2}
C {devices/lab_pin.sym} 440 110 0 1 {name=l5 lab=ph2b}
C {devices/lab_pin.sym} 280 70 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 90 0 0 {name=l7 lab=vss}
T {bridge drive chopper} 300 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 290 0 0 {name=xdpu spiceprefix="" model=pfet_g5v0d10v5 W=4 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 320 0 1 {name=l8 lab=drvp}
C {devices/lab_pin.sym} 340 290 0 0 {name=l9 lab=ph1b}
C {devices/lab_pin.sym} 380 260 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 290 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 290 0 0 {name=xdpd spiceprefix="" model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 260 0 1 {name=l12 lab=drvp}
C {devices/lab_pin.sym} 580 290 0 0 {name=l13 lab=ph2}
C {devices/lab_pin.sym} 620 320 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 290 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 290 0 0 {name=xdnu spiceprefix="" model=pfet_g5v0d10v5 W=4 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 320 0 1 {name=l16 lab=drvn}
C {devices/lab_pin.sym} 820 290 0 0 {name=l17 lab=ph2b}
C {devices/lab_pin.sym} 860 260 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 860 290 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 290 0 0 {name=xdnd spiceprefix="" model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l20 lab=drvn}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l21 lab=ph1}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l23 lab=vss}
T {constant-gm bias, xpa a replica of the input pair} 300 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 500 0 0 {name=xpa spiceprefix="" model=pfet_g5v0d10v5 W=11.9 L=1 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 530 0 1 {name=l24 lab=replica}
C {devices/lab_pin.sym} 340 500 0 0 {name=l25 lab=replica}
C {devices/lab_pin.sym} 380 470 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=xpb spiceprefix="" model=pfet_g5v0d10v5 W=11.9 L=1 nf=1 mult=8 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 530 0 1 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 580 500 0 0 {name=l29 lab=replica}
C {devices/lab_pin.sym} 620 470 0 1 {name=l30 lab=sbias}
C {devices/lab_pin.sym} 620 500 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 500 0 0 {name=xrb spiceprefix="" model=res_xhigh_po_1p41 L=20.9 mult=1}
C {devices/lab_pin.sym} 840 530 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 840 470 0 0 {name=l33 lab=sbias}
C {devices/lab_pin.sym} 820 500 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 500 0 0 {name=xna spiceprefix="" model=nfet_g5v0d10v5 W=4.15 L=4 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l35 lab=replica}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 500 0 0 {name=xnb spiceprefix="" model=nfet_g5v0d10v5 W=4.15 L=4 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l39 lab=nbias}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l40 lab=nbias}
C {devices/lab_pin.sym} 1340 530 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 500 0 0 {name=xnc spiceprefix="" model=nfet_g5v0d10v5 W=4.15 L=4 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 500 0 0 {name=xpd spiceprefix="" model=pfet_g5v0d10v5 W=7.95 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l50 lab=vdd}
T {start-up, by rule} 300 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 710 0 0 {name=xsp spiceprefix="" model=pfet_g5v0d10v5 W=0.42 L=20 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 740 0 1 {name=l51 lab=start}
C {devices/lab_pin.sym} 340 710 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 380 680 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 710 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 710 0 0 {name=xsn spiceprefix="" model=nfet_g5v0d10v5 W=8 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 680 0 1 {name=l55 lab=start}
C {devices/lab_pin.sym} 580 710 0 0 {name=l56 lab=nbias}
C {devices/lab_pin.sym} 620 740 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 710 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 710 0 0 {name=xss spiceprefix="" model=nfet_g5v0d10v5 W=1 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 680 0 1 {name=l59 lab=replica}
C {devices/lab_pin.sym} 820 710 0 0 {name=l60 lab=start}
C {devices/lab_pin.sym} 860 740 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 860 710 0 1 {name=l62 lab=vss}
T {load reference} 300 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 920 0 0 {name=xpr spiceprefix="" model=pfet_g5v0d10v5 W=7.95 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 950 0 1 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 340 920 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 380 890 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 920 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 920 0 0 {name=xnr spiceprefix="" model=nfet_g5v0d10v5 W=4 L=8 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 890 0 1 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 580 920 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 620 950 0 1 {name=l69 lab=sref}
C {devices/lab_pin.sym} 620 920 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 920 0 0 {name=xrr spiceprefix="" model=res_xhigh_po_1p41 L=56.85 mult=1}
C {devices/lab_pin.sym} 840 950 0 0 {name=l71 lab=sref}
C {devices/lab_pin.sym} 840 890 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 820 920 0 0 {name=l73 lab=vss}
T {tail and input pair, the pair's body at its source} 300 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1130 0 0 {name=xt spiceprefix="" model=pfet_g5v0d10v5 W=7.95 L=2 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1160 0 1 {name=l74 lab=tail}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l75 lab=vbp}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1130 0 0 {name=xm1 spiceprefix="" model=pfet_g5v0d10v5 W=11.9 L=1 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1160 0 1 {name=l78 lab=an}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l79 lab=inp}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l80 lab=tail}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l81 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1130 0 0 {name=xm2 spiceprefix="" model=pfet_g5v0d10v5 W=11.9 L=1 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 1160 0 1 {name=l82 lab=ap}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l83 lab=inn}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l84 lab=tail}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l85 lab=tail}
T {fixed loads} 300 1260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1340 0 0 {name=xlfn spiceprefix="" model=nfet_g5v0d10v5 W=12 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1310 0 1 {name=l86 lab=an}
C {devices/lab_pin.sym} 340 1340 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l88 lab=sfn}
C {devices/lab_pin.sym} 380 1340 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1340 0 0 {name=xlfp spiceprefix="" model=nfet_g5v0d10v5 W=12 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1310 0 1 {name=l90 lab=ap}
C {devices/lab_pin.sym} 580 1340 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l92 lab=sfp}
C {devices/lab_pin.sym} 620 1340 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 1340 0 0 {name=xrsn spiceprefix="" model=res_xhigh_po_1p41 L=9.45 mult=1}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l94 lab=sfn}
C {devices/lab_pin.sym} 840 1310 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 1340 0 0 {name=xrsp spiceprefix="" model=res_xhigh_po_1p41 L=9.45 mult=1}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l97 lab=sfp}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1060 1340 0 0 {name=l99 lab=vss}
T {loads controlled by the common-mode loop} 300 1470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1550 0 0 {name=xlcn spiceprefix="" model=nfet_g5v0d10v5 W=5.3 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 1520 0 1 {name=l100 lab=an}
C {devices/lab_pin.sym} 340 1550 0 0 {name=l101 lab=mirror}
C {devices/lab_pin.sym} 380 1580 0 1 {name=l102 lab=scn}
C {devices/lab_pin.sym} 380 1550 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1550 0 0 {name=xlcp spiceprefix="" model=nfet_g5v0d10v5 W=5.3 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l104 lab=ap}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l105 lab=mirror}
C {devices/lab_pin.sym} 620 1580 0 1 {name=l106 lab=scp}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 1550 0 0 {name=xrcn spiceprefix="" model=res_xhigh_po_1p41 L=18.95 mult=1}
C {devices/lab_pin.sym} 840 1580 0 0 {name=l108 lab=scn}
C {devices/lab_pin.sym} 840 1520 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 820 1550 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 1550 0 0 {name=xrcp spiceprefix="" model=res_xhigh_po_1p41 L=18.95 mult=1}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l111 lab=scp}
C {devices/lab_pin.sym} 1080 1520 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1060 1550 0 0 {name=l113 lab=vss}
T {gain resistors, their midpoint the common-mode sense} 300 1680 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 1760 0 0 {name=xrlp spiceprefix="" model=res_xhigh_po_1p41 L=26.5 mult=1}
C {devices/lab_pin.sym} 360 1790 0 0 {name=l114 lab=ap}
C {devices/lab_pin.sym} 360 1730 0 0 {name=l115 lab=cm}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 1760 0 0 {name=xrln spiceprefix="" model=res_xhigh_po_1p41 L=26.5 mult=1}
C {devices/lab_pin.sym} 600 1790 0 0 {name=l117 lab=cm}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l118 lab=an}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l119 lab=vss}
T {common-mode feedback} 300 1890 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 1970 0 0 {name=xrdh spiceprefix="" model=res_xhigh_po_0p35 L=101.7 mult=1}
C {devices/lab_pin.sym} 360 2000 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 360 1940 0 0 {name=l121 lab=ref}
C {devices/lab_pin.sym} 340 1970 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1970 0 0 {name=xrdl spiceprefix="" model=res_xhigh_po_0p35 L=101.7 mult=1}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l123 lab=ref}
C {devices/lab_pin.sym} 600 1940 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 580 1970 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1970 0 0 {name=xcref spiceprefix="" model=nfet_g5v0d10v5 W=6.5 L=8 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 1940 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l127 lab=ref}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 1970 0 0 {name=xct spiceprefix="" model=pfet_g5v0d10v5 W=7.95 L=2 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 2000 0 1 {name=l130 lab=ctail}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l131 lab=vbp}
C {devices/lab_pin.sym} 1100 1940 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 1970 0 0 {name=xcs spiceprefix="" model=pfet_g5v0d10v5 W=7.85 L=4 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1340 2000 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l135 lab=cm}
C {devices/lab_pin.sym} 1340 1940 0 1 {name=l136 lab=ctail}
C {devices/lab_pin.sym} 1340 1970 0 1 {name=l137 lab=ctail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1970 0 0 {name=xcr spiceprefix="" model=pfet_g5v0d10v5 W=7.85 L=4 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l138 lab=mirror}
C {devices/lab_pin.sym} 1540 1970 0 0 {name=l139 lab=ref}
C {devices/lab_pin.sym} 1580 1940 0 1 {name=l140 lab=ctail}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=l141 lab=ctail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1970 0 0 {name=xmd spiceprefix="" model=nfet_g5v0d10v5 W=1.2 L=2 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1820 1940 0 1 {name=l142 lab=mirror}
C {devices/lab_pin.sym} 1780 1970 0 0 {name=l143 lab=mirror}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l145 lab=vss}
T {output chopper, nfets at L = 1 um or more so that .noise stays finite} 300 2100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 2180 0 0 {name=xo1n spiceprefix="" model=nfet_g5v0d10v5 W=10.1 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 380 2150 0 1 {name=l146 lab=ap}
C {devices/lab_pin.sym} 340 2180 0 0 {name=l147 lab=ph1}
C {devices/lab_pin.sym} 380 2210 0 1 {name=l148 lab=outp}
C {devices/lab_pin.sym} 380 2180 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2180 0 0 {name=xo1p spiceprefix="" model=pfet_g5v0d10v5 W=4.05 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 620 2210 0 1 {name=l150 lab=ap}
C {devices/lab_pin.sym} 580 2180 0 0 {name=l151 lab=ph1b}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l152 lab=outp}
C {devices/lab_pin.sym} 620 2180 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2180 0 0 {name=xo2n spiceprefix="" model=nfet_g5v0d10v5 W=10.1 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l154 lab=an}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l155 lab=ph1}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l156 lab=outn}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 2180 0 0 {name=xo2p spiceprefix="" model=pfet_g5v0d10v5 W=4.05 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1100 2210 0 1 {name=l158 lab=an}
C {devices/lab_pin.sym} 1060 2180 0 0 {name=l159 lab=ph1b}
C {devices/lab_pin.sym} 1100 2150 0 1 {name=l160 lab=outn}
C {devices/lab_pin.sym} 1100 2180 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 2180 0 0 {name=xo3n spiceprefix="" model=nfet_g5v0d10v5 W=10.1 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1340 2150 0 1 {name=l162 lab=ap}
C {devices/lab_pin.sym} 1300 2180 0 0 {name=l163 lab=ph2}
C {devices/lab_pin.sym} 1340 2210 0 1 {name=l164 lab=outn}
C {devices/lab_pin.sym} 1340 2180 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2180 0 0 {name=xo3p spiceprefix="" model=pfet_g5v0d10v5 W=4.05 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1580 2210 0 1 {name=l166 lab=ap}
C {devices/lab_pin.sym} 1540 2180 0 0 {name=l167 lab=ph2b}
C {devices/lab_pin.sym} 1580 2150 0 1 {name=l168 lab=outn}
C {devices/lab_pin.sym} 1580 2180 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2180 0 0 {name=xo4n spiceprefix="" model=nfet_g5v0d10v5 W=10.1 L=1 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 1820 2150 0 1 {name=l170 lab=an}
C {devices/lab_pin.sym} 1780 2180 0 0 {name=l171 lab=ph2}
C {devices/lab_pin.sym} 1820 2210 0 1 {name=l172 lab=outp}
C {devices/lab_pin.sym} 1820 2180 0 1 {name=l173 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 2180 0 0 {name=xo4p spiceprefix="" model=pfet_g5v0d10v5 W=4.05 L=0.5 nf=1 mult=5 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult mult=@mult"}
C {devices/lab_pin.sym} 2060 2210 0 1 {name=l174 lab=an}
C {devices/lab_pin.sym} 2020 2180 0 0 {name=l175 lab=ph2b}
C {devices/lab_pin.sym} 2060 2150 0 1 {name=l176 lab=outp}
C {devices/lab_pin.sym} 2060 2180 0 1 {name=l177 lab=vdd}
C {devices/code_shown.sym} 0 2370 0 0 {name=s1 only_toplevel=false place=end value=".include clockgen.spice"}

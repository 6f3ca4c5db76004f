the sixteen fingers with m alone, as design review R16 found them, diode-connected at 50 uA
i1 0 d 50u
xn d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1 m=16
.control
op
let vgs = v(d)
print vgs
.endc
.end

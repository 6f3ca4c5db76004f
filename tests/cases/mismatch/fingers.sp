the same sixteen 11.9/1 um fingers as separate nfet_g5v0d10v5 instances in parallel, at 50 uA
i1 0 d 50u
xn1 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn2 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn3 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn4 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn5 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn6 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn7 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn8 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn9 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn10 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn11 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn12 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn13 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn14 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn15 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
xn16 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=11.9 l=1
.control
op
let vgs = v(d)
print vgs
.endc
.end

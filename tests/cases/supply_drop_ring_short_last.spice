* Hand-written test input: VDD strap fed at both ends, 20 ohm at the first end and 10 ohm at the last
.subckt tail_array VDD VBP D_m0 D_m1
R0 VDD VDD.n1 20
R1 VDD.n1 VDD.n2 10
R2 VDD.n2 VDD 10
X1 D_m0.t0 VBP.t0 VDD.n1 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
X2 D_m1.t0 VBP.t1 VDD.n2 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
.ends

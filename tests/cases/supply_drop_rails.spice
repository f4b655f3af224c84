* Hand-written test input: two rails fed from VDD, each feeding one tail through a source strip
* rail 1 (10 ohm from VDD) feeds VDD.s1 through VDD.u1, a strip node inside the rail's height
* rail 2 (20 ohm from VDD) feeds VDD.s2 straight through its contact
.subckt tail_array VDD VBP VSS D_m0 D_m1
R0 VDD VDD.r1 10
R1 VDD.r1 VDD.u1 20
R2 VDD.u1 VDD.s1 80
R3 VDD VDD.r2 20
R4 VDD.r2 VDD.s2 100
X1 D_m0.t0 VBP.t0 VDD.s1 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
X2 D_m1.t0 VBP.t1 VDD.s2 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
.ends

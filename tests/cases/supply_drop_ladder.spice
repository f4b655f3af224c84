* Hand-written test input: VDD ladder of three 10 ohm steps feeding three tails
* tails at VDD.n1, VDD.n2 and VDD.n3 draw 3, 2 and 1 units through the first, second and last step
.subckt tail_array VDD VBP VSS D_m0 D_m1 D_m2
R0 VDD VDD.n1 10
R1 VDD.n1 VDD.n2 10
R2 VDD.n2 VDD.n3 10
R3 VSS VSS.n1 4
R4 VBP VBP.t0 7
X1 D_m0.t0 VBP.t0 VDD.n1 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
X2 D_m1.t0 VBP.t1 VDD.n2 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
X3 D_m2.t0 VBP.t2 VDD.n3 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
X4 D_m0.t1 VDD.n4 VDD.n3 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2
C0 VDD.n2 VSS 0.12f
.ends

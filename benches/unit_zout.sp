* unit_cell_msb output impedance at 1 kHz with IOUTP held at 1.0 V

* supply
vdd vdd 0 {vdd}

* VBP from a servo that holds a four-unit replica stack at 104.28 uA
bvbp vbp 0 v = 1.4 + 1e7 * (i(vrs) - 104.28u)

* VBC from a servo that holds the replica tail at its VDSsat plus 0.2 V
vtgt tgt 0 2.3
evbc vbc 0 tgt rt 1000
xrt rt vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2 m=4
xrc rc vbc rt vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 m=4
xrs rs 0 rc vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=4
vrs rs 0 1.0

* cell steered to IOUTP, both outputs held at full scale
xdut vdd vbp vbc 0 vdd ioutp ioutn unit_cell_msb
vp ioutp 0 dc 1.0 ac 1
vn ioutn 0 dc 1.0

.control
set numdgt=8
op
let saturation = abs(@m.xrt.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
alter vtgt dc = v(vdd) - saturation - 0.2
op
let saturation = abs(@m.xrt.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
alter vtgt dc = v(vdd) - saturation - 0.2
op

* print the operating point
let iout_ua = i(vp) * 1e6
let replica_ua = i(vrs) * 1e6
let tail_vsd = v(vdd) - v(xdut.tail)
let cascode_vsd = v(xdut.tail) - v(xdut.casc)
let switch_vsd = v(xdut.casc) - v(ioutp)
let replica_vdsat = abs(@m.xrt.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print iout_ua replica_ua tail_vsd cascode_vsd switch_vsd replica_vdsat

* read the admittance at 1 kHz
ac lin 1 1k 1k
let zout_ohm = 1 / real(-i(vp))
print zout_ohm
.endc
.end

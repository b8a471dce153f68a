* cuapair_shm2x: 2x sub-harmonic down-mixer, anti-phase switch pair driven by an LO pulse buffer

* Phase networks on the LO. Each output has its resistor from one side and its cap from the other,
* so with LON = -LOP it keeps the LO amplitude and lags it by 2 atan(wRC). The Q network's RC is
* about 13 times the I network's. Unloaded, that puts Q 118 degrees behind I at a point where the
* difference is stationary in RC. The squarers' input capacitance loads both networks and brings
* the lag closer to 90 degrees, and the Q network's value sets the pulses' duty.
.subckt shm2x_phase LOP LON IP IN QP QN VSS

* I network, 1.04 kohm (two 2.08 kohm strips) and 0.205 pF
XRip1 LOP IP VSS sky130_fd_pr__res_high_po w=5.73 l=35.47
XRip2 LOP IP VSS sky130_fd_pr__res_high_po w=5.73 l=35.47
XRin1 LON IN VSS sky130_fd_pr__res_high_po w=5.73 l=35.47
XRin2 LON IN VSS sky130_fd_pr__res_high_po w=5.73 l=35.47
XCip LON IP sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
XCin LOP IN sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12

* Q network, 2.80 kohm and 1 pF
XRqp LOP QP VSS sky130_fd_pr__res_high_po w=5.73 l=48.15
XRqn LON QN VSS sky130_fd_pr__res_high_po w=5.73 l=48.15
XCqp LON QP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCqn LOP QN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends shm2x_phase

* Squarer, an AC-coupled inverter held at its own trip point by 27.8 kohm of feedback. It
* inverts, so IN gives I.
.subckt shm2x_squarer A Y VDD VSS
XC A X sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XR X Y VSS sky130_fd_pr__res_high_po w=0.35 l=26.92
XMn Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35
XMp Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.7
.ends shm2x_squarer

* pulse path, Y = A and B
.subckt shm2x_path A B Y VDD VSS
XMn1 NAND A STACK VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
XMn2 STACK B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
XMp1 NAND A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
XMp2 NAND B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
XMdn Y NAND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
XMdp Y NAND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
.ends shm2x_path

* Replica of four switch fingers, diode-connected and fed by 11.4 kohm. Its voltage sets the
* switches' mean gate voltage.
.subckt shm2x_replica REP VDD VSS
XR VDD REP VSS sky130_fd_pr__res_high_po w=1.41 l=48.16
XM1 REP REP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
XM2 REP REP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
XM3 REP REP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
XM4 REP REP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
.ends shm2x_replica

.subckt cuapair_shm2x RF LOP LON IF VDD VSS

* LO buffer
Xphase LOP LON IP IN QP QN VSS shm2x_phase
Xsqi IN I VDD VSS shm2x_squarer
Xsqib IP IB VDD VSS shm2x_squarer
Xsqq QN Q VDD VSS shm2x_squarer
Xsqqb QP QB VDD VSS shm2x_squarer

* A = I and Q, B = not I and not Q, half a period later
Xpatha I Q DA VDD VSS shm2x_path
Xpathb IB QB DB VDD VSS shm2x_path

* coupling and gate bias, 3.1 kohm a gate
XCca DA GA sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCcb DB GB sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
Xreplica REP VDD VSS shm2x_replica
XRga REP GA VSS sky130_fd_pr__res_high_po w=0.35 l=2.15
XRgb REP GB VSS sky130_fd_pr__res_high_po w=0.35 l=2.15

* core
Xpair RF IF GA GB VSS cuapair_swpair_w120
XChold IF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends cuapair_shm2x

* the switch pair, from its generated view
.include build/views/spice/cuapair_swpair_w120.spice

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azsw: auto-zero switch, preamp output to top plate, with its dummy} 0 -360 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -250 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -220 0 0 {name=p3 lab=top}
C {devices/ipin.sym} 0 -190 0 0 {name=p4 lab=azb}
C {devices/ipin.sym} 0 -160 0 0 {name=p5 lab=azd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M1 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l12 lab=azb}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l14 lab=vdd}
T {M1 lvt: 0.2 V of drive at 0.9 V and ss, -40 C. L = 1 um: at ff, 1.62 V, 85 C, L = 0.35 um leaked about 4 nA from pout at 1.5 V into the top plate. W = 6 um keeps R_on near that of 2 / 0.35 for tracking at ss, 1.98 V, -40 C (doc/failures/az_leak_low_supply.rst)} 360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -80 0 0 {name=M2 L=1 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l21 lab=top}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l22 lab=azd}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l23 lab=top}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l24 lab=vdd}
T {M2 dummy, half of M1, drain and source on top: turns on one gate after M1 turns off and takes back the half of M1's channel charge and gate overlap that lands on top} 360 -120 0 0 0.2 0.2 {}

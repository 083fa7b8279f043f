v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 100 -220 840 -220 {lab=VDD}
N 200 -220 200 -150 {lab=VDD}
N 200 -90 200 -70 {lab=IBIAS}
N 140 -120 160 -120 {lab=IBIAS}
N 200 -120 220 -120 {lab=VDD}
N 360 -220 360 -150 {lab=VDD}
N 360 -90 360 -70 {lab=V1}
N 300 -120 320 -120 {lab=IBIAS}
N 360 -120 380 -120 {lab=VDD}
N 520 -220 520 -150 {lab=VDD}
N 520 -90 520 -70 {lab=IN}
N 460 -120 480 -120 {lab=V1}
N 520 -120 540 -120 {lab=VDD}
N 680 -220 680 -150 {lab=VDD}
N 680 -90 680 -70 {lab=OUT}
N 620 -120 640 -120 {lab=V0}
N 680 -120 700 -120 {lab=VDD}
N 820 -220 820 -150 {lab=VDD}
N 820 -90 820 -70 {lab=V0}
N 520 30 520 50 {lab=V1}
N 520 110 520 130 {lab=VSS}
N 460 80 480 80 {lab=IN}
N 520 80 540 80 {lab=VPP}
N 680 30 680 50 {lab=V1}
N 680 110 680 130 {lab=V0}
N 620 80 640 80 {lab=IN}
N 680 80 700 80 {lab=VPP}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 -120 0 0 {name=M_BR
L=4
W=2
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -70 2 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 220 -120 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 -120 0 0 {name=M_B
L=4
W=2
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -70 2 0 {name=l5 lab=V1}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 380 -120 2 0 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=M_IN
L=1
W=10
nf=1
mult=16
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -70 2 0 {name=l8 lab=IN}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l9 lab=V1}
C {devices/lab_pin.sym} 540 -120 2 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 -120 0 0 {name=M_OUT
L=1
W=10
nf=1
mult=16
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -70 2 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l12 lab=V0}
C {devices/lab_pin.sym} 700 -120 2 0 {name=l13 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -120 2 0 {name=C model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l14 lab=V0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 80 0 0 {name=M_F
L=4
W=20
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 30 2 0 {name=l15 lab=V1}
C {devices/lab_pin.sym} 520 130 2 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 460 80 0 0 {name=l17 lab=IN}
C {devices/lab_pin.sym} 540 80 2 0 {name=l18 lab=VPP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 80 0 0 {name=M_R
L=18
W=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 30 2 0 {name=l19 lab=V1}
C {devices/lab_pin.sym} 680 130 2 0 {name=l20 lab=V0}
C {devices/lab_pin.sym} 620 80 0 0 {name=l21 lab=IN}
C {devices/lab_pin.sym} 700 80 2 0 {name=l22 lab=VPP}
C {devices/iopin.sym} -60 -220 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 -180 0 0 {name=p2 lab=VPP}
C {devices/iopin.sym} -60 -140 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -60 -100 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 0 -60 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -60 -20 0 0 {name=p6 lab=IBIAS}
T {M_F is 4 um long, so that its drain-induced barrier lowering moves the corner by 6% at most
from 1.5 V to 1.95 V. M_R is W 3 um L 18 um for a corner spread of about 0.05.} 460 170 0 0 0.3 0.3 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 60 -230 60 -250 {lab=IN}
N 60 -170 60 -150 {lab=XD}
N 0 -200 20 -200 {lab=IN}
N 60 -200 80 -200 {lab=VSS}
N 220 -230 220 -250 {lab=XD}
N 220 -170 220 -150 {lab=VSS}
N 160 -200 180 -200 {lab=IN}
N 220 -200 240 -200 {lab=VSS}
N 380 -230 380 -250 {lab=X}
N 380 -170 380 -150 {lab=XS}
N 320 -200 340 -200 {lab=IN}
N 380 -200 400 -200 {lab=VSS}
N 540 -230 540 -250 {lab=XS}
N 540 -170 540 -150 {lab=VSS}
N 480 -200 500 -200 {lab=IN}
N 540 -200 560 -200 {lab=VSS}
N 700 -230 700 -250 {lab=VDD}
N 700 -170 700 -150 {lab=X}
N 640 -200 660 -200 {lab=X}
N 700 -200 720 -200 {lab=VDD}
N 860 -230 860 -250 {lab=VDD}
N 860 -170 860 -150 {lab=VM}
N 800 -200 820 -200 {lab=X}
N 860 -200 880 -200 {lab=VDD}
N 60 30 60 10 {lab=VDD}
N 60 90 60 110 {lab=ILEAK}
N 0 60 20 60 {lab=ILEAK}
N 60 60 80 60 {lab=VDD}
N 220 30 220 10 {lab=VDD}
N 220 90 220 110 {lab=LN}
N 160 60 180 60 {lab=ILEAK}
N 220 60 240 60 {lab=VDD}
N 380 30 380 10 {lab=LN}
N 380 90 380 110 {lab=VSS}
N 320 60 340 60 {lab=LN}
N 380 60 400 60 {lab=VSS}
N 540 30 540 10 {lab=VM}
N 540 90 540 110 {lab=VSS}
N 480 60 500 60 {lab=LN}
N 540 60 560 60 {lab=VSS}
N 60 290 60 270 {lab=VDD}
N 60 350 60 370 {lab=ITHR}
N 0 320 20 320 {lab=ITHR}
N 60 320 80 320 {lab=VDD}
N 220 290 220 270 {lab=VDD}
N 220 350 220 370 {lab=T}
N 160 320 180 320 {lab=ITHR}
N 220 320 240 320 {lab=VDD}
N 380 290 380 270 {lab=T}
N 380 350 380 370 {lab=S}
N 320 320 340 320 {lab=VM}
N 380 320 400 320 {lab=VSS}
N 540 290 540 270 {lab=S}
N 540 350 540 370 {lab=VSS}
N 480 320 500 320 {lab=S}
N 540 320 560 320 {lab=VSS}
N 700 290 700 270 {lab=S}
N 700 350 700 370 {lab=VSS}
N 640 320 660 320 {lab=A1}
N 700 320 720 320 {lab=VSS}
N 60 550 60 530 {lab=VDD}
N 60 610 60 630 {lab=NB}
N 0 580 20 580 {lab=ITHR}
N 60 580 80 580 {lab=VDD}
N 220 550 220 530 {lab=NB}
N 220 610 220 630 {lab=VSS}
N 160 580 180 580 {lab=NB}
N 220 580 240 580 {lab=VSS}
N 380 550 380 530 {lab=VDD}
N 380 610 380 630 {lab=P1}
N 320 580 340 580 {lab=ITHR}
N 380 580 400 580 {lab=VDD}
N 540 550 540 530 {lab=P1}
N 540 610 540 630 {lab=A1}
N 480 580 500 580 {lab=T}
N 540 580 560 580 {lab=VDD}
N 700 550 700 530 {lab=A1}
N 700 610 700 630 {lab=N1}
N 640 580 660 580 {lab=T}
N 700 580 720 580 {lab=VSS}
N 860 550 860 530 {lab=N1}
N 860 610 860 630 {lab=VSS}
N 800 580 820 580 {lab=NB}
N 860 580 880 580 {lab=VSS}
N 1020 550 1020 530 {lab=VDD}
N 1020 610 1020 630 {lab=P2}
N 960 580 980 580 {lab=ITHR}
N 1020 580 1040 580 {lab=VDD}
N 1180 550 1180 530 {lab=P2}
N 1180 610 1180 630 {lab=A2}
N 1120 580 1140 580 {lab=A1}
N 1180 580 1200 580 {lab=VDD}
N 1340 550 1340 530 {lab=A2}
N 1340 610 1340 630 {lab=N2}
N 1280 580 1300 580 {lab=A1}
N 1340 580 1360 580 {lab=VSS}
N 1500 550 1500 530 {lab=N2}
N 1500 610 1500 630 {lab=VSS}
N 1440 580 1460 580 {lab=NB}
N 1500 580 1520 580 {lab=VSS}
N 60 810 60 790 {lab=VDD}
N 60 870 60 890 {lab=A3}
N 0 840 20 840 {lab=A2}
N 60 840 80 840 {lab=VDD}
N 220 810 220 790 {lab=A3}
N 220 870 220 890 {lab=VSS}
N 160 840 180 840 {lab=A2}
N 220 840 240 840 {lab=VSS}
N 380 810 380 790 {lab=VDD}
N 380 870 380 890 {lab=A4}
N 320 840 340 840 {lab=A3}
N 380 840 400 840 {lab=VDD}
N 540 810 540 790 {lab=A4}
N 540 870 540 890 {lab=VSS}
N 480 840 500 840 {lab=A3}
N 540 840 560 840 {lab=VSS}
N 700 810 700 790 {lab=VDD}
N 700 870 700 890 {lab=SPIKE}
N 640 840 660 840 {lab=A4}
N 700 840 720 840 {lab=VDD}
N 860 810 860 790 {lab=SPIKE}
N 860 870 860 890 {lab=VSS}
N 800 840 820 840 {lab=A4}
N 860 840 880 840 {lab=VSS}
N 60 1070 60 1050 {lab=VDD}
N 60 1130 60 1150 {lab=PS}
N 0 1100 20 1100 {lab=A4}
N 60 1100 80 1100 {lab=VDD}
N 220 1070 220 1050 {lab=PS}
N 220 1130 220 1150 {lab=PR}
N 160 1100 180 1100 {lab=ITHR}
N 220 1100 240 1100 {lab=VDD}
N 380 1070 380 1050 {lab=PR}
N 380 1130 380 1150 {lab=K}
N 320 1100 340 1100 {lab=PR}
N 380 1100 400 1100 {lab=VSS}
N 540 1070 540 1050 {lab=K}
N 540 1130 540 1150 {lab=VSS}
N 480 1100 500 1100 {lab=K}
N 540 1100 560 1100 {lab=VSS}
N 700 1070 700 1050 {lab=PR}
N 700 1130 700 1150 {lab=CR}
N 640 1100 660 1100 {lab=A4}
N 700 1100 720 1100 {lab=VDD}
N 860 1070 860 1050 {lab=CR}
N 860 1130 860 1150 {lab=PR}
N 800 1100 820 1100 {lab=A3}
N 860 1100 880 1100 {lab=VSS}
N 1020 1070 1020 1050 {lab=VDD}
N 1020 1130 1020 1150 {lab=IREFR}
N 960 1100 980 1100 {lab=IREFR}
N 1020 1100 1040 1100 {lab=VDD}
N 1180 1070 1180 1050 {lab=VDD}
N 1180 1130 1180 1150 {lab=FN}
N 1120 1100 1140 1100 {lab=IREFR}
N 1180 1100 1200 1100 {lab=VDD}
N 1340 1070 1340 1050 {lab=FN}
N 1340 1130 1340 1150 {lab=VSS}
N 1280 1100 1300 1100 {lab=FN}
N 1340 1100 1360 1100 {lab=VSS}
N 1500 1070 1500 1050 {lab=CR}
N 1500 1130 1500 1150 {lab=FD}
N 1440 1100 1460 1100 {lab=A4}
N 1500 1100 1520 1100 {lab=VSS}
N 1660 1070 1660 1050 {lab=FD}
N 1660 1130 1660 1150 {lab=VSS}
N 1600 1100 1620 1100 {lab=FN}
N 1660 1100 1680 1100 {lab=VSS}
N 1820 1070 1820 1050 {lab=VM}
N 1820 1130 1820 1150 {lab=VSS}
N 1760 1100 1780 1100 {lab=CR}
N 1820 1100 1840 1100 {lab=VSS}
N 40 1330 40 1310 {lab=VM}
N 40 1390 40 1410 {lab=VSS}
N 200 1330 200 1310 {lab=CR}
N 200 1390 200 1410 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=M_AT
L=1
W=4
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -250 2 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 60 -150 2 0 {name=l2 lab=XD}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 80 -200 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M_A
L=8
W=2
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 2 0 {name=l5 lab=XD}
C {devices/lab_pin.sym} 220 -150 2 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 240 -200 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M_AC
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -250 2 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 380 -150 2 0 {name=l10 lab=XS}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l11 lab=IN}
C {devices/lab_pin.sym} 400 -200 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=M_AO
L=8
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -250 2 0 {name=l13 lab=XS}
C {devices/lab_pin.sym} 540 -150 2 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l15 lab=IN}
C {devices/lab_pin.sym} 560 -200 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=M_P
L=8
W=2
nf=1
mult=5
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -250 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 700 -150 2 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l19 lab=X}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=M_PO
L=8
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -250 2 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 860 -150 2 0 {name=l22 lab=VM}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l23 lab=X}
C {devices/lab_pin.sym} 880 -200 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 60 0 0 {name=M_LD
L=4
W=1
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 10 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 60 110 2 0 {name=l26 lab=ILEAK}
C {devices/lab_pin.sym} 0 60 0 0 {name=l27 lab=ILEAK}
C {devices/lab_pin.sym} 80 60 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=M_LM
L=4
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 10 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 220 110 2 0 {name=l30 lab=LN}
C {devices/lab_pin.sym} 160 60 0 0 {name=l31 lab=ILEAK}
C {devices/lab_pin.sym} 240 60 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=M_LN
L=4
W=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 10 2 0 {name=l33 lab=LN}
C {devices/lab_pin.sym} 380 110 2 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 320 60 0 0 {name=l35 lab=LN}
C {devices/lab_pin.sym} 400 60 2 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=M_LO
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 10 2 0 {name=l37 lab=VM}
C {devices/lab_pin.sym} 540 110 2 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 480 60 0 0 {name=l39 lab=LN}
C {devices/lab_pin.sym} 560 60 2 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 320 0 0 {name=M_TD
L=2
W=1
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 270 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 60 370 2 0 {name=l42 lab=ITHR}
C {devices/lab_pin.sym} 0 320 0 0 {name=l43 lab=ITHR}
C {devices/lab_pin.sym} 80 320 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M_TL
L=2
W=1
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 2 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 220 370 2 0 {name=l46 lab=T}
C {devices/lab_pin.sym} 160 320 0 0 {name=l47 lab=ITHR}
C {devices/lab_pin.sym} 240 320 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=M_T1
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 270 2 0 {name=l49 lab=T}
C {devices/lab_pin.sym} 380 370 2 0 {name=l50 lab=S}
C {devices/lab_pin.sym} 320 320 0 0 {name=l51 lab=VM}
C {devices/lab_pin.sym} 400 320 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=M_T2
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 270 2 0 {name=l53 lab=S}
C {devices/lab_pin.sym} 540 370 2 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 480 320 0 0 {name=l55 lab=S}
C {devices/lab_pin.sym} 560 320 2 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=M_HY
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 270 2 0 {name=l57 lab=S}
C {devices/lab_pin.sym} 700 370 2 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 640 320 0 0 {name=l59 lab=A1}
C {devices/lab_pin.sym} 720 320 2 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 580 0 0 {name=M_SP
L=2
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 530 2 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 60 630 2 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 0 580 0 0 {name=l63 lab=ITHR}
C {devices/lab_pin.sym} 80 580 2 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=M_SN
L=2
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 530 2 0 {name=l65 lab=NB}
C {devices/lab_pin.sym} 220 630 2 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 160 580 0 0 {name=l67 lab=NB}
C {devices/lab_pin.sym} 240 580 2 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 580 0 0 {name=M_1S
L=2
W=1
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 530 2 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 380 630 2 0 {name=l70 lab=P1}
C {devices/lab_pin.sym} 320 580 0 0 {name=l71 lab=ITHR}
C {devices/lab_pin.sym} 400 580 2 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 580 0 0 {name=M_1P
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 530 2 0 {name=l73 lab=P1}
C {devices/lab_pin.sym} 540 630 2 0 {name=l74 lab=A1}
C {devices/lab_pin.sym} 480 580 0 0 {name=l75 lab=T}
C {devices/lab_pin.sym} 560 580 2 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 580 0 0 {name=M_1N
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 530 2 0 {name=l77 lab=A1}
C {devices/lab_pin.sym} 700 630 2 0 {name=l78 lab=N1}
C {devices/lab_pin.sym} 640 580 0 0 {name=l79 lab=T}
C {devices/lab_pin.sym} 720 580 2 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 580 0 0 {name=M_1T
L=2
W=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 530 2 0 {name=l81 lab=N1}
C {devices/lab_pin.sym} 860 630 2 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 800 580 0 0 {name=l83 lab=NB}
C {devices/lab_pin.sym} 880 580 2 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 580 0 0 {name=M_2S
L=2
W=1
nf=1
mult=64
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 530 2 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l86 lab=P2}
C {devices/lab_pin.sym} 960 580 0 0 {name=l87 lab=ITHR}
C {devices/lab_pin.sym} 1040 580 2 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 580 0 0 {name=M_2P
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 530 2 0 {name=l89 lab=P2}
C {devices/lab_pin.sym} 1180 630 2 0 {name=l90 lab=A2}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l91 lab=A1}
C {devices/lab_pin.sym} 1200 580 2 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 580 0 0 {name=M_2N
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 530 2 0 {name=l93 lab=A2}
C {devices/lab_pin.sym} 1340 630 2 0 {name=l94 lab=N2}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l95 lab=A1}
C {devices/lab_pin.sym} 1360 580 2 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 580 0 0 {name=M_2T
L=2
W=1
nf=1
mult=64
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 530 2 0 {name=l97 lab=N2}
C {devices/lab_pin.sym} 1500 630 2 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1440 580 0 0 {name=l99 lab=NB}
C {devices/lab_pin.sym} 1520 580 2 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 840 0 0 {name=M_3P
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 790 2 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 60 890 2 0 {name=l102 lab=A3}
C {devices/lab_pin.sym} 0 840 0 0 {name=l103 lab=A2}
C {devices/lab_pin.sym} 80 840 2 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=M_3N
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 790 2 0 {name=l105 lab=A3}
C {devices/lab_pin.sym} 220 890 2 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 160 840 0 0 {name=l107 lab=A2}
C {devices/lab_pin.sym} 240 840 2 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 840 0 0 {name=M_4P
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 790 2 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 380 890 2 0 {name=l110 lab=A4}
C {devices/lab_pin.sym} 320 840 0 0 {name=l111 lab=A3}
C {devices/lab_pin.sym} 400 840 2 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=M_4N
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 790 2 0 {name=l113 lab=A4}
C {devices/lab_pin.sym} 540 890 2 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 480 840 0 0 {name=l115 lab=A3}
C {devices/lab_pin.sym} 560 840 2 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 840 0 0 {name=M_OP
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 790 2 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 700 890 2 0 {name=l118 lab=SPIKE}
C {devices/lab_pin.sym} 640 840 0 0 {name=l119 lab=A4}
C {devices/lab_pin.sym} 720 840 2 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 840 0 0 {name=M_ON
L=0.5
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 790 2 0 {name=l121 lab=SPIKE}
C {devices/lab_pin.sym} 860 890 2 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 800 840 0 0 {name=l123 lab=A4}
C {devices/lab_pin.sym} 880 840 2 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 1100 0 0 {name=M_RS
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1050 2 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 60 1150 2 0 {name=l126 lab=PS}
C {devices/lab_pin.sym} 0 1100 0 0 {name=l127 lab=A4}
C {devices/lab_pin.sym} 80 1100 2 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M_RC
L=2
W=1
nf=1
mult=32
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1050 2 0 {name=l129 lab=PS}
C {devices/lab_pin.sym} 220 1150 2 0 {name=l130 lab=PR}
C {devices/lab_pin.sym} 160 1100 0 0 {name=l131 lab=ITHR}
C {devices/lab_pin.sym} 240 1100 2 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M_K1
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1050 2 0 {name=l133 lab=PR}
C {devices/lab_pin.sym} 380 1150 2 0 {name=l134 lab=K}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l135 lab=PR}
C {devices/lab_pin.sym} 400 1100 2 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=M_K2
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1050 2 0 {name=l137 lab=K}
C {devices/lab_pin.sym} 540 1150 2 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l139 lab=K}
C {devices/lab_pin.sym} 560 1100 2 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1100 0 0 {name=M_RP
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1050 2 0 {name=l141 lab=PR}
C {devices/lab_pin.sym} 700 1150 2 0 {name=l142 lab=CR}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l143 lab=A4}
C {devices/lab_pin.sym} 720 1100 2 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=M_RN
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1050 2 0 {name=l145 lab=CR}
C {devices/lab_pin.sym} 860 1150 2 0 {name=l146 lab=PR}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l147 lab=A3}
C {devices/lab_pin.sym} 880 1100 2 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=M_FD
L=4
W=1
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1050 2 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1020 1150 2 0 {name=l150 lab=IREFR}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l151 lab=IREFR}
C {devices/lab_pin.sym} 1040 1100 2 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1100 0 0 {name=M_FM
L=4
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1050 2 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1180 1150 2 0 {name=l154 lab=FN}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l155 lab=IREFR}
C {devices/lab_pin.sym} 1200 1100 2 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1100 0 0 {name=M_FN
L=4
W=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 1050 2 0 {name=l157 lab=FN}
C {devices/lab_pin.sym} 1340 1150 2 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l159 lab=FN}
C {devices/lab_pin.sym} 1360 1100 2 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1100 0 0 {name=M_FG
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 1050 2 0 {name=l161 lab=CR}
C {devices/lab_pin.sym} 1500 1150 2 0 {name=l162 lab=FD}
C {devices/lab_pin.sym} 1440 1100 0 0 {name=l163 lab=A4}
C {devices/lab_pin.sym} 1520 1100 2 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1100 0 0 {name=M_FO
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 1050 2 0 {name=l165 lab=FD}
C {devices/lab_pin.sym} 1660 1150 2 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 1600 1100 0 0 {name=l167 lab=FN}
C {devices/lab_pin.sym} 1680 1100 2 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M_RST
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1050 2 0 {name=l169 lab=VM}
C {devices/lab_pin.sym} 1820 1150 2 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l171 lab=CR}
C {devices/lab_pin.sym} 1840 1100 2 0 {name=l172 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1360 0 0 {name=C_M model=cap_mim_m3_1 W=20 L=20 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 40 1310 2 0 {name=l173 lab=VM}
C {devices/lab_pin.sym} 40 1410 2 0 {name=l174 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1360 0 0 {name=C_R model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1310 2 0 {name=l175 lab=CR}
C {devices/lab_pin.sym} 200 1410 2 0 {name=l176 lab=VSS}
C {devices/iopin.sym} -260 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -260 -220 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -200 -180 0 0 {name=p4 lab=SPIKE}
C {devices/ipin.sym} -260 -140 0 0 {name=p5 lab=ILEAK}
C {devices/ipin.sym} -260 -100 0 0 {name=p6 lab=IREFR}
C {devices/ipin.sym} -260 -60 0 0 {name=p7 lab=ITHR}
T {Input attenuator} 0 -310 0 0 0.4 0.4 {}
T {Leak} 0 -50 0 0 0.4 0.4 {}
T {Threshold and hysteresis} 0 210 0 0 0.4 0.4 {}
T {Starved inverters} 0 470 0 0 0.4 0.4 {}
T {Output inverters} 0 730 0 0 0.4 0.4 {}
T {Refractory and reset} 0 990 0 0 0.4 0.4 {}
T {Capacitors} 0 1250 0 0 0.4 0.4 {}
T {The input enters 8 units and leaves through 1, then the pfet mirror divides by 5 (k = 40).
M_AT and M_AC hold the drains of M_A and M_AO equal, so the ratio moves 1% from 1.5 V to 1.95 V, not 5%.
The attenuator's units are W 2 um L 8 um for a predicted rate spread of 0.040.
Only the starved inverters and the refractory source grow with ITHR, so none of them draws at rest.
C_R charges to the clamp through the gate M_RP and M_RN, which opens after the spike, so the clamp cannot discharge it.
M_RP alone stalls at sf and 1.95 V, where its body sits 1 V above its source.
M_FG holds the discharge off during the spike, so C_R charges even where 8 ITHR is below IREFR / 64.} 0 1480 0 0 0.3 0.3 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 60 -350 60 -330 {lab=VDD}
N 60 -270 60 -250 {lab=0}
N 180 -350 180 -330 {lab=VPP}
N 180 -270 180 -250 {lab=0}
N 300 -350 300 -330 {lab=IBIAS}
N 300 -270 300 -250 {lab=0}
N 60 -110 60 -90 {lab=VDD}
N 60 -30 60 -10 {lab=NIN}
N 200 -90 200 -70 {lab=NIN}
N 200 -10 200 10 {lab=0}
N 140 -40 160 -40 {lab=NIN}
N 200 -40 220 -40 {lab=0}
N 360 -150 360 -130 {lab=IN}
N 360 -70 360 -50 {lab=ND}
N 360 -30 360 -10 {lab=ND}
N 360 50 360 70 {lab=0}
N 300 20 320 20 {lab=NIN}
N 360 20 380 20 {lab=0}
N 520 -150 520 -130 {lab=OUT}
N 520 -70 520 -50 {lab=NOUT}
N 520 -30 520 -10 {lab=NOUT}
N 520 50 520 70 {lab=0}
N 460 20 480 20 {lab=NOUT}
N 520 20 540 20 {lab=0}
C {devices/vsource.sym} 60 -300 0 0 {name=VVDD value="'vdd'" savecurrent=false}
C {devices/lab_pin.sym} 60 -350 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -250 2 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -300 0 0 {name=VVPP value="'vdd - 0.5'" savecurrent=false}
C {devices/lab_pin.sym} 180 -350 2 0 {name=l3 lab=VPP}
C {devices/lab_pin.sym} 180 -250 2 0 {name=l4 lab=0}
C {devices/isource.sym} 300 -300 0 0 {name=IIBIAS value="dc 'ibias'"}
C {devices/lab_pin.sym} 300 -350 2 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 300 -250 2 0 {name=l6 lab=0}
C {synapse.sym} 620 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 600 -380 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 640 -380 2 0 {name=l8 lab=VPP}
C {devices/lab_pin.sym} 620 -220 2 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 720 -300 2 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l12 lab=IBIAS}
C {devices/isource.sym} 60 -60 0 0 {name=IIN value="dc 10n ac 1"}
C {devices/lab_pin.sym} 60 -110 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 60 -10 2 0 {name=l14 lab=NIN}
C {sky130_fd_pr/nfet_01v8.sym} 180 -40 0 0 {name=MNA
L=2
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -90 2 0 {name=l15 lab=NIN}
C {devices/lab_pin.sym} 200 10 2 0 {name=l16 lab=0}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l17 lab=NIN}
C {devices/lab_pin.sym} 220 -40 2 0 {name=l18 lab=0}
C {devices/ammeter.sym} 360 -100 0 0 {name=Vin savecurrent=false}
C {devices/lab_pin.sym} 360 -150 2 0 {name=l19 lab=IN}
C {devices/lab_pin.sym} 360 -50 2 0 {name=l20 lab=ND}
C {sky130_fd_pr/nfet_01v8.sym} 340 20 0 0 {name=MNB
L=2
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -30 2 0 {name=l21 lab=ND}
C {devices/lab_pin.sym} 360 70 2 0 {name=l22 lab=0}
C {devices/lab_pin.sym} 300 20 0 0 {name=l23 lab=NIN}
C {devices/lab_pin.sym} 380 20 2 0 {name=l24 lab=0}
C {devices/ammeter.sym} 520 -100 0 0 {name=Vout savecurrent=false}
C {devices/lab_pin.sym} 520 -150 2 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 520 -50 2 0 {name=l26 lab=NOUT}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MNC
L=2
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l27 lab=NOUT}
C {devices/lab_pin.sym} 520 70 2 0 {name=l28 lab=0}
C {devices/lab_pin.sym} 460 20 0 0 {name=l29 lab=NOUT}
C {devices/lab_pin.sym} 540 20 2 0 {name=l30 lab=0}
C {devices/code_shown.sym} 820 -420 0 0 {name=MODELS
only_toplevel=true
format="tcleval( @value )"
value="
.include [file normalize [xschem get current_dirname]/../benches/options.spice]
.lib $::SKYWATER_MODELS/sky130.lib.spice tt
.param vdd=1.5 ibias=5.212n
.temp 27
"}
C {devices/code_shown.sym} 820 -230 0 0 {name=AC
only_toplevel=true
value="
.control
ac dec 10 0.1 1e5
let gain = mag(i(vout)/i(vin))
let corner_gain = gain[0] / sqrt(2)
meas ac fc_hz when gain=$&corner_gain fall=1
print gain[0]
write tb_synapse_ac.raw
.endc
"}

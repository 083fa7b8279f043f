v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 60 -350 60 -330 {}
N 60 -270 60 -250 {}
N 180 -350 180 -330 {}
N 180 -270 180 -250 {}
N 300 -350 300 -330 {}
N 300 -270 300 -250 {}
N 60 -150 60 -130 {}
N 60 -70 60 -50 {}
N 180 -150 180 -130 {}
N 180 -70 180 -50 {}
N 300 -150 300 -130 {}
N 300 -70 300 -50 {}
C {devices/vsource.sym} 60 -300 0 0 {name=VVDD value="'vdd'" savecurrent=false}
C {devices/lab_pin.sym} 60 -350 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -250 2 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -300 0 0 {name=VSRC value="'vdd'" savecurrent=false}
C {devices/lab_pin.sym} 180 -350 2 0 {name=l3 lab=SRC}
C {devices/lab_pin.sym} 180 -250 2 0 {name=l4 lab=0}
C {devices/isource.sym} 300 -300 0 0 {name=IIN value="dc 'input'"}
C {devices/lab_pin.sym} 300 -350 2 0 {name=l5 lab=SRC}
C {devices/lab_pin.sym} 300 -250 2 0 {name=l6 lab=IN}
C {devices/isource.sym} 60 -100 0 0 {name=ILEAK value="dc 'leak'"}
C {devices/lab_pin.sym} 60 -150 2 0 {name=l7 lab=ILEAK}
C {devices/lab_pin.sym} 60 -50 2 0 {name=l8 lab=0}
C {devices/isource.sym} 180 -100 0 0 {name=IREFR value="dc 'refractory'"}
C {devices/lab_pin.sym} 180 -150 2 0 {name=l9 lab=IREFR}
C {devices/lab_pin.sym} 180 -50 2 0 {name=l10 lab=0}
C {devices/isource.sym} 300 -100 0 0 {name=ITHR value="dc 'threshold'"}
C {devices/lab_pin.sym} 300 -150 2 0 {name=l11 lab=ITHR}
C {devices/lab_pin.sym} 300 -50 2 0 {name=l12 lab=0}
C {neuron.sym} 620 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 620 -300 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l14 lab=0}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l15 lab=IN}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l16 lab=ILEAK}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l17 lab=IREFR}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l18 lab=ITHR}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l19 lab=SPIKE}
C {devices/capa.sym} 820 -170 0 0 {name=CLOAD value=20f}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l20 lab=SPIKE}
C {devices/lab_pin.sym} 820 -140 2 0 {name=l21 lab=0}
C {devices/code_shown.sym} 900 -420 0 0 {name=MODELS
only_toplevel=true
format="tcleval( @value )"
value="
.include [file normalize [xschem get current_dirname]/../benches/options.spice]
.lib $::SKYWATER_MODELS/sky130.lib.spice tt
.param vdd=1.5 input=10n leak=0.1n refractory=100n threshold=1n
.temp 27
.option method=gear
"}
C {devices/code_shown.sym} 900 -230 0 0 {name=TRAN
only_toplevel=true
value="
.control
tran 10u 25m
meas tran first when v(spike)=0.75 rise=1
meas tran second when v(spike)=0.75 rise=2
let rate_hz = 1 / (second - first)
print rate_hz
write tb_neuron.raw
.endc
"}
T {The input source feeds IN from its own supply, so that VDD's current holds the neuron's alone.} 40 20 0 0 0.3 0.3 {}

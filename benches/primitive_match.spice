* primitive test cells against the kit devices they stand for
.include benches/options.spice

Vdd vdd 0 {vdd}
Vgate gate 0 {vdd - 1.0}

* TEST CELLS
Xf4 df4 gate vdd vdd 0 tc_pfet_f4_dummy
Vf4 df4 0 {vdd - 0.5}
Xlvt dlvt gate vdd vdd 0 tc_pfet_lvt_f2_dummy
Vlvt dlvt 0 {vdd - 0.5}
Xisland disland gate vdd vdd 0 tc_pfet_island
Visland disland 0 {vdd - 0.5}

* KIT DEVICES
Xf4_ref rf4 gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=4
Vf4_ref rf4 0 {vdd - 0.5}
Xlvt_ref rlvt gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=2
Vlvt_ref rlvt 0 {vdd - 0.5}
Xisland_ref risland gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=1
Visland_ref risland 0 {vdd - 0.5}

.control
op
let f4 = i(Vf4) / i(Vf4_ref)
let lvt = i(Vlvt) / i(Vlvt_ref)
let island = i(Visland) / i(Visland_ref)
echo "ratio_f4 = $&f4"
echo "ratio_lvt_f2 = $&lvt"
echo "ratio_island = $&island"
.endc
.end

* ideal current source behind two 0 V sources, on a continued instance line
.include benches/options.spice
Vdd vdd 0 1.5
Vpp vpp 0 1
Xsynapse vdd vpp 0
+ input out ibias synapse
Ib ibias 0 dc 5n
Vin input meter 0
Vmeter meter sink dc 0
Gsink sink 0 control 0 1n
Vcontrol control 0 10
Vout out 0 0.5
.end

* neuron bench settings
* The rate rows run at the lowest leak and the highest refractory bias, the shortest period.
.param leak_lowest=0.1n leak_highest=100n
.param refractory_lowest=0.1n refractory_highest=100n
.param threshold_bias=1n rest_bias=1n
.param spike_load=20f
.csparam leak_lowest={leak_lowest}
.csparam leak_highest={leak_highest}
.csparam refractory_lowest={refractory_lowest}
.csparam refractory_highest={refractory_highest}
.csparam threshold_bias={threshold_bias}

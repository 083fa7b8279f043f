* simulator options for every deck
.option gmin=1e-15
.control
set num_threads=1
.endc

* options of this case folder
.option gmin=1e-15

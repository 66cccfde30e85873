* RC step for the reorder study: v(x1.m) at one time constant
.include cells.spice
VIN in 0 PWL(0 0 1p 1)
x1 in 0 iref
.option method=gear reltol=1e-3
.control
tran 10p 20n
meas tran vtau find v(x1.m) at=1.001n
.endc

* run at tt, 1.8 V, 27 C
.include cells.spice
Vdd vdd 0 1.8
Vin in 0 0.5
Xcore in vdd 0 core
.tran 1n 3n
.end

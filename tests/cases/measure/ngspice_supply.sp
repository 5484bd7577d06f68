Supply currents in ngspice 45 wrdata format
vdd vdd 0 0.7
rload vdd 0 7k
vsink sink 0 0.35
rsink vdd sink 1.75k
.tran 100p 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ngspice_supply.txt v(vdd) i(vdd) i(vsink)
.endc
.end

* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70
.param rfactor=1.0
.param cfactor=1.0

* ff
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp -10
.param vdd=0.735
.param rfactor=0.8
.param cfactor=0.8

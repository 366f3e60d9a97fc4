* ff temp=100
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp 100
.param vdd=0.735
.param rscale=0.8
.param cscale=0.8
.param cwire=1.5e-16

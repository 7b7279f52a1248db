.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.option seed=1 reltol=1e-4 method=trap
.temp 25
.param vdd=0.7
.param cscale=1.0

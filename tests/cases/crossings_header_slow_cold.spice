* run at ss, 0.665 V, -40 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 method=trap
.temp -40
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param wirescale=1.0
.param vtsigma=0.015
.include cells.spice
.param vdd=0.7

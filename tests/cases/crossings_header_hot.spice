* ss cscale=1.2 rscale=1.2 temp=125.0 vdd=0.665 wirescale=1.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 method=trap
.temp 125.0
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param wirescale=1.0
.param vtsigma=0.015

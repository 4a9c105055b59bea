* coot-pointer driver and load cells of the ten-cycle testbenches

* source behind 500 ohm into a kit inverter
.subckt cycles_drive vdd vss a y
Rsrc a ain 500
NP1 y ain vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NM1 y ain vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Cw_ain ain vss {cwire}
.ends cycles_drive

* kit inverter standing for a logic input
.subckt cycles_load vdd vss a
NP1 y a vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NM1 y a vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
Cw_y y vss {cwire}
.ends cycles_load

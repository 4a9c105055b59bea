* coot-pointer charge pump, current steering with a dummy branch

* NMOS leg gate, the mirror line when the bit is set, else ground
.subckt cp_nsel bit bitb gate ibn vss
NPASS gate bit ibn vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NOFF gate bitb vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
.ends cp_nsel

* PMOS leg gate, the mirror line when the bit is set, else vdd
.subckt cp_psel bit bitb gate bias vdd
NPASS gate bitb bias vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NOFF gate bit vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
.ends cp_psel

.subckt cp_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NN y a vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
.ends cp_inv

.subckt cp vdd vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibn preset vpre vctrl

* code inverters
XI4 icp4 icpb4 vdd vss cp_inv
XI3 icp3 icpb3 vdd vss cp_inv
XI2 icp2 icpb2 vdd vss cp_inv
XI1 icp1 icpb1 vdd vss cp_inv
XI0 icp0 icpb0 vdd vss cp_inv
XT4 trim4 trimb4 vdd vss cp_inv
XT3 trim3 trimb3 vdd vss cp_inv
XT2 trim2 trimb2 vdd vss cp_inv
XT1 trim1 trimb1 vdd vss cp_inv
XT0 trim0 trimb0 vdd vss cp_inv
XPI preset presetb vdd vss cp_inv

* input mirror, 10 uA a unit
NDIO ibn ibn vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* DN sink, (code + 1) units
* Icp is (code + 1) x 10 uA, so 00000 gives 10 uA, 01010 the nominal 110 uA and 11111 gives 320 uA.
XGN4 icp4 icpb4 gn4 ibn vss cp_nsel
XGN3 icp3 icpb3 gn3 ibn vss cp_nsel
XGN2 icp2 icpb2 gn2 ibn vss cp_nsel
XGN1 icp1 icpb1 gn1 ibn vss cp_nsel
XGN0 icp0 icpb0 gn0 ibn vss cp_nsel
NSU nsn ibn vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NS0 nsn gn0 vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NS1 nsn gn1 vss vss nmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NS2 nsn gn2 vss vss nmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NS3 nsn gn3 vss vss nmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NS4 nsn gn4 vss vss nmos_lvt nfin=128 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}

* UP source, 16 fins a unit, biased by the replica
NREF vbp ibn vss vss nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)} $ half a unit, the amplifier draws the rest
NPD vbp vbp vdd vdd pmos_lvt nfin=17 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(17)}
XGP4 icp4 icpb4 gp4 vbp vdd cp_psel
XGP3 icp3 icpb3 gp3 vbp vdd cp_psel
XGP2 icp2 icpb2 gp2 vbp vdd cp_psel
XGP1 icp1 icpb1 gp1 vbp vdd cp_psel
XGP0 icp0 icpb0 gp0 vbp vdd cp_psel
NPU nsp vbp vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NP0 nsp gp0 vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NP1 nsp gp1 vdd vdd pmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NP2 nsp gp2 vdd vdd pmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NP3 nsp gp3 vdd vdd pmos_lvt nfin=128 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NP4 nsp gp4 vdd vdd pmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}

* replica, one unit from a 16-fin source and a copy of the middle trim
* The replica loop moves vbp until the replica node sits at vctrl. Its trim copy has its own
* quarter-unit diode, so it follows vctrl as the main trim legs do and the balance stays flat.
* 13 copy fins leave the middle trim 1.1 % above DC balance, which centres the dynamic balance
* (16 fins left it about 1.5 ps low).
NRN nrs ibn vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NRSN nrep vdd nrs vss nmos_lvt nfin=3 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(3)}
NRSP nrep vss nrp vdd pmos_lvt nfin=3 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(3)}
NRP nrp vbp vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NRTU vbr ibn vss vss nmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)} $ quarter unit, as NTU
NRTD vbr vbr vdd vdd pmos_lvt nfin=67 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(67)}
NRT nrp vbr vdd vdd pmos_lvt nfin=13 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(13)}
CREP nrep vss {1p*cscale}

* replica amplifier, current into vbp when nrep is above vctrl
NQREF vbq ibn vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NQD vbq vbq vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NATN ta ibn vss vss nmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NANA aa1 nrep ta vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NANB vbp vctrl ta vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NALA aa1 aa1 vdd vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NALB vbp aa1 vdd vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NATP tb vbq vdd vdd pmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NAPA ab1 nrep tb vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NAPB vbp vctrl tb vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NAMA ab1 ab1 vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NAMB vbp ab1 vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* trim, Icp/268 a step
* A quarter-scale copy of the DN code feeds a 67-fin diode, so one trim fin carries Icp/268.
* 10000 sits 1.1 % above DC balance, set by the replica's trim copy.
NTU vbt ibn vss vss nmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NT0 vbt gn0 vss vss nmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NT1 vbt gn1 vss vss nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NT2 vbt gn2 vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NT3 vbt gn3 vss vss nmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NT4 vbt gn4 vss vss nmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NTD vbt vbt vdd vdd pmos_lvt nfin=67 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(67)}
XGT4 trim4 trimb4 gt4 vbt vdd cp_psel
XGT3 trim3 trimb3 gt3 vbt vdd cp_psel
XGT2 trim2 trimb2 gt2 vbt vdd cp_psel
XGT1 trim1 trimb1 gt1 vbt vdd cp_psel
XGT0 trim0 trimb0 gt0 vbt vdd cp_psel
NTP0 nsp gt0 vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NTP1 nsp gt1 vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NTP2 nsp gt2 vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NTP3 nsp gt3 vdd vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NTP4 nsp gt4 vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}

* steering
NSWU vctrl upb nsp vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NSWUD vdum up nsp vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NSWD vctrl dn nsn vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NSWDD vdum dnb nsn vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}

* dummy buffer, NMOS and PMOS pairs in parallel for the 0.2 to 0.45 V range
* Each pair drives its own output device, with vdum on the diode side of its mirror. The output
* devices run at their diode's current density, so each mirror sees equal drains wherever its
* pair holds the loop. The PMOS source also carries the DN current while UP alone is on.
NBTN tn ibn vss vss nmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NBNA na1 vdum tn vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBNB nb1 vctrl tn vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBLA na1 na1 vdd vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBLB nb1 na1 vdd vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBOP vdum nb1 vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)} $ NBLA's density
NBTP tp vbq vdd vdd pmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NBPA pa1 vdum tp vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBPB pb1 vctrl tp vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBMA pa1 pa1 vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBMB pb1 pa1 vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NBON vdum pb1 vss vss nmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)} $ NBMA's density
CDUM vdum vss {500f*cscale}

* preset switch
NPRN vctrl preset vpre vss nmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NPRP vctrl presetb vpre vdd pmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}

* wire loads
Cw_icpb4 icpb4 vss {cwire}
Cw_icpb3 icpb3 vss {cwire}
Cw_icpb2 icpb2 vss {cwire}
Cw_icpb1 icpb1 vss {cwire}
Cw_icpb0 icpb0 vss {cwire}
Cw_trimb4 trimb4 vss {cwire}
Cw_trimb3 trimb3 vss {cwire}
Cw_trimb2 trimb2 vss {cwire}
Cw_trimb1 trimb1 vss {cwire}
Cw_trimb0 trimb0 vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_gn4 gn4 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn0 gn0 vss {cwire}
Cw_nsn nsn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_gp4 gp4 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp0 gp0 vss {cwire}
Cw_nsp nsp vss {cwire}
Cw_nrs nrs vss {cwire}
Cw_nrep nrep vss {cwire}
Cw_nrp nrp vss {cwire}
Cw_vbr vbr vss {cwire}
Cw_vbq vbq vss {cwire}
Cw_ta ta vss {cwire}
Cw_aa1 aa1 vss {cwire}
Cw_tb tb vss {cwire}
Cw_ab1 ab1 vss {cwire}
Cw_vbt vbt vss {cwire}
Cw_gt4 gt4 vss {cwire}
Cw_gt3 gt3 vss {cwire}
Cw_gt2 gt2 vss {cwire}
Cw_gt1 gt1 vss {cwire}
Cw_gt0 gt0 vss {cwire}
Cw_vdum vdum vss {cwire}
Cw_tn tn vss {cwire}
Cw_na1 na1 vss {cwire}
Cw_nb1 nb1 vss {cwire}
Cw_tp tp vss {cwire}
Cw_pa1 pa1 vss {cwire}
Cw_pb1 pb1 vss {cwire}
.ends cp

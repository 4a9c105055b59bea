* coot-pointer phase-frequency detector with arbiter and window detector

.subckt pfd_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NN y a vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
.ends pfd_inv

.subckt pfd_inv4 a y vdd vss
NP y a vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NN y a vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
.ends pfd_inv4

.subckt pfd_inv2 a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NN y a vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
.ends pfd_inv2

.subckt pfd_inv8 a y vdd vss
NP y a vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NN y a vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
.ends pfd_inv8

.subckt pfd_nand2 a b y vdd vss
NPA y a vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NPB y b vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNA y a ns vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNB ns b vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}

* wire loads
Cw_ns ns vss {cwire}
.ends pfd_nand2

.subckt pfd_nand4 a b y vdd vss
NPA y a vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPB y b vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNA y a ns vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNB ns b vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* wire loads
Cw_ns ns vss {cwire}
.ends pfd_nand4

.subckt pfd_nor2 a b y vdd vss
NPA ps a vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPB y b ps vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNA y a vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNB y b vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}

* wire loads
Cw_ps ps vss {cwire}
.ends pfd_nor2

* flop with asynchronous reset
.subckt pfd_flop d clk rst rstb q qb vdd vss
XC1 clk ckb vdd vss pfd_inv
XC2 ckb ck vdd vss pfd_inv

* master, open while clk is low
NMT1 ma ckb d vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NPT1 ma ck d vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
XM1 ma rstb mb vdd vss pfd_nand2
NPM1 pm1 mb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NPM2 ma ckb pm1 vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNM2 ma ck nm1 vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNM1 nm1 mb vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}

* slave, open while clk is high
NMT2 sa ck mb vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NPT2 sa ckb mb vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
XS1 sa rst q vdd vss pfd_nor2
NPS1 ps1 q vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NPS2 sa ck ps1 vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNS2 sa ckb ns1 vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNS1 ns1 q vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
XQ q qb vdd vss pfd_inv

* wire loads
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_pm1 pm1 vss {cwire}
Cw_nm1 nm1 vss {cwire}
Cw_sa sa vss {cwire}
Cw_ps1 ps1 vss {cwire}
Cw_ns1 ns1 vss {cwire}
.ends pfd_flop

.subckt pfd vdd vss refd div rstb up upb dn dnb lead wide

* input buffers
XIR1 refd rb1 vdd vss pfd_inv
XIR2 rb1 rclk vdd vss pfd_inv4
XID1 div db1 vdd vss pfd_inv
XID2 db1 dclk vdd vss pfd_inv4

* reset from the global rstb
XRS1 rstb rstn vdd vss pfd_inv

* phase flops
XFU vdd rclk rst rsb qu qub vdd vss pfd_flop
XFD vdd dclk rst rsb qd qdb vdd vss pfd_flop

* outputs to the pump switches
* The pump's steering pairs dump about Icp times any skew between up and upb (or dn and dnb),
* and qb lags q by the flop's output inverter. A pass gate on q stands in for that inverter,
* and weak cross-coupled inverters pull each pair together at its middle node.
NTGUN qut vdd qu vss nmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NTGUP qut vss qu vdd pmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NTGDN qdt vdd qd vss nmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NTGDP qdt vss qd vdd pmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
XOU1 qut ou1 vdd vss pfd_inv2
XOU2 ou1 up vdd vss pfd_inv8
XOUB1 qub oub1 vdd vss pfd_inv2
XOUB2 oub1 upb vdd vss pfd_inv8
XOD1 qdt od1 vdd vss pfd_inv2
XOD2 od1 dn vdd vss pfd_inv8
XODB1 qdb odb1 vdd vss pfd_inv2
XODB2 odb1 dnb vdd vss pfd_inv8
XKU1 ou1 oub1 vdd vss pfd_inv
XKU2 oub1 ou1 vdd vss pfd_inv
XKD1 od1 odb1 vdd vss pfd_inv
XKD2 odb1 od1 vdd vss pfd_inv

* reset path and its delay
* An RC on a PMOS held in inversion adds about 5 ps to the gates' own delay. With the pass gates
* in the outputs the pulse runs 67 to 112 ps from ff to ss, inside the 60 to 120 ps window.
XRA up dn nboth vdd vss pfd_nand2
XRD1 nboth rd1 vdd vss pfd_inv4
RRD rd1 rdc {5k*rscale}
NCRD vdd rdc vdd vdd pmos_lvt nfin=18 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(18)}
XRD2 rdc rd2 vdd vss pfd_inv
XRD3 rd2 rd3 vdd vss pfd_inv
XRN rd3 rstn rsb vdd vss pfd_nor2
XRI rsb rst vdd vss pfd_inv

* arbiter on the buffered clocks
XA1 rclk ob o1 vdd vss pfd_nand4
XA2 dclk o1 ob vdd vss pfd_nand4
NPF1 g1 o1 ob vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNF1 g1 o1 vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPF2 g2 ob o1 vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNF2 g2 ob vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}

* lead, sampled when the reset starts
* The second flop only loads g2 like g1, to keep the arbiter symmetric.
XL1 g1 rst rstn rstb lq lqb vdd vss pfd_flop
XL2 g2 rst rstn rstb lqd lqdb vdd vss pfd_flop
XLO1 lq lo1 vdd vss pfd_inv
XLO2 lo1 lead vdd vss pfd_inv

* window detector
* The first edge sets ea, the RC delays it by about 0.35 ns, and the sample flop then records
* whether exactly one of up and dn is still high. The sample also clears ea for the next cycle.
XW1 up dn wn vdd vss pfd_nor2
XW2 wn first vdd vss pfd_inv
XW3 vdd first erst erstb ea eab vdd vss pfd_flop
RW ea ed {330k*rscale}
NCW vdd ed vdd vdd pmos_lvt nfin=18 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(18)} $ inverted over the whole swing
XW4 ed ed1 vdd vss pfd_inv
XW5 ed1 sample vdd vss pfd_inv
XW6 sample rstn erstb vdd vss pfd_nor2
XW7 erstb erst vdd vss pfd_inv
XX1 upb dn x1 vdd vss pfd_nand2
XX2 up dnb x2 vdd vss pfd_nand2
XX3 x1 x2 odd vdd vss pfd_nand2
XW8 odd sample rstn rstb wq wqb vdd vss pfd_flop
XWO1 wq wo1 vdd vss pfd_inv
XWO2 wo1 wide vdd vss pfd_inv

* wire loads
Cw_rb1 rb1 vss {cwire}
Cw_rclk rclk vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_dclk dclk vss {cwire}
Cw_rstn rstn vss {cwire}
Cw_rst rst vss {cwire}
Cw_rsb rsb vss {cwire}
Cw_qu qu vss {cwire}
Cw_qub qub vss {cwire}
Cw_qd qd vss {cwire}
Cw_qdb qdb vss {cwire}
Cw_qut qut vss {cwire}
Cw_qdt qdt vss {cwire}
Cw_ou1 ou1 vss {cwire}
Cw_oub1 oub1 vss {cwire}
Cw_od1 od1 vss {cwire}
Cw_odb1 odb1 vss {cwire}
Cw_nboth nboth vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rdc rdc vss {cwire}
Cw_rd2 rd2 vss {cwire}
Cw_rd3 rd3 vss {cwire}
Cw_ob ob vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_lq lq vss {cwire}
Cw_lqb lqb vss {cwire}
Cw_lqd lqd vss {cwire}
Cw_lqdb lqdb vss {cwire}
Cw_lo1 lo1 vss {cwire}
Cw_wn wn vss {cwire}
Cw_first first vss {cwire}
Cw_erst erst vss {cwire}
Cw_erstb erstb vss {cwire}
Cw_ea ea vss {cwire}
Cw_eab eab vss {cwire}
Cw_ed ed vss {cwire}
Cw_ed1 ed1 vss {cwire}
Cw_sample sample vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_odd odd vss {cwire}
Cw_wq wq vss {cwire}
Cw_wqb wqb vss {cwire}
Cw_wo1 wo1 vss {cwire}
.ends pfd

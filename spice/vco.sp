* coot-pointer ring VCO, four pseudo-differential starved stages with 32 bands

* one stage, an inverter pair and its latch on shared starved rails
* The starving devices come in legs of 21, 1, 2, 4, 8 and 16 units (32 pmos and 16 nmos fins a
* unit) on the filtered fixed lines. The base leg is always on and each band bit turns on its own
* leg. One tuning leg a side carries the band's share of the V-to-I current.
.subckt vco_stage vdd vss ip in op on gp gn gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vtp vtn

* pmos starving legs
NPs tp gp vdd vdd pmos_lvt nfin=672 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(672)}
NPs0 tp gp0 vdd vdd pmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NPs1 tp gp1 vdd vdd pmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NPs2 tp gp2 vdd vdd pmos_lvt nfin=128 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NPs3 tp gp3 vdd vdd pmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}
NPs4 tp gp4 vdd vdd pmos_lvt nfin=512 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(512)}

* nmos starving legs
NNs tn gn vss vss nmos_lvt nfin=336 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(336)}
NNs0 tn gn0 vss vss nmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNs1 tn gn1 vss vss nmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NNs2 tn gn2 vss vss nmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NNs3 tn gn3 vss vss nmos_lvt nfin=128 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NNs4 tn gn4 vss vss nmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}

* tuning legs
* The tuning diodes' current times 5.6 (448 against 80 fins), which puts Kv near 840 MHz/V at tt
* in the 737.28 MHz band and within 0.8 to 1.1 of it at ss and ff.
NPt tp vtp vdd vdd pmos_lvt nfin=448 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(448)}
NNt tn vtn vss vss nmos_lvt nfin=224 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(224)}

* inverters, sized for all 52 units
NPip op ip tp vdd pmos_lvt nfin=4992 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4992)}
NNip op ip tn vss nmos_lvt nfin=2496 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2496)}
NPin on in tp vdd pmos_lvt nfin=4992 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4992)}
NNin on in tn vss nmos_lvt nfin=2496 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2496)}

* latch, a third of the inverters
NPlp op on tp vdd pmos_lvt nfin=1664 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1664)}
NNlp op on tn vss nmos_lvt nfin=832 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(832)}
NPln on op tp vdd pmos_lvt nfin=1664 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1664)}
NNln on op tn vss nmos_lvt nfin=832 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(832)}

* load capacitance
* MOS capacitors at 84 nm set the stage delay, so the frequency follows the devices and not the
* capacitor corner. One to each rail keeps the load flat over the swing.
NNcp vss op vss vss nmos_lvt nfin=12000 l=84n delvtrand={mc*agauss(0,sigvt,1)/sqrt(12000)}
NPcp vdd op vdd vdd pmos_lvt nfin=12000 l=84n delvtrand={mc*agauss(0,sigvt,1)/sqrt(12000)}
NNcn vss on vss vss nmos_lvt nfin=12000 l=84n delvtrand={mc*agauss(0,sigvt,1)/sqrt(12000)}
NPcn vdd on vdd vdd pmos_lvt nfin=12000 l=84n delvtrand={mc*agauss(0,sigvt,1)/sqrt(12000)}

Cw_tp tp vss {cwire}
Cw_tn tn vss {cwire}
.ends vco_stage

* gate lines of one band bit, biased while the bit is high
.subckt vco_switch vdd vss band vbp vbn gp gn
NNinv bandb band vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPinv bandb band vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
* The pass devices sit in series with the legs' gates, so their channel noise reaches the ring.
NNpass vbp band gp vss nmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NPoff gp band vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPpass vbn bandb gn vdd pmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NNoff gn bandb vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
Cw_bandb bandb vss {cwire}
.ends vco_switch

.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 bypass ibn outp outn

* bias input
NNibn ibn ibn vss vss nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* fixed current, V(ibn)/Rfix
* The bias current is PTAT and spans 2.7x over the corners, which moved the bands by more than
* the range allows. Its diode voltage stays within 0.323 to 0.336 V, so we force that across Rfix.
NNa og ibn tail vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNb ob vfix tail vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
Rtail tail vss {4k*rscale}
NPb ob ob vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPa og ob vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Ccc og vdd {100f*cscale}
NPfix vfix og vdd vdd pmos_lvt nfin=100 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(100)}
Rfix vfix vss {1.3k*rscale}

* fixed lines, unfiltered
NPfm fn og vdd vdd pmos_lvt nfin=100 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(100)}
NNdf fn fn vss vss nmos_lvt nfin=20 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NNmf fp fn vss vss nmos_lvt nfin=20 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NPdf fp fp vdd vdd pmos_lvt nfin=40 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(40)}

* fixed-line filters, pole near 8 kHz
* Each capacitor returns to the rail of the devices that its line drives, so supply noise does not
* reach their gate drive. Ideal capacitors stand for metal ones, because MOS capacitors of this size
* would leak more than the legs. A follower after each filter would keep the legs' gate leakage out
* of the resistors, but its own thermal noise reached the ring near the loop's bandwidth and made up
* most of the jitter, so the legs draw their leakage through the resistors instead. That drop
* (about a millivolt at 125 C) slows the ring by under 1 % after release, which vctrl takes up.
* The bypass shorts each resistor from enable until band search ends, so band search settles fast.
Rfn fn vbn {50k*rscale}
Cfn vbn vss {400p*cscale}
Rfp fp vbp {50k*rscale}
Cfp vbp vdd {400p*cscale}
NNbyn fn bypass vbn vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NPbyn fn bypassb vbn vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNbyp fp bypass vbp vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NPbyp fp bypassb vbp vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNbi bypassb bypass vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPbi bypassb bypass vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}

* V-to-I, degenerated, a leg for each band leg
* Legs of 21, 1, 2, 4, 8 and 16 units (4 fins and 8 kohm a unit) follow the ring's legs, so Kv
* follows the band's frequency and the loop's bandwidth holds over the channels. Each source switch
* sits below its resistor, where it adds a few per cent of degeneration.
NNvi vtp vctrl vdb vss nmos_lvt nfin=84 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(84)}
Rdeg vdb vsb {381*rscale}
NNsw vsb vdd vss vss nmos_lvt nfin=168 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(168)}
NNvi0 vtp vctrl vd0 vss nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Rdeg0 vd0 vs0 {8000*rscale}
NNsw0 vs0 band0 vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNvi1 vtp vctrl vd1 vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
Rdeg1 vd1 vs1 {4000*rscale}
NNsw1 vs1 band1 vss vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNvi2 vtp vctrl vd2 vss nmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
Rdeg2 vd2 vs2 {2000*rscale}
NNsw2 vs2 band2 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NNvi3 vtp vctrl vd3 vss nmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
Rdeg3 vd3 vs3 {1000*rscale}
NNsw3 vs3 band3 vss vss nmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NNvi4 vtp vctrl vd4 vss nmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
Rdeg4 vd4 vs4 {500*rscale}
NNsw4 vs4 band4 vss vss nmos_lvt nfin=128 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
* tuning lines
* The V-to-I's pmos diode is the pmos tuning line itself, so its noise reaches the ring through one
* mirror less.
NPvq vtp vtp vdd vdd pmos_lvt nfin=80 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(80)}
NPvm vtn vtp vdd vdd pmos_lvt nfin=80 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(80)}
NNdt vtn vtn vss vss nmos_lvt nfin=40 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(40)}

* band switches
Xsw4 vdd vss band4 vbp vbn gp4 gn4 vco_switch
Xsw3 vdd vss band3 vbp vbn gp3 gn3 vco_switch
Xsw2 vdd vss band2 vbp vbn gp2 gn2 vco_switch
Xsw1 vdd vss band1 vbp vbn gp1 gn1 vco_switch
Xsw0 vdd vss band0 vbp vbn gp0 gn0 vco_switch

* ring, crossed at the first stage
Xst1 vdd vss n4 p4 p1 n1 vbp vbn gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vtp vtn vco_stage
Xst2 vdd vss p1 n1 p2 n2 vbp vbn gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vtp vtn vco_stage
Xst3 vdd vss p2 n2 p3 n3 vbp vbn gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vtp vtn vco_stage
Xst4 vdd vss p3 n3 p4 n4 vbp vbn gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vtp vtn vco_stage

* output buffers
NNbp1 bp p4 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPbp1 bp p4 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNbp2 outp bp vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPbp2 outp bp vdd vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNbn1 bn n4 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPbn1 bn n4 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNbn2 outn bn vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPbn2 outn bn vdd vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}

Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_ob ob vss {cwire}
Cw_vdb vdb vss {cwire}
Cw_vsb vsb vss {cwire}
Cw_vd0 vd0 vss {cwire}
Cw_vs0 vs0 vss {cwire}
Cw_vd1 vd1 vss {cwire}
Cw_vs1 vs1 vss {cwire}
Cw_vd2 vd2 vss {cwire}
Cw_vs2 vs2 vss {cwire}
Cw_vd3 vd3 vss {cwire}
Cw_vs3 vs3 vss {cwire}
Cw_vd4 vd4 vss {cwire}
Cw_vs4 vs4 vss {cwire}
Cw_vtn vtn vss {cwire}
Cw_vtp vtp vss {cwire}
Cw_fn fn vss {cwire}
Cw_fp fp vss {cwire}
Cw_bypassb bypassb vss {cwire}
Cw_og og vss {cwire}
Cw_tail tail vss {cwire}
Cw_vfix vfix vss {cwire}
Cw_gp4 gp4 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp0 gp0 vss {cwire}
Cw_gn4 gn4 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn0 gn0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
.ends vco

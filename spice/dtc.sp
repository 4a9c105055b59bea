* coot-pointer DTC: 16 starved cells, one-hot pointer, 5-bit switched-load fine stage, gain DAC

* Delay cell. A rising input discharges s through the starving device NNs, and NPb/NNb square the
* ramp up again, so a cell delays rising edges by about 150 ps and falling edges by about 70 ps.
.subckt dtc_cell in out vbn vdd vss
NPa s in vdd vdd pmos_lvt nfin=800 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(800)}
NNa s in m vss nmos_lvt nfin=3200 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(3200)}
* 3200 fins keep NNs saturated at the fastest gain code (15 uA a fin, vbn near 0.5 V), and at the
* 2.4 ns trim (4 uA a fin, gm/Id near 14/V) they hold a cell current to 0.5 % (1 sigma)
NNs m g vss vss nmos_lvt nfin=3200 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(3200)}

* local bias filter
* The drain of NNs jumps by about 0.25 V when the cell fires and kicks its gate through Cgd.
* Each cell gets its own 40 ns filter, so one cell's kick does not reach the cells after it.
Rg vbn g {10k*rscale}
Cg g vss {4p*cscale}

* ramp load
* The load sits behind an always-on copy of the fine-stage switch. The switch lag then cancels
* against the fine stage, and the load is a MOS gate like the fine loads, so both follow the corner.
NPs c vss s vdd pmos_lvt nfin=16000 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16000)}
NNc vss c vss vss nmos_lvt nfin=40000 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(40000)}

* output
NPb out s vdd vdd pmos_lvt nfin=800 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(800)}
NNb out s vss vss nmos_lvt nfin=800 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(800)}

Cw_s s vss {cwire}
Cw_m m vss {cwire}
Cw_g g vss {cwire}
Cw_c c vss {cwire}
.ends dtc_cell

* Retime flop, capturing on the falling clock edge. rstb low clears q.
.subckt dtc_flop d ck ckb rst rstb q vdd vss
* master, open while ck is high
NNt1 mn ck d vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPt1 mn ckb d vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPi1 mb mn vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNi1 mb mn vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPf1 mn mb vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNf1 mn mb vss vss nmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNr1 mn rst vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* slave, open while ck is low
NNt2 sn ckb mb vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPt2 sn ck mb vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPi2 q sn vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNi2 q sn vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPf2 sn q vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NNf2 sn q vss vss nmos_lvt nfin=1 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NPr2 sn rstb vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

Cw_mn mn vss {cwire}
Cw_mb mb vss {cwire}
Cw_sn sn vss {cwire}
.ends dtc_flop

.subckt dtc vdd vss ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibn rstb out tap16

* reference buffer
NPi1 r1 ref vdd vdd pmos_lvt nfin=40 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(40)}
NNi1 r1 ref vss vss nmos_lvt nfin=40 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(40)}
NPi2 r2 r1 vdd vdd pmos_lvt nfin=320 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(320)}
NNi2 r2 r1 vss vss nmos_lvt nfin=320 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(320)}

* delay line
* XC0 only shapes tap0 like every other tap, so cell 1 starts from the same edge as the rest.
XC0 r2 tap0 vbn vdd vss dtc_cell
XC1 tap0 tap1 vbn vdd vss dtc_cell
XC2 tap1 tap2 vbn vdd vss dtc_cell
XC3 tap2 tap3 vbn vdd vss dtc_cell
XC4 tap3 tap4 vbn vdd vss dtc_cell
XC5 tap4 tap5 vbn vdd vss dtc_cell
XC6 tap5 tap6 vbn vdd vss dtc_cell
XC7 tap6 tap7 vbn vdd vss dtc_cell
XC8 tap7 tap8 vbn vdd vss dtc_cell
XC9 tap8 tap9 vbn vdd vss dtc_cell
XC10 tap9 tap10 vbn vdd vss dtc_cell
XC11 tap10 tap11 vbn vdd vss dtc_cell
XC12 tap11 tap12 vbn vdd vss dtc_cell
XC13 tap12 tap13 vbn vdd vss dtc_cell
XC14 tap13 tap14 vbn vdd vss dtc_cell
XC15 tap14 tap15 vbn vdd vss dtc_cell
XC16 tap15 tap16 vbn vdd vss dtc_cell

* retime clock and reset
NPk1 ckb tap16 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNk1 ckb tap16 vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPk2 ck ckb vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNk2 ck ckb vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPrs rst rstb vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNrs rst rstb vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* retime flops
XF8 code8 ck ckb rst rstb q8 vdd vss dtc_flop
XF7 code7 ck ckb rst rstb q7 vdd vss dtc_flop
XF6 code6 ck ckb rst rstb q6 vdd vss dtc_flop
XF5 code5 ck ckb rst rstb q5 vdd vss dtc_flop
XF4 code4 ck ckb rst rstb q4 vdd vss dtc_flop
XF3 code3 ck ckb rst rstb q3 vdd vss dtc_flop
XF2 code2 ck ckb rst rstb q2 vdd vss dtc_flop
XF1 code1 ck ckb rst rstb q1 vdd vss dtc_flop
XF0 code0 ck ckb rst rstb q0 vdd vss dtc_flop

* pointer complements
NPn5 qb5 q5 vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNn5 qb5 q5 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPn6 qb6 q6 vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNn6 qb6 q6 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPn7 qb7 q7 vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNn7 qb7 q7 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPn8 qb8 q8 vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNn8 qb8 q8 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* one-hot decode, a from code6:5 and b from code8:7
NPa0a a0x q5 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPa0b a0 q6 a0x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNa0a a0 q5 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNa0b a0 q6 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPa1a a1x qb5 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPa1b a1 q6 a1x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNa1a a1 qb5 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNa1b a1 q6 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPa2a a2x q5 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPa2b a2 qb6 a2x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNa2a a2 q5 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNa2b a2 qb6 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPa3a a3x qb5 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPa3b a3 qb6 a3x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNa3a a3 qb5 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNa3b a3 qb6 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPb0a b0x q7 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPb0b b0 q8 b0x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNb0a b0 q7 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNb0b b0 q8 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPb1a b1x qb7 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPb1b b1 q8 b1x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNb1a b1 qb7 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNb1b b1 q8 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPb2a b2x q7 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPb2b b2 qb8 b2x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNb2a b2 q7 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNb2b b2 qb8 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPb3a b3x qb7 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPb3b b3 qb8 b3x vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNb3a b3 qb7 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNb3b b3 qb8 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* pointer: precharged bus, one group device per b and one select device per a
* The precharge lets go at r2, a cell ahead of tap0, so no tap fights it.
NPpre bus r2 vdd vdd pmos_lvt nfin=40 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(40)}
NPkeep bus m1 vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNg0 bus b0 g0 vss nmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}
NNs0 g0 a0 h0 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt0 h0 tap0 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs1 g0 a1 h1 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt1 h1 tap1 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs2 g0 a2 h2 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt2 h2 tap2 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs3 g0 a3 h3 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt3 h3 tap3 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNg1 bus b1 g1 vss nmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}
NNs4 g1 a0 h4 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt4 h4 tap4 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs5 g1 a1 h5 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt5 h5 tap5 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs6 g1 a2 h6 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt6 h6 tap6 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs7 g1 a3 h7 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt7 h7 tap7 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNg2 bus b2 g2 vss nmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}
NNs8 g2 a0 h8 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt8 h8 tap8 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs9 g2 a1 h9 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt9 h9 tap9 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs10 g2 a2 h10 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt10 h10 tap10 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs11 g2 a3 h11 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt11 h11 tap11 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNg3 bus b3 g3 vss nmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}
NNs12 g3 a0 h12 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt12 h12 tap12 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs13 g3 a1 h13 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt13 h13 tap13 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs14 g3 a2 h14 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt14 h14 tap14 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNs15 g3 a3 h15 vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}
NNt15 h15 tap15 vss vss nmos_lvt nfin=60 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(60)}

* pointer output
NPm1 m1 bus vdd vdd pmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NNm1 m1 bus vss vss nmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NPm2 m2 m1 vdd vdd pmos_lvt nfin=160 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(160)}
NNm2 m2 m1 vss vss nmos_lvt nfin=160 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(160)}
NPm3 fin m2 vdd vdd pmos_lvt nfin=600 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(600)}
NNm3 fin m2 vss vss nmos_lvt nfin=600 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(600)}

* fine stage: a copy of the cell
* three times the cell precharge, so a new code settles within the reference low time
NPfa fs fin vdd vdd pmos_lvt nfin=2400 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2400)}
NNfa fs fin fm vss nmos_lvt nfin=3200 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(3200)}
NNfs fm fg vss vss nmos_lvt nfin=3200 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(3200)}
Rfg vbn fg {10k*rscale}
Cfg fg vss {4p*cscale}
NPfw fc vss fs vdd pmos_lvt nfin=16000 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16000)}
NNfc vss fc vss vss nmos_lvt nfin=40000 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(40000)}
NPfb fo fs vdd vdd pmos_lvt nfin=800 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(800)}
NNfb fo fs vss vss nmos_lvt nfin=800 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(800)}

* fine loads, binary weighted
* A cell delay is a ramp that scales with the trim and a gate part that does not. Each bit
* switches a ramp load (NPl/NNl, a scaled copy of the cell load and its switch) and a small load on
* the stage output (NNo/NPo/NNp/NPp), so the fine full scale follows the cell from corner to corner.
* NPh and NNh hold the loads of an open bit at their idle levels.
NPgd0 gb0 q0 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNgd0 gb0 q0 vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPl0 fl0 gb0 fs vdd pmos_lvt nfin=254 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(254)}
NNl0 vss fl0 vss vss nmos_lvt nfin=1285 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1285)}
NPh0 fl0 q0 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNo0 fo0 q0 fo vss nmos_lvt nfin=44 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(44)}
NPo0 fo0 gb0 fo vdd pmos_lvt nfin=44 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(44)}
NNh0 fo0 gb0 vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNp0 vss fo0 vss vss nmos_lvt nfin=140 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(140)}
NPp0 vdd fo0 vdd vdd pmos_lvt nfin=140 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(140)}
NPgd1 gb1 q1 vdd vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNgd1 gb1 q1 vss vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NPl1 fl1 gb1 fs vdd pmos_lvt nfin=508 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(508)}
NNl1 vss fl1 vss vss nmos_lvt nfin=2570 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2570)}
NPh1 fl1 q1 vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNo1 fo1 q1 fo vss nmos_lvt nfin=88 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(88)}
NPo1 fo1 gb1 fo vdd pmos_lvt nfin=88 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(88)}
NNh1 fo1 gb1 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNp1 vss fo1 vss vss nmos_lvt nfin=280 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(280)}
NPp1 vdd fo1 vdd vdd pmos_lvt nfin=280 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(280)}
NPgd2 gb2 q2 vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NNgd2 gb2 q2 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NPl2 fl2 gb2 fs vdd pmos_lvt nfin=1016 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1016)}
NNl2 vss fl2 vss vss nmos_lvt nfin=5140 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(5140)}
NPh2 fl2 q2 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNo2 fo2 q2 fo vss nmos_lvt nfin=176 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(176)}
NPo2 fo2 gb2 fo vdd pmos_lvt nfin=176 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(176)}
NNh2 fo2 gb2 vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNp2 vss fo2 vss vss nmos_lvt nfin=560 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(560)}
NPp2 vdd fo2 vdd vdd pmos_lvt nfin=560 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(560)}
NPgd3 gb3 q3 vdd vdd pmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NNgd3 gb3 q3 vss vss nmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NPl3 fl3 gb3 fs vdd pmos_lvt nfin=2032 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2032)}
NNl3 vss fl3 vss vss nmos_lvt nfin=10280 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(10280)}
NPh3 fl3 q3 vdd vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNo3 fo3 q3 fo vss nmos_lvt nfin=352 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(352)}
NPo3 fo3 gb3 fo vdd pmos_lvt nfin=352 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(352)}
NNh3 fo3 gb3 vss vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNp3 vss fo3 vss vss nmos_lvt nfin=1120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1120)}
NPp3 vdd fo3 vdd vdd pmos_lvt nfin=1120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1120)}
NPgd4 gb4 q4 vdd vdd pmos_lvt nfin=128 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NNgd4 gb4 q4 vss vss nmos_lvt nfin=128 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NPl4 fl4 gb4 fs vdd pmos_lvt nfin=4064 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4064)}
NNl4 vss fl4 vss vss nmos_lvt nfin=20560 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20560)}
NPh4 fl4 q4 vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NNo4 fo4 q4 fo vss nmos_lvt nfin=704 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(704)}
NPo4 fo4 gb4 fo vdd pmos_lvt nfin=704 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(704)}
NNh4 fo4 gb4 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NNp4 vss fo4 vss vss nmos_lvt nfin=2240 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2240)}
NPp4 vdd fo4 vdd vdd pmos_lvt nfin=2240 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2240)}

* output buffer
NPu1 ob fo vdd vdd pmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}
NNu1 ob fo vss vss nmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}
NPu2 out ob vdd vdd pmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}
NNu2 out ob vss vss nmos_lvt nfin=120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(120)}

* gain DAC
* The cells take their current from a reference of vdd/2 over a resistor, which holds within a few
* per cent from -40 to 125 C, so a gain code gives nearly the same span hot and cold, where the
* bias block's PTAT current moved it 2 to 3 times over R and temperature. That current only runs
* the amplifier, whose output hardly depends on it, so its 4-fin mirror spread stays out of the span.
NNib ibn ibn vss vss nmos_lvt nfin=640 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(640)}

* reference voltage
Rdv1 vdd vdv {200k*rscale}
Rdv2 vdv vss {200k*rscale}
Cdv vdv vss {2p*cscale}

* amplifier
* It sets the gate line vq of the PMOS sources so that the reference source drives exactly vdv
* into Rref. The line's 20000 fins of gate are its dominant pole. 256-fin pairs keep the offset
* near 2.5 mV (1 sigma), 0.7 % of the current.
NNtail ot ibn vss vss nmos_lvt nfin=320 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(320)}
NNin1 od vy ot vss nmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}
NNin2 vq vdv ot vss nmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}
NPld1 od od vdd vdd pmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}
NPld2 vq od vdd vdd pmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}
Cq vq vdd {1p*cscale}
* Lifts vq when ibn is off, though the tail's leakage still holds the sources partly on: the DTC
* then draws 17 to 29 uA at tt, 27 C, for want of an enable.
Rpu vdd vq {20meg*rscale}

* reference source, 43 units (44 uA at tt)
NPdq vy vq sq vdd pmos_lvt nfin=2752 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2752)}
Rsq vdd sq {1.116k*rscale}
Rref vy vss {8k*rscale}

* sources
* A base of 41 units and 2^i units a bit feed vbn, each through a switch that a set bit opens, so a
* higher code gives less current and more delay: about (296 - code) units. That spans the 1.354 ns
* of 737.28 MHz at the fastest code and 2.4 ns at the slowest, with about 15 % to spare each way,
* over R and C +-20 %, supply and temperature.
* A unit is 64 fins at about 15 nA a fin, in weak inversion, on 48 kohm. The 50 mV across the
* resistors cuts the share of a threshold offset that reaches the current about threefold, so bit 7
* matches the lower bits within about 0.5 unit (1 sigma), and the ratios follow the resistors.
* The switches are narrow and at twice the least length to keep their leakage at 125 C off vbn.
NPbase xb vq sb vdd pmos_lvt nfin=2624 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2624)}
Rsb vdd sb {1.171k*rscale}
NPsb vbn vss xb vdd pmos_lvt nfin=20 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NPdac0 x0 vq s0 vdd pmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
Rs0 vdd s0 {48k*rscale}
NPsw0 vbn gain0 x0 vdd pmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPdac1 x1 vq s1 vdd pmos_lvt nfin=128 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
Rs1 vdd s1 {24k*rscale}
NPsw1 vbn gain1 x1 vdd pmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPdac2 x2 vq s2 vdd pmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}
Rs2 vdd s2 {12k*rscale}
NPsw2 vbn gain2 x2 vdd pmos_lvt nfin=2 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NPdac3 x3 vq s3 vdd pmos_lvt nfin=512 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(512)}
Rs3 vdd s3 {6k*rscale}
NPsw3 vbn gain3 x3 vdd pmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NPdac4 x4 vq s4 vdd pmos_lvt nfin=1024 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1024)}
Rs4 vdd s4 {3k*rscale}
NPsw4 vbn gain4 x4 vdd pmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NPdac5 x5 vq s5 vdd pmos_lvt nfin=2048 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2048)}
Rs5 vdd s5 {1.5k*rscale}
NPsw5 vbn gain5 x5 vdd pmos_lvt nfin=16 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NPdac6 x6 vq s6 vdd pmos_lvt nfin=4096 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4096)}
Rs6 vdd s6 {750*rscale}
NPsw6 vbn gain6 x6 vdd pmos_lvt nfin=32 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NPdac7 x7 vq s7 vdd pmos_lvt nfin=8192 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8192)}
Rs7 vdd s7 {375*rscale}
NPsw7 vbn gain7 x7 vdd pmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}

* NNvb mirrors vbn to the starving devices at 1:160.
NNvb vbn vbn vss vss nmos_lvt nfin=20 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}

* wire loads
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_tap8 tap8 vss {cwire}
Cw_tap9 tap9 vss {cwire}
Cw_tap10 tap10 vss {cwire}
Cw_tap11 tap11 vss {cwire}
Cw_tap12 tap12 vss {cwire}
Cw_tap13 tap13 vss {cwire}
Cw_tap14 tap14 vss {cwire}
Cw_tap15 tap15 vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_rst rst vss {cwire}
Cw_q8 q8 vss {cwire}
Cw_q7 q7 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_qb5 qb5 vss {cwire}
Cw_qb6 qb6 vss {cwire}
Cw_qb7 qb7 vss {cwire}
Cw_qb8 qb8 vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a0x a0x vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a1x a1x vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a2x a2x vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a3x a3x vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b0x b0x vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b1x b1x vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b2x b2x vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b3x b3x vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_h0 h0 vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_h4 h4 vss {cwire}
Cw_h5 h5 vss {cwire}
Cw_h6 h6 vss {cwire}
Cw_h7 h7 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_h8 h8 vss {cwire}
Cw_h9 h9 vss {cwire}
Cw_h10 h10 vss {cwire}
Cw_h11 h11 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_h12 h12 vss {cwire}
Cw_h13 h13 vss {cwire}
Cw_h14 h14 vss {cwire}
Cw_h15 h15 vss {cwire}
Cw_bus bus vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_fin fin vss {cwire}
Cw_fs fs vss {cwire}
Cw_fm fm vss {cwire}
Cw_fg fg vss {cwire}
Cw_fc fc vss {cwire}
Cw_fo fo vss {cwire}
Cw_gb0 gb0 vss {cwire}
Cw_fl0 fl0 vss {cwire}
Cw_fo0 fo0 vss {cwire}
Cw_gb1 gb1 vss {cwire}
Cw_fl1 fl1 vss {cwire}
Cw_fo1 fo1 vss {cwire}
Cw_gb2 gb2 vss {cwire}
Cw_fl2 fl2 vss {cwire}
Cw_fo2 fo2 vss {cwire}
Cw_gb3 gb3 vss {cwire}
Cw_fl3 fl3 vss {cwire}
Cw_fo3 fo3 vss {cwire}
Cw_gb4 gb4 vss {cwire}
Cw_fl4 fl4 vss {cwire}
Cw_fo4 fo4 vss {cwire}
Cw_ob ob vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vdv vdv vss {cwire}
Cw_ot ot vss {cwire}
Cw_od od vss {cwire}
Cw_vq vq vss {cwire}
Cw_vy vy vss {cwire}
Cw_xb xb vss {cwire}
Cw_sq sq vss {cwire}
Cw_sb sb vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_x7 x7 vss {cwire}
.ends dtc

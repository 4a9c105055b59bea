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
NNl0 vss fl0 vss vss nmos_lvt nfin=1270 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1270)}
NPh0 fl0 q0 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNo0 fo0 q0 fo vss nmos_lvt nfin=44 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(44)}
NPo0 fo0 gb0 fo vdd pmos_lvt nfin=44 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(44)}
NNh0 fo0 gb0 vss vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNp0 vss fo0 vss vss nmos_lvt nfin=140 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(140)}
NPp0 vdd fo0 vdd vdd pmos_lvt nfin=140 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(140)}
NPgd1 gb1 q1 vdd vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNgd1 gb1 q1 vss vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NPl1 fl1 gb1 fs vdd pmos_lvt nfin=508 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(508)}
NNl1 vss fl1 vss vss nmos_lvt nfin=2541 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2541)}
NPh1 fl1 q1 vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNo1 fo1 q1 fo vss nmos_lvt nfin=88 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(88)}
NPo1 fo1 gb1 fo vdd pmos_lvt nfin=88 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(88)}
NNh1 fo1 gb1 vss vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNp1 vss fo1 vss vss nmos_lvt nfin=280 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(280)}
NPp1 vdd fo1 vdd vdd pmos_lvt nfin=280 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(280)}
NPgd2 gb2 q2 vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NNgd2 gb2 q2 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NPl2 fl2 gb2 fs vdd pmos_lvt nfin=1016 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1016)}
NNl2 vss fl2 vss vss nmos_lvt nfin=5082 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(5082)}
NPh2 fl2 q2 vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNo2 fo2 q2 fo vss nmos_lvt nfin=176 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(176)}
NPo2 fo2 gb2 fo vdd pmos_lvt nfin=176 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(176)}
NNh2 fo2 gb2 vss vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNp2 vss fo2 vss vss nmos_lvt nfin=560 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(560)}
NPp2 vdd fo2 vdd vdd pmos_lvt nfin=560 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(560)}
NPgd3 gb3 q3 vdd vdd pmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NNgd3 gb3 q3 vss vss nmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NPl3 fl3 gb3 fs vdd pmos_lvt nfin=2032 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2032)}
NNl3 vss fl3 vss vss nmos_lvt nfin=10164 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(10164)}
NPh3 fl3 q3 vdd vdd pmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNo3 fo3 q3 fo vss nmos_lvt nfin=352 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(352)}
NPo3 fo3 gb3 fo vdd pmos_lvt nfin=352 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(352)}
NNh3 fo3 gb3 vss vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNp3 vss fo3 vss vss nmos_lvt nfin=1120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1120)}
NPp3 vdd fo3 vdd vdd pmos_lvt nfin=1120 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1120)}
NPgd4 gb4 q4 vdd vdd pmos_lvt nfin=128 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NNgd4 gb4 q4 vss vss nmos_lvt nfin=128 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NPl4 fl4 gb4 fs vdd pmos_lvt nfin=4064 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4064)}
NNl4 vss fl4 vss vss nmos_lvt nfin=20328 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20328)}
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
* NNsrc sources 27 ibn (about 300 uA) into vbn through NPd/NPm, and each set gain bit takes 2^i/10
* ibn back out, so a higher code starves the cells more, down to about 4 ibn at code 255. The cell
* current then spans more than 6:1, which covers the 2:1 trim and the spread of ibn and of the
* ramp load over the corners. NNvb mirrors vbn to the starving devices at 1:160.
* The mirror devices run near 17 nA a fin, in weak inversion, so they take 16 fins for every one
* that the ratios need: bit 7 then matches the lower bits to about 0.8 LSB (1 sigma).
NNib ibn ibn vss vss nmos_lvt nfin=640 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(640)}
NNsrc vp ibn vss vss nmos_lvt nfin=17280 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(17280)}
NPd vp vp vdd vdd pmos_lvt nfin=1200 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1200)}
NPm vbn vp vdd vdd pmos_lvt nfin=1200 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1200)}
NNvb vbn vbn vss vss nmos_lvt nfin=20 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NNd0 y0 ibn vss vss nmos_lvt nfin=64 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NNw0 vbn gain0 y0 vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNd1 y1 ibn vss vss nmos_lvt nfin=128 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}
NNw1 vbn gain1 y1 vss nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NNd2 y2 ibn vss vss nmos_lvt nfin=256 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(256)}
NNw2 vbn gain2 y2 vss nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNd3 y3 ibn vss vss nmos_lvt nfin=512 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(512)}
NNw3 vbn gain3 y3 vss nmos_lvt nfin=8 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NNd4 y4 ibn vss vss nmos_lvt nfin=1024 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1024)}
NNw4 vbn gain4 y4 vss nmos_lvt nfin=16 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(16)}
NNd5 y5 ibn vss vss nmos_lvt nfin=2048 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2048)}
NNw5 vbn gain5 y5 vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NNd6 y6 ibn vss vss nmos_lvt nfin=4096 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4096)}
NNw6 vbn gain6 y6 vss nmos_lvt nfin=64 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(64)}
NNd7 y7 ibn vss vss nmos_lvt nfin=8192 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8192)}
NNw7 vbn gain7 y7 vss nmos_lvt nfin=128 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(128)}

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
Cw_vp vp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_y6 y6 vss {cwire}
Cw_y7 y7 vss {cwire}
.ends dtc

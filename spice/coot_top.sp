* coot-pointer analog top: the blocks wired for decks to include

* reference path and loop filter, without the oscillator and dividers
* pfd_rstb releases the PFD apart from rstb, so the DTC can retime its first code on a reference edge
* that the PFD does not see
.subckt coot_top_core vdd vss en ref rstb pfd_rstb preset
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
+ icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0
+ div ibn_vco vctrl ok lead wide tap16
Xbias vdd vss en ibn_cp ibn_dtc ibn_vco vpre ok bias
Xdtc vdd vss ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 ibn_dtc rstb refd tap16 dtc
Xpfd vdd vss refd div pfd_rstb up upb dn dnb lead wide pfd
Xcp vdd vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0
+ ibn_cp preset vpre vctrl cp
Xlf vctrl vss lf
Cw_ibn_cp ibn_cp vss {cwire}
Cw_ibn_dtc ibn_dtc vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_refd refd vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends coot_top_core

* whole IP: the mmd takes outp and the post-divider outn, to load the ring evenly
.subckt coot_top vdd vss en ref rstb pfd_rstb preset bypass
+ band4 band3 band2 band1 band0
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
+ icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0
+ p4 p3 p2 p1 p0 sel2 sel1 sel0 div ok lead wide tap16 clk_out
Xcore vdd vss en ref rstb pfd_rstb preset gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
+ icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0
+ div ibn_vco vctrl ok lead wide tap16 coot_top_core
Xvco vdd vss vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco
Xmmd vdd vss outp p4 p3 p2 p1 p0 rstb div mmd
Xpostdiv vdd vss outn sel2 sel1 sel0 rstb postdiv_out postdiv
Xoutbuf vdd vss postdiv_out en clk_out outbuf
Cw_ibn_vco ibn_vco vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_postdiv_out postdiv_out vss {cwire}
.ends coot_top

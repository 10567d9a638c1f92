.subckt dconode out main lead cross rstn rstp c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vr vdd vss

* FIXED MAIN LEG
Nmn1 out main nm vss nmos_lvt l=20n nfin=240 delvtrand={mismatch*agauss(0, 0.025/sqrt(240), 1)} $ sets the band width to about 34 percent against 151 fins of weight
Nmn2 nm main vss vss nmos_lvt l=20n nfin=240 delvtrand={mismatch*agauss(0, 0.025/sqrt(240), 1)} $ stacked for flicker
Nmp1 out main pm vdd pmos_lvt l=20n nfin=240 delvtrand={mismatch*agauss(0, 0.025/sqrt(240), 1)} $ same as the nFET pair
Nmp2 pm main vr vdd pmos_lvt l=20n nfin=240 delvtrand={mismatch*agauss(0, 0.025/sqrt(240), 1)} $ stacked for flicker

* CROSS-COUPLED PAIR
Nxn1 out cross nx vss nmos_lvt l=20n nfin=80 delvtrand={mismatch*agauss(0, 0.025/sqrt(80), 1)} $ holds the pair complementary, a fifth of the node drive
Nxn2 nx cross vss vss nmos_lvt l=20n nfin=80 delvtrand={mismatch*agauss(0, 0.025/sqrt(80), 1)} $ stacked for flicker
Nxp1 out cross px vdd pmos_lvt l=20n nfin=80 delvtrand={mismatch*agauss(0, 0.025/sqrt(80), 1)} $ same as the nFET pair
Nxp2 px cross vr vdd pmos_lvt l=20n nfin=80 delvtrand={mismatch*agauss(0, 0.025/sqrt(80), 1)} $ stacked for flicker

* COARSE LEGS
* A carry is blended over the cnt slots, which share their time between fine 55 of one coarse code and fine 23 of
* the next, so across a carry the frequency moves by no more than the carry error, the step between those two codes
* less 32 fine LSBs. The 4-stacks of the fine legs run stronger per unit than these 2-stacks, so an 8-fin unit left
* that error near -3 to -4 LSB without mismatch, and the 9-fin unit leaves it under 2 LSB at every corner.
* c0
Nc0mn1 out c0b nc0m vss nmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
Nc0mn2 nc0m main vss vss nmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
Nc0mp1 out c0 pc0m vdd pmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
Nc0mp2 pc0m main vr vdd pmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
Nc0ln1 out c0 nc0l vss nmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
Nc0ln2 nc0l lead vss vss nmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
Nc0lp1 out c0b pc0l vdd pmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
Nc0lp2 pc0l lead vr vdd pmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0, 0.025/sqrt(9), 1)} $ 1 coarse unit of 9 fins
* c1
Nc1mn1 out c1b nc1m vss nmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
Nc1mn2 nc1m main vss vss nmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
Nc1mp1 out c1 pc1m vdd pmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
Nc1mp2 pc1m main vr vdd pmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
Nc1ln1 out c1 nc1l vss nmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
Nc1ln2 nc1l lead vss vss nmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
Nc1lp1 out c1b pc1l vdd pmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
Nc1lp2 pc1l lead vr vdd pmos_lvt l=20n nfin=18 delvtrand={mismatch*agauss(0, 0.025/sqrt(18), 1)} $ 2 coarse units of 9 fins
* c2
Nc2mn1 out c2b nc2m vss nmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
Nc2mn2 nc2m main vss vss nmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
Nc2mp1 out c2 pc2m vdd pmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
Nc2mp2 pc2m main vr vdd pmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
Nc2ln1 out c2 nc2l vss nmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
Nc2ln2 nc2l lead vss vss nmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
Nc2lp1 out c2b pc2l vdd pmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
Nc2lp2 pc2l lead vr vdd pmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0, 0.025/sqrt(36), 1)} $ 4 coarse units of 9 fins
* c3
Nc3mn1 out c3b nc3m vss nmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins
Nc3mn2 nc3m main vss vss nmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins
Nc3mp1 out c3 pc3m vdd pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins
Nc3mp2 pc3m main vr vdd pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins
Nc3ln1 out c3 nc3l vss nmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins
Nc3ln2 nc3l lead vss vss nmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins
Nc3lp1 out c3b pc3l vdd pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins
Nc3lp2 pc3l lead vr vdd pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0, 0.025/sqrt(72), 1)} $ 8 coarse units of 9 fins

* FINE LEGS
* A fine unit is a quarter fin, so f0 and f1 are single-fin stacks of 8 and 4, and every leg from f1 up is a 4-stack
* whose fins double from leg to leg. Legs of one structure keep their ratios at every corner, which holds the step
* from code 31 to 32 within 0.15 LSB over tt, ss and ff, and the 4-stacks have four times the gate area of the
* 2-stacks they replace, against mismatch. Both copies of a leg share the series tail, because only one copy
* conducts at a time.
* f0
Nf0mn1 out f0b nf0m vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0mn2 nf0m main ntf0 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0mp1 out f0 pf0m vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0mp2 pf0m main ptf0 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0ln1 out f0 nf0l vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0ln2 nf0l lead ntf0 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0lp1 out f0b pf0l vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0lp2 pf0l lead ptf0 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, eight in series make one fine unit
Nf0tn1 ntf0 vdd ntf0x1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tn2 ntf0x1 vdd ntf0x2 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tn3 ntf0x2 vdd ntf0x3 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tn4 ntf0x3 vdd ntf0x4 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tn5 ntf0x4 vdd ntf0x5 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tn6 ntf0x5 vdd vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tp1 ptf0 vss ptf0x1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tp2 ptf0x1 vss ptf0x2 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tp3 ptf0x2 vss ptf0x3 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tp4 ptf0x3 vss ptf0x4 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tp5 ptf0x4 vss ptf0x5 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
Nf0tp6 ptf0x5 vss vr vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 8 devices in series in all
* f1
Nf1mn1 out f1b nf1m vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1mn2 nf1m main ntf1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1mp1 out f1 pf1m vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1mp2 pf1m main ptf1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1ln1 out f1 nf1l vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1ln2 nf1l lead ntf1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1lp1 out f1b pf1l vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1lp2 pf1l lead ptf1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ single fin, four in series make two fine units
Nf1tn1 ntf1 vdd ntf1x1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 4 devices in series in all
Nf1tn2 ntf1x1 vdd vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 4 devices in series in all
Nf1tp1 ptf1 vss ptf1x1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 4 devices in series in all
Nf1tp2 ptf1x1 vss vr vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, 0.025/sqrt(1), 1)} $ shared tail, 4 devices in series in all
* f2
Nf2mn1 out f2b nf2m vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2mn2 nf2m main ntf2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2mp1 out f2 pf2m vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2mp2 pf2m main ptf2 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2ln1 out f2 nf2l vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2ln2 nf2l lead ntf2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2lp1 out f2b pf2l vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2lp2 pf2l lead ptf2 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ 4-stack of 2 fins, 4 fine units
Nf2tn1 ntf2 vdd ntf2x1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ shared tail of the 4-stack
Nf2tn2 ntf2x1 vdd vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ shared tail of the 4-stack
Nf2tp1 ptf2 vss ptf2x1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ shared tail of the 4-stack
Nf2tp2 ptf2x1 vss vr vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0, 0.025/sqrt(2), 1)} $ shared tail of the 4-stack
* f3
Nf3mn1 out f3b nf3m vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3mn2 nf3m main ntf3 vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3mp1 out f3 pf3m vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3mp2 pf3m main ptf3 vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3ln1 out f3 nf3l vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3ln2 nf3l lead ntf3 vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3lp1 out f3b pf3l vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3lp2 pf3l lead ptf3 vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ 4-stack of 4 fins, 8 fine units
Nf3tn1 ntf3 vdd ntf3x1 vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ shared tail of the 4-stack
Nf3tn2 ntf3x1 vdd vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ shared tail of the 4-stack
Nf3tp1 ptf3 vss ptf3x1 vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ shared tail of the 4-stack
Nf3tp2 ptf3x1 vss vr vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ shared tail of the 4-stack
* f4
Nf4mn1 out f4b nf4m vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4mn2 nf4m main ntf4 vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4mp1 out f4 pf4m vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4mp2 pf4m main ptf4 vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4ln1 out f4 nf4l vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4ln2 nf4l lead ntf4 vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4lp1 out f4b pf4l vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4lp2 pf4l lead ptf4 vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ 4-stack of 8 fins, 16 fine units
Nf4tn1 ntf4 vdd ntf4x1 vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ shared tail of the 4-stack
Nf4tn2 ntf4x1 vdd vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ shared tail of the 4-stack
Nf4tp1 ptf4 vss ptf4x1 vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ shared tail of the 4-stack
Nf4tp2 ptf4x1 vss vr vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0, 0.025/sqrt(8), 1)} $ shared tail of the 4-stack
* f5
Nf5mn1 out f5b nf5m vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5mn2 nf5m main ntf5 vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5mp1 out f5 pf5m vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5mp2 pf5m main ptf5 vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5ln1 out f5 nf5l vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5ln2 nf5l lead ntf5 vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5lp1 out f5b pf5l vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5lp2 pf5l lead ptf5 vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ 4-stack of 16 fins, 32 fine units
Nf5tn1 ntf5 vdd ntf5x1 vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ shared tail of the 4-stack
Nf5tn2 ntf5x1 vdd vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ shared tail of the 4-stack
Nf5tp1 ptf5 vss ptf5x1 vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ shared tail of the 4-stack
Nf5tp2 ptf5x1 vss vr vdd pmos_lvt l=20n nfin=15 delvtrand={mismatch*agauss(0, 0.025/sqrt(15), 1)} $ one fin short of 16 on the pFET side only, which puts the nominal carry step near 0.75 LSB at tt

* RESET PAIR
* Every node carries both devices so the loading matches. Nodes P0 to P3 use the nFET and P4 to P7 the pFET.
Nrn out rstn vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ needs little strength because reset also opens the supply switch
Nrp out rstp vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ same size as the nFET
.ends

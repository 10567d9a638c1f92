.subckt phdet ck0 ck90 ck180 ck270 s0 s1 chop clk dec vdd vss

* DECODE
Xdec s0 s1 chop sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 nm0 nm1 nm2 nm3 nmb0 nmb1 nmb2 nmb3 vdd vss phdet_dec

* INTERVAL ROUTING
* Every phase always drives one early and one late generator input through an open gate, so the
* detector loads the four phases alike in every select and chop state.
Xe0own ck0 early0 nm0 nmb0 vdd vss phdet_tg
Xe0next ck90 early0 sw0 swb0 vdd vss phdet_tg
Xe0prev ck270 early0 sw3 swb3 vdd vss phdet_tg
Xl0own ck90 late0 nm0 nmb0 vdd vss phdet_tg
Xl0next ck180 late0 sw0 swb0 vdd vss phdet_tg
Xl0prev ck0 late0 sw3 swb3 vdd vss phdet_tg
Xe1own ck90 early1 nm1 nmb1 vdd vss phdet_tg
Xe1next ck180 early1 sw1 swb1 vdd vss phdet_tg
Xe1prev ck0 early1 sw0 swb0 vdd vss phdet_tg
Xl1own ck180 late1 nm1 nmb1 vdd vss phdet_tg
Xl1next ck270 late1 sw1 swb1 vdd vss phdet_tg
Xl1prev ck90 late1 sw0 swb0 vdd vss phdet_tg
Xe2own ck180 early2 nm2 nmb2 vdd vss phdet_tg
Xe2next ck270 early2 sw2 swb2 vdd vss phdet_tg
Xe2prev ck90 early2 sw1 swb1 vdd vss phdet_tg
Xl2own ck270 late2 nm2 nmb2 vdd vss phdet_tg
Xl2next ck0 late2 sw2 swb2 vdd vss phdet_tg
Xl2prev ck180 late2 sw1 swb1 vdd vss phdet_tg
Xe3own ck270 early3 nm3 nmb3 vdd vss phdet_tg
Xe3next ck0 early3 sw3 swb3 vdd vss phdet_tg
Xe3prev ck180 early3 sw2 swb2 vdd vss phdet_tg
Xl3own ck0 late3 nm3 nmb3 vdd vss phdet_tg
Xl3next ck90 late3 sw3 swb3 vdd vss phdet_tg
Xl3prev ck270 late3 sw2 swb2 vdd vss phdet_tg

* PULSE AVERAGES
Xgen0 early0 late0 avg0 vdd vss phdet_pulse
Xgen1 early1 late1 avg1 vdd vss phdet_pulse
Xgen2 early2 late2 avg2 vdd vss phdet_pulse
Xgen3 early3 late3 avg3 vdd vss phdet_pulse

* COMPARATOR INPUTS
* A longer interval gives a lower average, so the later interval goes to inp and dec is high when the
* middle phase of the pair is late.
Xinp0 avg1 inp sel0 selb0 vdd vss phdet_tg
Xinn0 avg0 inn sel0 selb0 vdd vss phdet_tg
Xinp1 avg2 inp sel1 selb1 vdd vss phdet_tg
Xinn1 avg1 inn sel1 selb1 vdd vss phdet_tg
Xinp2 avg3 inp sel2 selb2 vdd vss phdet_tg
Xinn2 avg2 inn sel2 selb2 vdd vss phdet_tg
Xinp3 avg0 inp sel3 selb3 vdd vss phdet_tg
Xinn3 avg3 inn sel3 selb3 vdd vss phdet_tg

* COMPARATOR
* The comparator's clock has a buffer of its own, so its 24 gate fins and its kickback stay off the SAFF's
* reference net.
Xclkbuf clk compclk vdd vss cmpbuf
Xcomp compclk inp inn dec vdd vss phdet_comp

* WIRE
Cearly0 early0 vss {0.15f*wirescale}
Cearly1 early1 vss {0.15f*wirescale}
Cearly2 early2 vss {0.15f*wirescale}
Cearly3 early3 vss {0.15f*wirescale}
Clate0 late0 vss {0.15f*wirescale}
Clate1 late1 vss {0.15f*wirescale}
Clate2 late2 vss {0.15f*wirescale}
Clate3 late3 vss {0.15f*wirescale}
Cavg0 avg0 vss {0.15f*wirescale}
Cavg1 avg1 vss {0.15f*wirescale}
Cavg2 avg2 vss {0.15f*wirescale}
Cavg3 avg3 vss {0.15f*wirescale}
Cinp inp vss {0.15f*wirescale}
Cinn inn vss {0.15f*wirescale}
Csel0 sel0 vss {0.15f*wirescale}
Csel1 sel1 vss {0.15f*wirescale}
Csel2 sel2 vss {0.15f*wirescale}
Csel3 sel3 vss {0.15f*wirescale}
Cselb0 selb0 vss {0.15f*wirescale}
Cselb1 selb1 vss {0.15f*wirescale}
Cselb2 selb2 vss {0.15f*wirescale}
Cselb3 selb3 vss {0.15f*wirescale}
Csw0 sw0 vss {0.15f*wirescale}
Csw1 sw1 vss {0.15f*wirescale}
Csw2 sw2 vss {0.15f*wirescale}
Csw3 sw3 vss {0.15f*wirescale}
Cswb0 swb0 vss {0.15f*wirescale}
Cswb1 swb1 vss {0.15f*wirescale}
Cswb2 swb2 vss {0.15f*wirescale}
Cswb3 swb3 vss {0.15f*wirescale}
Cnm0 nm0 vss {0.15f*wirescale}
Cnm1 nm1 vss {0.15f*wirescale}
Cnm2 nm2 vss {0.15f*wirescale}
Cnm3 nm3 vss {0.15f*wirescale}
Cnmb0 nmb0 vss {0.15f*wirescale}
Cnmb1 nmb1 vss {0.15f*wirescale}
Cnmb2 nmb2 vss {0.15f*wirescale}
Cnmb3 nmb3 vss {0.15f*wirescale}
.ends

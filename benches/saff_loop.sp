* saff bench in the loop's setup: fb from the divider at N = 16, ref with the loads of the loop deck
{header}
{cells}
{parents}
.include "{kit}"
.param mismatch=0
.option seed=1
.option method=trap klu

* SUPPLIES
* Both supplies ramp from zero because the divider's dynamic nodes have no operating point.
Vdd vdd 0 PWL(0 0 {ramp} {{vdd}})
Vbench vbench 0 PWL(0 0 {ramp} {{vdd}})

* REFERENCE
* The ideal source is inverted, since it reaches refbuf through a kit inverter (the on-chip clock buffer).
Vref ref_source 0 PWL({ref_pwl})
Xrefdrive 0 vbench ref_source ref_in INVx1_ASAP7_75t_R
Cref_in ref_in 0 {{0.15f*wirescale}}
Xrefbuf ref_in ref vdd 0 refbuf

* RING TAP
* A trapezoid with a ring node's swing and edges drives the tap's first stage, as P1 drives t1 in the oscillator.
Vnode node 0 PULSE({node_high} 0 {node_delay} {node_fall} {node_rise} {node_low} {node_period})
Xtap node t1 vdd 0 tapbuf
Ct1 t1 0 {{1.5f*wirescale}}

* DIVIDER, N = 16
Xdivbuf t1 divck vdd 0 divbuf
Xdivider divck 0 0 0 vdd fb_raw cnt_raw vdd 0 divider
Xfbbuf fb_raw fb vdd 0 fbbuf
Cfb fb 0 {{1.5f*wirescale}}
Xcntbuf cnt_raw cnt vdd 0 cntbuf
Ccnt cnt 0 {{1f*wirescale}}

* DETECTOR AND RETIME FLOP
Xsaff fb ref saff_q saff_qb vdd 0 saff
Xretime ref saff_q up vdd 0 retime
Cup up 0 {{1f*wirescale}}
Cclock ref 0 {{1f*wirescale}}

* COMPARATOR CLOCK
* The phase detector's comparator hangs on ref through its own clock buffer, as inside phdet.
Xclkbuf ref compclk vdd 0 cmpbuf
Xcomp compclk vbench 0 dec vdd 0 phdet_comp

* STROBE
* High just before each rising ref edge of the ramp, where the logic reads up, so the run can stop at the flip.
Vstrobe strobe 0 PWL({strobe_pwl})

.control
set wr_singlescale
set wr_vecnames
save {saved}
{stop}
tran {tstep} {tstop} 0 {tmax} uic
wrdata {waveform} {saved}
rusage all
.endc
.end

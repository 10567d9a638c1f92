* Loop on transistors with the whole loop logic co-simulated
{header}
{cells}
{parents}
.include "{kit}"
.param mismatch=0
.option seed=1
.option method=trap klu

* SUPPLIES
* The IP's supply ramps from zero because the divider's dynamic nodes and the kit flops have no operating point.
* The bench drivers sit on a supply of their own, so vdd carries only the IP's current.
Vdd vdd 0 PWL(0 0 {ramp} {{vdd}})
Vbench vbench 0 PWL(0 0 {ramp} {{vdd}})

* REFERENCE
* The ideal source is inverted, since it reaches refbuf through a kit inverter (the on-chip clock buffer).
Vref ref_source 0 PWL({ref_pwl})
Xrefdrive 0 vbench ref_source ref_in INVx1_ASAP7_75t_R
Cref_in ref_in 0 {{0.15f*wirescale}}
Xrefbuf ref_in ref vdd 0 refbuf

* BIAS AND OSCILLATOR
* The logic's dco_reset holds the ring until the register write that starts it.
Xbias 0 vbp vdd 0 bias
Xdco dco_rst b1 b2 b3 b4 b5 b6 b7 c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vbp
+ t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 dco
Xdummy3 t3 vdd 0 dummy
Xdummy5 t5 vdd 0 dummy
Xdummy7 t7 vdd 0 dummy

* CODE BUFFERS
{codebufs}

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

* PHASE GENERATOR AND SERIALIZER LOAD
* Trims at mid-scale, the logic's reset value and the code at which ck0's fixed bank sits; quad_cal stays off.
Xphasegen t0 t2 t4 t6 ck0 ck90 ck180 ck270 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 phasegen
Xload0 ck0 vdd 0 serload
Xload90 ck90 vdd 0 serload
Xload180 ck180 vdd 0 serload
Xload270 ck270 vdd 0 serload
Xphdet ck0 ck90 ck180 ck270 0 0 0 ref phdet_dec vdd 0 phdet

* LOGIC
* The register port (wdata, addr, we) and the synchronous reset come from a digital source file that the bench writes.
aprogram [{program_nodes}] program
aclocks [ref cnt up phdet_dec] [clk_d cnt_d up_d dec_d] bridge_in
acore [{din_nodes}] [{dout_nodes}] core
acodes [{bridged_digital}] [{bridged_nodes}] bridge_out

.model program d_source(input_file="{program_file}")
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=20p t_fall=20p
.model core d_cosim simulation="{library}" delay=30p

.control
set wr_singlescale
set wr_vecnames
* Only the traces that are measured are kept, because a whole run of every node needs more memory than the machine.
save {saved}
tran {tstep} {tstop} 0 {tmax} uic
wrdata {waveform} {saved}
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
.end

* saff bench: reference buffer, SAFF and retime flop
{header}
{cells}
.include "{kit}"
.param mismatch={mismatch}
.option seed={seed}
.option method=trap

* SUPPLIES
Vsaff vdd_saff 0 {{vdd}}
Vretime vdd_retime 0 {{vdd}}
Vrefbuf vdd_refbuf 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}

* REFERENCE
Vrefsource refsource 0 PWL({reference})
Xrefdrive 0 vdd_bench refsource refin INVx1_ASAP7_75t_R
Crefin refin 0 {{0.15f*wirescale}}
Xrefbuf refin ref vdd_refbuf 0 refbuf

* COMPARATOR CLOCK
* The phase detector's comparator is clocked from ref through its own buffer, as in the loop.
Xcompbuf ref compclk vdd_bench 0 cmpbuf
Xcomp compclk vdd_bench 0 compdec vdd_bench 0 phdet_comp

* FEEDBACK CLOCK
* The divider's output pulse, one DCO period long, reaches the SAFF through fbbuf as in the loop.
Vfbsource fbsource 0 PWL({feedback})
Xfbdrive 0 vdd_bench fbsource fbraw INVx1_ASAP7_75t_R
Cfbraw fbraw 0 {{0.15f*wirescale}}
Xfbbuf fbraw fb vdd_bench 0 fbbuf
Cfb fb 0 {{1.5f*wirescale}}

* DETECTOR AND RETIME
Xsaff fb ref q qb vdd_saff 0 saff
Xretime ref q decision vdd_retime 0 retime

* LOGIC INPUT AND SAMPLER
Cdecision decision 0 {{1f*wirescale}}
Xlogicin 0 vdd_bench decision decisionb INVx1_ASAP7_75t_R
Cdecisionb decisionb 0 {{0.15f*wirescale}}
Xsampler 0 vdd_bench ref decisionb sampled DFFHQNx1_ASAP7_75t_R
Csampled sampled 0 {{0.15f*wirescale}}

* Start from uic because the operating point of the kit DFF ends in NaN at some clock voltages.
.tran {step} {stop} 0 {maxstep} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {wave} v(ref) v(fb) v(q) v(qb) v(decision) v(sampled) v(xsaff.outn) v(xsaff.outp) i(vsaff) i(vretime) i(vrefbuf)
rusage all
.endc
.end

* Settling run: behavioural oscillator and divider, transistor detector path, co-simulated logic
{header}
{cells}
.include "{kit}"
.param mismatch=0
.option seed=1
* No KLU here, because with it the operating point of this deck fails at ff.
.option method=trap

Vdd vdd 0 {{vdd}}

* REFERENCE SOURCE
* Inverted, because the front end drives it through an inverter.
Vref ref_source 0 PULSE({{vdd}} 0 {ref_delay} 20p 20p {ref_low} {ref_period})

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The integrator holds only the departure from N times the reference,
* so its node stays near zero and the tolerance on phase stays below 0.1 ps.
* cnt rises cnt_phase oscillator cycles after the fb source falls, so that it reaches the logic as long after fb
* at the SAFF as the divider's measurement puts it.
Bband band 0 V = ({band_sum}) / {{vdd}}
Bcoarse coarse 0 V = ({coarse_sum}) / {{vdd}}
Bfine fine 0 V = ({fine_sum}) / {{vdd}}
Bfreq freq 0 V = {frequency}
Vrun run 0 PWL(0 0 {t_start} 0 {t_start_end} 1)
Bdrift 0 drift I = v(run) * (v(freq) * 1e9 - {f_target})
Cdrift drift 0 1 IC=0
Rdrift drift 0 1e15

Bosc osc 0 V = {{vdd}} / 2 * (1 + tanh({sharp_osc} * sin(2 * pi * ({f_target} * (time - {t_phase}) + v(drift)))))
Bfb fb_source 0 V = {{vdd}} / 2 * (1 - tanh({sharp_fb} * sin(2 * pi * ({f_target} * (time - {t_phase}) + v(drift)) / {n})))
Bcnt cnt 0 V = {{vdd}} / 2 * (1 + tanh({sharp_cnt} * sin(2 * pi * ({f_target} * (time - {t_phase}) + v(drift) - {cnt_phase}) * {cnt_ratio} / {n})))

* FRONT END
Xrefdrive 0 vdd ref_source ref_in INVx1_ASAP7_75t_R
Cref_in ref_in 0 {{0.15f*wirescale}}
Xrefbuf ref_in ref vdd 0 refbuf
Cclock ref 0 {{1f*wirescale}}
Xcompbuf ref compclk vdd 0 cmpbuf
Xcomp compclk vdd 0 compdec vdd 0 phdet_comp

Xfbdrive 0 vdd fb_source fb_in INVx1_ASAP7_75t_R
Cfb_in fb_in 0 {{0.15f*wirescale}}
Xfbbuf fb_in fb vdd 0 fbbuf
Cfb fb 0 {{1.5f*wirescale}}

Xsaff fb ref saff_q saff_qb vdd 0 saff
Xretime ref saff_q up vdd 0 retime
Cup up 0 {{1f*wirescale}}
adecision [up] [up_d] bridge_in

* LOGIC
* The register port (wdata, addr, we) and the synchronous reset come from a digital source file that the bench writes.
aprogram [{program_nodes}] program
aclocks [ref cnt] [clk_d cnt_d] bridge_in
adecide [compdec] [dec_d] bridge_in
acore [{din_nodes}] [{dout_nodes}] core
acodes [{bridged_digital}] [{bridged_nodes}] bridge_out

.model program d_source(input_file="{program_file}")
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=20p t_fall=20p
.model core d_cosim simulation="{library}" delay=30p

.ic v(drift)=0

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(up) v(locked) v(fine) v(coarse) v(cnt)
tran {tstep} {tstop} 0 {tmax}
wrdata {waveform} v(ref) v(fb) v(up) v(locked) v(fine) v(coarse) v(cnt)
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
.end

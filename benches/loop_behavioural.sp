* Behavioural loop with co-simulated logic
{header}
{cells}
.include "{kit}"
.param mismatch=0
.option seed=1
.option method=trap

Vdd vdd 0 {{vdd}}

* REFERENCE SOURCE
* Inverted, because the front end drives it through an inverter.
Vref ref_source 0 PULSE({{vdd}} 0 {ref_delay} 20p 20p {ref_low} {ref_period})

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The integrator holds only the departure from N times the reference,
* so its node stays near zero and the tolerance on phase stays below 0.1 ps.
Bband band 0 V = ({band_sum}) / {{vdd}}
Bcoarse coarse 0 V = ({coarse_sum}) / {{vdd}}
Bfine fine 0 V = ({fine_sum}) / {{vdd}}
Bfreq freq 0 V = {f_centre_ghz} * pow(1.13, v(band) - 4) * (1 + 0.015 * (v(coarse) - 8) + 0.00047 * (v(fine) - 32))
Vrun run 0 PWL(0 0 {t_start} 0 {t_start_end} 1)
Bdrift 0 drift I = v(run) * (v(freq) * 1e9 - {f_target})
Cdrift drift 0 1 IC=0
Rdrift drift 0 1e15

Bosc osc 0 V = {{vdd}} / 2 * (1 + tanh({sharp_osc} * sin(2 * pi * ({f_target} * (time - {t_phase}) + v(drift)))))
Bfb fb_source 0 V = {{vdd}} / 2 * (1 - tanh({sharp_fb} * sin(2 * pi * ({f_target} * (time - {t_phase}) + v(drift)) / {n})))
Bcnt cnt 0 V = {{vdd}} / 2 * (1 + tanh({sharp_cnt} * sin(2 * pi * ({f_target} * (time - {t_phase}) + v(drift)) * {cnt_ratio} / {n})))

* FRONT END
{front_end}

* LOGIC
Vhigh high 0 {{vdd}}
Vrst rst 0 PWL(0 {{vdd}} {t_release} {{vdd}} {t_release_end} 0)
aclocks [ref cnt rst] [clk_d cnt_d rst_d] bridge_in
apresets [{preset_nodes}] [{preset_bits}] bridge_in
acore [{preset_bits} cnt_d up_d rst_d clk_d] [{code_bits}] core
acodes [{code_bits}] [{code_nodes}] bridge_out

.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=20p t_fall=20p
.model core d_cosim simulation="{library}" delay=30p

.ic v(drift)=0

.control
set wr_singlescale
set wr_vecnames
tran {tstep} {tstop} 0 {tmax}
wrdata {waveform} v(ref) v(fb) v(locked) v(fine) v(coarse)
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
.end

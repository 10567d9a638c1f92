* divider bench, divide by {ratio} at {input_ghz} GHz
{header}
{cells}
{parents}
.param mismatch=0
.option method=trap klu
.option seed=1

* SOURCE INVERTER
.subckt sourceinv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ tapbuf size
Np out in vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0, 0.025/sqrt(16), 1)} $ same
.ends sourceinv

* SUPPLIES
* The supplies ramp up from zero because ngspice finds no operating point with the divider's dynamic nodes floating.
Vcore vcore 0 pwl(0 0 {ramp} {vdd})
Vbuffers vbuffers 0 pwl(0 0 {ramp} {vdd})
Vbench vbench 0 pwl(0 0 {ramp} {vdd})

* CLOCK
Vclock source 0 pulse(0 {vdd} {delay} 20p 20p {high} {period})
Xtap source t1 vbench 0 sourceinv
Ct1 t1 0 {1.5f*wirescale}

* PROGRAM BITS
Vp0 p0n 0 pwl(0 0 {ramp} {p0n})
Vp1 p1n 0 pwl(0 0 {ramp} {p1n})
Vp2 p2n 0 pwl(0 0 {ramp} {p2n})
Vext extn 0 pwl(0 0 {ramp} {extn})
Xp0 p0n p0 vbench 0 sourceinv
Xp1 p1n p1 vbench 0 sourceinv
Xp2 p2n p2 vbench 0 sourceinv
Xext extn ext vbench 0 sourceinv

* DIVIDER
Xdivbuf t1 ck vbuffers 0 divbuf
Xdivider ck p0 p1 p2 ext fb cnt vcore 0 divider
Xfbbuf fb fbclock vbuffers 0 fbbuf
Xcntbuf cnt count vbuffers 0 cntbuf

* LOADS
* The SAFF clock pin is the 8 fins of gate of its clock buffer, held here as channel capacitance.
Nsaffn 0 fbclock 0 0 nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ SAFF clock buffer nFET
Nsaffp vbench fbclock vbench vbench pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0, 0.025/sqrt(4), 1)} $ SAFF clock buffer pFET
Cfbclock fbclock 0 {1.5f*wirescale}
Ccount count 0 {1f*wirescale}

.tran {step} {stop} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
rusage tranpoints
wrdata {wave} v(t1) v(ck) v(fb) v(cnt) v(fbclock) v(count) i(vcore) i(vbuffers)
.endc
.end

.subckt phasegen t0 t2 t4 t6 ck0 ck90 ck180 ck270 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 vdd vss

* PHASE BUFFERS
Xbuf0 t0 ck0 tap0 vdd vss phbuf
Xbuf90 t2 ck90 tap90 vdd vss phbuf
Xbuf180 t4 ck180 tap180 vdd vss phbuf
Xbuf270 t6 ck270 tap270 vdd vss phbuf

* SKEW TRIM
* The ck0 bank is tied to mid-scale (32), so the three trimmed phases can move 32 steps earlier or 31 later than ck0.
Xtrim0 tap0 vss vss vss vss vss vdd vss trimcap
Xtrim90 tap90 a0 a1 a2 a3 a4 a5 vss trimcap
Xtrim180 tap180 b0 b1 b2 b3 b4 b5 vss trimcap
Xtrim270 tap270 c0 c1 c2 c3 c4 c5 vss trimcap
.ends

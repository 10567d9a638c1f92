.subckt serload ck vdd vss

* SERIALIZER FLOPS
* Two kit flops toggle on their own output so their clock pins see data activity.
Xflop1 vss vdd ck qn1 qn1 DFFHQNx1_ASAP7_75t_R
Xflop2 vss vdd ck qn2 qn2 DFFHQNx1_ASAP7_75t_R

* SIX MORE CLOCK PINS
Cpins ck vss 2.82f $ six clock pins, 2.820 fF from the phasegen bench at tt (six_clock_pins_ff)

* WIRE
Cck ck vss {1.5f*wirescale}
Cqn1 qn1 vss {0.15f*wirescale}
Cqn2 qn2 vss {0.15f*wirescale}
.ends

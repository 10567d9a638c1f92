# SAFF latch froze half decided

Near the flip, a cycle at dt = -11.65 ps read early at 300 ps after the fb edge and then turned late at 335 ps. The latch had started to pull outp down while refb was still high. Then the ref edge arrived, refb fell and turned off the input device under outp. With no path to ground, outp sat at 0.34 V and outn at 0.58 V for over 300 ps, until the weak path under outn settled the latch the other way. With an fb pulse shorter than that, the precharge would have ended the cycle with no clean decision.

We added a 1-fin pull-down on each input pair drain, gated by the clock delayed through two inverters. The input pair sets the sign in the first few ps, and the pull-downs then let the cross-coupled pair finish whatever the inputs do. Since then no cycle has been undecided at any corner. The slowest decision at tt takes 37 ps.

The bench now times a decision to the first latch node falling below 10% of supply. A crossing of half supply did not show this failure.

The runs behind these figures were not recorded. They predate the first commit, acc1c5c, whose SAFF already has the pull-downs.

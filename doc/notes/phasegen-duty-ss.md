# Phase generator: duty cycle high at ss

## Cause

In phbuf the 4-fin inverter drives the trim node, which carries the trim bank and the 20-fin clock driver, so its edges are slow. With equal nFET and pFET fins the node fell faster than it rose, and ck, which rises when the node falls, stayed high too long. Without mismatch the duty was 50.55 percent at tt, 50.26 at ff and 51.62 at ss. On the first three mismatch seeds at ss the untrimmed duty reached 53.27 percent, with a mean near 52.4, so the mean plus three sigma would have landed near the 54 percent limit.

## Fix

The trim-node driver gets a 5-fin pFET over its 4-fin nFET. That alone moved the duty down by about 2 percent at every corner, so the clock driver goes from 10/10 to 9/11 fins (nFET/pFET), which moves it back up evenly. Without mismatch the duty was then 49.67 percent at tt, 50.02 at ss and 49.78 at ff (standalone phasegen bench). With the fix the whole ss bench of eight seeds gave 47.20 and 52.50 percent for duty_min_pct and duty_max_pct (tap buffers driven by ideal 50 percent edges; from the ring's own taps the duty is lower, see signoff/pending, duty_low). The clock driver keeps its 20 fins, so the load on the trim node and the trim step are nearly unchanged.

The duty figures come from runs of the phase generator bench (`CORNER=c python3 benches/phasegen.py`). The runs before the fix used the phbuf of commit b6f48df and those after it the phbuf of commit bf85b04, which added this note. Their exact code states and run folders were not recorded.

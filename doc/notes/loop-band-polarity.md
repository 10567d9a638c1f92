# Band lines driven with the wrong sense

The first transistor loop ran its oscillator at 2.4 GHz in place of 5 GHz at the lock code. The logic gives the band
as a thermometer with bit k high when the band is above k, while a band element of the oscillator is switched in
(adding capacitance) while its line is high. The loop deck had fed each thermometer bit to the true output of its
code buffer, so band 5 switched five elements in instead of two.

Fix: each band line now takes the complement output of its code buffer, as the oscillator bench does. A reset line
of its own code buffer was added at the same time, so the oscillator's reset arrives with the same drive as the
codes.

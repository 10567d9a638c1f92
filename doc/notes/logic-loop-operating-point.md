# Operating point of the loop at ff

The first transistor front end used `reltol=1e-4` to hold the phase integrator tight. At ff (-40 °C) the operating point then failed, with every transistor node at NaN. An operating point of the retime flop alone fails the same way at that tolerance and passes at the default.

We went back to the default tolerance. The integrator holds only the departure from N times the reference, so its node stays below a few cycles and the default tolerance keeps the phase within 0.1 ps. Results at tt with the ideal front end did not change.

The runs behind this note, the failed operating points at ff and the 0.1 ps figure among them, were not recorded. The note came in with the first commit, acc1c5c.

# Step run at ss started while the ring still settled

## Failure

The loop bench at ss on the loop-fed SAFF read model_error_pct = 31.56: the transistors recovered 3.535 ps of the
10 ps step in 8 cycles about their lock point, the model from the same state 4.65 ps. Every other figure held
(dj_pp_ps 2.069, 15 reversals judged and none wrong, no count errors).

Run: `NENFOLD_PRIORITY=2 CORNER=ss python3 benches/pll.py loop` on the working tree of commit abf5368, run folder
build/runs/ss/loop, not kept; log read in full.

## Cause

Cycle 0 of each transistor run lay 4.1 ns after the ring's release. The alignment run's reading of the ring's period
after the release, against its settled period on the same code, gave +1,393 ppm at 2.0 ns, +732 ppm at 2.5 ns and
+372 ppm at 2.8 ns: at ss the bias settles with a time constant of about 0.8 ns (design note: Alignment's first code
read before the ring settled at ss), so the ring was still running a few hundred ppm fast at cycle 0 and slowing
through the first cycles. The model, started from the run's state, ran the settled ring. The step run's phase error
at cycle 1 came 0.3 ps above the model's (-0.59 against -0.88 ps), on the threshold's other side, and the
transistors decided up once where the model decided down (decisions -+-------- against ----------). After that
decision the transistors' phase error ran 0.8 to 1.1 ps behind the model's from cycle 3 to the end, and the figure
compares a run and a model that no longer made the same decisions.

## Fix

- Cycle 0 of every transistor run now waits until the ring's period after the release lies within 100 ppm of its
  settled value, as the alignment run measures it, and the bench prints that time and the ppm left
  (cycle0_after_release_ns, cycle0_ring_ppm). At ss this puts cycle 0 6.4 ns after the release.
- The model from each run's state carries the drift that remains after the release, read on the alignment run's
  first code, so a start still inside the ring's settling is run alike by transistors and model.
- The alignment run holds its first code 0.8 ns longer, so its period is read over a whole window after the second
  fb edge at ss; two runs of the intermediate version stopped on "the alignment run's first code ends before the
  ring settles for cycle 0 of the transistor runs", which is the bench refusing, as it should, a start it could not
  place.

## Result

`NENFOLD_PRIORITY=2 CORNER=ss python3 benches/pll.py loop` on commit 4d25bc5, run folder build/runs/ss/loop (not
kept), log read in full: cycle 0 6.439 ns after the release, ring 0.3 ppm from settled; the step run's decisions
match the model's (----------), and model_error_pct = 5.448 (transistors 4.985 ps, model 4.714 ps recovered).

Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. They
worked concrete cases through it and reported the faults below, each with its failing case. The plan was fixed
before design work started and no limit was eased. A second reading of the plan and the specification, with no
simulation, added the cases S1 to S4. The last column names the test or run that covers each case today, or the
later work that will, in which case the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The frequency-count target was 64 times a power of two. At N = 13 the second 2/3 cell gives three periods
       per divider period, so the search would aim 33 % low and a locked loop would read a 50 % count error.
     - serious
     - Target 64 floor(N/4), 192 for N = 13 to 15 and 256 for N = 16, in the search and the lock detector.
     - Divider bench (``make divider``): second-cell periods per divider period at N = 13 to 16, and input edges
       per divider period. Logic test ``freq_counter`` at N = 13 and 16. Cold starts at N = 13 to 16 in the
       model bench (``lock_time_us``, row ``cold_start_lock``) and in the logic bench (cases
       ``cold_start_n13`` to ``cold_start_n16``).
   * - R2
     - Two reference cycles of proportional latency give a five-step limit cycle of 8.0 ps, 9.5 ps with code
       glitches, and lower the stability limit to about 31 MHz.
     - serious
     - The proportional term is added on the first rising reference edge after the retime flop.
     - Logic test ``pi_filter`` and logic-bench case ``proportional_latency``: the fine code moves exactly one
       reference cycle after its decision in the tracking gear. The acquisition gear and the steps of the gear
       shift apply each decision one cycle later on purpose, which keeps their crossover under the
       specification's 31 MHz (design note: Acquisition gear: crossover over 31 MHz). The model mirrors both latencies and is checked
       against the RTL slot by slot (``tests/test_model_rtl_filter.py``).
   * - R3
     - A binary band bank scaled by cscale gives 19 % overlap at ss or a 4.2 GHz floor at ff.
     - serious
     - Seven thermometer band elements of geometric size.
     - dco bench: least adjacent overlap at tt, ss and ff (row ``band_overlap``). The passive crossings run once
       outside CI, later.
   * - R4
     - An XOR detector reads duty error as skew and never sees ck270.
     - serious
     - Rising-edge pulses, an input select, 6-bit trims.
     - The detector is built on rising edges (``phdet_pulse``: early AND NOT late) with a select that rotates to
       ck90, ck180 and ck270 (``phdet``). The planted duty and skew cases come with the phasegen bench rows,
       which are not a signoff bench yet (pending).
   * - R5
     - The lock detector passes a saturated loop that slips a period every 100 cycles; a wrapping coarse code
       toggles lock forever.
     - serious
     - Lock needs a steady integral, no code at a limit and the count within one; coarse saturates; loss of lock
       on a held limit or a count-error sum beyond two.
     - Logic tests ``lock_detect`` (steady loop locks, saturated slipping loop drops lock) and ``pi_filter``
       (coarse saturates). Logic-bench cases ``dco_short_of_target`` (calibration cannot succeed: lock stays low,
       out-of-range set), ``ramp_to_coarse_limit`` (loss of lock) and ``lock_rule_code_limit``.
   * - R6
     - A 50-cycle loop run ends before a 64-cycle lock window can assert, and the whole loop on transistors
       takes near an hour a corner.
     - serious
     - Run length follows the lock window; two runs where the whole run exceeds 30 minutes.
     - The whole loop on transistors at tt (``make loop``, commit 7252bc6) took 3,036 s of CPU time to lock and
       hold for about 125 reference cycles, over 30 minutes, so CI runs the settling run and an 11-cycle transistor
       run with a 16 ps reference step after 8 cycles at every corner (``loop`` bench). The time of each run is in
       the README.
   * - R7
     - P0 drove both divbuf and the phase generator, delaying it by 2 to 4.5 degrees.
     - serious
     - divbuf takes P1, and all eight first stages are one cell with equal loads.
     - dco bench: every first stage is ``tapbuf`` loaded by one ``dummy``-sized input, and each node's lag from
       P0 is printed at weight 0 and full scale.
   * - R8
     - Read literally, the ring's taps slow stage 1 while the others speed up.
     - serious
     - Taps by node index modulo 8.
     - dco bench: each node's lag from P0 (``lag_w0_pJ_deg``, ``lag_fs_pJ_deg``) and the spacing row; the
       frequency rises with the weight code in the tuning curves.
   * - R9
     - Every code over 16 seeds at three corners would take 57 CPU hours.
     - serious
     - CI steps the 16 coarse codes at fine 0, 31, 32 and 63 over 8 seeds.
     - dco bench in CI prints its run time and steps the six codes that bound the interpolation range, chosen
       from a recorded every-code run of one seed (design note: DCO spacing error over every code). The sweep of
       every code over 32 seeds is ``make dco-sweep``; its full run is not recorded yet (pending
       ``dco_every_code_sweep``).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The main legs alone form an even loop of eight inverters. At the lowest weight the ring can hold a static
       state with even nodes low, and nothing forces it out.
     - serious
     - A reset input drives equal devices on every node and opens a supply switch that empties the ring supply.
       P0 to P3 go low, while P4 to P7 reach only about 0.35 V (open item ``dco_reset_state``).
     - dco bench: ``latch_start_ok`` at every corner, a ring started in the latched state that must oscillate
       after reset (project row ``dco_latch_start``).
   * - S2
     - N = 13 to 15 are never run on transistors, and a missed swallow in cell 1 still gives the counter its
       expected count.
     - serious
     - Count input edges per divider period on the transistor divider at N = 13, 14 and 15.
     - loop bench: the divider with its buffers at each of N = 13 to 16 at the output frequency, misses added to
       ``loop.count_errors`` at every corner.
   * - S3
     - Trims on ck90 and ck270 alone cannot correct a skew of ck180 against ck0.
     - serious
     - The same trim on ck90, ck180 and ck270, a detector select for each, matched fixed load on ck0.
     - Built: ``phasegen`` carries the same 6-bit bank on ck90, ck180 and ck270 and a bank tied to mid-scale on
       ck0, and ``phdet`` selects each of the three. The phasegen bench rows are pending.
   * - S4
     - Averaging chopped one-bit decisions leaves a dead band of about 4 degrees from comparator offset.
     - serious
     - Search each trim once in each chop state and take the mean of the two codes.
     - ``quad_cal`` searches each trim once in each chop state and takes the rounded mean, and repeats the
       three trims until no code moves (logic test ``tb_quad_cal``, logic-bench cases ``quad_cal_offset`` and
       ``quad_cal_sign_fixed``, model mirror checked trial by trial in ``tests/test_model_quad_cal.py``). The
       phasegen bench does not yet run the search on the transistor detector (pending).

Review of the first loop
------------------------

The first loop on transistors was reviewed with its benches and CI runs, and the changes to the plan were reviewed
once more with a noiseless cycle model. F1 to F10 come from the first reading and F11 to F16 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A truncated integral puts the limit cycle over 8 ps for a lock-code fraction of 0.2 to 0.8.
     - serious
     - The integral's fraction drives a first-order delta-sigma modulator into the fine code on the count clock.
     - Model bench: DJ over 64 lock-code fractions at tt, ss and ff (``dj_worst_ps``, ``dj_grid_worst_ps``).
       Loop bench: ``dj_pp_ps`` of the limit-cycle run at every corner (row ``limit_cycle_dj``), at the 1/16 grid
       point nearest the loop deck's lock code, with the model's DJ at the worst grid fraction printed beside it.
       The worst fraction itself cannot be reached by a period move of 0.0015 percent (design note: Transistor run
       off the model's worst grid fraction).
   * - F2
     - dj_pp_ps measured a start-up transient, and moved with the time step.
     - serious
     - The transistor runs start inside the model's limit cycle on the loop deck's own lock code, with the
       integral, the modulator's accumulator and the phase error of a model cycle preset, and cycle 0 placed where
       the ring's period lies within 100 ppm of its settled value after the release. dj_pp_ps is the TIE against
       T_ref/N from cycle 1 to the end of the limit-cycle run, at least one whole pattern, given only when the
       window holds reversals of both signs and the drift over whole patterns is under 0.2 ps a cycle.
     - Loop bench at every corner, which prints the drift and reversals of the window and the model's DJ over the
       same window from the run's own state. Measurement tests ``test_limit_cycle_dj_*`` in
       ``tests/test_loop_measure.py``; deck tests in ``tests/test_loop_bench.py``. The step study of the loop
       decks sets their 2.5 ps step, 1.6 ps at ff (design notes: Step study of the oscillator decks; Loop decks at ff
       stop on the time step).
   * - F3
     - loop.locked could not fail.
     - serious
     - The settling run starts 16 LSBs and 150 ps off and runs past the second count window after lock. Lock is
       judged on the flag over the last 32 cycles, the measured phase error and decisions of both signs, and
       lock_detect needs both signs in every 16-cycle part of its window.
     - Settling run at every corner. ``test_settled_lock_*`` in ``tests/test_loop_measure.py``. Logic-bench case
       ``lock_rule_decision_part`` and the planted lock-detector bugs of ``tests/logic/test_planted_bugs.py``. The
       planted stuck detector is one of the faults still to be planted (pending ``fault_logic``).
   * - F4
     - wrong_corrections passed with nothing judged.
     - serious
     - Corrections are judged on reversals, and fewer than 8 judged reversals fail.
     - ``test_reversals_*`` in ``tests/test_loop_measure.py``. Loop bench prints ``reversals_judged`` over the three
       transistor runs and gives ``wrong_corrections`` only with 8 or more.
   * - F5
     - The CI run took 104 of its 120 minutes.
     - serious
     - One slot a core for every ngspice run across benches, CI spacing codes from the every-code run, decks at
       the steps of the study, the transistor run beside the settling run, CPU seconds printed by every bench.
     - ``tests/test_slot_pool.py``. The clean-clone ``.ci/run`` time in the README and the table by bench and corner
       in the design note on CI run time.
   * - F6
     - The phase-generator bench drives ideal edges, and the trim range clips at ff.
     - serious
     - Drive from the DCO taps or a source with the ring's slew and impedance; size the trim range at ff.
     - Not built yet: the phasegen bench as a signoff bench (pending ``phasegen_bench``). Driven from the ring's own
       taps the delivered phases' untrimmed duty fails its row (pending ``duty_low``).
   * - F7
     - fb and ref missed loads.
     - serious
     - fb carries its 1.5 fF in every deck. The comparator of the phase-error detector has its own clock buffer
       (``cmpbuf``) on the reference net, which every deck with ref carries.
     - SAFF bench, divider bench and both loop decks (design note: Slow fb edge once fb carried its wire).
   * - F8
     - The SAFF bench's fb pulse was twice too long.
     - moderate
     - The SAFF bench takes fb as a 200 ps pulse through the divider's output stage and fbbuf.
     - SAFF bench at tt, ss and ff (design note: Bang-bang detector path).
   * - F9
     - The phase-error detector's wait was set from tt.
     - moderate
     - Wait set from the ss pole, bench run at ss.
     - Not built yet: the phasegen bench as a signoff bench (pending ``phasegen_bench``).
   * - F10
     - CI hid the pending list on a failure.
     - moderate
     - ``make test`` runs every step, runs signoff whole, prints ``signoff/pending`` whatever failed before, and
       exits non-zero on any failure.
     - The Makefile's ``test`` target, run by ``.ci/run``.
   * - F11
     - A count-clock modulator on the integral's fraction alone still missed the DJ row at ss.
     - serious
     - A smaller proportional term through the modulator, the carry step under mismatch bounded at 1.5 LSB, the
       tracking bandwidth checked again in the model. The gears were chosen with the model: the tracking gear's
       proportional term is a quarter LSB, not the plan's half LSB, because at half an LSB the tracking bandwidth
       left its 16 to 24 MHz range (Loop model, Gears).
     - Model bench: ``dj_worst_ps`` and ``dj_carry_ps`` (DJ beside a 1.5 LSB carry) at every corner. dco bench
       rows ``fine_carry_min`` and ``fine_carry_max``. Loop bench ``dj_pp_ps``.
   * - F12
     - A 16-cycle transistor run could not hold a whole pattern, enough reversals and a step response.
     - serious
     - The reference period moves by at most 0.0015 percent so the lock code falls on the 1/16 grid. Three runs
       side by side, each from a state of the model's limit cycle: the limit-cycle run (the model's pattern and 4
       cycles), the alternation run (the reference earlier and later on alternate cycles, 10 cycles, every
       decision reversing) and the step run (the reference 10 ps later from cycle 2 and 8 cycles of recovery).
       Their reversals are judged together.
     - Loop bench at every corner, which prints the period move, the pattern, the reversals of each run and the
       model's response from each run's state beside the transistors'. The model's worst grid fraction is not
       reached, and the model's DJ there stands beside dj_pp_ps.
   * - F13
     - The CI budget left out the fault reruns.
     - serious
     - Faults aim at short benches and are in the budget.
     - Not built yet: the faults are planted with the logic's flow (pending ``fault_*``). The CI time without
       them is in the README.
   * - F14
     - The quadrature trim ran out of range at ff.
     - serious
     - 7-bit trims at the same LSB.
     - Not built yet in the phase generator (pending ``phasegen_bench``). The RTL's ``quad_cal`` and its
       registers carry 7-bit codes.
   * - F15
     - The modulator bit could wrap the fine code.
     - serious
     - The sum saturates, and the integral carries into coarse when its integer part leaves 1 to 61.
     - Logic-bench cases ``fine_range_low_end`` and ``fine_range_high_end``; model tests
       ``test_a_lock_code_of_62_3_never_wraps_the_fine_code_to_0`` and
       ``test_the_fine_code_is_never_clipped_near_either_end``; the RTL filter against the model slot by slot.
   * - F16
     - The fine carry was not monotonic at ss in CI.
     - serious
     - The carry is measured in alternating slots that resolve about a tenth of an LSB, and f5 was resized so that
       the carry step stays between 0 and 1.5 LSB under mismatch at every corner.
     - dco bench rows ``fine_carry_min`` (min 0.2 LSB) and ``fine_carry_max`` (max 1.5 LSB) at tt, ss and ff
       (design note: DCO fine code at the f5 carry).

The smaller findings of the same review are fixed as follows. The lock detector's planted bugs halve and double
each of its spans (window, integral span, decision-sign parts, count span, slip span, limit hold), and each is
caught by ``tb_lock_detect`` (``tests/logic/test_planted_bugs.py``). The unused parser of figure lines in
``nenfold/spice.py`` and its tests are removed. The README describes the bias as the netlist draws it, a stacked
diode and a resistor with a single operating point and no start-up circuit (open item ``bias_startup``). Each note
names the run behind its figures, or says that the run was not recorded. ``phasegen_measure.read_decisions``
rejects a log with no decision line.

Review of the loop on the whole logic
-------------------------------------

The loop bench on the whole logic was reviewed with its CI runs, and the changes to the plan were reviewed once
more with a noiseless model of the tracking gear that includes a detector hysteresis. F17 to F21 come from the first
reading and F22 to F25 from the second. F20, F22 and F23 concern the coarse carry (design note: Coarse carry).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F17
     - count_errors counted t1 edges between fb edges, which the divider makes 16 whatever the loop does.
     - serious
     - Every transistor run counts oscillator edges in each reference cycle at the SAFF, the window moved half an
       oscillator period off the edges, against N.
     - ``tests/test_loop_measure.py``: a ring 0.4 percent fast or slow gives count errors, a missing edge is
       seen. Loop bench ``count_errors`` over the three transistor runs at tt, ss and ff.
   * - F18
     - The ss DJ window held the start-up slew and one reversal, and a V-shaped trace passed the drift gate.
     - serious
     - Every transistor run starts inside the model's limit cycle on the loop deck's lock code and the detector
       measured in the loop's setup. The DJ window holds one whole pattern and at least three reversals, and the
       drift is taken over whole patterns of the transistor trace.
     - ``tests/test_loop_measure.py``: a V-shaped trace with one reversal is refused. Loop bench at every corner
       prints each run's phase error at its first decision beside the model's, and ``dj_pp_ps`` beside the
       model's DJ over the same window (design note: Transistor runs started in lock).
   * - F19
     - The model's detector offset came from a SAFF bench driven unlike the loop.
     - serious
     - The flip followed how far ref's lightly loaded complement on the SAFF's second input ran ahead of ref. The SAFF now
       splits both pair inputs from ref, refbuf drives ref alone, and the detector is measured in the loop's own
       setup (the divider's fb through fbbuf, ref with its loads, the loop decks' step, ramps of one decision from
       both sides). The model and the loop bench take offset and hysteresis from there.
     - ``benches/saff_loop.py`` in the model and loop benches at tt, ss and ff (``saff_flip_from_early_ps``,
       ``saff_flip_from_late_ps``, ``saff_hysteresis_ps``); ``model_error_pct`` at every corner (design note:
       Detector threshold in the loop's setup).
   * - F20
     - A coarse carry of exactly 32 fine LSBs leaves a frequency step of -0.44 to +1.11 LSB, far over what the
       tracking gear follows.
     - serious
     - The tracking gear blends each carry over the cnt slots: the share of slots on the code before the carry falls
       by 2^-9 a cycle, so the carry error reaches the oscillator as a 512-cycle ramp that the integral follows, and
       the gear carries 7 LSB further in so that the old code's fine word holds. The coarse unit grew from 8 to 9
       fins, which brings the coarse step from about 29 to about 32 fine LSBs at every corner.
     - Model bench ``dj_carry_ps`` (project row ``dj_carry``, at most 8 ps) at tt, ss and ff through a first
       crossing of every boundary both ways on the measured table and under 8 mismatch seeds, beside
       ``dj_carry_hard_ps`` with the blend left out. Logic-bench cases ``carry_blend_29_5`` and
       ``carry_blend_31_7`` (lock held and the phase within 8 ps through two carries up and two down).
       ``tests/test_model_rtl_filter.py`` compares the RTL's blend with the model's at every cnt slot.
   * - F21
     - CI could not reach 50 minutes with two long transistor runs a corner.
     - serious
     - Three short runs side by side started in lock (cycle 0 once the ring lies within 100 ppm of its settled
       period, 3.1 ns after the release at tt and 6.4 ns at ss, against 11.5 ns before), the loop decks at a 2.5 ps
       step from their step study (1.6 ps at ff, where ngspice stops on the time step at larger steps). signoff
       starts the loop bench at ff when the first of its first eight commands ends, whatever the order listed, so
       the dco bench at tt takes the pool first and runs its range in four decks and its second stage at once, and
       the loop bench at ff then runs its fit stages and, at ff only, its alignment as decks side by side. The
       clean-clone run of 7fefe90 took 47 minutes (20,339 CPU s), against 54 and 56 for 65a7cfa and 7eb874c. With
       the coarse carry's mismatch decks and a settling run of 334 cycles, that of d87a85f took 42 minutes (18,799
       CPU s). The phase generator and the faults are not in CI yet.
     - Clean-clone ``.ci/run`` with its CPU table by bench and corner (design note: CI: bench runs too long for
       the machine).
   * - F22
     - The first carry at a boundary is not bounded.
     - serious
     - The blend needs nothing learned or measured before a carry, so a first crossing in lock is bounded like every
       other. The mismatch of the coarse bits that a carry changes is measured under the oscillator bench's 8 seeds
       at one boundary of each kind and carried to every boundary of that kind. Measuring the carry through the loop
       was weighed and left, because at the lock frequency only the boundary beside the lock code can be held on
       both sides.
     - Model bench ``dj_carry_ps`` over the 8 seeds and ``carry_error_seed_min_lsb``, ``carry_error_seed_max_lsb``;
       logic-bench case ``carry_hard_every_boundary``, which crosses all 15 boundaries with the blend left out and
       finds at each carry the excursion the model gives.
   * - F23
     - The carry tolerance of 0.6 LSB was too loose.
     - medium
     - The tolerance is the largest carry error whose TIE through a first crossing, both ways, stays under 7 ps at
       ss with the detector measured in the loop's setup, tried from 1 to 10 LSB of both signs.
     - Model bench ``carry_tolerance_lsb`` and ``dj_carry_tolerance_ps`` at ss, beside the measured
       ``carry_error_seed_min_lsb`` and ``carry_error_seed_max_lsb``.
   * - F24
     - Two 14-cycle runs could not supply the patterns and reversals their figures need.
     - serious
     - Three runs: the limit-cycle run of the model's pattern and four cycles, an alternation run of 10 cycles in
       which every decision reverses, and a step run of two cycles in lock and eight of recovery. The reversals of
       all three are pooled. The mended SAFF shows no hysteresis within 0.05 ps, so the pattern is 8 cycles.
     - ``tests/test_loop_measure.py``: a 20-cycle pattern in a 14-cycle trace is refused, pooled corrections with
       fewer than 8 reversals or one sign fail. Loop bench prints the reversals of each run and the pattern.
   * - F25
     - The CI budget did not close 50 minutes.
     - serious
     - Each bench prints its CPU seconds and time points, every ngspice run is counted with its failed attempts,
       and the budget is taken from measured rates.
     - Clean-clone ``.ci/run`` (design note: CI: bench runs too long for the machine).

The smaller findings are fixed as follows. The model document names the BSIM-CMG flicker defaults that .noise uses,
since the kit's cards carry no noise parameters. The settling run's behavioural cnt edge comes where the divider
measurement at the corner puts it after fb (237.7 ps at tt). ``doc/lock_transient_tt.png`` is drawn from the
settling run and the three transistor runs. The CI script names signoff as the machine's sign-off command.

Review of the carry blend
-------------------------

The carry blend, the count-clock crossing and the code lines were reviewed against the plan's pi_filter and code
buffer rows with the loop model at every ratio. F26 to F33 come from that reading. F29 and F31 concern the loop
bench's own measurements.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F26
     - At N = 13 to 15 the cnt slots last 4, 4 and N - 8 oscillator periods and the blender counted slots, so the
       old code dwelt on the long slot: 22 to 57 ps through one carry at N = 15 in the model.
     - serious
     - The blender adds blend × L for a slot of L periods and takes the old code when the debt passes half the
       slot, in the RTL and the model alike (design note: Count-clock crossing and the time-weighted carry blend).
     - ``tests/test_model_rtl_filter.py`` compares RTL and model at every slot with the cnt spacing of N = 13 to
       16, and a planted slot-counting blender fails it. Model bench ``dj_carry_n13_ps`` to ``dj_carry_n16_ps``
       at tt, ss and ff. Logic-bench cases ``carry_ramp_n15`` and ``carry_tolerance_n15``.
   * - F27
     - The ramp ran away at carry errors of 8 LSB or more, inside 3 sigma of the MSB kind, and dj_carry took only
       the worst of 8 seeds.
     - serious
     - The ramp holds on an edge that ends a run of four equal decisions, so a carry error beyond the integral's
       rate is followed more slowly and never runs away (the model's TIE stays bounded to 13 LSB). Each kind is
       judged at the larger of its worst seed and its mean plus or minus 3 sigma, at N = 13 to 16. The MSB kind
       does not hold 8 ps there: the slot dither of a carry error ε costs about ε LSB held for half a slot, and
       the MSB's 3-sigma error of 8 to 11 LSB takes that past 8 ps at N = 13 to 15. The new row ``dj_carry_3sigma``
       stands in the pending list with its best figure after the attempts of the design note (Coarse carry). Row
       ``dj_carry`` keeps gating its met figure, every boundary at N = 16 under the seeds, and the other 14
       boundaries hold at 3 sigma (row ``dj_carry_lower_kinds``).
     - Model bench ``dj_carry_ps`` with its worst kind, seed and N, ``dj_carry_kind0_ps`` to
       ``dj_carry_kind3_ps``, ``carry_tolerance_nN_lsb`` at every N; ``tests/test_model_carry.py`` for the
       3-sigma rule; ``tests/test_model_rtl_filter.py`` with a planted RTL whose ramp never holds.
   * - F28
     - The path from the reference-clock registers through the blend's add and select to the cnt registers had no
       margin in the first slot after the reference edge.
     - serious
     - Every value the cnt domain uses is copied flop to flop on every cnt edge and used from the next, the model's
       first_use 2. The presets hold until the second cnt edge after hold, and the loop bench's start accounting
       follows (design note: Transistor-run start on the registered crossing).
     - ``tests/logic/crossing_sta.py`` (Yosys and OpenSTA at the slow library with a 5 percent derate, in
       doc/logic.md), model rows with first_use 2 at tt, ss and ff, loop bench at every corner.
   * - F29
     - model_error_pct compared a one-sign slew on the loop deck's own gain.
     - serious
     - The step run moves the reference earlier by as much as puts fb 1.2 ps past the threshold (1.39 to 1.52 ps),
       so the decisions turn at once and turn back inside the run. model_error_pct is the largest difference of the
       recovery up to that turn, in percent of the transistors' largest excursion, against a model with the
       oscillator fit's LSB about the deck's lock code. The model's start drift at tt and ss is read on the
       alignment run and is its largest error (design note: Step run that the model can fail).
     - ``tests/test_loop_bench.py`` (one more cycle of latency 60 to 80 percent, 3 ps of hysteresis 80 to 134
       percent, the unchanged model 0); ``tests/test_model_step.py``; loop bench ``model_error_pct`` at tt, ss and
       ff.
   * - F30
     - Blend slots switched code lines of very unequal load through equal buffers, and no deck toggled a coarse
       boundary.
     - serious
     - Each coarse and fine line has a six-inverter buffer scaled to its own gate load, so the lines settle together
       with edges of 1.5 to 3.7 ps, which halved the kick. A kick deck in the model bench alternates (7, 55) with
       (8, 23) and fine 31 with 32 through the code buffers with 20 ps edges, and the model adds the measured kick
       at every such slot change (design note: Code line settling at a slot change). The dco bench ran the same deck
       until the CI time was cut, and runs it alone with ``--slot-kick``.
     - model bench ``slot_kick_ps`` and ``slot_kick_*_ps`` at tt, ss and ff; ``tests/test_slot_kick.py``;
       ``dj_carry_ps`` with the kick.
   * - F31
     - count_errors was blind at the runs' lengths.
     - serious
     - Each run also counts an error when its oscillator's mean frequency over its whole reference cycles, from its
       first and last edges inside them, is more than 0.1 percent off N times the reference. A locked run moves by
       under 0.03 percent over ten cycles (design note: Count errors below one edge).
     - ``tests/test_loop_measure.py`` (a ring 0.4 percent fast or slow over 10 cycles counts an error, a limit
       cycle with the step does not); loop bench ``count_errors`` at tt, ss and ff.
   * - F32
     - The oscillator fit accepted lock codes that the tracking gear carries from at once.
     - medium
     - The fit accepts fine 9 to 54, from pi_filter's carry points and the tracking gear's proportional term and
       headroom.
     - ``tests/test_loop_bench.py`` at 8.9, 9.0, 54.0 and 54.9.
   * - F33
     - The fine-carry rows judged the worst of 8 seeds.
     - medium
     - Both rows take the larger of the worst seed and the mean plus or minus 3 sigma. The fine legs are not
       mended, so the 3-sigma figures stand as rows of their own (``fine_carry_min_3sigma``, ``fine_carry_max_3sigma``)
       in the pending list with the model's DJ at the 3-sigma steps. ``fine_carry_max`` keeps gating the worst seed.
       ``fine_carry_min`` on the worst seed failed at tt and ff once the code buffers moved after the oscillator in
       the decks and redrew every seed's mismatch (0.14 and 0.174 LSB). Legs with a low-Vt switch, wider inputs
       and longer tails meet all four rows in the dco bench at every corner, but raise the fine LSB at the loop's
       lock code, so they are not in the netlist yet and the rows stay in the pending list (design note: DCO fine
       code at the f5 carry, Mending the worst seed).
     - dco bench ``fine_carry_min_lsb`` and ``fine_carry_max_lsb`` at tt, ss and ff beside the worst seeds;
       ``tests/test_dcobench.py``.

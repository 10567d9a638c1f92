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
       per divider period. Logic test ``freq_counter`` at N = 13 and 16. A cold start at every N waits for the
       model and the sequencer (pending).
   * - R2
     - Two reference cycles of proportional latency give a five-step limit cycle of 8.0 ps, 9.5 ps with code
       glitches, and lower the stability limit to about 31 MHz.
     - serious
     - The proportional term is added on the first rising reference edge after the retime flop.
     - Logic test ``pi_filter``: the fine code moves exactly one reference cycle after its decision. Loop run:
       the fine code against reference cycles in the lock transient. The latency sweep against the model waits
       for the model (pending).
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
       ck90, ck180 and ck270 (``phdet``). The planted duty and skew cases wait for the phasegen bench rows (pending).
   * - R5
     - The lock detector passes a saturated loop that slips a period every 100 cycles; a wrapping coarse code
       toggles lock forever.
     - serious
     - Lock needs a steady integral, no code at a limit and the count within one; coarse saturates; loss of lock
       on a held limit or a count-error sum beyond two.
     - Logic tests ``lock_detect`` (steady loop locks, saturated slipping loop drops lock) and ``pi_filter``
       (coarse saturates). The case where calibration cannot succeed waits for the search logic (pending).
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
     - dco bench in CI prints its run time. The every-code sweep over 32 seeds is a make target whose recorded
       result is later work (pending).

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
     - Not built yet: the calibration logic and the phasegen bench's trim procedure (pending).

Design review
=============

The plan was read by reviewers who had no part in it and were given only the requirements and the
plan. They worked concrete cases through it by hand and with small phase models, and reported the
faults below, each with its failing case. A second reading of the plan and the specification
added cases S1 to S5. The plan was fixed as the table says, and no requirement was eased.

"Built" means the named test or run exists and is run; "pending" means it stands in
``signoff/pending`` until the part it needs is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Band search from band 0 at ss, 105 C with data at +10%: band 0 runs at about half the
       target, where the frequency detector's pull is too weak to trip a window comparator, so the
       search keeps band 0 and never locks.
     - Blocks lock_time
     - Coarse search from band 7 down on the transition density of the recovered bits (step down
       while below 0.42), then a fine search on the frequency detector with steps both ways.
     - Model lock_time at ss and ff with +-10% data; a logic case with the ring 50% slow.
       Pending (model and logic).
   * - R2
     - Waits counted in cycles of the ring being searched last 5.9 us in the slowest band at ss;
       the search took 36 to 42 us against 40 us.
     - Eats lock_time margin
     - Every wait is budgeted in real time at its band's own frequency (24 us worst case).
     - Model lock_time prints each dwell in us; the logic bench checks the dwell counts.
       Pending (model and logic).
   * - R3
     - A 5% supply step drifted the ring 2.5% while the bang-bang path corrected 0.8% on average;
       the phase ran about 1.9 UI and slipped cycles.
     - Blocks ramp rows
     - Ring drift at most 1% for a 5% step (replica loop and tails from the constant-gm bias),
       pump step raised to 2.4%, and the ramp prints peak phase error with the step's edge.
     - VCO supply step at each corner and temperature end; ramp runs with 0, 10 ns and 1 us
       edges. Pending (model). The VCO's supply sensitivity at tt is -0.78% for -5%, from the
       block bench at one point.
   * - R4
     - The transistor lane could not settle from the state it was handed: coupling capacitors
       started 400 mV off, the channel's flight ate the settling bits, and a 1% ring error put the
       phase 0.5 UI off.
     - Blocks prbs rows
     - Transmitter at 0 V differential for the operating point; settling counted from the first
       arrival at the pads; ring started with ck2 on the first data edge; start frequency within
       0.3% with the lane's own clock loads.
     - Built: the lane prints ring_mhz beside ring_start_mhz, start_phase_ui, and the BBPD's up
       and down time over the last 16 settling bits. ``make lane-phase-offset`` starts the ring
       0.5 UI off (no error at tt). The start comes from the idle lane itself until the model
       hands it over (pending).
   * - R5
     - dbuf's delay put the frequency detector's lock point 100 ps from its boundary at ss, so it
       fired in lock and Track declared loss of lock.
     - Eats lock_time and ramp margin
     - The frequency detector samples ck1..ck4, leaving at least 300 ps either side for a dbuf
       delay of 100 to 300 ps.
     - Built: the ``dqfd`` bench sweeps the data edge against ck2 and prints the silent window with
       dbuf in front of it; the lane prints fd_events over its checked bits.
   * - R6
     - R times C2 of 5 UI smeared the proportional step over 5 UI and grew the locked dither from
       0.12 to 0.20 UI.
     - Eats prbs and ramp margin
     - C2 about 0.15 pF in total, so R times C2 is under one UI.
     - Built: the ``cp_pulse`` bench gives Vctrl's step, its settling and the VCO's frequency step
       for one pump pulse. The model's locked dither is pending.
   * - R7
     - A natural deserialiser build put even bits in dout[1,3,5,7]; LMS then gated the threshold on
       the wrong bit and raised cal_fail while no row saw it.
     - Breaks training
     - The word layout is stated: dout0 is the oldest bit and a D0 decision, eout[i] goes with
       dout[2i].
     - Built: the lane prints word_layout_errors and error_sample_violations; the fault
       ``tests/faults/deser_d0_on_ck4.patch`` clocks the D0 register on ck4 and must fail
       prbs_errors_tt.
   * - R8
     - The ends of the ladder: a top band just reaching 690 MHz needs Vctrl at 1.34 V for
       687.5 MHz, where ripple trips the window and loss of lock chatters.
     - Blocks lock_time at the ends
     - Band 7 centred at 649 MHz or above at ss, 105 C; band 0 at 598 MHz or below at ff, -40 C;
       the end bands acquire on the wide window; comparators watch C1.
     - Built: the ``vco`` bench prints the band and Vctrl that hold 562.5 and 687.5 MHz at each
       corner and temperature end. Model lock_time at those cases is pending.
   * - S1
     - No bench gave the transistor frequency detector a frequency error, so a swapped or dead
       detector passed every row.
     - Blocks acquisition on silicon
     - A transistor bench of dbuf and dqfd with PRBS7 at both signs of a small and a 20% error.
     - Built: the ``fd_pull`` bench prints the net up events per 1000 bits at +-5% and +-20%,
       and the rows fd_pull_up_5pct, fd_pull_up_20pct, fd_pull_down_5pct and fd_pull_down_20pct of
       the project's own configuration hold them to 12.5 with the right sign at every corner.
       Feeding that pull to the model is pending.
   * - S2
     - The ramp moved the ring with temperature but held the signal path, so a frozen LMS would
       pass.
     - Hides ramp errors
     - Pulse response, code steps and pump currents taken at the same temperatures and supplies as
       the band curves and interpolated through the ramp with LMS running.
     - Pending (model).
   * - S3
     - With 5% band steps, two fine steps can end short of a usable band and raise cal_fail on a
       good part.
     - False cal_fail
     - Fine search steps on until a band is kept or the ladder ends, bounded by a time-out, and the
       extra dwells are budgeted within 40 us.
     - Logic bench sweep of band centres. Pending (logic).
   * - S4
     - Locked at -40 C with C1 at 1.05 V, heating to 105 C can take C1 past the wide window.
     - Loss of lock in service
     - Total drift from -40 to 105 C with supply held to 10%; ramps that lock at each temperature
       end near each narrow-window edge.
     - Pending (VCO drift figure and model ramps).
   * - S5
     - With the host silent at power-up, cal_fail is raised and no state leads out of it.
     - Dead lane until reset
     - Bring-up continues until first lock: after cal_fail, wait for transitions, restart coarse
       search from band 7 and clear the flag on success.
     - Logic case with late data. Pending (logic).

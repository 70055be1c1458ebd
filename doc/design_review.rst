Design review
=============

The plan was read by reviewers who had no part in it and were given only the requirements and the
plan. They worked concrete cases through it by hand and with small phase models, and reported the
faults below, each with its failing case. A second reading of the plan and the specification
added cases S1 to S5. The first transistor lane was then read against the plan's next stage (logic,
model, hand-over and run budget), which added L1 to L8, and design work found D1 and D2. The lane
that trains itself was then rerun in a fresh clone and read as a designer reads it, which added M1
to M7. The lane with the drawn VCO was read the same way and run at combinations of the
specification's supply, temperature and passives that the three corners left out, which added N1
to N10 and the corners ``ss_lowrc`` and ``ff_hot``. The plan was fixed as the table says, and no
requirement was eased.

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
     - Built: ``model`` (row lock_time) at every corner with +-10% data; logic case
       ``slow_start`` with the ring 50% slow.
   * - R2
     - Waits counted in cycles of the ring being searched last 5.9 us in the slowest band at ss;
       the search took 36 to 42 us against 40 us.
     - Eats lock_time margin
     - Every wait is budgeted in real time at its band's own frequency (24 us worst case).
     - Built: ``model`` logs each dwell in us and prints the longest; the logic bench checks
       that every fine dwell lasts 3 us in real time.
   * - R3
     - A 5% supply step drifted the ring 2.5% while the bang-bang path corrected 0.8% on average;
       the phase ran about 1.9 UI and slipped cycles.
     - Blocks ramp rows
     - Ring drift at most 1% for a 5% step (replica loop and tails from the constant-gm bias),
       pump step raised to 2.4%, and the ramp prints peak phase error with the step's edge.
     - Built: row ``vco_supply_step`` of ``vco_drift`` at every corner (met since the ring's own
       rail, 0.14 to 0.48% in the fresh-clone run of commit 4b7707a); ``model`` prints the ramp's
       peak phase error with the 10 ns edge, and ``make ramp-edges`` runs 0 and 1 us.
   * - R4
     - The transistor lane could not settle from the state it was handed: coupling capacitors
       started 400 mV off, the channel's flight ate the settling bits, and a 1% ring error put the
       phase 0.5 UI off.
     - Blocks prbs rows
     - Transmitter at 0 V differential for the operating point; settling counted from the first
       arrival at the pads; ring started with ck2 on the first data edge; start frequency within
       0.3% with the lane's own clock loads.
     - Built: the lane starts from the model's hand-over and prints ring_model_mhz beside
       ring_start_mhz, start_phase_ui, and the BBPD's up and down time over the last 16 settling
       bits. ``make lane-phase-offset`` starts the ring 0.5 UI off and ``make lane-vctrl-offset``
       hands C1 over 1% off.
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
       for one pump pulse; the ``model`` bench prints the loop model's locked dither.
   * - R7
     - A natural deserialiser build put even bits in dout[1,3,5,7]; LMS then gated the threshold on
       the wrong bit and raised cal_fail while no row saw it.
     - Breaks training
     - The word layout is stated: dout0 is the oldest bit and a D0 decision, eout[i] goes with
       dout[2i].
     - Built: the lane prints word_layout_errors and error_sample_violations; the fault
       ``tests/faults/deser_d0_on_ck4.patch`` clocks the D0 register on ck4 and must fail the
       ``deser`` bench's word check (row deser_word_errors).
   * - R8
     - The ends of the ladder: a top band just reaching 690 MHz needs Vctrl at 1.34 V for
       687.5 MHz, where ripple trips the window and loss of lock chatters.
     - Blocks lock_time at the ends
     - Band 7 centred at 649 MHz or above at ss, 105 C; band 0 at 598 MHz or below at ff, -40 C;
       the end bands acquire on the wide window; comparators watch C1.
     - Built: the ``vco`` bench prints the band and Vctrl that hold 562.5 and 687.5 MHz at each
       corner and temperature end; ``model`` at ss (105 C, +10%) and ff (-40 C, -10%), and
       the logic cases ``ladder_top`` and ``ladder_bottom``.
   * - S1
     - No bench gave the transistor frequency detector a frequency error, so a swapped or dead
       detector passed every row.
     - Blocks acquisition on silicon
     - A transistor bench of dbuf and dqfd with PRBS7 at both signs of a small and a 20% error.
     - Built: the ``fd_pull`` bench prints the net up events per 1000 bits at +-5% and +-20%,
       and the rows fd_pull_up_5pct, fd_pull_up_20pct, fd_pull_down_5pct and fd_pull_down_20pct of
       the project's own configuration hold them to 12.5 with the right sign at every corner.
       The model takes its pull from the same decks, and the fault
       ``tests/faults/dqfd_outputs_swapped.patch`` must fail lock_time.
   * - S2
     - The ramp moved the ring with temperature but held the signal path, so a frozen LMS would
       pass.
     - Hides ramp errors
     - Pulse response, code steps and pump currents taken at the same temperatures and supplies as
       the band curves and interpolated through the ramp with LMS running.
     - Built: ``model`` takes for the ramp pulse responses, tap and threshold steps, the threshold at code 0,
       front-end noise and the four pump currents at the corner, at -40 and 105 C on its supply
       and at the supply that the ramp's step goes to at its temperature, and the trained band's
       curves over the grid of those temperatures and supplies (the other bands follow its drift). The loop model blends all of
       them with one set of weights as the schedule moves, while LMS runs. R, C1 and C2 are passives
       and stay at the corner. The other
       benches take every figure at the corner alone.
   * - S3
     - With 5% band steps, two fine steps can end short of a usable band and raise cal_fail on a
       good part.
     - False cal_fail
     - Fine search steps on until a band is kept or the ladder ends, bounded by a time-out, and the
       extra dwells are budgeted within 40 us.
     - Built: logic cases ``band_sweep_a`` to ``band_sweep_c``.
   * - S4
     - Locked at -40 C with C1 at 1.05 V, heating to 105 C can take C1 past the wide window.
     - Loss of lock in service
     - Total drift from -40 to 105 C with supply held to 10%; ramps that lock at each temperature
       end near each narrow-window edge.
     - Built: rows ``vco_drift_heat`` and ``vco_drift_span``, and ``make ramp-temperature-ends``
       (not in CI), which locks the ramp at -40 or 105 C with the data rate set so that the trained
       band, held by the override register, has C1 20 mV inside the low or high edge of the narrow
       window, then crosses to the other end. At tt all four cases ran with no error, band change
       or loss of lock; heated from -40 C near the high edge, C1 reached 1.099 V, past the narrow
       window and inside the wide one (cases outside CI, S4).
   * - S5
     - With the host silent at power-up, cal_fail is raised and no state leads out of it.
     - Dead lane until reset
     - Bring-up continues until first lock: after cal_fail, wait for transitions, restart coarse
       search from band 7 and clear the flag on success.
     - Built: logic case ``late_data`` (data 1 ms after power-up).
   * - L1
     - At tt the CTLE's first post-cursor is -17 mV (-23 mV at ss): it over-equalises, so the
       unsigned tap at code 16 added about 105 mV of ISI and LMS would pin it at code 0.
     - Blocks logic_failures and the ramp rows
     - A signed tap: ``tap_sign`` steers the tap current into a crossed copy of the tap pair, and
       LMS trains the tap through zero.
     - The lane prints the fitted cursors at the CTLE and the summer (``ctle_post1_mv``,
       ``summer_post1_mv``); the logic case ``negative_tap`` trains a negative tap on the tt
       parameters with cal_fail low.
   * - L2
     - The threshold trains to the main cursor (243 mV at tt, 325 mV at ss), beyond the threshold
       DAC's 260 mV full scale at ss.
     - Blocks logic_failures at ss
     - Threshold full scale at least 4/3 of the largest main cursor.
     - The ``model`` bench prints the trained codes and their room to each end (``thr_room_top``,
       ``thr_room_bottom``, ``tap_room``) at every corner.
   * - L3
     - After a training failure the search restarted and re-selected the band on every time-out,
       clearing cal_fail each time.
     - Breaks logic_cal_fail and ramp_band_changes
     - Only a search failure restarts bring-up; a training failure holds its end code, tracks and
       keeps cal_fail and the band until reset or a register write.
     - Logic case ``cannot_train``, run for three time-outs; case ``late_data`` still locks.
   * - L4
     - The summer outputs dip after each sampling edge while the StrongARMs resolve, so an eye read
       at the edge hides a third of it and a model with idle slicers reads no dip at all.
     - Blocks eye_agreement
     - The model's pulse responses are taken with the slicers clocked at the lane's phases; both
       eyes are read as the worst over the slicer's aperture.
     - The lane prints ``eye_edge_mv``, ``eye_aperture_mv``, ``eye_dip_pct`` and
       ``eye_agreement_pct``. The aperture reaches from 97 ps before the ck0 edge to 39 ps after
       it, and most of the dip over it lies before the edge, where the eye falls with the pulse's
       own slope and the model's eye falls too. ``eye_kick_dip_pct`` is the fall after the edge,
       where the kickback lands: 5.7% at tt, 0.6% at ss and 2.4% at ff in the fresh-clone CI run
       at 03:00 UTC on 2026-12-21 (schematic), against 15%. The model reads both summers' decisions
       and samples edges on the CTLE output; its aperture eye is within 5.9% of the lane's at tt,
       15.6% at ss and 0.5% at ff in that run (1.7, 2.6 and 0.3% in the run of 2026-12-20, where ss
       was handed tap 0 instead of -1 and its lane dithered less).
   * - L5
     - CI took 43 to 48 minutes, and the R7 fault reran the whole tt lane.
     - Misses the 30-minute aim
     - The R7 fault fails the ``deser`` bench's word check; the lane starts from the model with one
       idle run; command benches run their decks in parallel; the channel is a rational fit behind
       a lossless line.
     - CI prints each bench's wall time (``.ci/walltimes.py``). The fresh-clone run at 03:00 UTC
       on 2026-12-21 (commit d1e0473) took 29 minutes 46 seconds against the 30-minute aim (29:58
       at 02:24 UTC, 41 minutes the day before, 76 before the cheaper decks): the spec group took
       25.1 minutes with the cores busy throughout (215 CPU-minutes in all) and the faults 3.9
       after it, so the aim holds by seconds. Its wall times under that load: lane 12.4 to 14.7
       minutes a corner, ramp 13 to 18, model 10, acquire 8, the frequency-detector fault 3.8.
       The levers of that run: the other benches' block decks run at a lower priority than the
       lane's; the DQFD window scan starts at the detector's 300 ps budget; KLU in the dqfd,
       fd_pull, threshold and aperture decks; the band curves in two decks a condition; no +20%
       frequency-detector deck where the data come at the nominal rate; the vco and slicer row
       benches read less time (design failures, model decks, slicer and vco). Run alone at tt, the
       block decks of one command bench cost 400 to 420 CPU seconds and a lane's transistor run
       543 CPU seconds.
   * - L6
     - The VCO bench fed the ring from an ideal 20 uA source with 40 fF on every phase.
     - Blocks the hand-over and the drift rows
     - Every VCO deck takes its current from ``bias`` and carries the lane's clock loads (wire loads
       of the lane and the consumers' gate charge, equal to the real blocks within 0.001%).
     - ``vco_drift`` rows at every corner; the lane prints ``ring_model_error_pct``.
   * - L7
     - The lane's own search started band 3 everywhere, a start the sequencer would not choose.
     - Lane figures from a start never handed over
     - The lane starts from the band, codes and C1 voltage of the logic's run on the model.
     - The lane writes ``handover.json`` and prints the band, codes and start voltage.
   * - L8
     - Five netlists are written by programs.
     - Style
     - Hand-written netlists with block-named subcircuits.
     - Built: ``make netlist-check`` (netgen, each hand-written netlist equal to the flat netlist it
       replaced, for ``vco``, ``deser``, ``dqfd``, ``bbpd`` and ``cp``); the generators and the
       benches they wrote are gone, and the benches of the four blocks read the same figures at tt
       to every printed digit before and after.
   * - M1
     - The block decks of a corner ran four times in CI, once in each of ``acquire``, ``model``,
       ``ramp`` and ``lane``, and the DQFD fault reran ``acquire`` at every corner. A run that took
       30 minutes on one machine took 91 on another of the same kind (546 CPU-minutes), within 30
       minutes of CI's limit before the flow and the drawn VCO are added.
     - Leaves no CI time for the flow and the drawn VCO
     - One ``model`` bench a corner runs acquisition's decks and acquisition from +-10% first, then
       the rest of the set, training with the BER estimate, the ramp's condition decks and the
       ramp. A case that does not lock prints the 80 us time-out as its lock time and ends the
       bench there. CI reads each bench run's CPU seconds from ``/proc`` beside ``signoff`` and
       prints them with the wall times and their sum.
     - Built: CI prints each bench run's wall time and CPU seconds and their sum
       (``.ci/cpu_watch.py``, ``.ci/walltimes.py``). In the fresh-clone run at 07:07 UTC on
       2026-12-21 (commit 3eeacc1) the whole of CI took 45 minutes and 326 CPU-minutes on 8 cores:
       ``model`` 110 and ``lane`` 101 over the three corners, the DQFD fault 43 (it stops after
       acquisition's decks, which are 0.9 of a deck set, not the half planned), ``fd_pull`` 32.
       With ``ring_reg`` in, the run at 11:37 UTC took 53 minutes and 372 CPU-minutes. The
       30-minute aim is pending (``ci-time``).
   * - M2
     - The logic bench's stand-in parameters carried typed-in first-cut figures (a threshold step of
       4.1 mV against 9.4 mV), so the threshold trained to codes 59 and 60 of 63 while the model at
       tt trained to 22.
     - A false cal_fail one step away
     - The stand-in is copied from a ``model`` run at tt by ``tests/cases/make_params_tt.py``
       (``make standin``), which names the run. Every case that trains checks that its codes sit in
       the middle half of each DAC.
     - Built: the logic bench prints each case's codes and their distance to both ends of each DAC;
       on the stand-in written from the tt run with the ring's rail and the edges' lead, the cases
       train the threshold to 23 and the tap to -2 or -3 (fresh-clone run at 11:37 UTC).
   * - M3
     - ck4 comes 38 to 50 ps early against half a period after ck0, and ck2 and ck6 lead their
       quarter places by 54 to 76 ps, from unequal clock loads.
     - Odd bits sampled early, an accidental edge lead
     - ck4 carries ck0's load through a clock-only slicer whose inputs sit on the rails and a 3.1 fF
       MIM trim. The edges' lead is a design value of 60 ps, set by the edge phases' lighter loads,
       and the loop model samples with it; the model's best lead, about 130 ps, would need an edge
       clock interpolated between ring phases, because a lead of buffer delay scales with the
       corner.
     - Built: ``lane`` prints ``ck4_skew_ps``, ``ck6_skew_ps`` and ``edge_lead_ps``, held by the
       rows ``ck4_skew`` and ``ck6_skew`` (within 10 ps) and ``edge_lead`` (45 to 75 ps) at every
       corner: -0.1, -0.5 and -1.4 ps for ck4, -3.2, -4.2 and -3.6 ps for ck6 and 61.6, 71.2 and
       53.9 ps of lead at tt, ss and ff in the fresh-clone run at 11:37 UTC on 2026-12-21
       (schematic), with the odd summer's eye over the aperture at 377, 449 and 243 mV. The longer
       lead is a design option in the datasheet. On the drawn VCO ck4's trim is now 6.3 fF and ck6
       has one of its own (N6).
   * - M4
     - With data beyond the ladder's reach, each retry swept the ladder again without a pause (about
       87 band changes in 300 us on the model), and software could not count the retries.
     - Needless activity, no visibility
     - A back-off between retries that doubles from 2 windows to 1000 (about 1 ms), spent in band 0,
       with cal_fail held and the retries counted at register address 7.
     - Built: logic case ``search_backoff`` (waits of 2, 4, ... 512 windows and then the cap, the
       count read back, cal_fail held); the reset test reads the new register.
   * - M5
     - The lane's eye is read at each bit's own instant while its clock dithers 113 to 206 ps peak to
       peak, the model's at one phase, so the agreement at ss moved from 2.6% to 15.6% when the tap
       moved one code.
     - Blocks eye_agreement at ss
     - The model reads its eye at the lane's own sampling instants, bit by bit, over the same
       aperture offsets; the one-phase figure and the model's dither beside the lane's
       time-interval error stay printed.
     - Built: ``lane`` prints ``eye_agreement_pct`` from the instants and
       ``eye_agreement_one_phase_pct`` at every corner: 7.5 and 5.9% (tt), 15.6 and 15.6% (ss, the
       row), 0.1 and 0.5% (ff) in the fresh-clone run at 07:07 UTC on 2026-12-21 (model and
       schematic), with ``tie_pp_ps`` of 188, 206 and 113 ps beside ``model_dither_pp_ps`` of 157,
       152 and 133 ps. With the odd half on time and the edges' lead in the model, the run at 11:37
       UTC gives 2.2 and 0.04% (tt), 13.1 and 6.1% (ss) and 3.6 and 3.1% (ff).
   * - M6
     - The bathtub spanned one UI centred on the sampling instant, which sits nearer one crossing,
       so one wall was left off the plot.
     - Misleading plot
     - The plot runs from crossing to crossing around the sampling instant.
     - Built: ``doc/plots.py bathtub``; the README's plot is drawn from the ``model`` bench at tt of
       the fresh-clone run at 11:37 UTC on 2026-12-21.
   * - M7
     - A 5% supply step moves the ring 1.17 to 1.63% against 1%, and an ideal 1.5 V rail for the
       ring core gives 0.12%, so the row can be met.
     - Blocks vco_supply_step at a release
     - ``ring_reg``, a 1.55 V regulator for the ring core, its replica bias and its band-switch
       drive, with 50 pF of its own MIM and a reference from its own ``bias`` current on a pnp; the
       buffers stay on vdd.
     - Built: ``vco_supply_step`` 0.54% (tt), 0.71% (ss) and 0.49% (ff) against 1% in the
       fresh-clone run at 11:37 UTC on 2026-12-21 (schematic), with the drift rows and the VCO's
       reach rows still met. The ``ring_reg`` bench steps the band between 0 and 7 under the real
       ring and holds the rows ``ring_reg_dropout`` and ``ring_reg_band_settle``: dropout margins of
       35.5, 47.8 and 24.6 mV and settling in 119, 151 and 98 ns in the same run.
   * - D1
     - With noise and no slicer offset, an idle line toggles the data slicers like data, and the
       sequencer locked on noise at band 7.
     - False lock on an idle line
     - Data count as present only when one even sample in sixteen is a 1 above the error
       threshold; the threshold starts at code 16.
     - Logic case ``late_data``.
   * - D2
     - The bias reference stayed near 1.4 uA below about -10 C after a 1 us supply ramp: its start-up
       device tied the PMOS gate to the NMOS gate, and at cold the shut-off device never overcame
       the pull-up.
     - Dead lane at cold
     - The start-up device pulls the PMOS gates to ground until the core conducts.
     - Row ``bias_start`` of the project's configuration at -40 and 105 C at every corner.
   * - N1
     - At ff, 105 C and 1.71 V with low passives (``ff_hot``) the threshold DAC steps 18.7 mV a
       code, so its start code 16 put the error threshold near 282 mV, above every summer level.
       The sequencer counts data as present only when error samples of ones reach the threshold, so
       it never saw data and waited in band 0; ``lock_time`` read its 80 us time-out.
     - Dead lane at a corner of the specification's ranges
     - While the LMS is off (coarse and fine search, acquire, wait for data) the logic holds the
       threshold at detect code 5 and the tap at 0, and training starts from there. Code 5 lies
       from 43 mV (ss, -40 C, where code 0 sits at +7 mV) to 83 mV (``ff_hot``), above 24 mV of
       error slicer offset with 19 mV left for the front end's, and at 107 mV with that offset the
       other way, the smallest main cursor of the thinnest stress case and well below that of
       ``ff_hot`` itself (about 190 mV). The loop model's summers and error slicer
       carry input offsets that a case sets.
     - Built: every row at ``ff_hot``; logic cases with a still and a noisy idle line at +24 and
       -24 mV of error slicer offset on the stand-ins from tt, ``ff_hot`` and ss at -40 C (none
       declares data), and lock cases on the ``ff_hot`` and ss at -40 C stand-ins.
       In the fresh-clone run at 03:05 UTC on 2026-12-22 (commit 147e076) the lane at ``ff_hot``
       read 0 errors in 127 checked bits with a 201 mV eye (schematic, VCO extracted), and lock
       took 18.4 us there (model); the logic bench ran 28 cases with none failed.
   * - N2
     - At ss, 105 C and 1.71 V with low passives (``ss_lowrc``) a 5% supply step moved the ring
       1.89% against 1%. The rail's set point is the pnp's voltage plus the constant-gm current
       through a resistor, which goes as 1/(uCox R), so the rail sat at 1.575 V and the pass
       device ran out of headroom. The dropout row read 20.6 mV and passed, because it measured how
       far vdd could fall before the rail fell 1% below its own level at 1.71 V, which a rail
       already in dropout also passes.
     - Blocks vco_supply_step at a corner of the specification's ranges
     - ``ring_reg`` takes its set point from a bandgap core of its own (a Delta-V_BE of eight pnps
       over res_high_po, about 1.14 V, with its own start-up), so the rail no longer rises with low
       resistors; it sits at 1.47 to 1.53 V at 1.71 V and 105 C, leaving the pass device 0.18 to
       0.24 V. Most of what was left of the step at ``ss_lowrc`` came through ``ib_vco``: the
       ``bias`` core's PMOS needed 1.45 V of gate drive there and pushed its NMOS into triode below
       1.7 V, so the core PMOS and every output mirror are three times as wide.
     - Built: ``vco_supply_step`` and ``ring_reg_dropout`` at all five corners. The dropout margin
       is now read as the supply at which the rail's sensitivity to vdd reaches 0.25, against
       1.71 V, sweeping down from 1.89 V at band 7 on 1.35 V and at the bands that hold 625 MHz on
       0.9 V, at -40 and 105 C; a rail in dropout at 1.71 V reads negative, and a sweep with no
       crossing fails the bench.
       In the same run the supply step read 0.48% at ``ss_lowrc`` and 0.14 to 0.39% elsewhere, and
       the dropout margin 15.9 to 93.0 mV (schematic, VCO extracted). The rail's span from -40 to
       105 C, a new row since the reference changed, reads 38.5 mV at ff against 25 mV and is
       pending with its attempts; the start-up after a 1 us ramp leaves the rail within 0.25 mV.
   * - N3
     - ``ring_reg`` was judged stable from two band steps that settle without ringing; no loop gain
       was taken, and its load moves about twofold between band 0 at the low clamp and band 7 at
       the high clamp.
     - Unproven stability
     - The feedback tap comes out as a pair of ports, and the bench breaks the loop there with
       Tian's probe and the real VCO as load, at both load extremes.
     - Built: ``ring_reg`` has the ports ``fb`` and ``fbg``, joined by every instance, and the
       ``ring_reg_loop`` bench breaks the loop there with Tian's probe, the extracted VCO fed by
       ``bias`` as load, band 0 at 0.30 V and band 7 at 1.55 V on Vctrl (outside every corner's
       clamps). Row ``ring_reg_phase_margin`` (at least 45 degrees at every corner, the project's
       own configuration): 67.4, 76.3, 64.7, 74.8 and 82.5 degrees at tt, ss, ff, ss_lowrc and
       ff_hot (``signoff sim``, 2026-12-22, schematic rail, VCO extracted), so the regulator was
       not changed.
   * - N4
     - The drawn VCO's own row is held pending for a tool reason that does not hold: a copy of the
       configuration that listed the VCO alone, its deck including the reference and the rail,
       was judged met on the extracted ring at 800.6 MHz.
     - A pending row that can be met
     - The analog configuration lists the drawn VCO alone; its bench's deck includes the
       schematics of ``bias`` and ``ring_reg``, which signoff inlines, and every figure of it says
       so. The deck runs the one point the row reads, band 7 at 1.35 V, where the project's
       ``vco`` bench runs the whole band table.
     - Built: ``signoff run signoff/vco.toml`` in CI (README, Results). At tt the bench read
       783.6 MHz at -40 C, against 783.6 MHz from the whole table (``signoff sim``, 2026-12-22).
   * - N5
     - Data 10% slow that start 1 us into the first coarse window lock 42.0 us after they arrive,
       and every retry doubles the back-off even when the search ended because the data went
       away.
     - Eats lock_time for late data
     - A coarse window in which data first appear restarts; the back-off doubles only after a
       search that had data throughout and still failed.
     - Built: logic cases ``late_first_window_quarter_plus10`` to
       ``late_first_window_three_quarters_minus10`` (data a quarter, a half and three quarters into
       the first coarse window at +10% and -10%) on the tt stand-in, the same six with the prefix
       ``ff_hot_`` and ``ss_cold_`` on those stand-ins, and ``bursts_minus10``,
       ``ff_hot_bursts_minus10`` and ``ss_cold_bursts_minus10`` (four bursts of 5 us with 7 us
       gaps before steady data 10% slow). In the logic bench of 2026-12-22 they lock 7.8 to
       19.2 us after the data arrive and 17.5 to 19.5 us after the steady data. Run the same day
       on the sequencer before the fix, data 10% slow that arrive half and three quarters into
       the first window locked 40.7 and 42.0 us after them, and the doubled waits held back the
       third burst's search and left the fourth burst without one.
   * - N6
     - On the drawn VCO ck6 comes 7.7 to 8.7 ps early against half a period after ck2, and ck6's
       own lead on its three-quarter place is not held (79 ps at ss).
     - Eats the skew rows' margin
     - A kit capacitor on ck6 alone (and ck4 if needed) until both sit within 5 ps at tt, ss and
       ff; the lead row reads ck2 and ck6 each against its own place.
     - Built: a 5.6 fF MIM trim on ck6, and ck4's trim from 3.1 to 6.3 fF, sized on an idle deck of
       the whole lane (design failures, Clock trims on the drawn ring). The lane prints
       ``edge_lead_ck6_ps``, held by the row ``edge_lead_ck6`` (45 to 75 ps at every corner) beside
       ``edge_lead``, ``ck4_skew`` and ``ck6_skew``. The five corners' figures are in the README,
       from the fresh-clone run it names.
   * - N7
     - Two pending entries are not unmet figures (``edge-lead``, ``crossed-vco-band0``), and the
       crossings left out of the corners were last run before the rail and the drawn VCO. A lane at
       ss, -40 C and 1.71 V read an edge lead of 80.4 ps against 75.
     - Stale records
     - The longer lead goes to the datasheet as a design option, ``crossed-vco-band0`` closes with
       its cause (the constant-gm current 1.5 times higher with low resistors at ss), and the
       crossings are rerun with the lane on the drawn ring.
     - Built: the longer lead is a design option in the datasheet (Clock phases), with its reason.
       The crossings slow and cold and fast and cold, both at 1.71 V, were rerun with ``make
       crossed-corners`` and the lane at each (Crossed corners). ``crossed-vco-band0`` closed with
       its cause: ``bias`` gives the VCO 23.9 against 15.6 uA at -40 C (``ss_lowrc`` against ss),
       so band 0 at 0.9 V runs at 609 MHz there, and ``ss_lowrc`` is a sign-off corner where lock
       and the lane hold. The lead at slow and cold is not mended: a trim on ck2 brought it from
       81 to 71 ps but cost the odd summer's eye and the model's agreement at ``ss_lowrc`` (20.9%
       against 20%), so it was taken out, and ``crossed-edge-lead`` stands in the pending list with
       that reason.
   * - N8
     - The README's figures came from a run that did not pass (commit dd1ae9d).
     - Misleading record
     - The README's table and the datasheet come from one green fresh-clone run and name its
       commit.
     - Built: the README's table and the datasheet name one green fresh-clone run with the flow in
       it, at 19:41 UTC on 2026-12-22 (commit 4b7707a), five corners.
   * - N9
     - Five corners and the flow would cost about 297 CPU-minutes on the machine of the review
       against an aim of 260, and CI's limit is 120 minutes on whatever machine runs it. The DQFD
       fault reran the ``model`` bench's acquisition at every corner, and 8 of the ramp's 28
       condition decks ran at a supply the ramp never reaches, outside the specification at four
       corners.
     - Blocks CI within its limit
     - The DQFD fault fails ``lock_time_tt``, a row of the project's own configuration on
       ``model.lock_time_us`` at tt alone. The ramp's decks run at the corner's supply and the
       supply its step goes to, from one rule that the ramp's schedule shares (20 decks at tt
       where there were 28, the same figures, 113 CPU seconds less).
     - Built: CI prints each bench run's wall time and CPU seconds, and every ngspice run of the
       Python benches waits for one of as many slots as there are cores. The fresh-clone run at
       14:50 UTC on 2026-12-22 (commit 733b42b, five corners with the flow) took 611.1
       CPU-minutes, 1.29 times the 472.9 of commit de160fe's run on the same machine of the slower
       kind, against the 1.5 of the budget; the run at 19:41 UTC (commit 4b7707a) took 230.3
       CPU-minutes and 31.4 minutes of wall time on a machine of the faster kind, 1.29 times the
       179 of de160fe's run on another machine of that kind (README, CI time). The
       specification's 30-minute aim stays pending (``ci-time``).
   * - N10
     - Row 5 read a bench with ideal bias and a 1.0 V common mode. With the lane's, the boost at
       ``ss_lowrc`` is under 7 dB.
     - Misleading record
     - The README names the bench's conditions and lists the miss.
     - Pending: ``ctle-boost-lane``.

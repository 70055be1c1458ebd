# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
block benches at tt unless the entry says otherwise.

## Channel

- **The ngspice ladder's pulse ran 120 ps early and its first post-cursor was 8% of the peak high.**
  The dielectric branches lowered the line's capacitance at high frequency, while the reference
  model kept a constant permittivity with a constant loss tangent, which is not causal. The
  reference now uses a wideband Debye permittivity, and the ladder is fitted on both its
  conductance and its susceptance.
- **The ladder's precursor stayed 5% of the peak above the FFT's with 50 ps sections.**
  The LC sections' own dispersion near their cut-off. Sections are now 30 ps long and the
  branches are fitted up to 12 GHz.

- **Two cheaper ladders failed.** Loss networks every 15 sections instead of every 3 kept the pulse
  within its check but made a 5 ns run of the lane 66% slower: the larger lumps forced more and
  rejected time steps. Lossless T lines for the stretches between loss networks stopped with
  "timestep too small" for 6 and 15 sections a stretch (30 ran). The ladder keeps its 30 ps LC
  sections and a loss network every 3; only its branch count fell (see Lane bench).
- **The first rational fit missed the precursor by up to 4.6% of the peak.** It fitted all of
  one leg's S-parameters behind the lossless line with scikit-rf's VectorFitting (28 poles), and
  the FFT of the fitted S21 was checked in Python. The host line's impedance rises well above the
  lossless line's below 100 MHz, so its S11 held the transmitter end's reflection a round trip
  early. No causal fit can hold that, and with shared poles S21 paid for it. We now move that part
  of S11 a round trip late (the transmitter is matched, so the pads never see it) and fit with our
  own weights, S21 first.
- **A fit up to 20 GHz made ngspice reject time steps.** Its poles reached 19 GHz. A 74-bit PRBS7
  deck at the lane's 20 ps step took 4742 time points, 758 of them rejected (the ladder took
  3190), and a 20 ns PRBS7 run of the lane at tt was only 8% faster than with the ladder. The fit
  now stops at 5 GHz, its fastest pole is at 4.5 GHz, and no step is rejected.
- **With the bulk delay taken at the top of a 3 GHz fit range, the fitted pulse peak was 4% high.**
  Above that frequency what the bulk line leaves has to lead, which a causal fit cannot follow:
  its S21 rose to 0.07 at 4 GHz and 0.15 at 10 GHz, where the channel passes less than 0.005. The
  bulk delay is now taken at 20 GHz whatever the fit's range, and the fit stays within 0.003 of
  S21 from 10 MHz to 10 GHz.

## Lane bench

- **The first idle run of the whole lane took over 3 minutes for 18 ns.** The channel ladder
  makes the matrix large and sparse, and the time step was held at 5 ps. The decks use KLU and let
  the step grow to 20 ps, which made a 3 ns run 2.6 times faster.
- **The lane's eye at ss moved from 455 to 406 mV when four netlists were rewritten by hand into
  netgen-equal subcircuits.** Lanes at ss on commit 8da06d3 (flat netlists) and da49c1c (the hand
  netlists alone) on 2026-12-22 (`signoff sim ... lane --corner ss`) had the same hand-over, the
  same idle ring (624.309 MHz) and the same saved nodes at the start, but the BBPD's up output
  parted 2.3 ns after the first bit reached the pads and clk_word 7.4 ns after it. So the operating
  point left the BBPD's and the deserialiser's flops in other power-up states: ngspice's Newton
  path to a bistable node depends on the order of the nodes, which the hierarchy changed. The
  bang-bang loop then took another path (time-interval error 196 against 142 ps), and the eye at
  the sampling edge read 540 against 566 mV. At tt and the other corners the lane read as before.
  Both are valid power-ups, and the row holds with either. A short lane shows one power-up only,
  so a move of this size at one corner is within the lane's scatter. Nothing was changed.

## bias

- **The reference stayed near 1.4 uA at -40 C after a 1 us supply ramp** (tt and ss, below about
  -10 C). The start-up device pulled the PMOS gate onto the NMOS gate, and at cold the shut-off
  device never overcame the weak pull-up, so start-up held the core in a low state. The start-up
  device now pulls the PMOS gates to ground until the core conducts: 16.7 uA at tt, -40 C and
  20.15 uA at 27 C, as before.
- **At ss, 105 C and 1.71 V with low passives the core lost its current as the supply fell.** A
  5% step down from 1.71 V moved the ring 1.49% against the 1% row, 0.96 of 1.14% of it through
  `ib_vco` (ring on its rail at 27 C, band 2 on 0.9 V, with `bias` alone on the lower supply;
  transient decks). The low resistors raise the core current to about 29 uA, and the PMOS diode
  of W = 8 then needed 1.45 V of gate drive, which left XMN2 0.32 V of drain voltage at 1.89 V and
  0.12 V at 1.63 V, in triode. The core PMOS and every output mirror are now three times as wide at
  the same length, so the PMOS gate sits 0.2 V higher and the load diode of `ib_vco` moves 1.1 mV
  instead of 6.3 mV from 1.71 to 1.63 V at 105 C (DC, ss_lowrc).

## rx_term

- **The operating point did not converge with the ESD diodes in.** The kit gives these diodes a
  series resistance of about 1e-11 ohm, which leaves microamps of rounding error on the pads. The
  instances take `rs_int=0`, as the kit's own ESD wrapper does.

## dbuf

- **The delay was 310 to 400 ps.** The converter's output slewed at about 100 uA into 20 fF. One
  limiter stage now feeds a converter with a 300 uA tail and 2x mirror copies.
- **Source followers into inverters, and PMOS devices driven from the limiter, both failed as
  converters.** The inverters fought themselves, and the NMOS mirror diodes turned off too slowly.
  Both were dropped.
- **Rise and fall delays differed by 34 ps.** The falling path goes through one more mirror. The
  output inverter's PMOS was made stronger.

## ctle

- **DC gain spread from -3.1 to -0.6 dB over corners.** The L = 0.5 tails were near triode and the
  L = 0.15 pair's output resistance set the gain. Tails moved to L = 1 and the pair to L = 0.25.
- **The load came out at twice its value.** The res_high_po model ignores `mult`. Parallel
  resistors are separate instances.

## dfe_summer and thr_dac

- **The summer showed 3 dB of peaking at 5.6 GHz.** Large L = 1 tails loaded the degenerated
  sources and put a zero below the output pole. Tails went to L = 0.5 with an lvt input pair.
- **At ss the summer's common mode sat 100 mV below thr_dac's.** The kit scales its threshold shift
  with 1/W, so wide tails and a narrow `ib` diode drifted apart. Tails, diode and DAC are now one
  w = 0.42, l = 0.5 unit, and the two common modes agree within 1 mV at all three corners.
- **thr_dac had a 19.5 mV offset at code 0 and 0.70 LSB DNL.** Unequal switch drops between the code
  sources and the offset source. Switches are scaled per unit and run saturated as cascodes.
- **With 1 um wide, 3.6 um long load units the wider thr_dac's common mode spread 6.4 mV against
  the summer's over corners.** End resistance is a fifth of so short a unit, and it moves
  differently from the summer's 2 um wide loads. Units 2 um wide and 8.25 um long stay within
  3.4 mV at tt, ss and ff.

## slicer

- **Clock to q was 429 ps at tt.** A NAND latch's second stage drove the other 20 fF output. The
  StrongARM outputs now set and reset each side directly, with a tapered buffer and a weak keeper.
- **Offset sigma was 6.81 mV.** The input pair was 1.8 um2 at L = 0.3 and the latch NMOS mismatch
  reached the input at a gain of about 0.38. Input pair 10/0.3 and latch NMOS 3.5/0.18 give 4.84 mV.
- **In the first lane the summer outputs fell by 30% of the eye after each ck0 edge.** In reset
  the tail floated up to the higher input less a threshold, which left the other input device off,
  and at the edge both pairs drew a channel charge that grows with the signal. A block deck of the
  summer and both even slicers showed 35% at tt. Shrinking the input pair alone reached 15% only at
  1.2 um2, with about 7 mV of offset and 35 ps more clock to q. Switches now cut the pair's drains
  from the latch in reset while a follower holds the tail near 0.45 V, so both devices stay
  inverted: 8% at tt, 4.55 mV offset.
- **Holding the pair's drains and tail at 0 V in reset left 2% of kick but an offset sigma above
  12 mV.** The pair started each decision in deep triode, so the latch and the drain switches
  reached the input at a gain of about 2. The tail level in reset is now about 0.8 V below the
  input common mode, which brings that gain down to 0.4.
- **A local clock buffer meant to keep the larger clocked devices off ck0 latched up, then ran
  100 ps slower.** The tail follower's drain sat on the buffer's first inverter, and with the tail
  low it held that inverter's output low. With the follower on its own inverter the buffered
  clock still added about 100 ps of clock to q at tt. The clocked devices stay on clk.
- **Clocked varactors driven from a local buffer took the dip only from 30% to 21%.** Their clock
  rose 100 ps after the tail had fallen. Even on clk itself they had to match the input pair in
  size to reach 9%, which adds 50 fF to the clock and gains nothing in offset or speed.
- **A slicer bench with a maximum step above 10 ps moved one of the 30 mismatch samples by a whole
  0.8 mV ramp step** (samples 22, 10, 18 and 22 at 15, 20, 30 and 50 ps, at tt). At 10 ps every
  sample stayed within 0.03 mV of the 2 ps bench and the sigma within 0.1% (4.542 against 4.547 mV),
  in a third of the CPU, so the bench now steps at 10 ps; 1 and 5 ps gave the three sensitive
  samples the same offsets as 2 ps. The step is proven on those 30 fixed seeds only.

## vco

- **Some multi-finger devices aborted the models.** The kit's bin for the finger width did not
  fit. One unit (W = 8, L = 2) serves every mirror and switches use nf = 1.
- **The first ring ran at 4.9 GHz.** Too much current for its node capacitance. About 50 uA a stage
  and MOS gate capacitance on each node.
- **Supply sensitivity was -2.3% for a 5% drop.** Channel-length modulation in the PMOS mirror and
  short tails. The band current now runs straight from `ib` into L = 2 tails (-0.78%).
- **Top-band tuning was only -9/+15%.** The tuning current was added on top of the band current. It
  now scales with the band units.
- **Duty cycle was 43 to 45%, and the buffers latched at ff, -40 C near 1 GHz.** Unequal rise and
  fall delay, then a cross-coupled trim pair as strong as the first inverter. The trim pair is
  about a third of the inverter.
- **Process and corner spread was about 1.67 to 1.** res_high_po and MIM corners added up. MOS gate
  capacitance now loads the nodes.
- **The VCO's frequency followed a Vctrl step with a 45 ns time constant.** Found by the cp_pulse
  bench (0.19% frequency step for 60 mV, against about 3.5%). See the vco entry that follows it.
- **The vco row bench spent 55 to 84 CPU-s a run on 4 ns of start-up and 10.5 periods a point.**
  It now reads one period from the fourth rising edge after the kick, with KLU, each run sized from
  the run before it: every band point within 0.11% of the old reading at tt, ss and ff at -40 and
  105 C, every printed frequency within 0.08% and the supply current within 0.5%, at 0.4 of the
  CPU. Two periods held 0.096% but cost 0.56; cheaper operating points (noopiter, gminsteps) helped
  at ss and -40 C only and cost more elsewhere.

## cp and bbpd

- **Up and down currents differed by 3.6%.** Mirror devices had different single-finger widths.
  Equal-width finger units give 0.8%.
- **Charge per 800 ps pulse was 11.3 fC up and 13.0 fC down.** The main and steering switches were
  both open for a moment at turn-off. Unequal rise and fall sizing of the switch drivers makes the
  steering switch close first (12.0 fC each way).
- **R times C2 was 993 ps at ss.** The VCO input adds about 50 fF. The MIM part of C2 went from
  0.13 to 0.09 pF (761 ps at ss).
- **up and dn overlapped 5.6 ps at ff.** Symmetric output edges. The output inverters fall faster
  than they rise.
- **At ss, -40 C and 1.71 V the high clamp let Vctrl rise to 1.66 V instead of about 1.35 V**
  (crossed-corner run). The 2/0.5 um PMOS diode loads of the high comparators needed 1.19 V, so their
  NMOS pairs sat in triode and the output swung only 0.52 to 0.84 V, about the next inverter's
  threshold. The loads are now 8/0.5 um: the clamp holds 1.37 V there, and the window edges at tt
  are unchanged.
- **The `cp_pulse` bench had stopped running.** It still fed the VCO from the supply with the port
  list from before the ring got its own rail, and ngspice refused the instance. No row reads this
  bench, so sign-off never ran it. It now feeds the ring from `ring_reg` and holds the first stage
  below the rail as the other VCO benches do. At tt one 800 ps up pulse steps Vctrl by 46.3 mV and
  the ring by 2.42% (`signoff sim` on 2026-12-22), against the 2.4% of the loop's budget.

## deser

- **Rank A switched before rank B had closed.** Rank B waits for the ck0 tree (about 190 ps). Two
  inverters of delay sit between rank A and rank B.
- **c0b lagged c0 by 130 ps, so master and slave could be open together.** c0b came from c0 through
  a loaded inverter. A phase splitter with an always-on pass gate matched to an inverter.
- **A 6 um nfet split into four fingers hit a model bin with a negative Drout.** Two fingers.
- **At ss, -40 C and 1.71 V every word came out as zeros** (crossed-corner run). The load pulse,
  decoded by a NOR with two 1.26 um PMOS in series into 34 gates, and its 1.68/0.84 um inverter
  arrived 0.5 ns before the capture edge, and the master node reached only 1.01 of 1.71 V before the
  keeper pulled it back. The NOR's PMOS are now 3.78 um and the inverter 3.36/1.68 um: no word error
  at tt, ss, ff and slow and cold, hold margin 118 ps or more.

## Lane, whole

- **The ring's frequency, measured on the idle lane after a restart from a saved state, wandered by
  2% between runs.** After a restart the ring's amplitude and replica loop take several ns to settle,
  and the VCO then followed Vctrl with a 45 ns time constant. The VCO's tuning path was rebuilt (see
  vco), and every idle run now starts afresh from the same kick.
- **Restarting the lane from a saved state of every node was 25 times slower than a fresh start at
  ss.** Forcing both ends of the channel's inductors drove large currents at the start, and even
  without the channel the forced state left a slow, stiff transient. The main run now starts from the
  same kick and control voltage as the last idle run, so its ring follows the same path, and the
  transmitter is timed from the idle run's ck2 edges.
- **The first transistor lane put the first data crossings 0.21 UI ahead of ck2.** The equalised
  crossings lead the channel's pulse peak less half a UI by about 130 ps. The bench adds that lead
  (-0.09 UI at tt and -0.07 UI at ss afterwards).
- **In CI the fault's run of the lane at tt passed the bench's 30 minutes**, where it had taken
  about 20 minutes on the development machine. The lane spent about a quarter of its time on three
  idle runs and about half of every step on the channel ladder. The ring is now tuned to within
  0.3% (two idle runs at tt), the idle runs settle for 9.6 ns instead of 12, the ladder has five skin
  and three dielectric branches instead of seven and five, and abstol is 1 nA. The bench's limit is
  60 minutes.
- **At ss the lane counted one error sample on a 0 bit**, in the second word, loaded before the
  first data bit reached the pads: the check counted the words that carry the deserialiser's
  start-up state. It now counts the words that hold checked bits.
- **At ff, -40 C, the idle run at band 2 and Vctrl 0.67 V crawled** (3 ns of simulation in over 10
  minutes, where band 2 at 0.9 V ran normally). With both outputs of the ring's first stage held
  (1.7 and 1.2 V) and C1 held at 0.67 V, ngspice found no operating point by Newton iteration, gmin
  stepping or source stepping, and fell back to its transient operating point: a 10 us transient
  of the whole lane from zero. Holding either alone converged, and 1 mV steps of the held voltage
  did not help. The lane now holds one output of the first stage only (867 iterations there), and
  the ngspice runner stops a run at that fallback, so a failed operating point is an error at once
  (the idle run's next resort is in the next note).
- **On a slower machine the lane at ff found no operating point.** The fresh-clone `.ci/run` of
  commit 0c27401 (2026-12-23, 06:01 UTC, 8 cores of an Intel Xeon at 2.00 GHz, 105 minutes and 720
  CPU-minutes) handed the lane band 2, tap +2, threshold 21 and C1 at 1.1549 V at ff, the hand-over
  that the fresh-clone runs of commits 4b7707a and e19902f printed to four digits on a machine of
  the faster kind, where the operating point converged. Here the idle run failed at 1.1549, 1.1559
  and 1.1569 V, so `signoff/grulock.toml` ended `SIGNOFF FAIL` on the lane's six rows at ff. The
  idle deck alone on the same machine failed by every stepping method at 1.1509 to 1.1589 V in 2 mV
  steps, and at 1.1549 V with `itl1=1000`, `gminsteps=100`, `srcsteps=100`, `noopiter`,
  `pivrel=1e-2`, a 1 mV offset on each leg of the idle transmitter, or the default abstol. Holding
  a1 at 1.40 V instead of 1.45 V converged at 1.1549 and 1.1569 V but not at 1.1509, 1.1529 or
  1.1589 V, and `rshunt=1e10` at 1.1549 and 1.1589 V but not at 1.1509 or 1.1529 V, so neither was a
  fix. **Cause.** On the silent line the data buffer rests in its linear range: in an operating
  point that converged at ff (a1 held at 1.42 V) both `dfd` and `dfdb` sat at 1.426 V (vdd 1.89 V).
  The frequency detector's samplers take the data as the enables of their latches, so none of those
  latches was either open or shut, and whether Newton converged turned on them. With the frequency
  detector cut out of the idle deck, the operating point converged by gmin stepping at all four
  voltages tried (1.1509, 1.1529, 1.1549 and 1.1589 V); with the data buffer's outputs held at
  opposite rails it converged at 1.1509, 1.1529, 1.1549, 1.1569 and 1.1589 V, and at 1.1529 and
  1.1569 V with the rails swapped (idle decks on this machine, schematic). **Fix.** The lane bench
  no longer steps the held control voltage. Where the operating point fails, it holds the data
  buffer's outputs at 0 and vdd for the operating point (then vdd and 0), lets them go at the first
  time step, and starts the main run the same way; the figure `op_dbuf_hold` says which was run (0
  for none). Corners whose operating point converges as before run as before. The buffer's rest
  level on a silent line is the circuit's and stays as it is.

- **ck4 comes 43 ps early against half a period after ck0 at tt (49 ps at ss, 38 ps at ff).** The
  ring's CMOS buffers carry 118.5 fF on ck0 (slicers D0 and ER, bbpd, deser) and 71 fF on ck4, so
  the odd decisions are sampled about 0.05 UI before the even ones. A dummy of the error slicer on
  the odd summer and ck4 brought the skew to -5 ps at tt and the model's aperture eye within 0.7%
  of the lane's there (lane runs at commits a3dc699 and 9113cd8, schematic). At ss, though, the odd
  summer's eye over the aperture then fell to 341 mV against the even one's 475 mV, and the model
  agreed only within 28% against the row's 20% (2.5% without the dummy). The cause was not found,
  and that dummy was taken out again. ck4 now carries a clock-only dummy slicer whose inputs sit on
  the rails, so nothing it kicks back reaches a summer, and a small MIM trim (next entry).
- **A MIM trim sized by clock charge put ck4 14 ps late at ss.** The dummy slicer on the rails
  took 38 fF of charge over a rising clock edge against 44.6 fF for a resolving slicer (at tt, 60 ps
  edges through 50 ohm), so ck4 looked 9.5 fF short of ck0, and a 2.2 by 2.2 um MIM (11 fF) was
  added. The lane at ss then read ck4 13.8 ps late (schematic). A fF of MIM delays the phase more
  than a fF of the slicers' charge (1.3 against 1.0 ps at tt, 1.9 against 1.15 ps at ss), so the
  charge that sets the ring's load does not size a trim. The trim was sized again on a short deck of
  the VCO and bias with the lane's five slicers on their phases and the other consumers as gate
  charge, which read the lane's skews within 2 ps (-42, -49 and -37 ps at tt, ss and ff without the
  dummy, +15.4 ps at ss with the 11 fF trim). There the dummy alone left ck4 4.1, 5.1 and 3.2 ps
  early, and a 1.1 by 1.1 um MIM (3.1 fF) put it at +0.1, +1.1 and -0.5 ps. The deck is not one of
  the project's benches. With that trim the lane reads ck4 at -0.4, +0.1 and -0.8 ps, ck6 at -3.5,
  -3.6 and -2.9 ps against half a period after ck2, and 0 errors in 127 checked bits at tt, ss and
  ff (lane bench, schematic, runs of 2026-12-21 from 09:47 UTC). Over the aperture the odd summer's
  eye is 373, 473 and 230 mV and the even one's 371, 453 and 251 mV. At ff the lane's eye fell from
  250 to 230 mV, on the odd summer.
- **The edges' lead that the model finds best is about twice what the buffers give.** ck2 comes 62,
  72 and 54 ps (tt, ss, ff) before a quarter period after ck0, only because ck0 and ck4 carry more
  load than ck2 and ck6, and the lead moves every data sample that much later toward the summer's
  peak. On the loop model with the decks of the fresh-clone CI run of 2026-12-21 at 07:07 UTC
  (`make edge-lead`), the eye over the slicer's aperture where the loop settles grows with the lead
  up to about 130 ps at every corner: at 60 ps it is 376, 484 and 258 mV, at 130 ps 402, 531 and
  279 mV, and beyond 140 ps it falls again. A trim on ck2 and ck6 can only shorten the lead, so the
  lane keeps its 60 ps and the model samples with the same. On the short deck of the VCO with the
  lane's slicers (previous entry), an inverter pair ahead of the output inverters of ck0 and ck4
  raised the lead to 100, 127 and 76 ps, which no single value holds within the row's 15 ps. A
  lead made of buffer delay scales with the corner (here by -24 and +27%), so the 60 ps that the
  loads give stays the design value, and it holds 54 to 71 ps. An edge clock interpolated between
  adjacent ring phases would hold a longer lead at every corner; it is not built (pending).
- **With a trained tap of 0 the idle run read the ring 2.3% fast** (639.4 MHz against the model's
  624.9 MHz at tt), where a tap of -1 read 0.08%, and at ss a tap of +1 read it 2.3% slow. Until
  the data arrive the summers' inputs are exactly zero, so the schematic's perfectly matched
  slicers resolve on numerical noise. With a zero tap the decisions wander, and with a positive
  tap the DFE rings (a 1 makes the next decision a 0), so the BBPD pumps: Vctrl moved 60 to 75 mV
  off C1 by 10 ns, and the lane at ss started 2.3% off and checked its bits with 192 ps of
  time-interval error. The bench now holds the tap at -1 code until the data reach the pads, so
  the DFE latches on the silent line, and the lane reads the model's band curve at the idle run's
  mean Vctrl. A real lane's slicer offsets would also hold its decisions still on a silent line.
- **The model's sampling phase sat 0.07 UI later than the lane's.** The model's BBPD took its edge
  samples on the summer output, but the lane's edge slicers sample the CTLE output, which leads the
  summer by about 62 ps at the crossings. The pulse deck now saves the CTLE output too, and the
  model samples edges that far ahead. Reading the lag between the pulses' peaks (89 ps) overshot by
  0.04 UI, since the summer's pulse is wider; the lag is read at half height.
- **A coarser time step for the lane's transistor run moved its eye by up to 12%.** Run alone, the
  tt lane of the fresh-clone CI run at commit 3ec7e57 took 543 CPU-s with its 20 ps maximum step
  (21 minutes of wall time under CI's load). The same deck with a 40 ps step took 483 s, with 60 ps
  502 s, and with 40 ps and reltol 2e-3 352 s; but the eye over the aperture fell from 343 mV to
  307, 322 and 302 mV, and the model agreed within 11.5, 7.7 and 12.8% against 1.7% (schematic,
  127 checked bits, 0 errors in each). The bang-bang loop's dither took another path each time.
  The step stays at 20 ps; the lane's wall time under load is taken instead by running the other
  benches' block decks at a lower priority.

## vco, tuning path

- **A Vctrl step moved the frequency with a 45 ns time constant, so the pump's proportional step did
  nothing (0.19% for 60 mV).** The Vctrl current went through a diode feeding five L = 2 mirrors, about
  12 pF of gate, and the triode loads' resistance is only changed by the slow replica loop. The ring
  now tunes by steering a fixed stage current between the main pair and a skip pair fed from two
  stages back, from a fast L = 0.25 mirror chain with a small lead network (2.50% for 48.6 mV, 90%
  within about 1.1 ns).
- **L = 0.15 fast mirrors gave copies 30 to 65% high at 105 C and nearly stopped band 0.** Short-channel
  effects at unequal drain voltages. L = 0.25.
- **The ring stalled at ff, -40 C in bands 0 and 3 at 1.35 V.** The steered share was too high where
  the gain is low. A current ceiling and a 0.56 V swing.

## vco, supply step

- **With the ring fed from `bias` and carrying the lane's clock loads, a 5% supply step moves it
  1.17% at tt, 1.63% at ss and 1.21% at ff** (band holding 625 MHz, 0.9 V on C1, worst of -40, 27
  and 105 C), against the budget's 1%. Stepping each group of supplies alone at tt, band 3: the ring
  loads, replica half cell and swing resistor give -2.92%, the tuning PMOS -0.52%, the replica
  amplifier +0.29%, the band-switch gate drive +0.98% and `bias` -0.11%. The ring core's common mode
  follows vdd while its tails and switches are referred to ground. Five variants were tried at tt
  and each fell short: skip tails four times longer (-1.04%), that and the tuning input twice as
  long (-1.01%), tuning PMOS twice as long (-1.01%), every ib mirror twice as long (-0.96%, too
  small over corners), and a 220 kohm feed-forward from the swing node (0.68%, but 11.8% over the
  temperature span against 10%). The fix that analysis points to is a local regulated rail of about
  1.5 V for the ring core and the band-switch drive; with an ideal 1.5 V rail the step gives -0.12%
  at tt. That rail is now `ring_reg` (next section).

## ring_reg

The ring core and its band-switch drive run from `vring`, about 1.5 V, which `ring_reg` makes from
its own 20 uA of `ib` through a resistor on a vertical pnp. An error pair's current is mirrored 25
times into an lvt pass device, and 50 pF of MIM on `vring` sets the one dominant pole.
With it the supply step is 0.54% at tt, 0.71% at ss and 0.49% at ff (schematic, `vco_drift` in the
fresh-clone run of 2026-12-21 at 11:37 UTC; 0.58, 0.79 and 0.53% before the ring's kick was moved
below the rail, last entry). These attempts fell short on the way:

- **Standard-Vt PMOS for the mirror and pass device needed 0.94 V of source-gate voltage at tt**,
  leaving the error pair's drain 0.22 V above its source at 1.8 V and less at 1.62 V (schematic, DC).
  Both are lvt now.
- **With the lvt pass device at L = 0.35, a 5% supply step moved the rail 20 mV at tt even from an
  ideal 20 uA** (schematic, DC). Drain-induced barrier lowering in the short pass device changed its
  current at a fixed gate drive. At L = 0.7 the rail moved 14 mV, 7 of them through the reference's
  own PMOS mirror.
- **That rail still left the supply step at 1.18% at ss** (0.61% at tt, 0.54% at ff; schematic,
  `vco_drift`). At ss and -40 C the `bias` core's NMOS has only 0.23 V across it because its PMOS
  need 1.41 V of gate drive, so `ib` falls 2.6% for a 5% step down. That slows the ring by 0.64%
  through its tails (from an ideal current the step moved it 0.015%) and pulls `vref` down 15 mV through the resistor, and
  the rail fell 23.5 mV. Two fixes took the rail's share to 5.6 mV: the reference's PMOS mirror went
  from L = 2 to L = 4, and a cascode (Mc) now holds the mirror diode's drain near `vring`, so the
  diode and the pass device see the same source-drain voltage as vdd moves.
- **Less resistor in the reference, for a smaller share of the `ib` error, made the rail fall with
  temperature and rise to 1.58 V at ss and -40 C**, about 45 mV below vdd in the step down, where it lost
  regulation and fell 40 mV (schematic, DC). The same change with the cascode regulated the wrong
  way at ss and -40 C (the rail rose as vdd fell). The reference stays sized for a flat `vref`.
- **The bench's dropout sweep read a rail of 0.93 V at tt, 105 C and 1.71 V when it followed the
  transient**
  without a reset, because ngspice started the operating point from the transient's last point.
  The sweep now starts with a reset.
- **The ring's kick pumped its own rail.** Every VCO deck, the two benches and the lane held the
  first stage's output at vdd (1.7 V in the lane) for the operating point, so the ring leaves its
  balanced point. Above vring that node drives current back through the triode loads into the rail,
  which the pass device cannot sink: at tt, band 3 and 0.9 V the rail started at 1.612 V against its
  1.578 V, took about 30 ns to come back, and the fourth period, which the band curves read, came
  out 0.23% short of the settled one (schematic, a deck of the band-curve fixture). The lane read
  the model's band curve 0.28% fast. Holding a1 at 1.1 V instead left the rail 10 mV low, and
  holding b1 there left ck0 high or at mid-rail at the start of some bands, whose fifth edge then
  fell past the vco bench's window. Holding b1 alone at 1.45 V, high but below the rail, kept the
  rail within 1 mV and read the fourth period within 0.025%, but started the ring 1.5 to 5.4 ns
  after the kick, so the vco bench lost its fifth edge at ss and ff. The VCO decks and benches now
  hold a1 at 0.95 V and b1 at 1.45 V: the ring starts within 1 ns, the rail 6 mV low, and the
  fourth period reads 0.08 to 0.09% long (tt at 27 C and 1.8 V, 105 C and 1.71 V, -40 C and 1.89
  V). The lane held a1 alone at 1.7 V, since with b1 held at 1.45 V its operating point failed at
  ff (band 1, C1 at 1.02 V); it now holds a1 at 1.45 V (next section).

Of the rail's 21.5 mV for a 5% step down at tt (schematic, DC), about half is the `bias` core's own
supply sensitivity reaching `vref` through `ib`. From an ideal 20 uA the rail moved 10 mV, which is
the regulator's own share.

### Set point with low passives

At ss with 105 C, 1.71 V and low passives the rail dropped out. Its set point was a pnp's emitter
voltage plus `ib` through a res_high_po resistor, and with the constant-gm `ib` that product goes as
1/(uCox R), so the rail sat at 1.575 V there. The set point now comes from a bandgap core of the
regulator's own: vref = V_EB + (R2/R1) V_T ln 8, about 1.14 V, a resistor ratio that `ib` does not
reach, and the divider puts vring at vref/0.80. These attempts fell short on the way (schematic, DC
sweeps of the rail under the ring at band 7 on 1.35 V and band 2 on 0.9 V unless said):

- **A lower set point from the same reference still followed vdd at ss, 105 C and low passives.**
  With vfb at 0.95 of vring and the reference mirror four times wider, the rail sat at 1.47 V at
  1.71 V, but its sensitivity to vdd there was 0.59 on band 7. `ib` itself fell 6% from 1.89 to
  1.71 V, because the `bias` core's PMOS gate sat at 0.23 V, and vref followed it with a slope of
  0.3. No divider ratio mends that while the set point is `ib` through a resistor.
- **An NMOS pair stacked on the pnps left the core's PMOS 0.28 V at -40 C.** Body effect lifted the
  NMOS gates to 1.6 V, and the core ran with 6 mV across R1 instead of 54 mV. The core now has PMOS
  current sources and an amplifier.
- **With lvt core PMOS the amplifier could not raise pg far enough to turn them down.** The core ran
  at 22 uA and vref at 1.56 V (tt, 105 C). Standard-Vt PMOS put pg inside the amplifier's range.
- **An amplifier tail biased from pg starved as pg rose.** The tail comes from `ib`.
- **A one-stage amplifier with its output on pg let vref move 0.16 to 0.2 of the supply change.**
  Its offset followed pg, which follows vdd. A second stage mended the DC: vref then moved 2.5 mV
  from 1.89 to 1.71 V.
- **That second stage, with a current-source load and Miller compensation, rang after a supply
  step.** A 5% step at tt moved vref 150 mV, and reference and rail rang at about 7 MHz for 400 ns
  (transient). The Miller capacitor held pg instead of vdd, and the capacitor on pg put the second
  pole near 2 MHz. The second stage now loads into a PMOS diode that the core mirrors, so pg follows
  vdd at low impedance, and 2 pF on the first stage's output is the loop's one dominant pole. The
  same step then moved vref 4 mV and the rail 4.5 mV.
- **With R2 at l = 115 vref rose 59 mV from -40 to 105 C.** At l = 87.5 it holds within 1 mV at tt.
- **With vfb at 0.764 of vring the rail sat at 1.54 to 1.60 V on band 2**, because the error pair
  needs tens of mV of offset at a light load, and at tt and 105 C the rail's sensitivity reached
  0.25 at 1.71 V. vfb is now at 0.80 of vring.
- **The first start-up pulled pg down while vref was low.** It let go at vref near 0.8 V with the
  amplifier's output still at 0 V, and at tt and -40 C the core sat there for more than 400 ns after
  a 1 us supply ramp. It now lifts the amplifier's output through a follower, which leaves the
  dominant-pole capacitor charged when the amplifier takes over.
- **Every DC point of the rail under the ring takes gmin stepping**, about a second each, at the
  ring's balanced operating point. The bench's dropout sweeps therefore take 30 mV steps, on band 7
  and band 1 only.

With the bandgap the rail sits at 1.47 V (band 7 on 1.35 V) to 1.53 V (band 0 on 0.9 V) at 1.71 V
and 105 C with low passives, so the pass device has 0.18 to 0.24 V. The dropout margin reads 60.4,
93.0, 14.8, 18.9 and 14.8 mV at tt, ss, ff, ss_lowrc and ff_hot (schematic, `ring_reg` bench). Two
faults were left open at that point; the first is mended by the wider `bias` mirrors (section bias,
0.48% at ss_lowrc in the fresh-clone run at commit 147e076), the second stays open:

- **`vco_drift` at ss_lowrc still reads 1.49% for a 5% supply step** (1.89% before the bandgap).
  On bands 0 to 2 at 0.9 V the ring moves 0.9 to 1.5% for the step down to 1.6245 V at 27 and
  105 C, and 0.4 to 0.7% for the step up, while the rail on band 1 at 105 C falls 26 mV for the step
  down and rises 9 mV for the step up (DC). With vfb at 0.84 of vring, about 60 mV lower, it read
  1.32%. Below 1.71 V the rail is past its knee, and even above it the error pair's current-mode
  loop leaves the rail a sensitivity of about 0.1 at 105 C.
- **The rail moves 16 to 37 mV from -40 to 105 C at the corner's supply** (37 mV at ff on band 1,
  1.89 V), while vref moves at most 14 mV. The error pair needs an offset that follows the ring's
  load, which grows with temperature.

### Rail span and supply step, sizing attempts

At ff, 1.89 V and band 1 on 0.9 V (DC) the error pair's tail, taken from `ib`, grew from 43 to
60 uA between -40 and 105 C while the ring's current grew from 0.31 to 0.42 mA, so M1 carried 0.29 of
the tail at both ends. The offset that share needs, about n V_T ln(x/(1-x)) in weak inversion, grows
with temperature, and with vref's 8 mV the rail rose 38 mV. These sizings were tried and none is
kept:

- **Mirror ratio 18** (Md, Mc and Mdx at w = 22.4): band 1 moved 27.9 mV and band 7 1.2 mV (DC,
  ff). The rail fell 30 to 40 mV, because M1 now needs more of the tail and so a larger offset.
- **Ratio 14**: 19.2 and -12.8 mV, but band 7 sat at 1.36 V, 80 to 95 mV below band 1 (DC, ff).
- **Ratio 18 with R2 at l = 84**: 19.5 and -6.9 mV (DC, ff).
- **Ratio 18 with the pass device at w = 600**: band 1 moved 30.5 mV (DC, ff).
- **Pass device at w = 600, ratio 16, R2 at l = 86** read 21.8 mV at ff on the `ring_reg` bench
  (band 7 -5.7 mV), with 68.1 mV of dropout margin and a band step that passes its final value once
  and settles in 137 ns. At tt the rail on band 7 then fell 29.8 mV from -40 to 105 C, against
  4.5 mV before, and `vco_drift` at ss_lowrc read 1.32%.

Sizing cannot hold the span at every corner. With the ratio at 25 the rail's drift from -40 to
105 C reads from -22.3 mV (ss, band 7) to +37 mV (ff, band 1), a 59 mV window. The ratio moves both
bands down together and an R2 trim moves every corner alike, so neither narrows the window to the
50 mV that 25 mV either way allows. vref alone drifts from -7.5 mV (ss) to +12.2 mV (ss_lowrc),
about 25 mV at the rail. The loop's transconductance is that of one transistor,
I_load (1 - x) / (n V_T) times the divider's 0.8, and the crossover already sits near the pole at
the pass gate, so more DC gain needs an error amplifier with gain and its own compensation, checked
by a loop-gain measurement rather than by the band step alone.

The supply step at ss_lowrc is mostly not the rail's. At 27 C, band 2 on 0.9 V, the ring ran at
704.05 MHz with everything on 1.71 V and 696.01 MHz (-1.14%) with everything on 1.6245 V
(schematic, transient, with the last candidate above). With `bias` alone kept on 1.71 V it ran at
703.74 MHz (-0.04%), and with only the `bias` copy that feeds `ib_vco` on 1.6245 V it ran at
697.33 MHz (-0.96%). So 0.96 of the 1.14% reaches the ring through `ib_vco` and its tails. The
step at 27 C read 1.15% with both the committed circuit and the candidate, whose rail sat about 55 mV
lower on a wider pass device. At 105 C the candidate's rail fell 16 mV for the step instead of 25 mV,
and band 1 moved 1.14% instead of 1.28%, about 0.015% per mV of rail. Cancelling the `ib_vco` share
would take a rail that rises about 65 mV as vdd falls 85 mV, which would push tt (0.2% today) far
the other way. The fix lies in the supply sensitivity of `bias` at ss, 105 C and low passives, or
in how the ring takes its current; `bias` now has wider PMOS for it (section bias).

## vco, drawn

The VCO is drawn in Magic from the kit's generators by `layout/vco.tcl`: four 40 um delay cells
and the replica in a row, the ring's nodes on a bus of metal3 tracks over them, the four buffers in
a row above at the same pitch and the bias part at the right. Figures here are from the `vco` bench
(`signoff sim signoff/grulock.toml vco`) on 2026-12-21, on the extracted netlist unless the entry
says otherwise. The schematic's top band at ss and -40 C was 720 MHz against the row's 690.

- **The first drawing's top band at tt and -40 C fell from 815 to 589 MHz.** Every ring node
  carried 30 to 35 fF of wire, 19 to 23 fF once each coupling to another ring node is weighted by
  their phase difference, against the 4 fF that the schematic assumed. Each node must reach three of
  the four cells, so in this floorplan its track is about 132 um long, and such a metal3 track is
  about 10 fF to ground on its own. Lowering the bus to just above the pairs and stepping the input
  drops clear of the outputs won back 3%. Track pitches from 0.6 to 3 um changed nothing, since the
  coupling turned into ground capacitance.
- **Removing the node load caps was not enough.** The gate caps (XMca, XMcb, 1 by 1.6 um) were
  worth about 10 fF a node. With them gone and 20 fF of wire a node in the schematic, the top band
  at ss was 680 MHz at -40 C and 691 MHz at 105 C. The caps are gone from the circuit, so the stage
  delay now follows the wiring's capacitance as well as the devices'.
- **The bench lost its fifth edge on the drawn ring at -40 C.** At a high control voltage the drawn
  ring missed its first edge after the kick, and the run, sized to stop 0.2 ns after the fifth edge
  of the slower run before it, ended first. The bench now waits one period more.
- **A smaller swing raised the bands but could stop the ring.** With the swing reference's resistor
  at 50 um (0.48 V of swing instead of 0.56 V) the top band at ss and -40 C was 706.7 MHz and the
  lowest band's bottom at ff and 105 C 514.2 MHz. At 47 um, band 0 at 1.35 V at ss and -40 C never
  toggled ck0 (0.27 V at most), because the skip pair then takes most of the tail and the swing that
  is left cannot switch the buffer.
- **The swing reference's 1 um wide resistor has no generator.** At 0.69 um wide and 62 um long it
  read 29.7 kohm at tt against 28.0 kohm, and the top band fell 4.2% on the schematic. At 58.3 um the
  schematic bench came within 0.03% of the old figures.
- **Centring the bands with current and a smaller swing broke the supply-step row at ss.** With
  `ib_vco` 3% up and the swing reference at 48.5 um, the bands sat at 716.6 MHz on top at ss and
  -40 C and 532.1 MHz at the bottom at ff and 105 C, but a 5% supply step moved the ring 1.06% at ss
  (`vco_drift` in a fresh-clone run of 2026-12-21 at 16:37 UTC, which was stopped there). At ss and
  -40 C the replica amplifier had run out of range: vbp sat at 0.31 V, just above its tail node,
  and the replica's output stood 21 mV below the swing reference, so the loads' strength and with
  it the swing followed vring. The swing reference at 50 um with `ib_vco` as before, at 48.5 um,
  and at 50 um with `ib_vco` 3% up all left it between 1.04 and 1.14% (`vco_drift` at ss).
- **Wider loads alone stopped the ring.** With the loads at 4 um the replica held the swing and the
  step fell to 0.75% at ss, but the swing was then the smaller one asked for, and at ss and -40 C
  band 0 at 1.35 V stopped oscillating after its kick (the ring's nodes 0.18 V apart and still),
  since the main pair's gain across the smaller load resistance was too low with the skip pair
  taking its largest share.
- **Fix.** The loads are 4 um wide, the swing reference 53.5 um long (0.58 V of swing) and `ib_vco`
  12% higher, so the swing is back near the schematic's and every tail carries 12% more current.
  At ss the supply step is 0.68%, the top band at -40 C reaches 739.6 MHz and every band starts;
  the lowest band's bottom at ff and 105 C is 461.7 MHz (`vco` and `vco_drift` benches with
  `signoff sim` at each corner).
- **The lane read the model's band curve 0.45% slow at ss with the drawn ring** (lane run of
  `signoff sim` at ss, band 5, C1 at 0.79 V: 622.0 MHz against the model's 624.8). The lane held a1
  at 1.7 V, above the rail, for its operating point. In idle decks of the whole lane the drawn ring
  then ran about 0.4% slow for more than 30 ns at ss (0.3% at tt), past the idle window in which the
  lane measures it, while the band-curve deck read 624.5 MHz at the same band and voltage. Held at
  1.45 V, below the rail, a1 let the ring settle within 0.06% of that by the idle window at ss, and
  the operating point converged at tt, ss and ff (ff at band 1 and 1.02 V, where b1 held at 1.45 V
  had failed). The lane now holds a1 at 1.45 V.
- **The drawn VCO's own configuration held its row pending.** It listed `bias` and `ring_reg` as
  cells with no layout, and signoff holds unmet any row whose bench holds such a cell, so
  `vco_high_reach` stood pending with a reason that blamed the tool. The configuration now lists the
  drawn VCO alone, and its bench's deck includes the two schematics itself, which signoff inlines.
  That bench ran the whole band table, 24 runs at each corner and temperature end (11.3
  CPU-minutes of the fresh-clone run at commit 147e076), for a row that reads band 7 at 1.35 V; it
  now runs that point alone (11 CPU s at tt for both ends, 783.6 MHz at -40 C against 783.6 from
  the full table of grulock's `vco` bench, `signoff sim` on 2026-12-22).

A floorplan with the fast devices of the four cells close together, as a 2 by 2 block with the
ring's nodes facing its centre or with the tails in a row of their own, would bring a node's wire
to an estimated 5 to 8 fF and give the bands more room at both ends. It is not drawn.

### Clock trims on the drawn ring

With the drawn VCO, ck6 came 7.3, 8.9 and 8.2 ps early against half a period after ck2 (tt, ss, ff)
and ck4 5.1 ps early at ff, and the edges' lead, made of buffer delay, read 80.4 ps at ss, -40 C
and 1.71 V against the lead row's 75. The trims were sized on an idle deck of the whole lane (the
lane bench's own deck with the transmitter at 0 V, the extracted VCO, the lane's start at each
corner, 16 periods after 9.6 ns), which read ck4 -2.5 ps, ck6 -7.4 ps and a lead of 60.6 ps at tt
against -2.3, -7.3 and 60.8 ps from the lane of the fresh-clone run of commit 733b42b. Sizes are
the MIM's side (w = l, um); the figures are ck4, ck6, ck2's lead and ck6's own lead, in ps.

- **ck6 trim alone, 1.5, 1.8 and 2.1 um, ck4's trim at 1.3 um.** ck6 moved 1.3 ps a fF at tt and
  1.9 at ss, where the capacitor is high and the buffer slow: 1.5 um gave -0.1 at tt and +2.6 at
  ss, 2.1 um +6.2 and +11.3. The lead stayed at 60.6 (tt) and 70.7 (ss), and at ss, -40 C and
  1.71 V it read 80.8, so a ck6 trim alone cannot bring the lead inside the row there.
- **At ff the idle deck found no operating point** with the channel replaced by two 50 ohm
  resistors, by any stepping and at six control voltages 1 mV apart; with the lane's own channel it
  converged at once.
- **ck4's trim at 1.3 um** (4.4 fF, up from 3.1) left ck4 at -4.3 ps at ff, 0.7 ps inside the
  5 ps aim; at 1.6 um (6.3 fF) it reads -2.5 at ff, +1.5 at tt and +2.4 at ss, and +7.0 at ss,
  -40 C and 1.71 V, within the row's 10 ps.
- **A trim on ck2 as well, 1.5 um, with ck6 at 2.1 um.** The lead fell by a tenth or more at every
  corner (53.2 at tt, 68.2 at ss, -40 C and 1.71 V). At 1.3 um (4.4 fF) the idle deck read 55.1
  (tt), 62.3 (ss), 50.9 (ff) and 71.0 at ss, -40 C and 1.71 V, so both ends kept 4 ps or more from
  the row's 45 and 75, and the lead's design value moved to 55 ps. The lanes at both crossings then
  carried data with every lane row met (commit 3e735b8, `signoff sim`). But in a release run of the
  whole configuration at commit 1a89b50 (2026-12-22, 18:21 UTC) `eye_agreement` read 20.9% at
  ss_lowrc against 20%: the odd summer's eye over the aperture fell to 147 mV (324 mV even), and the
  model at the lane's instants read 178 mV. The last fresh-clone run before the trims read 17.4%
  there with a 166 mV eye. Two lanes at ss_lowrc (`signoff sim`) set the start and the lead apart: C1 handed
  over 3% high, so that the ring started near the data rate, read 21.4%, and the lead's design value
  back at 60 ps in the model alone read 19.5%. With no trim on ck2 and ck6's trim at 5.6 fF, the
  lead at ss_lowrc is 70.9 ps and the lane read 15.8% with a 179 mV eye (the same with ck6's trim at
  1.6 um). So at ss_lowrc a lead shorter by 5 ps moves the odd samples down the summer's rising edge,
  where the model and the lane part by more, and the ck2 trim was taken out.
- **Kept:** 6.3 fF on ck4 and 5.6 fF on ck6, no trim on ck2, and the lead's design value at 60 ps.
  The idle deck reads ck4 +1.5 (tt), +2.4 (ss) and -2.5 ps (ff), and ck6 -0.1, +2.6 and -3.2 ps.
  At ss, -40 C and 1.71 V the lead reads 80.8 ps, outside the lead row's 75, which the five corners
  do not reach; it stays in the pending list with this reason. A lead that holds at every corner
  needs an edge clock interpolated between ring phases, which also gives the longer lead that the
  loop model prefers (datasheet, Clock phases). The lane's figures with these trims are those of the
  fresh-clone run that the README names.
- **The first release run also stopped on the span row's attempts.** `out_of_reach` was given the
  five attempts as sentences, and signoff read each as a file that does not exist, so the row
  counted as an error rather than as out of reach. Each attempt is now a record of its own
  (`doc/attempts/ring_reg_span/`), and the second release run, on the design of 4b7707a, ended
  `SIGNOFF OPEN` with that row the one open item.

## Model decks

- **The first full set of block decks cost 21 CPU-minutes at tt**, against about 4 planned: four
  frequency-detector decks of 254 bits (150 to 170 s each under load), the DQFD window scan (240 s)
  and the band curves (280 s). The frequency-detector decks now run 127 bits, and the ramp measures
  band curves for the trained band only at its eight other conditions, scaling the other bands by
  its drift. The decks still cost about 12 CPU-minutes a bench and corner.
- **The DQFD window scan still cost a third of a deck set**: 18 decks a corner stepping out from
  the lock point in 50 ps, where every deck inside the detector's budget of +-300 ps stayed silent.
  The scan now starts at +-300 ps and walks in if that fires (7 to 9 decks at tt, ss and ff, the
  same windows), and the dqfd and fd_pull benches, whose bodies the model's decks take, now use KLU: the
  scan's decks ran 40% faster. At ss the high edge moved from 325 to 300 ps with KLU, where the
  deck at 325 ps fired both outputs at once: the decision there sits on the boundary.
- **The fresh-clone CI took 41 minutes against 30** (2026-12-20, commit 3ec7e57). Run alone, the
  tt lane's transistor run took 9 minutes; under CI's load it took 21, and the lanes set the path
  at 28 to 32 minutes, while the four command benches of each corner each ran their own block decks.
  The other benches' decks now run at a lower priority than the lane's, the window scan, KLU and
  split band decks above took a third off a deck set, and the vco and slicer row benches cost
  about 0.4 and 0.3 of what they did. The run of 2026-12-21 at 01:33 UTC took 30 minutes 48
  seconds (and lost the fault, below); the run at 02:24 UTC, 29 minutes 58 seconds, with the lanes
  at 12.7 to 15.8 minutes and the cores busy throughout the spec group.
- **A deck check that stopped the decks on a DQFD pulling away from lock lost the planted fault.**
  The acquire bench then exited with an error after its first frequency-detector decks, and
  signoff counts a bench that fails to run as an error of the row, not as the row going from pass
  to fail (fresh-clone CI run of 2026-12-21, 01:33 UTC, at commit 95dde5d). The check is gone: the
  model runs with the measured pull, fails to lock, and the bench prints no lock time, as before.
- **The error slicer's threshold search lost its trip point.** With the wider threshold DAC, code 48
  lay beyond the search's 450 mV, and at 500 mV and more the trip came and went between rounds. A
  third round of 0.5 mV steps then also lost codes at 330 mV: the trip moves by several mV with the
  staircase's step size, as the error slicer kicks back into the threshold lines. The search now
  starts over -0.2 to 0.8 V, takes codes 0, 16 and 32, and stops after two rounds (about 3 mV).
- **At ff and -40 C the band-curve deck stopped on "timestep too small"** at a band switch's source
  in band 7, both times it ran, while the same point run alone passed with the trapezoidal and with
  Gear integration. The deck is now run once more with Gear when that happens.
- **Stepping Vctrl through the band curve's seven points in one run read the ring up to 0.23% off**
  (band 7 at tt, 20 to 40 ns after each 150 mV step), against 0.05% for a fresh start. Each step
  knocks the ring's current reference and load bias, which take tens of ns to recover, so settling
  would cost more than a fresh start per point. Each point still starts from its own operating point,
  but reads one period starting four periods after the kick instead of eight after two: within
  0.025% of the longer reading at tt and at both temperature ends, at about half the CPU (121
  against 260 s a condition at tt, side by side).
- **A DQFD window scan in 100 ps steps found the low edge at -1825 ps at ss** in the first CI run of
  this scan, and the loop model refused the window. At ss the detector fires only over a band of
  offsets 60 to 100 ps wide and falls silent beyond it, so the 100 ps steps stepped over the band
  until it came round a period later. The scan is back to 50 ps steps with one halving to 25 ps.
- **The ramp's threshold deck at ff, 105 C lost code 32's trip in its second round.** The first
  round's 53 mV steps put the trip at about 616 mV, and with 5 mV steps every decision was a 1: the
  error slicer's kickback into the threshold lines moves the trip with the staircase's step size,
  here by more than a step. A second round that finds no trip now runs once more over twice its
  window, which found 541 mV there.
- **The ramp's model refused band curves of three bands.** The logic trains again from band 7 at
  27 C, so the loop model needs every band there. The ramp's curves now hold every band, measured at
  the corner's own condition and scaled from the trained band elsewhere.
- **The loop model reads the band curves by straight lines between points 150 mV apart, which miss
  the ring by up to 0.54% between them** (band 0 at tt and 27 C, against a deck of points 50 mV
  apart; 0.41% in band 3, 0.30% in band 7), above the hand-over's 0.3%. The lanes of the fresh-clone
  CI run of 2026-12-21 still ran within 0.1% of the model where they started. A not-a-knot cubic
  spline through the seven points held 0.05% there, but turned back by up to 0.02% where the tuning
  flattens at the ends (107 of the curves of that CI run, most at ff and -40 C); a shape-keeping
  spline (pchip) missed by 0.22%, a natural one by 0.31%. Not fixed yet: the loop model still reads
  straight lines.
- **The DQFD fault still costs nine tenths of a deck set a corner, against about half planned.**
  The `model` bench runs acquisition's decks first and stops after them when a case does not lock,
  but the loop model needs every deck of the set for band search and lock except the slicer's
  aperture: every band's curve, all four frequency-detector errors, the DQFD window, the pulse,
  noise, pump and comparator decks, and the tap and threshold steps too, because each acquisition
  run goes on 2 us past lock into Train, where the LMS moves both codes. At tt the first phase took
  911 of the set's 999 CPU s, and the run with the fault's patch stopped after it at 1024 CPU s in
  all (model bench, schematic, runs at tt on 2026-12-21 from 06:36 and 06:30 UTC). Not fixed yet:
  the lever is the deck set itself, whose band curves and frequency-detector decks take about two
  thirds of it.
- **One model bench a corner still left CI at 45 minutes on 8 cores** (fresh-clone run of
  2026-12-21 at 07:07 UTC, commit 3eeacc1, 326 CPU-minutes, on a machine whose deck set costs about
  1,000 CPU seconds a corner against 420 on the fastest one seen). The four command benches of a
  corner had cost about 546 CPU-minutes on such a machine. The `model` benches now take 110
  CPU-minutes and the lanes 101; the other benches' decks run at a lower priority, so the `model`
  benches started last and ended last, after 27.5 minutes each, 36 minutes into the rows. `fd_pull` took 32 CPU-minutes against the 12 of
  the run budget. Not fixed yet, and listed as `ci-time` in the pending list.
- **With the ring's rail the same CI took 53 minutes and 372 CPU-minutes** (fresh-clone run of
  2026-12-21 at 11:37 UTC, commit 52abf8a). The `ring_reg` bench, 1.65 us of the oscillating ring
  through band and supply steps, costs 6 to 7 CPU-minutes a corner (20 in all), the `model` benches
  rose from 110 to 122 CPU-minutes and the frequency detector's fault from 43 to 54, since every
  band-curve deck now carries the regulator and its 50 pF. Not fixed yet (`ci-time`).
- **With the rail's bandgap core a band-curve deck stalled at ss_lowrc.** The `lane` bench's deck
  at 105 C and 1.71 V stopped on "timestep too small" at a bandgap pnp's collector in its sixth run
  (band 0 at 1.2 V), and the Gear rerun stopped in another run. The same point alone ran clean,
  with vref and the rail steady (no ringing), so the stall is numerical. Where both whole decks
  stall, each point now runs as a deck of its own.
- **The `vco` bench took 19 minutes at ss_lowrc, -40 C** (fresh-clone run at commit bffcd56, started
  at 02:01 UTC on 2026-12-22). Band 7 on 1.35 V found no operating point by gmin or source stepping,
  and ngspice's transient fallback took 15 to 20 minutes in both configurations; the same run of
  `signoff/vco.toml` was stopped there. A guess of 1.45 V for the rail (`.nodeset`) lets dynamic gmin
  stepping converge at once, and the point reads 956.5 against 956.3 MHz by the fallback.
- **Five corners cost 326 CPU-minutes against a budget of 253** (fresh-clone run of 2026-12-22 at
  03:05 UTC, commit 147e076; the budget is 1.5 times the 179 CPU-minutes of commit de160fe on the
  same machine, less 15 for the flow). The `model` and `lane` benches cost 22.5 and 20.7 CPU-minutes
  a corner against 18.9 and 15.2 at de160fe. Every band-curve deck and the lane now carry the rail's
  bandgap core, and five corners run side by side on eight cores. The ramp's decks at two supplies
  and the DQFD fault at tt alone saved about 2 and 17 CPU-minutes; the rest is not cut yet
  (`ci-time`). The next levers are the deck set's band curves, which both command benches of a
  corner run, and the VCO configuration's own `vco` bench (11.3 CPU-minutes at five corners).
- **A band-curve deck that stopped at one point ran again whole.** At tt, 27 C and 1.8 V the deck
  of bands 0 to 3 stopped on "timestep too small" at band 2 on 0.9 V, 13 ns into that point's run,
  at a band switch's source, and read every other point. The whole deck then ran again with Gear,
  264 CPU s against 121 for one run, in the `model` and the `lane` bench alike, and Gear read the
  ring 0.02 to 0.05% slower than the trapezoidal rule, which reads within 0.02% of a run at 5 ps
  steps. Now only the points that stopped run again, each alone with the deck's own rule and with
  Gear where that stops too; the whole-deck Gear run and the deck a point are left for a log that
  does not say which points stopped.
- **Under sign-off the ngspice runs outnumbered the cores many times over, and each run cost up to
  half as much again.** Every bench and corner starts at once, and each command bench keeps eight
  deck workers. Sixteen copies of one band-curve deck on four cores took 30.7 to 36.2 CPU s each,
  against 19.3 to 23.5 s for four copies, one a core (2026-12-22, this machine): the runs evict
  each other from the caches at every switch. Every ngspice run of the Python benches now waits
  for one of as many slots as there are cores, lock files shared by every bench on the machine.
  With the `model` and `lane` benches at tt, ss_lowrc and ff_hot on five cores, a lane's deck set
  took 449 to 525 CPU s against 529 to 663 with eight workers each on eight cores.
- **With ngspice slots, stopped points rerun alone and the VCO configuration's one point, CI took
  277.8 CPU-minutes with the flow** (fresh-clone run of 2026-12-22 at 07:14 UTC, commit 5eca633,
  37.7 minutes on 8 cores), against 326 without the flow before, and against a budget of 268 with
  it: `lane` 96.5, `model` 79.7, `ring_reg` 21.7, `fd_pull` 18.6, `flow` 13.8, `vco` 12.9 and
  `vco_drift` 12.1 CPU-minutes. The ramp's band curves from 0.6 to 1.2 V alone would have saved
  about 4 CPU-minutes, but Vctrl's ripple reaches below 0.75 V and a deck's first point reads
  0.01% differently when sized from an estimate, so the ramp's peak phase error moved from 0.207
  to 0.201 UI at tt; that cut was not kept. Not within the budget yet (`ci-time`).
- **Against a reference run on the same machine, CI's CPU met its budget on a slower machine and
  missed it on a faster one.** On a machine of the slower kind (2026-12-22), a fresh-clone run of
  commit de160fe took 472.9 CPU-minutes and 70.4 minutes, and one of commit 733b42b, with five
  corners, the flow and the ring rail's loop gain, took 611.1 CPU-minutes and 82.6 minutes, 1.29
  times as much. On the faster machine the day before the ratio was 1.55 (277.8 against 179). At
  de160fe every command bench kept eight deck workers and the ngspice runs outnumbered the cores up
  to four times, which that slower machine paid for more: its `model` bench cost 50.3 CPU-minutes a
  corner there against 36.8 with the slots. A lane's deck set at tt cost 1093 CPU s alone on that
  machine with little else running and 1226 in CI, so the slots still leave about a tenth to sharing. Nothing was cut in
  this attempt, and the wall time is 82.6 minutes against the specification's 30-minute aim.
- **On a machine of the faster kind the run came to 31.4 minutes.** The fresh-clone run of commit
  4b7707a (2026-12-22, 19:41 UTC, 8 cores, nothing else running) took 230.3 CPU-minutes, 1.29 times
  the 179 of de160fe on another machine of that kind, so with the deck slots the ratio no longer
  depends on the kind. The wall time is 1.4 minutes over the specification's 30-minute aim: the
  lanes (15 to 17 minutes each) and the `model` benches (10 to 17 minutes) of five corners share
  8 cores, so the spec group is bound by CPU. Nothing was cut in this attempt.

## Logic and its stand-in

- **The logic bench trained the threshold to codes 59 and 60 of 63, three codes from the end that
  raises cal_fail.** Its stand-in parameters carried first-cut figures typed in by hand, a
  threshold step of 4.1 mV against the widened DAC's 9.4 mV among them, while the model at tt
  trained to code 22. The stand-in is now copied from the `model` bench's run folder at tt by
  `tests/cases/make_params_tt.py`, which writes the run into the file's sources, and every case
  that trains checks that its codes sit in the middle half of each DAC. On the new stand-in the
  cases train the threshold to 22 or 23 and the tap to -1 or -2 (logic bench, RTL in Icarus
  around the model).
- **Two loop-model cases failed on the stand-in from the decks.** With data 5% slow the detector
  fired 37 down and 15 up events, under the case's ratio of 3 (21 and 6 on the typed-in stand-in),
  and C1 still settled within 6 mV of its target. With the detector off and data 20% fast the phase
  detector alone moved C1 by 56 mV in 200 words, against the case's 20 mV: while cycles slip on the
  measured pulse and the summer's lag, the bang-bang pump does not average to zero. Both stood in
  `tests/test_loop.py` as listed misses. The model's edge samples sat a quarter period after the
  data samples, where the lane's come the edges' lead (about 60 ps) earlier. With that lead in the
  model the same cases gave 19 down and 5 up events and a C1 move of 2.5 mV, and both passed. On
  the stand-in written again from the `model` run at tt with the ring on its own rail (2026-12-21,
  10:36 UTC), the C1 case still passes, but data 5% slow give 19 down and 7 up events, under the
  ratio of 3 again, so that case is a listed miss once more.
- **A search that could not succeed swept the ladder again and again without a pause**, about 87
  band changes in 300 us on the model. The sequencer now waits between retries, 2 windows at first
  and twice as long each time up to 1000 windows (about 1 ms), and counts the retries at register
  address 7. It waits in band 0, whose clock is the slowest. A first wait of 8 windows delayed a
  host that starts sending after an idle-line failure by 6 to 7 us against an immediate retry,
  2 windows by about 1 us.
- **A ladder scaled 1.8 times above the data locked the ring at twice the data rate** (band 4, after
  fine search stepped up from band 0), while the first version of the back-off case was written.
  The ring's highest band reaches 894 MHz at tt, far from the 1.25 GHz such a lock needs, so the
  case now scales the ladder to 1.2 to 1.76 times the data rate, where no band reaches it.
- **Data that start inside the first coarse window lock later than 40 us after them.** With data
  10% slow starting 1.0 us after the reset's release, the partly idle first window misleads the
  coarse search, the search fails at 22 us and the lane locks 41.3 us after the data arrive (42.0 us
  with the back-off). The specification's row counts from data present at the start, which locks in
  18.8 us at tt. The idle part of the window toggles the decisions at about 0.5 on the summer's
  noise, so the window reads a transition density near 0.47, above the 0.42 below which the search
  steps down, and keeps band 7 with the ring 39% fast. Fine search then runs into its time-out.
  Coarse search now also judges data presence over the first 16 of the window's 128 clk_core
  cycles, by the same error samples of ones at the detect code, and a window whose head saw no
  data is not judged. The next window counts afresh. In the logic bench of 2026-12-22 (RTL in
  Icarus around the model, stand-ins from tt, `ff_hot` and ss at -40 C), data 10% fast and 10% slow
  that arrive a quarter, a half and three quarters into the first window lock 13.6 to 18.7 us after
  them on the tt stand-in, 16.6 to 19.2 us on `ff_hot` and 7.8 to 17.7 us on ss at -40 C. On the
  sequencer before the fix the same bench locked data 10% slow that arrive half and three quarters
  into the window 40.7 and 42.0 us after them.
- **A few short bursts before steady data lengthened the wait for it.** Every retry doubled the
  back-off, also when the search ended only because the data went away, so each burst that a host
  sent before its steady data grew the wait, and after nine bursts it sat at the cap of about 1 ms.
  The sequencer now notes a search in which any window saw no data. The wait doubles only after a
  search that had data throughout and still failed, and goes back to the first wait of 2 windows
  after one that lost its data. In the logic bench of 2026-12-22, four bursts of 5 us with 7 us gaps
  before steady data 10% slow each started a search within 2 windows of their arrival, and the lane
  locked 18.4 us (tt), 19.5 us (`ff_hot`) and 17.5 us (ss, -40 C) after the steady data. On the
  sequencer before the fix the doubled waits held back the third burst's search by 2.8 to 5.0 us
  and left the fourth burst without one. A ladder that cannot reach the data still doubles its
  waits from 2 windows to the cap.
- **At ff, 105 C and 1.71 V with low passives (`ff_hot`) the lane never left its search.** The
  threshold DAC steps 18.7 mV a code there, because its unit current comes from the constant-gm
  bias and goes as 1/(uCox R), so the LMS's start code 16 put the error threshold near 282 mV, above
  every summer level (the main cursor is about 200 mV in the corner's decks). The sequencer counts
  data as present only when error samples of ones above the threshold reach one even sample in
  sixteen, so the first coarse window read no data, `cal_fail` rose, and the sequencer waited in
  band 0 for good. The `model` bench printed its 80 us time-out as `lock_time_us`. At ss with low
  passives the same code sat on the main cursor. Search (coarse, fine, acquire and wait for data)
  now holds the threshold at a detect code of 5 and the tap at zero, and training starts from
  there. On the stand-ins written after the wider `bias` mirrors, code 5 lies at 43 mV at ss and
  -40 C, 51 mV at tt and 83 mV at `ff_hot`, clear of the error slicer's 3 sigma offset (24 mV) with
  19 mV to spare, and at 107 mV with that offset the other way, the smallest main cursor of the
  thinnest stress case and well below `ff_hot`'s own (about 190 mV at the summer). The loop model's summers and error slicer now
  carry an input offset. The logic bench runs a still and a toggling idle line with the error
  slicer's offset at +24 and -24 mV on stand-ins from tt, `ff_hot` and ss at -40 C, and none of
  them is taken for data. With the detect code at 2 the toggling line at +24 mV locked on noise
  alone. The `ff_hot` stand-in now locks from data 10% fast and 10% slow (the old RTL never locked
  from data 10% fast), and the `model` bench at `ff_hot` locks in 16.4 and 18.3 us, reaches Track
  and trains to tap +4 and threshold 11. That threshold lies below the middle half of the DAC that
  the cases on the tt stand-in hold, because the DAC's step there is 1.7 times that at tt.

## Model against the lane

- **The agreement row compared an eye at one phase with an eye read at dithering instants.** The
  lane reads each checked bit at its own instant, and its recovered clock dithers 113 to 206 ps
  peak to peak. At ss the agreement moved from 2.6% to 15.6% when the handed-over tap moved one
  code and the dither grew. The model now reads its eye at the lane's own instants, bit by bit, over
  the same aperture offsets. At tt the lane's eye of 326 mV stands against the model's 302 mV at those
  instants (7.5%) and 345 mV at one phase (5.9%). The model's eye falls faster with phase than the
  lane's, and its worst offset is the aperture's start (lane bench at tt, schematic, rerun from the
  waveforms of a run on 2026-12-21).
- **At ss_lowrc the lane's ring started 0.54% below the model's band curve**, against the 0.3% the
  hand-over aims at (621.2 against 624.6 MHz at band 1 and 0.762 V; fresh-clone run at commit
  147e076, schematic with the VCO extracted). Its period was steady over the idle window, so the
  ring had settled; the curve's deck reads the fourth period after its kick, and the rail's bandgap
  core is new in both. The cause is not found and nothing is changed yet; the lane still locked with
  no frequency detector event and read 0 errors there.

## Logic through the flow

Figures are from the `flow` bench (stock OpenROAD flow on sky130hd, timed after routing with the
flow's extracted parasitics and a 5% derate) unless the entry says otherwise.

- **The first synthesis missed setup at ss_100C_1v60 by 8.3 ns** (floorplan, clk_core at 7.2 ns).
  The platform maps adders onto the kit's full and half adder cells, which take about 1 ns each at
  the slow corner, and the sequencer's count of transitions ran through a chain of seven of them.
  With adders left to ABC (`ADDER_MAP_FILE` empty) the floorplan's worst slack came to -2.96 ns.
- **The routed logic misses setup at the slow corner by 3.28 ns** (signoff sim of the `flow` bench
  on 2026-12-22 at 05:36 UTC, commit c470e87). The failing paths all count a word and decide on the
  count in the same clk_core cycle: the sequencer adds the word's transitions, error samples and
  detector events to its window counts and compares them to choose its state, the PRBS checker
  adds the word's mismatches to its saturating 32-bit count, and the LMS adds its votes to its
  accumulators. They are 20 to 24 cells deep, and at the slow corner an or4, xnor3 or maj3 takes
  0.8 to 1.1 ns. Synthesis against the slow Liberty, an ABC delay target of 6.5 ns and repair free
  to change a cell's footprint moved the floorplan's slack by under 0.2 ns. A trial on a copy of
  the RTL outside `rtl/`, with each module's word count registered one clk_core cycle ahead, routed
  to -0.20 ns at the slow corner, and to -0.10 ns once the asynchronous inputs came within 1.0 ns
  (below). What is left is the sequencer's window end: the band's code picks the window's length in
  clk_core cycles, the window timer is compared with it, and the state decides on the result, 13
  cells from `band` to `fd_en`. With the window's length registered too, which changes only with
  the band and the state, a second trial met every row: setup slack 0.022 ns and hold 0.287 ns at
  the slow corner, 1.804 and 0.104 ns at the fast one, no route violation, in 8.4 minutes and 13.8
  CPU-minutes. Its worst path then runs from the retry wait's count to its limit. That second
  trial is now the RTL: the sequencer registers each word's transitions, error samples and
  detector events and the window's length, the PRBS checker each word's mismatches, and the LMS
  each word's votes, all with their resets, so every count joins its total one word later.
- **The LMS fault's patch no longer applied once the votes were registered**, so that run's
  fault check ended in an error (same CI run). The patch now matches the new lines; on a copy
  with it applied the logic bench fails 36 of 49 cases (`signoff sim` on 2026-12-22). CI was not
  run again after that.
- **Icarus counted the sequencer's registered word counts wrong.** With `$countones` written
  inside the `always_ff` block that registers the counts, Icarus Verilog 13 stored 3 to 7 error
  samples a word on an idle line whose error samples were all zero, so the first coarse window's
  head saw data and the late-data case judged the window it should restart (logic bench test of
  the restart). Verilator's lint passed it. The counts are now continuous assignments, registered
  separately, and the logic bench's cases read as before.
- **rst_n's recovery at clk_word's synchroniser failed in that trial** (-0.20 ns at the slow
  corner). The SDC gave the asynchronous inputs up to 2.0 ns after clk_core's edge, and rst_n's
  removal check at its minimum of 0 ns needs about 1.2 ns of delay cells, so half a clk_core period
  left too little. The asynchronous inputs now arrive within 1.0 ns of the edge.
- **The detailed router spent up to 33 CPU-minutes on 24 spacing violations** once the RTL met
  timing (flow bench at 40% core utilisation, 2026-12-22): met3 pins on the die's right edge sat
  against the via pads of a power-grid strap beside it (`reg_rdata`, `reg_write` against VDD), and
  the router's stubborn-tile iterations took 18.6 minutes of wall time to clear them. The same
  RTL at 36% utilisation routed clean in 9.0 minutes and 14.9 CPU-minutes on two cores, with
  0.099 ns of setup slack at the slow corner.
- **OpenROAD's `report_design_area` and `report_cell_usage` take no `>>` redirection** (STA-0566
  stopped the timing script). The script wraps them in `sta::redirect_file_append_begin`.

Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the
specification and the architecture. They worked concrete cases through it and reported the
faults they could show. A second review of the architecture later added four cases (CR1 to
CR4), a review of the first lane added RV1 to RV14, and a review of the revised plan added RA1
to RA4. A review of the trained lane then added RT1 to RT14, and a review of the plan that
answers them added RB1 to RB5. A review of the matched front end added RC1 to RC9, and a review
of the plan after it added RD1 to RD5. Each table keeps the case, how bad it was, what changed, and the test or run that
covers it now. Where that test belongs to a part that is not built yet, the row says so, and the part
stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - An error DAC that stops at about 155 mV pins dLev at full scale, because the top
       level at the line is 160 to 210 mV. The vote is then zero at every phase and the
       loop wanders, and T2 lands 20 to 30 mV low.
     - Line DACs of 7 bits (sign and 6), 4 mV a step at the line, about 252 mV of range.
       rx_ctle has 0 dB at DC.
     - rx_lvl is built with the 7-bit DAC. The lvl bench (``benches/blocks/rx_lvl_tb.sp``)
       measures 4.37 mV a step and 275 mV of range at tt and 259 mV at ss. The model bench
       prints each line's code against full scale on both channels, and the logic bench's
       case with a top level beyond the E range raises top_high.
   * - DR2
     - high
     - Offsets were lost between calibration and operation. cal shorted the CTLE
       outputs, so the CTLE's offset was never seen, and the threshold logic overwrote the
       offset codes that calibration had stored.
     - cal shorts the CTLE inputs. Each line has its own offset register, and each DAC
       code is offset plus threshold, saturated.
     - rx_ctle shorts its inputs on cal (``benches/ctle.sp`` prints the gain with cal set).
       The logic bench's case with offsets on three lines passes (every threshold within
       1.5 mV). The sampler bench runs rx_offcal's searches with cal set on a whole
       line with mismatch (sampler_offset).
   * - DR3
     - high
     - rx_cg biased at 2 mA a side nearly cuts off on a run of outer symbols, which put
       2.25 mA into a side. That side is no longer terminated, and the other side's tail
       drops into triode.
     - 3.5 mA a side, input common mode near 0.25 V, headroom checked at the common mode
       plus and minus the largest swing.
     - ``benches/rin.sp`` prints Rin per side at the bias point and at the DC current of
       each of the four levels, at every corner (row rin), with the tail and common-gate
       margins at each level.
   * - DR4
     - high
     - A binary PI code flips up to six bits at once, so with skew between the bits the
       edge jumps by up to half a UI or a runt reaches the divider.
     - The code is sent Gray-coded and decoded inside rx_pi into a quadrant and
       thermometer weights, so one step switches one unit cell.
     - The pi bench steps every quadrant boundary both ways while clocking (row
       pi_monotonic), and the row logic_pi_step holds successive PI codes of the logic
       bench to one code.
   * - DR5
     - high
     - A one-code proportional step on votes six words old gives a limit cycle of about
       plus or minus 6.5 codes, and the width budget counted dither on one side only.
     - A proportional step of 3/8 code into a phase accumulator, at most 3 words of
       latency, and the lock spread taken from the loop copy's code histogram.
     - The model bench takes the lock spread from the loop copy, and the logic bench
       checks the locked peak-to-peak. The dither proved a random walk of about 1.1 codes
       rms on those gains, so the loop now runs on narrow gains (1/16 code) once ready:
       1.88 and 2.94 codes peak to peak in the logic bench, and ber_width_long is met.
   * - DR6
     - medium
     - Stepping the error threshold to read the eye took away most of the vote's gain,
       so the proportional path random-walked over a 256-word scan step.
     - Scan windows of at most 64 words, holding the proportional path and dLev, with a
       relock between windows.
     - The logic bench's boost-scan case at ±200 ppm, 0.98 and 0.83 codes with the narrow
       loop gains through the scan.
   * - DR7
     - medium
     - The CPU budget left out the lane's lead-in, the sampler sweeps and the faults.
     - Lead-in counted, trips found by bisection, circuit faults aimed at short benches.
     - The lane prints the CPU seconds of each corner (``cpu_s``), and CI prints its own
       time.
   * - CR1
     - high
     - cal shorts the CTLE inputs, so rx_cg's offset stays outside the trim. A 2-sigma
       rx_cg offset of 16 mV moves T0 by 5/3 of it, 27 mV, more than half of a 40 mV
       sub-eye. The sampler bench leaves rx_cg out and the lane has no mismatch, so every
       row passes.
     - The error line also measures the bottom level, and T2, T1 and T0 are placed from
       both levels. A mismatch bench that includes rx_cg.
     - rx_dlev measures both levels and places each line from its own offset. rx_ctle is
       now AC coupled, so rx_cg's offset no longer reaches the lines. The logic bench's
       2-sigma rx_cg case passes. The sampler bench carries rx_cg with its mismatch,
       whose offset the coupling keeps off the line.
   * - CR2
     - high
     - rx_dlev keeps adapting after lock, and T2 follows it through a binary code. A
       toggle between 31 and 32 switches all six magnitude bits, which arrive tens of
       picoseconds apart, so the DAC passes through codes up to 128 mV away while data
       runs.
     - The logic registers each code on one edge, and rx_lvl latches it on the falling
       edge of ck2g, so every bit reaches the cells at once (the revised plan's choice in
       place of unit cells). A bench steps 31 and 32 both ways with data running.
     - The code is latched at every switch gate of the DAC on one edge of ck2g, and the
       lvl_step bench steps 31 → 32 → 31 with data running. The line moves 4.30, 3.37 and
       4.68 mV at tt, ss and ff, within the row lvl_step_excursion_mv of 6 mV.
   * - CR3
     - high
     - A ring of four TSPC latches in which every input cycle swaps two nodes powers up
       dead in half its states (q1 to q4 equal to 1010), and rx_div has no reset port.
     - The divide-by-two loop is closed around two latches and the other two follow.
     - rx_div is built that way. ``benches/blocks/rx_div_tb.sp`` starts it from each of 32
       states of its latches and ck2g's stage and prints ``dead_states``, held to 0 at every
       corner by the project's row div_dead_states.
   * - CR4
     - high
     - A PMOS bleed carrying more than 1.75 mA of rx_cg's 3.5 mA leaves the load with
       negative current on an outer level, so the bleed leaves saturation and the outer
       level is compressed.
     - No bleed. The load resistor carries the whole tail current.
     - rx_cg has no bleed. ``benches/rin.sp`` prints the differential output at all four
       levels at every corner, and the project's row cg_level_ratio holds the outer level
       at 2.85 to 3.15 times the inner one (2.99 to 3.00 today).

Review of the first lane
------------------------

The first transistor lane was read as a design review reads it: every block's netlist, the
lane bench and its measurement code, the pending list and CI, with short block runs at ss
and mutations of the measurement code. The table keeps each case and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV1
     - high
     - At ss every pole and zero set by R and C moves by 1.44. The CTLE zero fell from
       1.38 to 0.96 GHz, rx_cg's bypass added a bump at 3 to 4 GHz and rx_lvl's line pole
       cost 1.4 dB at 8 GHz, so the front end opened about 4 mV at the lock phase at ss.
     - The CTLE's peaking capacitors and rx_cg's bypass are MOS gate capacitors, which
       follow the devices rather than cfac, so the zeros move only with the resistors.
       A capacitor across each of rx_lvl's series resistors cancels the line pole with
       rfac.
     - The front bench (``annexq.front``) prints the opening about the thresholds at the
       lock phase at every corner, held at ss by the rows front_height (40 mV) and
       front_width (0.40 UI). The lane at ss holds eye_height and eye_width.
   * - RV2
     - high
     - The CTLE pair left saturation on the outer levels at ss (Vds − Vdsat = −49 mV), so
       the outer level was compressed to 2.62 times the inner one on the line.
     - rx_ctle is AC coupled and biased from a copy of one pair side, with source
       resistors for tails, which gives the pair about 90 mV more Vds.
     - ``benches/levels.sp`` holds each line current for 1.5 ns and prints the level
       ratio at the CTLE output, held within 2.85 to 3.15 at every corner by the row
       ctle_level_ratio. It also prints the ratio on the line, which rx_lvl still
       compresses at ss (listed on ``signoff/pending``).
   * - RV3
     - medium
     - The lane's front-end deck stood in for three rx_lvl bias inputs with one 6-fin
       diode, so its one rx_lvl took 62 µA instead of 25 µA.
     - Three copies of rx_lvl's own stacked bias diode.
     - The lane and the front bench print the bias current, held within 22 to 28 µA by the
       rows lane_lvl_bias and lvl_bias at every corner.
   * - RV4
     - medium
     - The top level at ss (243.7 mV) was beyond the error DAC's 239 mV.
     - rx_lvl's series resistors went from 1940 to 2100 ohm (times rfac) and a capacitor
       holds the pole: 259 mV of range at ss, 275 mV at tt.
     - The lvl bench prints range and step at every corner. The model bench prints each
       line's code against full scale on both channels.
   * - RV5
     - medium
     - rx_pi's input switches were 1.3 to 1.7 kohm at ss, and at the quadrant boundaries
       the polarity switches moved before the moving cell, so the phase overshot by a
       code.
     - The transmission gates are gone: each unit cell has a degenerated pair for each of
       I, −I, Q and −Q, and switched bias lines choose the polarity. Only cell 16 crosses
       between I and Q, and its new polarity line waits for a delayed copy of the bit, so
       the cell never takes the wrong polarity.
     - The pi bench steps all 64 codes and each quadrant boundary both ways while
       clocking (rows pi_monotonic and pi_inl).
   * - RV6
     - medium
     - The lane cost 30 to 40 CPU minutes a corner, 38 % of its devices decoding codes that
       never change in a run.
     - The whole-slice run uses KLU and starts its operating point at source stepping,
       which left every sub-eye within 0.0003 mV and cut the whole-slice run from 2379 s
       to 924 s at tt. The run now drains 21 symbols instead of 33, saves only the vectors
       it writes and takes its symbols from a source with no breakpoints, which cut its time
       points by a fifth. Moving the static decoders into the logic is still to do.
     - The lane prints the CPU seconds of every step and of the corner (``cpu_s``). The
       15-minute budget is not met yet (listed as lane_cost).
   * - RV7
     - medium
     - Five one-line mutations of the lane script passed every test.
     - The eye, energy, boost choice, DAC table and aperture steps are functions with tests
       on synthetic signals.
     - ``tests/test_lane_steps.py`` and ``tests/test_eye.py``: each of the five mutations
       fails at least one named test (mutants applied to a scratch copy, not kept).
   * - RV8
     - medium
     - The sub-eye ignored the sampler's threshold, so a wrong DAC code never moved
       eye_height or eye_width.
     - Each sub-eye is measured about the line's zero, per sampler phase, with the
       threshold's distance from the eye centre printed.
     - A pytest on the two-tap pulse with the threshold moved by known amounts in both
       directions.
   * - RV9
     - medium
     - Nothing checked that the lane reads its eye at the lock phase, and the aperture came
       from ideal PWL steps.
     - The lane prints each phase's distance from the lock phase and finds the aperture
       through an rx_lvl line. The PI code is refined to the nearest code.
     - The row lane_phase_offset holds it within one PI code (1.95 ps) at every corner.
   * - RV10
     - medium
     - The pending list missed parts and gave stale reasons.
     - Every unbuilt part has a key, and each reason gives its figure and run.
     - ``signoff/pending``, printed by CI.
   * - RV11
     - medium
     - The project kept its own copy of the corner header, and some figures came from no
       kept run.
     - ``make lane``, ``make blocks`` and ``make sweeps`` run through ``signoff sim``, and
       the header copy is gone.
     - The Makefile targets; each datasheet figure names its bench.
   * - RV12
     - high
     - With rx_dlev adapting, a 31/32 step of the binary DAC passed through codes up to
       128 mV away.
     - Every switch gate of rx_lvl has its own latch, opened by the falling edge of ck2g,
       so all switches of a step move at once.
     - The lvl_step bench steps 31 → 32 → 31 with data running: 23.9 mV before, 7.5 to
       8.0 mV with latches on the bits, 4.30, 3.37 and 4.68 mV at tt, ss and ff with
       latches on the gates, against the row lvl_step_excursion_mv of 6 mV.
   * - RV13
     - high
     - The short channel at tt made 3 errors while the reported eye was 48.6 mV, because
       the threshold sat 15 mV off the sub-eye centre.
     - Codes from the logic trained on the model, with the eye measured about the
       threshold and per phase.
     - The lane prints each line's margin above and below its threshold at each phase,
       and takes every code from the logic trained on the model. The short-channel lane
       (``make lane-short``) runs the same way.
   * - RV14
     - medium
     - The four sampling phases sat up to 4.6 ps apart, because ck0 and ck180 carried one
       more sampler.
     - A dummy error sampler on ck90 and on ck270, so every phase carries four samplers, and
       gate loads in rx_div that even out rx_demux's unequal clock pins.
     - The lane prints each phase's offset from the lock phase, and the pi bench prints the
       spread of the phases loaded as in the slice: 0.43, 0.92 and 0.75 ps at tt, ss and ff
       once the bench clocks ramp in, so that rx_c2c's self-bias starts settled. The lane and
       the model bench time the phases on the slice's own back end. At ss and 0 C the
       spread is 1.04 ps (listed as phase_spread).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RA1
     - high
     - T2 and T0 were built on T1's code and so carried T1's offset, and rounding the
       midpoint and the third apart moved a code by two.
     - Each line's target is its own offset plus mid, mid + third or mid − third, with
       mid and third each rounded once, and a code moves by one a step.
     - rx_dlev; the logic bench checks every threshold after lock and the row
       logic_line_step holds every line step to one code.
   * - RA2
     - high
     - The error line shared between dLev and dLow broke the loop's votes while E sat at
       dLow.
     - E jumps between the levels in one step, the word of the jump casts no vote, and
       rx_mmpd votes on −3 symbols while E sits at dLow.
     - rx_mmpd and rx_dlev; the logic bench's 1 UIpp at 1 MHz case (failing, listed: on
       its narrow gains the loop slips).
   * - RA3
     - high
     - rx_cg's offset, about 37 mV sigma differential, sat ahead of the cal short and in no
       budget.
     - rx_ctle is now AC coupled, so rx_cg's offset does not reach the lines. The logic
       also places the thresholds from both measured levels and drives an rx_cg trim
       output from their midpoint.
     - The sampler bench includes rx_cg, whose offset the coupling keeps off the line. The logic bench's
       2-sigma rx_cg case passes.
   * - RA4
     - medium
     - The pi bench at one run a code would have cost 75 CPU minutes a corner.
     - The pi bench steps the Gray code through all 64 codes in a few runs.
     - The pi bench prints its CPU seconds.

Review of the trained lane
--------------------------

The lane trained by the logic was read on a clean clone after it landed: every netlist, the
RTL of the loop and its sequence, the model bench and the lane's measurement code. The review
replayed the model bench on the kept runs, mutated the row-producing code, ran short block
benches with mismatch at ss, and tried the receiver on a channel between the short and the
long one. Its lesson is the first lane's one level up: a mechanism is proven only on a case
it was not tuned on.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RT1
     - high
     - The jump back to the kept boost left E at the levels of the last setting scanned.
       For about 250 words no +3 symbol lay above E, the votes carried no timing, and the
       PI code moved 66 codes on a channel between the two.
     - After every change of setting rx_boost holds the votes until dLev and dLow stay within
       a code over a 128-word check (at most 16 checks), and the kept setting settles again
       before the boost step ends. A setting that never settles stalls rx_boost, and rx_seq's
       time-out raises beyond_reach.
     - The logic bench's boost_return case, whose best setting is not the last scanned, holds
       the PI code within 8 codes from the last switch to ready (3 to 8, with dLev moving from
       54 to 40), and boost_unsettled ends in beyond_reach. The range bench trains on the 30 mm route at every corner with three
       seeds, and ``make range`` covers every length from 12 to 40 mm.
   * - RT2
     - high
     - rx_seq declared lock on vote balance alone, which a steady slip passes. ready came
       with the loop slipping, and READY had no exit.
     - Lock is counted after the last boost change and needs two 256-word windows with the
       votes balanced and uncorrelated, dLev and dLow within a code and the integral steady.
       The gears switch only then, and the check itself runs on the quiet gear, because the
       wide gear's limit cycle correlates the votes. READY falls back to LOCK after two windows
       in which dLev or dLow moved more than 4 codes from lock or the integral sat at its limit.
     - The logic bench's slip_never_ready and lock_lost cases, and the loop copy's sequence
       compared with rx_seq word by word (logic_loop_copy). The training prints the integral
       at ready.
   * - RT3
     - high
     - With three boost settings high boost over-equalised the long channel at ss and put the
       lock 0.09 UI before every sub-eye's centre, and the middle one put it 0.10 UI late.
     - rx_ctle has four settings from three thermometer sections of 3700, 3275 and 2325 fins,
       chosen by rx_boost in training.
     - The ctle bench holds ctle_peak_high at the highest setting and ctle_peak_low at the
       lowest. The model bench prints each sub-eye's early and late edge at 1e-12 about the
       lock on both channels. At ss the lock lies within 0.019 UI of every opening's middle.
   * - RT4
     - high
     - The model bench placed its lines by the code's DC threshold while the lane and the
       training moved them by the code's mean offset, which hid a lock outside the outer
       sub-eyes.
     - ``frontfit.line_offsets`` places a line for a code in the model bench, the lane's
       model eye and the training.
     - A test holds the three callers to the same threshold for a code. The rows that moved
       with the change are in the design notes (Model).
   * - RT5
     - high
     - The sign of the word's summed vote carried too little timing for any gains to both
       hold the lock's spread and follow 1 UIpp at 1 MHz.
     - rx_mmpd votes the sum over 8, clipped to ±2 in quarter units, and rx_loop runs a
       tracking gear on it once ready.
     - The loop copy stays bit-exact with the RTL (logic_loop_copy). The model bench at ss
       and the logic bench's jitter cases at ±200 ppm give the tolerance. The gain study is
       in the design notes (Logic).
   * - RT6
     - high
     - The jitter-tolerance estimate passed the sinusoid's tracking error to Gaussian tails.
     - The tracking error's mean in each phase bin of the sinusoid is a bounded offset, tails
       go only on the random remainder, and the rate is averaged over the period.
     - pytest on a sinusoid plus a known dither in both signs against a rate worked by hand,
       and on an empty input, which fails.
   * - RT7
     - high
     - The cal short lets data through above 0.5 GHz, and nothing idles the far end during
       trim.
     - cal opens an 800-fin PMOS switch between each rx_cg output and its coupling capacitor
       before the short closes, and clamps the open switches' gates. rx_cg and the pair keep
       their bias.
     - The ctle bench sweeps the gain with cal set from 10 MHz to 8 GHz at low and high boost
       (row ctle_cal_gain, at most -30 dB): -57.1, -54.1 and -61.5 dB at tt, ss and ff, against
       +4.8, +3.9 and +3.7 dB before. The cal bench holds the swing at rx_lvl's input with
       PRBS7 running under a quarter of the DAC step (row cal_swing): 0.160, 0.260 and
       0.107 mV at tt, ss and ff against 1.2 mV.
   * - RT8
     - high
     - Under mismatch the four line DACs' steps spread 16 % sigma, so T2 and T0, placed in E's
       codes, land tens of millivolts off.
     - rx_linecal calibrates each threshold line against E in training, before the boost choice
       and again at the kept setting: E is parked on the data levels either side of the line
       and the line's code is stepped until their decisions agree on the same symbols.
     - The logic bench's line_steps, line_steps_swapped, line_step_reach and
       line_step_reach_low cases, with every line DAC's step and offset its own in both orders
       against E, and lines that cannot reach the top or the bottom level. The lvl_spread bench prints
       the step's spread over 16 seeds. The sampler bench seeds a threshold line and the error
       line on their own and reads each trip against the threshold that training places
       (sampler_offset).
   * - RT9
     - high
     - E cannot hold the line's offset, and top_high stops every vote.
     - With top_high only the words at dLev are silenced, and rx_mmpd keeps voting at dLow.
       From the lock step on E stays at dLow. rx_lvl's pull-ups and bias mirrors are
       degenerated, and its pull-ups, followers, sinks and upper DAC cells are unit instances,
       which takes the line's offset from 23.5, 16.8 and 25.8 mV sigma to 10.1, 9.0 and
       10.5 mV at tt, ss and ff. rx_ctle's pair and the top level at the line are unchanged.
     - The logic bench's top_high case (votes only at dLow) and top_out_of_reach case. The
       lvl_spread bench prints rx_lvl's offset over 16 seeds. The sampler bench prints E's code
       with all that E carries against full scale, on the short channel's top level at ss
       (sampler_e_margin, a row of the project's own), which is still missed and listed.
   * - RT10
     - medium
     - No device carries junction areas, so every junction capacitance is zero.
     - Not built yet. Junction areas from one per-fin rule on every device.
     - Listed as ``junction_areas``. Every margin is to be rerun beside the wire-load study.
   * - RT11
     - medium
     - The lane and the training model took the trim's sign opposite to rx_offcal's port,
       and the two inversions cancelled.
     - The lane drives each sampler's trim pins with its four bits of rx_logic's trim port, as
       the training read them. Every model of a sampler (the training model, the logic bench's
       stand-in, the lane's trips and the sampler benches) takes rx_sampler's sense from
       ``offcal.trip_steps``, and the stand-in netlist is tested against it: t3 set, a
       negative trim, raises the trip.
     - ``tests/test_trim_sense.py``. rx_offcal in Icarus puts out every probe and every chosen
       trim as the lane reads them, and five rx_sampler at tt in ngspice, driven through
       ``lane.code_sources`` with the port's bits for +3, −1, −3, +1 and 0, move their trips
       by −18.5, +7.5, +20.5 and −5.5 mV against the model's −22.5, +7.5, +22.5 and −7.5 mV.
       The lane stops when the training's port and trims disagree.
   * - RT12
     - medium
     - Nine one-line mutations of the row-producing code passed every test.
     - Each verdict is a small function with a test on a signal with a known answer.
     - ``tests/test_verdicts.py``. Each of the nine mutations fails at least one of its
       cases, as listed in the design notes (Bench and tool failures).
   * - RT13
     - medium
     - The lane ran the whole slice after a failed training, and the stand-in lane could not
       lock because its rx_pi turned the wrong way and its sampler ignored its trims.
     - ``lane.training_verdict`` stops the lane before the whole slice when the training is
       not ready, counts PRBS errors, spans more than 4 codes or locks more than 0.1 UI from
       the model's lock. The stand-in rx_pi, sampler and demux follow their blocks.
     - ``tests/test_training_verdict.py``, the range bench's rows, and ``make lane-standin``,
       which carries the pattern with 0 errors at tt, ss and ff.
   * - RT14
     - medium
     - The documents contradicted the runs, and the sampler's sensitivity was printed at its
       search floor as if measured.
     - The README and the datasheet take their tables from the CI run that they name, and a
       sensitivity at the floor prints as ``sensitivity_at_most_mv``.
     - Read at the next review.

Review of the plan after the trained lane
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RB1
     - high
     - With the lock check kept after ready, the specification's own jitter at 200 ppm swings
       the integral and unbalances the votes, so READY would drop.
     - After ready only the eye seen through E is watched, with two windows of hysteresis,
       and the loop copy holds the same gears and READY logic.
     - The logic bench's jitter cases at +200 and −200 ppm stay READY throughout, and the
       lock_lost case still drops it.
   * - RB2
     - high
     - Mending rx_lvl alone cannot fit E's range, because E also carries rx_ctle's pair and
       its samplers' common offset.
     - The logic's part is built. With top_high, E stays at dLow from the lock step on, so
       after training the loop is no longer left open for 128 ns in every 256, and dLev stops
       where E reaches full scale instead of running to its limit and placing T1 and T2 high.
       rx_offcal trims the E samplers toward E's code 0, so their offset goes into their own
       trims as far as the trims reach, and off_E carries only the rest. rx_lvl's offset is
       cut as for RT9. rx_ctle's pair in unit instances and a lower top level at the line are
       not built yet.
     - The logic bench's top_out_of_reach case locks, follows −200 ppm and passes PRBS with the
       top level 2 to 4 codes past E's reach. ``tests/test_offcal.py`` holds rx_offcal's E
       trim to its copy. The sampler bench's sampler_e_margin row reads the range budget over
       16 seeds and is still missed and listed.
   * - RB3
     - high
     - Unit instances alone leave T2 several millivolts off.
     - Each threshold line is calibrated against E (rx_linecal), as for RT8, which takes out
       step and offset together.
     - As for RT8. What the calibration leaves where E's own line steps unequally, and T1's
       and T0's lines, which no seeded bench holds, stay listed as ``line_step_spread``.
   * - RB4
     - high
     - Turning rx_cg off for cal moves the CTLE's bias at both cal edges.
     - cal removes the signal with every bias unchanged (RT7), and rx_seq waits 1024 words
       (2 µs) after each cal edge before the trim or the adaptation starts.
     - The cal bench runs both edges with PRBS7 on the long channel at every corner and prints
       the settling time constant after each (row cal_settle, a fifth of the wait): 166, 206
       and 105 ns at tt, ss and ff, fitted, against about 294 ns at ss and 133 ns at ff by
       hand. A pytest runs rx_seq and checks the wait after both edges. The wait moved where
       the loop starts, so rx_boost now pulls in on the wide gains for 1024 words before the
       first setting, and the logic bench passes boost_scan_within_2 again.
   * - RB5
     - high
     - The sampler bench cannot trim with PRBS on the line inside CI.
     - The trim stays at DC with the driver idle, and one short cal transient a corner shows
       the line isolated.
     - The cal bench (rows cal_swing and cal_settle), which prints its CPU time: 340, 334 and
       352 s at tt, ss and ff.

Review of the matched front end
-------------------------------

The matching work was read on a clean clone after it landed: rx_ctle, rx_lvl, rx_sampler and
rx_slice, all the RTL, the sampler, cal and range benches' code, and the lane's waveforms at tt.
The review also trained the lane on two channels of its own, ran the logic in testbenches of its
own, and ran one-line mutations of the new measurement code against the tests.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RC1
     - high
     - rx_boost's scan end compared unsigned, so mid = −2 read as 511, every scan ended after
       one window and boost 0 was kept on every part whose mid is −2 or lower. Such a mid is
       common under mismatch (−5 at tt and −6 at ss in the sampler bench's seed 1).
     - The end test compares in int. Every mixed comparison in rtl/ was read, and rx_linecal's
       reach bound is signed too.
     - Logic-bench cases mid_minus_2, mid_minus_6, mid_plus_2 and mid_plus_6, whose best boost
       is 2. On the RTL before the fix the two negative ones kept boost 0 and failed their PRBS
       check. They all pass now.
   * - RC2
     - high
     - E's reach was guarded at the top only. A bottom level past E's reach walked dLow to its
       limit and placed T0 and T1 from a false level, and with off_E negative a top level past
       63 was pinned short with E below full scale.
     - Both levels stop where E's code reaches full scale. bottom_low mirrors top_high, in
       status and on a port, and the loop copy follows.
     - Logic-bench cases bottom_out_of_reach (top_out_of_reach with the offset's sign flipped),
       top_past_63 (off_E −5, dLev at 67 with E at 62) and its mirror bottom_past_63 (off_E +9,
       dLow at −67 with E at −58).
   * - RC3
     - medium
     - A failed training could not be retrained without a reset, and run was ignored in every
       step but READY.
     - run low returns every step to IDLE with cal, adapt and ready dropped, a new training
       clears beyond_reach, and rx_offcal, rx_linecal and rx_boost are cleared.
     - Logic-bench cases run_dropped (run falls in TRIM, LINES, BOOST and LOCK) and
       retrain_after_failure.
   * - RC4
     - high
     - sampler_offset reads each trimmed sampler against the threshold that training places, so
       it holds the line DAC's unequal steps as well as the trim.
     - sampler_offset and sampler_offset_raw read each sampler's trip against its own seeded
       line, simulated at the code where rx_offcal trims it. The error against training's
       placement is placement_mv, the stretch row sampler_placement, printed at ss in CI and at
       tt and ff by ``make sampler-placement``.
     - The sampler bench at every corner, and a unit test on an error line whose halves step
       4.3 and 5.1 mV, in both orders. After trim it read 5.77, 4.39 and 6.49 mV at tt, ss and
       ff (``signoff sim``, design notes, Sampler bench).
   * - RC5
     - high
     - The sampler bench stops at ff on two decisions taken on estimated line voltages, so
       neither offset row has a value there.
     - Probes are answered only at simulated lines. The stop itself came from samplers read
       30 ps after the edge before they had decided, so a sampler counts only once its outputs
       are a quarter of vdd apart, and the probe is read again 100 ps after the edge otherwise.
     - The sampler bench at ff gives all 16 seeds' figures. A seed that still stops is printed
       with its cause and fails the rows.
   * - RC6
     - medium
     - 19 of 42 one-line mutations of the new measurement code passed every test, four of them
       moving a row.
     - The lines that compute and print each row's figure in the cal, sampler and range benches
       and in the training are small functions, each tested on inputs with a known answer and
       unequal values in both orders.
     - ``tests/test_calbench.py``, ``tests/test_samplerbench.py``, ``tests/test_rangebench.py``
       and ``tests/test_training_verdict.py``. Each of the four row-moving mutations fails a
       test, and so do 148 of 151 further one-line mutations of the same code. The other three
       move no row, as the design notes record.
   * - RC7
     - medium
     - CI took 57 minutes on a clean clone before the flow exists.
     - In part. The loop fault reruns the loop bench (rx_loop against its copy, under a CPU
       second) instead of the whole logic bench, and the sampler bench runs the model's
       placements at ss only. The rest of the cut to about 40 minutes is not built.
     - CI prints each bench's CPU time. ``ci_time`` stands on ``signoff/pending``.
   * - RC8
     - medium
     - The short channel's detector gain is 2.6 times lower, so no one set of loop gains meets
       both jitter rows on both channels.
     - Tracking gains per boost setting, or scaled by a detector gain found in training, after
       the specification stands.
     - The model bench at ss on both channels. jtol_1mhz and jtol_10mhz stand on
       ``signoff/pending``.
   * - RC9
     - low
     - The agree rows are read on the long channel only. On the review's own channels the model
       sat 10.0 to 12.2 % from the transistors at ss and ff.
     - The short channel's lane runs are to print agree_height and agree_width, recorded in the
       datasheet.
     - ``make lane-short`` at tt, ss and ff, not run yet. ``agree_short_channel`` stands on
       ``signoff/pending``.

Review of the plan after the matched front end
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RD1
     - high
     - A bottom flag raised 4 codes inside full scale would raise both flags on parts whose
       levels are both within reach (E at +59 and −60 in seed 9 at ss), and no word would vote.
     - Each flag is raised at full scale and clears two codes inside it. Only then is the
       level's dwell silenced, and both flags at once raise beyond_reach.
     - Logic-bench cases levels_near_full_scale (E at +60 and −60, READY with no flag),
       both_out_of_reach and both_out_of_reach_high (off_E −8 and +12), and top_high rechecked
       against the rule (both levels near 71 codes,
       now beyond_reach with no vote).
   * - RD2
     - medium
     - A stalled or half-scanned rx_boost kept holding votes, parking E and switching the CTLE
       into the next training.
     - rx_boost is cleared at the trim's start and when run falls, as rx_linecal is.
     - Logic-bench case retrain_after_stall: rx_boost stalls, and after the retrain it stays
       idle at boost 0 until its own step and READY comes.
   * - RD3
     - medium
     - The sampler bench cannot carry the offset rows and the placement within its 1,500 CPU s,
       and the plan named nothing to leave CI.
     - The placement is printed at ss only in CI, and the loop fault aims at the loop bench.
       The regulation fault still reruns the model bench, since one circuit fault must move a
       row of the model.
     - The sampler bench's CPU time, printed by CI, and CI's time (``sampler_bench_cost``,
       ``ci_time``, both listed).
   * - RD4
     - medium
     - A flow fault caught before routing would not test the flow's rows.
     - The fourth fault is to be a layout slip caught by the routed flow's own rows, aimed where
       the flow ends early.
     - The flow, not built yet (``bench_flow``, ``fault_layout``).
   * - RD5
     - low
     - Where rx_cg's level-centring trim is enabled it centres mid in dLev's units, which can
       push one end past E's reach.
     - Not changed. In the slice rx_cg has no trim input and training turns the trim off. With
       a level stopped, the trim now moves only the way that brings it back.
     - Read at the next review of the logic.

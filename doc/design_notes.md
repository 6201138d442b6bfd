# Design notes

Each failure met while building the first lane, with its cause and the fix. Figures are
from the schematic in ngspice, on the bench named in each note.

## Closing the lane on stand-ins, then swapping blocks

The lane bench was first closed with every block replaced by a behavioural stand-in
(`benches/standins/`, `make lane-standin`). The blocks were then swapped for their
transistors and the lane was run again at tt on the long channel after each swap
(`python3 -m annexq.lane --corner tt --standin ...`, 256 bits compared each time).

| Step | Transistor blocks | Errors | Smallest sub-eye | CPU |
|---|---|---|---|---|
| 1 | none (all stand-ins) | 0 of 256 | 89 mV, 0.63 UI | 46 s |
| 2 | rx_bias, rx_cg (first cut), rx_ctle | 0 of 256 | 56 mV, 0.57 UI | 119 s |
| 3 | as 2 with the regulated rx_cg, plus rx_c2c and rx_div | 0 of 256 | 33 mV, 0.41 UI | 260 s |
| 4 | every block | 0 of 256 | 46 mV, 0.34 UI | 2305 s |

The swaps were not all one at a time. rx_bias, rx_cg and rx_ctle went in together, and so did
rx_c2c and rx_div. A run with rx_lvl alone swapped in was stopped after 20 minutes, still in
its front-end runs, which is what led to the cheaper front end below. rx_lvl, rx_sampler,
rx_gray, rx_demux and rx_pi then went in together, once each had passed its own block bench.
Step 3 first swapped rx_div alone, which failed on a time step too small at 4 ns where the
stand-in clock converter and the event-driven stand-ins met the transistor divider. Step 2's eye is
larger than step 3's partly because the first-cut rx_cg was replaced in between.

Once the lane took its codes from the logic's training, the stand-in lane stopped at its
comparison. The training on the stand-ins' model counted about 8,600 PRBS errors and the whole
slice's smallest sub-eye closed at −116 to −129 mV (`signoff sim signoff/lane.toml lane_standin
--corner tt` on 381e45e and on 8abd65e). Three stand-ins had drifted from their blocks.

- **The stand-in rx_pi turned the wrong way.** It rotated by cos θ · I − sin θ · Q, and with Q
  lagging I by a quarter period its edge moved 5.625 degrees (1.95 ps) earlier a code, which
  reverses the sense of the logic's phase loop. rx_pi adds Q in proportion to the code in its
  first quadrant, and its edge moves later. The pi_block deck read 7.8 degrees at code 0 and 343.2 at code 60 from
  rx_pi, which is +5.59 degrees a code (`signoff sim signoff/lane.toml pi_block --corner tt`
  on 781df1c). The same deck on the stand-in read −5.625 degrees a code before the fix and
  +5.625 after it. The stand-in now takes + sin θ · Q.
- **The stand-in sampler ignored its trims.** rx_sampler's t3 = 1 loads xn with the
  magnitude's varactors, which slows that side as a higher inn would, so a positive trim
  raises the trip point, as the comment in its netlist says and as the lane and the training
  model assume. The sampler_block bench read trips of −0.08 mV at code 0, +7.42 and −7.73 mV
  at +1 and −1, and +45.08 and −45.39 mV at +7 and −7 (tt, signoff sim on 781df1c). The
  stand-in now moves its trip by 7.5 mV a code in the same sense, out to ±52.5 mV, which is
  the step the training model uses. `tests/test_standins.py` checks both stand-ins' sense in
  ngspice.
- **The stand-in rx_demux raced its own ck2g flops.** With the first two fixed, the logic
  trained with no PRBS error, but the whole slice made 64 errors in 256 bits (on 6a0a5b6).
  Words 1 to 4 and 13 to 16 of the 16 compared were wrong and the eight between them right.
  The stand-in rx_div moves ck2g 11 ps after ck0 rises, and the stand-in demux took its 1:2
  flops on ck2g straight from flops clocked by ck0, whose outputs also change about 11 ps after
  ck0. Which word the ck2g flops caught then depended on the adc bridges' timing, which moves by
  up to one 2 ps time step. rx_demux itself holds the word in a latch that closes as ck0 rises.
  The stand-in now follows rx_demux: the same first-step clocks for each phase, a word latch
  transparent while ck0 is low, the earlier word on ck2g's falling edge and every output on its
  rising edge.

| Stand-in lane, long channel (signoff sim on 737de0f) | tt | ss | ff |
|---|---|---|---|
| PRBS errors of the logic on the stand-ins' model | 0 | 0 | 0 |
| PI code | 5 | 5 | 4 |
| Errors in the whole slice | 0 of 256 | 0 of 256 | 0 of 256 |
| Smallest sub-eye, stand-ins | 84.4 mV, 0.512 UI | 83.6 mV, 0.503 UI | 79.6 mV, 0.519 UI |
| CPU of the corner | 71 s | 78 s | 74 s |

At tt the logic was ready after 13560 words, with line codes +27 / +1 / −24 / +41 and a trim of
−1 on T0 and E, and the model's smallest sub-eye read 85.0 mV and 0.516 UI (agree_height 0.73 %,
agree_width 0.88 %).

## Bench and tool failures

- **Stand-in lane stalled at the operating point.** The XSPICE flip-flops of the demux
  stand-in wrote their unused outputs to one shared node, so the event-driven solver never
  settled. Each flip-flop got its own output node.
- **The line started with an offset of a whole level.** The driver is AC-coupled with
  10 nF, and the operating point charged the capacitors to the first symbol, so every level
  sat 3 units high for the whole run. The PWL now starts at the mean level and ramps into
  the first symbol with a normal edge.
- **ngspice took late port names for parameters.** On a subcircuit or instance line
  longer than about 330 characters, ngspice 45 replaces a later token equal to a `.param`
  name (here `vdd`, from the corner header) by the parameter, and every supply pin behind
  it floated at node `{vdd}`. rx_slice names its supply ports `vdd_rx` and `vss_rx`, and the
  lane deck feeds it from a net named `vdd_rx`. The B-sources of the stand-ins had the same
  trouble with `v(vdd)` and use a port named `vsup`.
- **Race in the stand-in demux.** Its ck2g flip-flops and the ck0 flip-flops feeding them
  switched on the same instant, so half the words were a cycle apart. The stand-in's
  output stage clocks on the falling edge of ck2g. The transistor demux solves the same race
  with a latch (below).
- **TSPC storage nodes have no DC path**, so the operating point failed with the demux in
  the deck. Every lane deck sets `.option rshunt=1e9`.
- **The whole slice had no operating point.** With every block in transistors, gmin
  stepping, source stepping and the transient operating point all failed after 8 minutes.
  Fourteen SR latches sat at their metastable point (both outputs near 0.34 V), the divider
  and rx_c2c's cross-coupled stages had no preferred state, and every such node dragged the
  Gray decoders and the demux to mid-rail with it. `.nodeset` on those nodes was not enough,
  and neither was KLU. Holding them with `.ic` (without `uic`, so ngspice solves the
  operating point with them clamped and then lets go) converges by dynamic gmin stepping in
  about 95 s: every sampler latch reset, the divider in one state and rx_c2c's middle
  stage set. The sampler's trim varactors still give singular-matrix warnings on their
  internal nodes on the way.
- **The lane cost 20 minutes before its main run.** The front-end runs carried all four
  rx_lvl (about 230 devices each) and fourteen samplers. They now carry one rx_lvl and the
  measured gate capacitance of the rest, the line codes come from DC sweeps of rx_lvl, and
  the clock probes carry one sampler a phase and run in parallel.
- **The sampler bench stopped at once in CI on rx_lvl's new netlist** (clean-clone run on
  8d42205). The gate latches of rx_lvl are instances with an nfin parameter, and the bench's
  own netlist reader, which flattens the cells to put delvtrand on every transistor, refused
  subcircuit parameters. The reader now writes each instance's parameters, over the cell's
  defaults, into the braces of the devices below it, with a test on a two-level netlist. The
  bench then ran at ss (5.66 mV after trim, `signoff sim`, schematic).
- **The logic and rx_lvl read the line codes' sign bit the opposite way.** rx_dlev set d6 for a
  negative code, while rx_lvl raises its threshold with d6 set, which the lane and the sampler
  bench had followed. rx_dlev's line ports now set d6 for a positive code, and the logic bench
  decodes them so (1 failed check, the jitter case, as before).
- **Nine one-line slips of the row-producing code passed every test** (Design review, RT12).
  Each verdict they touch is now a small function, called from the same place, with tests in
  `tests/test_verdicts.py` on signals with a known answer and, where a worst is picked,
  unequal values in both orders. Each slip was applied to the tree on its own, the whole
  pytest suite was run, and the slip was reverted. Every slipped line below passed the tests
  as they stood at 781df1c and fails the named tests now. Where the review's slip could sit in
  more than one line, each line was slipped in turn.

| Slip | Lines slipped | Caught by |
|---|---|---|
| rx_lvl's sweep rows without the factor of 2 | `lane.LineSweeps.from_dc` | `test_line_table_and_its_sweeps_agree_on_the_differential_input`, `test_sweeps_from_dc_are_put_in_code_order` |
| Sampling on falling edges | `lane.sampling_phases` (`lane.rising` itself was already caught) | `test_each_phase_samples_on_its_rising_edges`, `test_rising_takes_only_the_upward_crossings` |
| The spread's sign | `statmodel.phase_spread`, `jittered`, `total_spread` | `test_phase_spread_is_the_phase_less_its_mean`, `test_jittered_rate_is_taken_at_the_offset_plus_the_phase_error`, `test_random_jitter_keeps_the_spread_where_it_was` |
| Jitter amplitude halved | `modelbench.jitter_errors`, `tracking`, `jitter_tolerance` | `test_tracking_runs_the_rows_jitter`, `test_jitter_errors_carry_the_amplitude_asked`, `test_jitter_tolerance_bisects_on_the_amplitude_it_runs` |
| Trimmed offset from the raw brackets | `samplerbench.summary` and `calibrate`'s widest bracket in the one-line bench, `samplerbench.seed_figures` and `widest` in the bench of two lines | `test_trimmed_offsets_come_from_the_trimmed_brackets`, `test_widest_bracket_is_the_widest_trimmed_one` |
| Monotonic ignoring the worst step | `pibench.monotonic_verdict`, `pibench.run`'s worst over runs | `test_monotonic_needs_every_part`, `test_pi_bench_judges_its_worst_step_in_either_run` |
| Phase offset's worst pick | `lane.worst_phase_offset` | `test_phase_offset_row_is_the_largest_either_side` |
| Agree operands swapped | `lane.agreement` | `test_agree_rows_are_relative_to_the_transistor_lane` |
| The opening's argument | `modelbench.sub_eyes`, `loopsim.worst_rate`, `modelbench.top_opening` | `test_each_phase_is_judged_at_the_mean_phase_plus_its_offset`, `test_top_opening_is_between_the_two_upper_levels` |


## Lane

- **The first lane's eye hid a closed sub-eye.** Measured about each line's threshold and per
  sampler phase (Design review, RV8), the first lane at tt with rx_lvl biased as in the slice
  (RV3) read 0.12 mV on T2 at ck270, whose threshold sat 16.5 mV above the sub-eye's centre,
  and made 1 error in 256 bits (lane bench at tt, schematic, on the first lane's front end).
  The old measure had reported 46 mV. The phases sat +1.5, −1.7, +0.1 and −3.2 ps from the
  lock phase, so the codes placed from mean levels were wrong at ck90 and ck270.
- **The new front end, the dummy samplers and rx_div's phase loads closed it.** With the
  front end that holds its zeros over the R and C spread and every phase loaded alike, the
  lane carries the pattern with 0 errors at tt, ss and ff, and the four phases sit within
  0.1 ps of each other at tt (CI run named in the README).
- **The whole slice spent 593 s on its operating point** and most of its transient in the
  sparse solver. KLU and going straight to source stepping took the whole-slice run at tt from
  2379 s to 924 s, with every sub-eye within 0.0003 mV (make lane-trial at tt). The
  trapezoidal rule stays, because a 1 ps step, a 4 ps step and gear each moved a sub-eye by
  0.8 to 1.6 mV on the stand-in lane.
- **The clock-path probes stopped at ff** with a time step too small about one ck2g edge into
  the run, on rx_pi's static decode nodes, the bench clock input or iref, once rx_pi had its
  new unit cells (CI run, lane bench at ff). Driving the code pins through 500 ohm, loading
  the unused bias outputs and removing the samplers did not help, while a 1 ps step or gear
  at 2 ps both ran through. The probes only time an edge, so they integrate with gear at the
  same step, and every code pin of the lane's decks now comes through the logic's 500 ohm.
  A 40-symbol run of the whole slice at ff with the trapezoidal rule ran through (make
  lane-trial at ff).
- **The sampling instants land about 2.3 ps early at ss**, all four phases alike (lane bench
  at ss in CI: −2.18, −2.24, −2.33 and −2.37 ps). The clock-path probe deck, which carries one real
  sampler a phase and the rest as capacitance, places the edge later than the whole slice does.
  It is more than one PI code, so the row then stayed listed.
- **The probe's fixed capacitors are too heavy at ss.** Run against the whole slice at the
  same code (20) on our own decks, the probe placed ck0's edge 1.55 ps late at ss, 0.89 ps at
  tt and 0.10 ps at ff. Taking one difference at a time at ss, gear in place of the
  trapezoidal rule gave 0.45 ps of it, rx_demux's pin capacitors 0.34 ps and the three other
  samplers a phase as 0.58 fF each 0.76 ps. Those capacitors match the charge the gates draw
  at tt, but at ss the gates draw less. A probe built from rx_slice's own netlist, with rx_cg,
  rx_ctle and rx_lvl dropped and the lines held just off zero, matched the slice within
  0.15 ps at all three corners, and a lane with it placed every phase within 0.39 ps of the
  lock at ss and 0.59 ps at tt (0 errors, lane bench, signoff sim, with the lane's own codes).
  It costs 53 to 55 CPU s a 0.8 ns probe. The lane and the model bench now take their
  phases from it (`Lane.clock_deck`), each rx_lvl leaving its two clock inverters on ck2g.
- **rx_c2c's self-bias was still settling when the probes read their edges.** A bench clock
  switched on at full swing leaves a step of charge on rx_c2c's 40 fF coupling capacitors,
  and the 60 kohm self-bias takes it out with a time constant of 2.4 ns (3.5 ns at ss). Until
  then the two sides slice at different levels, so the divider's input has the wrong duty
  cycle and ck90 and ck270 move against ck0 and ck180. In the probe built from the slice
  (our own deck, ss, code 61) ck270 read 0.56 ps early at 1.2 ns, 0.23 ps at 3 ns and 0.18 ps
  at 4 ns, and at tt (code 7) ck90 read 0.82 ps early at 1.2 ns. The whole slice starts the
  same way. In the CI run's ss file ck90 and ck270 sat 0.43 and 0.66 ps early over the first
  1.2 ns and settled after 3 to 5 ns, a third of the way into the pattern. This, more than
  the capacitors, put the model's ck90 and ck270 early. The bench clocks (`clockpath.bench_clocks`,
  used by every deck with rx_pi) now rise in amplitude over 0.3 ns, which leaves no step of
  charge. From 0.8 ns on, the four phases then sit within 0.07 ps of the free run's values at
  4 ns (same probe, tt and ss). The probes read their edges at 1 ns.

| Figure (ss, schematic) | Before | Slice's back end and ramped clocks |
|---|---|---|
| Model bench phases ck90 / ck180 / ck270 | −0.82 / −0.19 / −1.10 ps | −0.02 / −0.11 / −0.09 ps |
| Model bench lock_inside_long | 0 | 1 |
| Model bench width_long_ui, jtol_10mhz | 0.205 UI, 0 UIpp | 0.208 UI, 0.023 UIpp |
| Pi bench phase_spread at tt / ss / ff | 0.94 / 1.17 / 1.13 ps | 0.43 / 0.92 / 0.75 ps |
| Lane clock probes, four codes | 199 CPU s | 268 CPU s |

The model and pi benches are `signoff sim signoff/lane.toml model --corner ss` and `pi` at tt, ss
and ff on 8f89d7a, the "before" column the CI run on 8d42205, except the pi bench at tt, which is the earlier
`signoff sim` run that the pending list quoted. The crossed corners' pi runs were repeated with the ramp (Crossed corners).

### Codes from the logic, and the model beside the transistors

The lane no longer searches for its own codes. It builds the slice as rx_logic sees it from
its own block runs and lets the logic train on that model in Icarus, through the cocotb bench
`tests/logic/train_bench.py`:

| Piece of the model | Taken from |
|---|---|
| Code-0 line at both boosts | the front-end run at each boost, fitted as the model bench fits it (cursors and compression at 129 offsets over one UI) against that run's Mueller-Muller lock |
| Line at each code | the code-0 line moved by the code's mean offset from code 0 in the rx_lvl table runs' sweeps, over one period of the fitted line (at the rest level in calibration) |
| Sampling instant of each PI code | ck0's edge measured at codes 0, 16, 32 and 48, interpolated between them, plus the aperture |
| Each phase's offset | the same four clock-path runs, mean over the codes |
| Sampler | the measured sensitivity as a dead band, inside which it decides at random, trims at 7.5 mV a step in rx_sampler's sense through rx_offcal's port bits (t3 set, a negative trim, raises the trip point) |
| Noise | 0.01 UI rms random jitter on every sample, as in the model bench |

rx_cg has no trim input in the slice, so the training writes cg_trim_enable low first. The
data and the clock run at the same rate, as in the whole-slice run. After ready, the logic
runs 2000 words more. The PI code is the circular mean of those words rounded to a whole code,
each threshold line's code their median, E its median at dLev, and the boost and trims are the
ones left in place. The whole slice then runs with those codes. The transistor eye is read at
the slice's own instants, and the model's line for the same 127 symbols is read at the same
instants with the same functions, each sampler's sub-eye about its trimmed trip point.

| Figure (lane bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Words to ready, and in all | 10711, 13014 | 10775, 13078 | 10327, 12630 |
| Boost, line codes T2 / T1 / T0 / E | high, +30 / +0 / −29 / +46 | high, +30 / +0 / −29 / +46 | high, +26 / +0 / −24 / +40 |
| Trims (all others 0) | −1 on T0 and E | −1 on T0 and E | −1 on T0 and E |
| Mean PI code, and the code used | 1.46, 1 | 61.01, 61 | 4.41, 4 |
| Logic's lock on the model from the pulse response's lock | +1.35 ps | +0.63 ps | +0.81 ps |
| PRBS errors of the logic on the model, 300 words | 0 | 0 | 6 |
| Errors in the whole slice | 0 of 256 | 0 of 256 | 0 of 256 |
| Smallest sub-eye, transistors | 50.1 mV, 0.428 UI | 56.3 mV, 0.482 UI | 33.7 mV, 0.419 UI |
| Smallest sub-eye, model | 58.4 mV, 0.551 UI | 74.2 mV, 0.478 UI | 52.9 mV, 0.547 UI |
| agree_height, agree_width | 16.7 %, 28.7 % | 31.8 %, 0.9 % | 56.9 %, 30.5 % |
| Instants from the logic's lock (ck0 / ck90 / ck180 / ck270) | −1.84 / −1.91 / −1.94 / −1.92 ps | −0.80 / −0.93 / −0.95 / −1.07 ps | −1.15 / −1.20 / −1.24 / −1.10 ps |
| CPU of the training, and of the corner | 46 s, 1631 s | 60 s, 1654 s | 53 s, 1749 s |

The CPU times were taken with other simulations sharing the machine. The tt run of the lane
with its own codes just before took 1672 s on the same machine, 1082 s of it in the whole
slice against 891 s in CI. The new steps (four clock probes, sensitivity and training) took
235 s there against 242 s for the five clock runs of the search they replace.

- **The model and the transistors agree in one figure at tt and ss, and in neither at ff.**
  The slice carries the pattern with the logic's codes at every corner, but the agree rows
  read 16.7 % and 28.7 % at tt, 31.8 % and 0.9 % at ss, and 56.9 % and 30.5 % at ff, so both
  stay listed. The smallest sub-eye's height is twice the smaller of its two margins, so it
  moves with both the threshold's place and the opening. At ff T2's trip sits 2 to 14 mV
  above the centre of its sub-eye in the slice and −1 to 7 mV in the model, and T2's opening
  (the sum of both margins) is 61.5 mV at ck270 against 66.3 mV in the model, which together
  take the height from 52.9 to 33.7 mV (T2 at ck270, figures read again from the ff run's
  files). At ss T2's trip sits 14.3 mV below its centre at ck0, where the smallest sub-eye is.
  The widths differ on the late side of one phase's sub-eyes. At tt that is the phase that
  takes symbols 30 and 78 of the run (ck270 with the lane's own code 33, ck0 with the trained
  code 1). There the symbol is followed by a step toward the far level (+1 before +3 on T2,
  −1 before −3 on T0), and 0.34 to 0.38 UI after the instant the transistor line has reached
  the threshold while the model's still sits 6 mV short of it. The early edges agree within
  0.01 UI. The fit leaves 2.7 to 3.3 mV rms, and at tt the whole slice's lines differ from the
  model's prediction by 4 to 6 mV rms (up to 20 mV on the fastest edges). The model is fitted
  on the front-end run, which carries one rx_lvl at code 0 and the samplers only as
  capacitance, and it moves a line at another code by that code's DC threshold alone. We have
  not yet found which of these differences moves the thresholds and edges. With the lane's own
  codes the earlier tt run read 56.0 against 50.5 mV (10.9 %) and 0.553 against 0.427 UI
  (29.6 %), read again from its files.
- **The model moved the outer lines by their codes' thresholds, which overstates the move
  at ss.** In the CI run on 8d42205 at ss, T0's line in the slice sat below the model's by
  4.1, 6.7, 10.5 and 16.2 mV at the levels −3, −1, +1 and +3 (mean over the four phases),
  T2's sat above it by 17.7, 10.8, 6.3 and 4.7 mV, and T1 stayed within 3.1 mV (lane bench at
  ss, schematic, read again from the run's files). The error is a DC one that grows toward
  each line's far level. In the DC sweeps rx_lvl at code −30 puts its +3 level 19 mV below
  the code-0 output moved by the code's threshold, since it compresses its far level.
  Averaged over the pattern, code −28 moves the line 101.1 mV from code 0, while the model
  moved it 108.5 mV, the fitted transfer at the code's threshold (106.9 mV of that is the DC
  offset at the threshold and 1.6 mV the difference between the fitted and the DC transfer).
  Over the run the slice's T0 sat 104.2 mV above its T1, the sweeps give 104.1 mV and the
  model gave 111.9 mV.
- **rx_lvl's code acts on its line only at low frequency.** The code sets the DC current
  through the series resistors, and the 50 fF across each carries the signal above about
  1 GHz. In a trial deck at ss (the table run's four rx_lvl on one rx_bias, with the line's
  load, AC at nine input offsets, schematic), code −30's gain over inputs of −217 to +217 mV
  ranged from 0.62 to 0.80 at 10 MHz but from 0.75 to 0.82 at 3.2 GHz, at most 0.032 below
  that of code 4 at the same input. A line at 16 GBd therefore keeps the code-0 line's shape
  and takes its code's DC transfer only as a mean. The model now moves each line by the mean,
  over the symbols measured, of its code's DC output less code 0's in the table runs' sweeps,
  taken at the CTLE output that the fitted transfer gives for each point of the model's
  code-0 line. It adds no simulation.

| Model of a line at code c | agree_height tt / ss / ff | agree_width tt / ss / ff |
|---|---|---|
| Code-0 line less the fitted transfer at the code's threshold (before, CI run on 8d42205) | 0.9 / 30.5 / 9.9 % | 0.2 / 6.5 / 3.2 % |
| Code-0 line through the code's DC transfer, point by point (offline) | 1.2 / 24.9 / 6.4 % | 1.7 / 4.8 / 1.0 % |
| Code-0 line moved by the code's mean DC offset (offline, kept) | 1.1 / 2.4 / 8.4 % | 0.6 / 1.3 / 1.8 % |
| The same, lane bench at ss (signoff sim, schematic and model) | ss only: 2.4 % | ss only: 1.3 % |
| The same, with the logic trained on it too (lane bench at ss, signoff sim) | ss only: 14.1 % | ss only: 2.0 % |

The offline rows recompute the model's eye from the CI run's files (front-end runs, sweeps,
whole slice and trained codes) with the model's own functions. The model's eye feeds neither
the training nor the whole slice, so the bench run at ss trained the same codes, made 0
errors in 256 bits and read 53.2 mV and 0.507 UI in the slice against 54.5 mV and 0.514 UI
in the model, as the offline row gave (2034 CPU s, 1246 s of it in the whole slice, with
other simulations sharing the machine). Taken point by point, the DC transfer keeps the gain
peak that each code has about its own threshold, which the slice does not show, so T0's
level −1 sat 5.1 mV too high at ss. A first-order filter at the resistors' time constant
(151 ps at ss) in place of the mean gave 2.5, 8.2 and 8.8 % at tt, ss and ff. With the kept
model the smallest sub-eye at ss is T0 at ck180 in both, 54.5 mV against 53.2 mV, and T0's
trip sits 11.6 mV above its centre there against 11.2 mV in the slice. Two smaller
differences remain. The level means next to T0's and T2's thresholds sit 2.3 and 2.9 mV from
the slice's at ss, and the slice's inner levels carry 4 to 20 % more ISI than the model's on
every line and at every corner, which the fit of the front-end run does not see. Part of the
close agreement at ss is these two cancelling. The logic then still trained on the model that
moved a line by its code's threshold, so at ss the outer lines' trips landed about 7 mV (close
to two codes) further from their sub-eyes' centres than the logic aimed for, which was most
of T0's 11.2 mV.

- **The logic now trains on the same line model.** The model the logic trains on moves a line
  at code c by the code's mean offset from code 0, taken with the model eye's function over
  one period of each boost's fitted code-0 line. In calibration the inputs are shorted, so
  the mean is taken at the rest level alone, which is the code's DC offset there. At ss the
  logic placed the outer lines three and six codes further out, and their trips, which sat 5
  and 8 mV inside their sub-eyes' centres (mean over the four phases), now sit 3 to 4 mV
  outside them. The smallest sub-eye opened from 53.2 to 66.6 mV. For T0 the codes alone
  moved the trip about 20 mV down, and the trim, 0 here against −1 in CI, put 7.5 mV of it
  back. In the model's eye the outer trips sit within 2.2 mV of their centres on average
  over the phases.

| Lane bench at ss, schematic | CI run on 8d42205 | Training on the mean offsets |
|---|---|---|
| Line codes T2 / T1 / T0 / E | +31 / +1 / −28 / +47 | +34 / +0 / −34 / +51 |
| Trims (all others 0) | −1 on T0 and E | none |
| Errors in the whole slice | 0 of 256 | 0 of 256 |
| Smallest sub-eye, transistors | 53.2 mV (T0, ck180), 0.507 UI | 66.6 mV (T0, ck90), 0.475 UI (T0, ck270) |
| Smallest sub-eye, model | 54.5 mV, 0.514 UI (model eye on the mean offsets) | 76.0 mV (T0, ck270), 0.465 UI |
| agree_height, agree_width | 30.5 %, 6.5 % (2.4 %, 1.3 % on the mean offsets) | 14.1 %, 2.0 % |
| T2's trip from its centre, ck0 / ck90 / ck180 / ck270 | −10.3 / −1.9 / −4.0 / −3.2 mV | −2.6 / +7.4 / +3.5 / +5.1 mV |
| T1's trip from its centre | +3.1 / +7.5 / +6.9 / +2.2 mV | −1.9 / +2.5 / +4.0 / −1.0 mV |
| T0's trip from its centre | +10.3 / +2.0 / +11.2 / +9.3 mV | −0.7 / −9.9 / −1.4 / −3.6 mV |
| phase_offset | 1.67 ps | 0.74 ps |
| CPU of the training, the whole slice and the corner | 75 s, 1316 s, 2133 s | 82 s, 1432 s, 2337 s |

The figures in the second column of the model row and the agree row come from the lane bench
at ss with the mean-offset model eye and the CI run's codes (signoff sim). The new run
(signoff sim, with other simulations sharing the machine) also has the clock probe built from
the slice's own back end and bench clocks that ramp in, so its phase figures differ from CI's
for that reason too. The instants now land 0.49 to 0.74 ps after the logic's lock.

- **agree_height grew to 14.1 % at ss, still under the row's 20 %.** With the trips near
  their centres the height follows the opening, and the model opens the outer sub-eyes 3 to
  7 mV wider than the slice (T0 at ck270 82.7 against 75.5 mV, the height plus twice the
  trip's distance from the centre). That is the extra ISI on the slice's inner levels noted
  above, which the 7 mV of trip error had partly cancelled. What remains of the trips' error
  varies with the phase (T0 from −0.7 to −9.9 mV), and one code a line cannot follow it.

- **The logic counts 6 PRBS errors on the ff model.** In 300 words after ready, rx_prbs
  counted 6 errors on the ff model and none at tt and ss. The whole slice with the same codes
  made no error in 256 bits, and the model's own eye at the slice's instants is open by
  52.9 mV. We have not traced which words erred.
- **rx_offcal trims whole lines by one step on the model.** The model's samplers have no
  offset and no noise, and the rest level falls within the 0.05 mV dead band of DAC code 0,
  so the trim sweep flips on random decisions. All four samplers of a line then take the
  same trim, 0 or −1 by the seed: seeds 1, 2 and 3 on the tt model left T0 and E, T1, T0 and
  E, and T2, T1 and T0 at −1 (training alone, from the tt lane's files). At −1 a trim moves
  its sampler's trip point 7.5 mV down, which the eye above takes in, and the lane carries
  the pattern with it. Since the model moves a line by its code's offset from code 0, the
  line at code 0 in calibration is the fitted line's rest level, which sat 0.4 to 0.5 mV below
  zero at ss, outside the dead band. rx_offcal then found every trip at code 0 and left every
  trim at 0 (lane bench at ss, training on the mean offsets).
- **lane_phase_offset now reads against the logic's lock.** The lock phase is where the
  logic's mean code samples on the model (the probes' edge plus the aperture), so the row takes
  in the rounding to a whole code (−0.90, −0.03 and −0.81 ps at tt, ss and ff) as well as the
  probes' error against the whole slice. The instants land 1.84 to 1.94 ps early at tt, 0.80 to
  1.07 ps at ss and 1.10 to 1.24 ps at ff, so the row is met at every corner, at tt by 0.01 ps.
  The CI run with the lane's own codes read 2.37 ps at ss (code 28), measured against the
  pulse response's lock.
- **lane_phase_offset at ff after the trim sense changed.** With the lane driving the trim
  pins with rx_offcal's bits and the model taking rx_sampler's sense, training at ff left every
  trim at 0, kept boost 1 and settled at PI code 44 (mean 43.83). The four phases then landed
  1.76 to 2.08 ps after the logic's lock, 0.32 ps of it the rounding to a whole code, against
  the row's 1.95 ps, while tt and ss came down to 0.49 and 0.63 ps (clean-clone CI run on
  33e6e6f). What moves the probes' reading at code 44 has not been traced, and the row is listed.

### Cost of the lane bench

Most of a lane corner is the whole slice, and most of that is ngspice evaluating BSIM-CMG.
In the CI run at ss the transient took 1353 s, of which 1208 s went to loading the devices,
63 s to KLU's factoring and 16 s to solving, over 6518 time points at 3.8 Newton iterations
each. The slice holds 3431 transistors: 1392 in the sixteen rx_sampler (87 each, 26 of them
the static decode of the trim), 1212 in the four rx_lvl (303 each, 76 of them the static
decode ahead of the code latches), 633 in rx_pi, 535 in rx_demux and 259 in the rest, and
ngspice evaluates every OSDI device at every iteration, static or not. The steps before the
whole slice cost 740 to 820 s a corner:

| Step (lane bench in CI, CPU s) | tt | ss | ff |
|---|---|---|---|
| Front end, three boost settings | 273 | 272 | 275 |
| rx_lvl table, three DC sweeps | 105 | 109 | 102 |
| Aperture, eleven sampler runs | 95 | 158 | 91 |
| Clock-path probes, four codes | 189 | 199 | 232 |
| Sensitivity | 3 | 4 | 3 |
| Training in Icarus | 71 | 75 | 66 |
| Whole slice | 1441 | 1316 | 1470 |
| Corner | 2177 | 2133 | 2241 |

We tried three savings that leave every block as it is. The CPU figures below come from runs
on a machine shared with other simulations, so the time points and Newton iterations, which
do not depend on the load, are given beside them.

- **Looser Newton tolerances do not help.** On the whole slice at fixed codes (make
  lane-trial at tt, codes 7, 1, 26, 0, −25, 40, 40 symbols), reltol = 3e-3 took the
  iterations from 9646 to 9366 and abstol = 1e-9 with vntol = 1e-5 to 9318, and the CPU moved
  from 485 s to 457 and 486 s, which is within the machine's spread. Every sub-eye stayed within
  0.006 mV. About four iterations a step remain whatever the tolerances, so the tolerances are
  not what sets the count, and the defaults stay.
- **A shorter drain, fewer saved vectors and cheaper block runs** hold every figure. A symbol
  comes out of rx_demux about 22 UI after it is sent, and the words are read from about 4 UI on,
  so in 164 symbols the last 16 words read hold symbols 6 to 133 (ss) or 14 to 141 (tt, ff), all
  past the start-up (the CI runs cut at 164 symbols read 0 errors at all three corners). The
  lane had also dropped the last word read, which is not needed, since the last read instant
  lies at least one word before the end of the run, so its word is complete. The drain went
  from 33 to 21 symbols. Every lane deck now saves only the vectors it writes, where ngspice
  held every node before. The
  rx_lvl table sweeps in 1 mV steps instead of 0.5 mV, which moves no threshold by more than
  1 µV, and the aperture search starts from a 45 ps bracket and halves it seven times, the
  same runs as before less the first. In the lane bench at tt the whole slice then took
  6074 time points, 24763 iterations and 1086 CPU s, and the corner 1715 s (front end 227 s,
  table 72 s, aperture 79 s), against 6518, 26579, 1441 s and 2177 s in CI. Training gave the
  same codes as in CI, and every sub-eye, the errors (0 of 256) and both agree rows came out
  identical. Most of the drop in the whole slice is the lighter machine, since an iteration's
  device load took 49.6 ms in CI and 39.4 ms here.
- **A B-source for the symbols removes the breakpoints.** ngspice makes every corner of a
  source's PWL a breakpoint, where it cuts the step to a tenth and the order to one, so the
  352 corners of the symbol stream added about 1000 time points to the 5500 of a 2 ps grid. The
  whole slice now takes the stream from a B-source holding the same corners, evaluated on the
  run's own grid. On the trial above it took the time points from 2374 to 2008 and the
  iterations from 9646 to 8412 (−13 %), and the CPU from 485 to 454 s. Every sub-eye stayed
  within 0.16 mV (T0 at ck0), every margin within 0.08 mV and every phase within 0.09 ps. In
  the lane bench at tt, with the front-end runs on the B-source as well, training gave the same
  codes, the whole slice took 5133 time points and 21542 iterations against 6074 and 24763, and
  every sub-eye stayed within 0.16 mV of the run before (T1 at ck180). The CPU did not follow
  (1099 s against 1086 s), because the machine was busier: an iteration's device load took
  45.7 ms against 39.4 ms. The front-end openings moved by up to 0.38 mV (3.29 to 2.92 mV at the
  low boost), and the model is fitted on those runs, so they keep the PWL source, whose
  breakpoints cost them little (224 s against 227 s). With that split the lane bench at tt read
  the front end exactly as CI did, gave the same codes and the same sub-eyes as the run before
  it, 0 errors in 256 bits and agree rows of 0.91 % and 0.03 %, and took 1135 s in the whole
  slice and 1771 s for the corner, with an iteration's device load at 47.8 ms. At the 39.4 ms
  of the quieter run the whole slice would take about 950 s.

The whole slice is still over its 15 minutes at tt. What is left is the device count, and the
static decode is the one part that the architecture lets us move: the trims' NAND gates and
sign inverters in the samplers (416 devices) and the sign inverters, NANDs and inverters ahead
of rx_lvl's latches (304 devices) are 21 % of the slice. They can go into the logic, which would
then drive the varactor controls and the latch inputs, keeping the samplers' holding inverters
and rx_lvl's latches. That changes both blocks' ports, the logic, the sampler bench and every
deck that instantiates them, so it needs its own review.

### CI's time

A clean-clone CI run is CPU bound. Its command benches took 23,081 CPU s in the run on
472fcb5 (lane 1835 to 1966 s a corner, sampler 2026 to 2150 s, model 1567 s at ss and 1532 s
with doubled wire loads, range 1169 to 1198 s, pi 647 s, logic 728 s), and the deck benches
about 2,200 s more, of which the divider's 32 start states took 432 to 492 s a corner. On eight
cores that is 47 minutes at best, so what we could change was how the runs share the cores.

- **Every bench ran its simulations one after another,** and signoff gives each bench one core.
  The spec stage of the run on 9c481ff took 3630 s, and the fault on ber_width_long reran the
  whole model bench on one core for about 27 minutes. Every bench now starts the runs that need
  no other side by side, and each run waits for a core of its own through a lock file a core
  (annexq.spice.core). Every printed figure but the CPU times came out the same as in the CI
  run on 9c481ff in the range bench at tt, the model bench at ss and with doubled wire loads and
  the sampler bench at tt (`signoff sim` on 13310cb), and every one of the logic bench's 67
  checks matched a run before the change.
- **The sampler bench's seeds held every core.** In the first CI run with the lock files
  (f9a9972, stopped after 30 minutes) the 48 seeds took the cores as fast as the lanes' runs,
  so the lanes reached their whole slice only after 15 minutes and the chain behind it was
  going to end the run. Runs now wait in three ranks: a bench's chain of single steps (a
  bisection, the training, the whole slice, the model's clock-path runs) goes ahead of the
  runs of a step made side by side, and those go ahead of the sampler bench's seeds. With the
  ranks, the run on 472fcb5 spent 2984 s in the spec stage and 674 s on the faults, 62 minutes
  in all, with the fault stage slowed by other simulations on the machine.
- **A bench that waits still holds signoff's job.** signoff runs as many benches as it has
  cores, in the order of the rows, so the range bench, whose rows come last, started only
  after 43 minutes. signoff now gets twice as many jobs as cores (`make signoff`), since the
  lock files keep the simulations to the cores.
- **The run on 33e6e6f took 45 minutes** with the doubled job count: 2306 s in the spec stage
  and 317 s on the faults, with 18,977 CPU s in the command benches. Less of the machine went
  to waiting, so every bench's CPU time fell (the lane 1472 to 1606 s a corner against 1835 to
  1966 s). The lanes reached their whole slice only after 23 to 25 minutes, because their block
  runs shared the cores with every other bench's, and the spec stage ended as they did.
- **Cheaper steps.** The divider bench steps at 1 ps instead of 0.5 ps, which halves it and
  moves every spacing by under 0.02 ps and no start state's verdict (tt, 261 against 489 CPU s).
  The front bench judges its opening at ss only, where its rows are set, and takes rx_lvl's
  bias from one run at the other corners. The model bench leaves out the jitter searches with
  the wire loads doubled, where no row reads them.

- **The run on 22eb43e took 60 minutes and 30 seconds** (test time 3607 s, spec stage 3080 s,
  faults 405 s), with 23,018 CPU s in the command benches. Against the run on 33e6e6f, the
  sampler bench of two lines (2088 and 2470 s at tt and ss against about 1,600), the cal bench
  (311 to 337 s a corner), the logic bench's longer training (1585 s against 943) and the lane
  (about 1870 s a corner against 1472 to 1606) added about 4,000 CPU s. The sampler seeds wait
  in the last rank, so they ran at the end, after every other bench had left the cores.

- **The loop fault reruns a bench of a second.** The planted loop fault reran the whole logic
  bench (1585 CPU s in the run on 22eb43e, and 29 cases of about 1,100 CPU s now) to read
  logic_loop_copy. It now fails loop_copy_words, a row of the loop bench, which runs rx_loop
  alone in Icarus on 8,300 words of a fixed vote file and compares every state and PI code with
  the loop copy. Under the fault it reads 8,300 of 8,300 words in 0.5 CPU s (`python3 -m
  annexq.loopbench` on a patched copy of 331f844). The logic bench keeps its own copy check on
  every word of its cases. The regulation fault still reruns the model bench at ss, because one
  circuit fault must move a row of the model and every row of the model comes from that bench.

- **The run on a9a4bad took 31 minutes and 20 seconds** (test time 1874 s, spec stage 1678 s,
  faults 141 s), with 13,045 CPU s in the command benches. Most of the fall came with the
  machine. The lane, model, range, pi and cal benches did not change, and each took about half
  its CPU time of the run on 22eb43e:

| Bench | 22eb43e (CPU s) | a9a4bad (CPU s) | Change between the two |
|---|---|---|---|
| lane, tt / ss / ff | 1881 / 1858 / 1872 | 888 / 818 / 869 | training at tt and ff now scans every setting in full |
| sampler, tt / ss / ff | 2088 / 2470 / stopped | 1705 / 2144 / 1576 | offsets against each sampler's own line, placement at ss only, late reads |
| model, ss / ss with wire = 2 | 1517 / 1452 | 615 / 599 | none |
| logic | 1585 | 1009 | 12 more cases |
| range, tt to ff | 1105 to 1125 | 454 to 462 | none |
| pi, ss | 616 | 257 | none |
| cal, tt to ff | 311 to 337 | 135 to 141 | none |
| loop fault's rerun | the logic bench | under 1 (loop bench) | the fault aims at the loop bench |
| regulation fault's rerun | the model bench at ss | 586 (model bench at ss) | none |

A second clean-clone run on 8142710, which adds only the two mirrored reach cases to the logic
bench, took 40 minutes and 5 seconds (test time 2396 s, spec stage 2170 s, faults 168 s) with
16,842 CPU s in the command benches. Every bench took 25 to 30 % more CPU time than on a9a4bad
(the lane 999 to 1119 s a corner, the sampler bench 2092, 2754 and 1984 s, the model bench 863
and 832 s), with the same figures, so CPU time moves that much between runs on one machine.

**The flow's share.** CI must come back to about 40 minutes, 19,200 CPU s on eight cores,
before the flow of about 10,800 cells lands with 6,000 to 8,000 CPU s of its own, counted on the
machine of the run on 22eb43e. On the machine of the run on a9a4bad CI takes 31 minutes, and the
flow at about half those CPU seconds would bring it near 40. A slower machine would not leave that
room. The loop fault's rerun and the sampler bench's placements at tt and ff are the first cuts,
and the sampler bench's first read 30 ps after the edge, which most probes now repeat at 100 ps,
is the next (about a quarter of its probes' CPU time). The rest has
to come from the lane (about 1,870 CPU s a corner, half of it the whole slice, where 720
transistors decode codes that do not change in a run) and from the block runs that the lane,
the range bench and the model bench each repeat at their corner. The fourth fault is to be a
slip in the layout that the routed flow's own rows catch where the flow ends early by itself,
for example routing layers cut so that global routing reports overflow and stops, so that it
does not cost a second routed flow.

### Channels between the two, and the lane's stop on a failed training

The trained lane was tuned on the short and the long channel, and on a channel between them the
review of the trained lane saw the loop slip while the logic reported ready (RT1, RT2). The
range bench runs the lane's own steps up to the training (`lane.measure_blocks`,
`lane.slice_model`, `lane.train`) on one channel, then trains with three seeds, so it costs no
whole slice. One function, `lane.training_verdict`, judges every training. The lane calls it on
its own training and stops with the misses in its error before the whole slice, which had spent
897 CPU s on a closed eye in the review's run (RT13).

- **The first range run stopped on a bench fault.** The verdict wanted Python's True for
  ready, while the training bench writes the logic's flags as 0 and 1, so a training that had
  reached ready was rejected as garbled after about 750 CPU s (range bench at tt on 544acb4). The
  verdict now takes 0 and 1 and rejects any other value, and its test holds the bench's form.
- **On the 30 mm route every seed passes at every corner with the logic at this commit.** The
  middle boost opens widest at tt, ss and ff (88.7, 90.7 and 77.6 mV against 53.5, 71.6 and
  47.3 mV for high), so each training ends its scan on high and jumps back to middle, the case
  of RT1. Every seed reached ready in 14840 to 16600 words, counted no PRBS error, held the PI
  code within 2 codes, and locked within 0.41 ps of the pulse response's lock (range bench on
  aaaa736, 4d2bba3 and e9aa508). The 20 mm route at tt and the long channel at ff pass the
  same way, with the middle boost, at most 2 codes of span and within 0.77 ps (`make range`
  on e9aa508 and on 7ab2fa8 with only the table's generator changed). On the long channel at
  ff the lane's own seed counted no PRBS error, where an earlier lane run had counted 6. The
  short channel at ss passes too, but its lock sits 2.1 to 2.5 ps (0.033 to 0.039 UI) early,
  with E at code 57 (`make range` on c138d3a). We
  have not traced what changed since the review's run on its own channel, which is not in the
  tree.
- **A corner of the range bench costs 830 to 1080 CPU s**, with other simulations sharing the
  machine: the front end at three boosts 173 to 245 s, the table 49 to 80 s, the aperture 62
  to 100 s, the clock-path probes 291 to 389 s, the sensitivity 5 s and each training 61 to
  92 s (the five runs above). CI runs one channel at three corners, about 45 CPU minutes, each corner a job of
  about 15 minutes. A fourth boost setting adds one front-end run, about 70 s a corner.

### Trim sense from rx_offcal's port to rx_sampler (RT11)

rx_offcal puts each trim out in sign and magnitude with t3 set for a negative trim, and
rx_sampler's t3 = 1 loads its xn side, which raises the trip. The training model raised a
sampler's trip for a positive trim, and the lane set t3 for a positive trim. The two inversions
cancelled, so the lane carried the pattern, but no run ever drove rx_sampler with the bits that
rx_offcal puts out, and a fix to either side alone would have put every trim the wrong way.

- **The lane now drives the port's own bits.** The training bench returns rx_logic's 56-bit trim
  port as `trim_port` beside the trims it decoded, and `lane.train` takes each sampler's four
  bits from the port, stops if they disagree with the trims, and drives t3..t0 with them as
  they are (`Codes.trim_bits`, `code_sources`).
- **The sense is decided in one place.** `offcal.port_bits` is rx_offcal's sign_magnitude and
  `offcal.trip_steps` the trip's move for a port value, so a trim of −k raises the trip by k
  steps. The training model, the logic bench's stand-in, the lane's trips for its eyes, the
  sampler bench, the sampler block bench's codes and the stand-in netlist's test take the sense
  from there. The logic bench's stand-in already had the circuit's sense and decides exactly as
  before. The training model had the opposite one, so the trims it trains now carry the other
  sign for the same pins. Trims quoted above from earlier runs (−1 on T0 and E) are in the old
  sign and read +1 in the new one (the same pins, a trip 7.5 mV below the untrimmed one). The sampler block bench's codes
  are rx_offcal's too, so its trip_p1_mv and trip_p7_mv now name the lower trips, while its
  steps keep their sign and value (not rerun).
- **A test follows the chain.** `tests/test_trim_sense.py` runs rx_offcal in Icarus through a
  whole calibration (`tests/logic/offcal_port_tb.sv`), whose decisions flip at a set trim for
  each sampler, and holds every probe's port bits and every chosen trim to `offcal.port_bits`.
  It then reads the port as the lane does and drives five rx_sampler at tt in ngspice through
  `lane.code_sources`. Each sampler sees a staircase of 2 mV steps over ±8 mV about the trip
  the model gives its bits, so a trip in the other sense never flips inside it. The trips read
  −19.5, +6.5, +19.5 and −6.5 mV for trims +3, −1, −3 and +1, against −1.0 mV untrimmed
  (±1 mV, the staircase's half step), so the bits move the trip 18.5 mV down, 7.5 up, 20.5 up
  and 5.5 down, where the model moves it 22.5, 7.5, 22.5 and 7.5 mV. The ngspice part takes
  about 18 CPU s.

The logic bench (`make -s -C tests/logic` on e4b56a4) still fails exactly the two jitter cases
(jitter_1mhz and jitter_1mhz_plus, 197.24 and 170.06 codes peak to peak), with loop_mismatches 0,
since its stand-in decides exactly as before. The range bench at tt on the 30 mm route
(`signoff sim signoff/lane.toml range --corner tt` on e4b56a4, model of the schematic) meets every
row: ready 1, no PRBS error, a PI span of 2 codes and a lock 0.0083 UI from the model's, in
1182 CPU s (0.0076 UI and 1198 s in the CI run on 472fcb5). The trims changed sign. They are
not an exact mirror, because the model's samplers sit in their dead band at the
sweep's flip and the mirrored sweep meets other random decisions, so the seeds then train apart:

| Seed | CI run on 472fcb5 | This change (e4b56a4) |
|---|---|---|
| 1 | boost 1, −1 on T0 and E | boost 1, +1 on T0 (ck270 at 0) and E |
| 2 | boost 1, −1 on T1, T0 and E | boost 0, +1 on T1 and T0 (ck90 at 0) |
| 3 | boost 1, −1 on T2, T1 and T0 | boost 1, +1 on T2 (ck0, ck90), T1 and T0 (ck90, ck270) |

Seed 2 keeping the low boost came with line codes +23 / 0 / −24 / +36 and a lock 0.0054 UI from
the model's, which the range rows accept. We have not traced why that seed's scan ended on the
low setting, whose front-end opening is 42.5 mV against 93.8 mV at setting 1.

The lane bench at tt on the long channel (`signoff sim signoff/lane.toml lane --corner tt` on
e4b56a4, schematic) carries the pattern with 0 errors in 256 bits. Its training left every trim
at 0, where the CI run's had −1 on all 14, with line codes +27 / −1 / −29 / +42 against
+30 / +2 / −26 / +44, boost setting 2 and PI code 2 in both. rx_offcal keeps the lower trim when
both trims of the flip split alike and their trips lie equally far from the offset. In the
circuit's sense the lower trim is the higher trip, so such a tie on the model now ends at 0
where it ended at −1 (the lower trip) before. We have not traced each sampler's sweep to show
that this is what happened here.

| Lane at tt, long channel | CI run on 472fcb5 | This change (e4b56a4) |
|---|---|---|
| Trims | −1 on every sampler | 0 on every sampler |
| Errors in the whole slice | 0 of 256 | 0 of 256 |
| Smallest sub-eye, transistors | 71.2 mV, 0.561 UI | 71.0 mV, 0.577 UI |
| Smallest sub-eye, model | 77.9 mV, 0.560 UI | 72.3 mV, 0.578 UI |
| agree_height, agree_width | 9.43 %, 0.23 % | 1.86 %, 0.21 % |
| CPU of the whole slice, and of the corner | 1182 s, 1897 s | 1011 s, 1933 s |

## rx_cg

- **First cut missed the rin row at ff and ss.** A plain common gate has a gm spread of
  about 1.9 between ss and ff, which alone equals the 35 to 65 ohm window. At ff 8 of 10
  values were 32 to 34 ohm, and at ss the side left with 1.25 mA read 66 ohm.
- **A plain series resistor widened the spread**, since lower current density raised gm's
  corner spread to about 2.3 and the resistor moves the same way. The stage became a
  regulated common gate, so the series resistor's own spread (43 ohm times rfac) sets Rin:
  46.7 to 49.4 ohm at tt, 57.7 to 62.2 at ss and 36.9 to 39.1 at ff (rin bench, schematic).
- **The regulated stage lost high-frequency gain**, and high-boost peaking at ss fell to
  2.4 dB, because the input rises towards Rs + 1/gm above the loop bandwidth. A 1 pF
  capacitor across each series resistor bypasses it above about 4 GHz, giving 7.1 dB at ss.
- **The bypass zero moved with rfac x cfac** (Design review, RV1). With a plain 1 pF
  capacitor it fell from 3.7 GHz at tt to 2.6 GHz at ss, which put a 1.7 dB hump at 3 to
  4 GHz into the chain. The bypass is now two NMOS gates in series, each about 2 pF, held at
  vdd through 100 kohm. Their capacitance per fin is 0.83 times the tt value at ss and 1.24
  times at ff (`benches/sweeps/mos_cap.sp`), against Rs at 1.2 and 0.8, so the zero holds
  within a few percent. Rin is unchanged (rin bench, schematic).
- **Headroom at ss is short on the outer level, and it is not fixed.** With no bleed, 5.65 mA
  through 60 ohm leaves 0.33 V at the heavy side's output. At ss on an outer level the
  common-gate device keeps -12.9 mV beyond the edge of saturation and the tail 72.0 mV
  (rin bench at ss, `cg_margin_p3_v` and `tail_margin_p3_v`, schematic), so they miss the
  0.1 V rule of the annex-quad architecture (Blocks) by 113 mV and 28 mV. Both more than the
  50 mV allowed, so this is a design failure. Meeting both needs the output to stay above
  about 0.47 V at 5.65 mA, which is a load of at most 35 ohm at ss (29 ohm drawn) and a gain
  of 0.58 (-4.7 dB). rx_ctle would have to give that back with 1.7 times its load drop, and
  its pair has only 26 mV to spare on the outer level at ss. A common-gate device of 1600
  fins instead of 800 gained 17 mV of margin and cut high-boost peaking at ss to 4.7 dB
  (ctle bench). A bleed would move the failure to the outer level's compression, and a lower
  bias raises Rin on the light side to 65 ohm.
- **The ib pin was left unconnected** in the first netlist, so the tails were off. The pin
  is now the diode's gate and drain.

## rx_ctle

The stage is an NMOS pair whose sources go to vss through 105 ohm each, with 150 ohm loads,
so its DC gain is near 0 dB. The peaking capacitor between the two sources comes in three
sections of 3700, 3275 and 2325 fins a side, switched as a thermometer by boost0, boost1 and
boost2. Low boost (setting 0) leaves all three open, setting s closes the first s, and high
boost (setting 3) closes all of them. The inputs are AC coupled from
rx_cg by 2 pF a side, and the gates are biased from a 1:39 replica of one pair side and its
source resistor, which carries the 25 uA of ib. The replica sets the pair's current to 1 mA a
side whatever rx_cg's output common mode.

- **High boost reached 5.9 dB at ss.** A 200-fin boost switch had 33 ohm of on-resistance,
  comparable to the degeneration capacitor's reactance at 8 GHz. The capacitors grew to
  1.1 pF a side and the switch to 400 fins.
- **The peaking zero moved with rfac x cfac** (Design review, RV1). The zero
  1/(pi Rdeg Cdeg) fell from 1.38 GHz at tt to 0.96 GHz at ss, and the long channel kept a
  mid-band hump. The peaking capacitors are now NMOS gates held at vdd through 100 kohm,
  whose capacitance per fin moves by 0.83 at ss and 1.24 at ff against the source
  resistors' 1.2 and 0.8 (`benches/sweeps/mos_cap.sp`). No port changes. The switch became
  a PMOS driven from an inverter on boost, since the capacitor nodes sit at vdd.
- **The pair left saturation on the outer levels at ss** (Design review, RV2). Its Vds was
  rx_cg's load drop plus Vgs less its own load drop, and on an outer level the low side's
  source also falls by the whole degeneration drop, which a tail device cannot take at
  0.665 V. The levels bench (schematic) read -65 mV of pair margin on the outer level at
  ss, and 2.61 for outer over inner at the output. Two changes gave the pair about 90 mV.
  The inputs are AC coupled and biased from the replica, so rx_cg's output common mode
  (0.47 to 0.60 V over the corners) no longer sets the gates. The tails became source
  resistors, so no tail device has to stay in saturation. The coupling corner is 0.8 MHz,
  far below the 126 MHz repeat of the PRBS7 pattern. It also blocks rx_cg's offset.
- **The pair grew from 520 to 780 fins** to raise gm/ID. At ss this gave 0.26 dB more
  high-boost peaking and moved outer over inner from 2.85 to 2.87 (ctle and levels benches).
- **The peaking capacitor was sized on the front-end opening**, since 1.1 pF over-equalized
  the 3 to 5 GHz band at ss (h2 of -7 mV on a 59 mV cursor). The front bench at ss, high
  boost, with a 500-fin switch (schematic):

| Peaking cap (fins a side) | Opening at ss | Width at ss | Peaking, high boost, ss |
|---|---|---|---|
| 11600 (0.75 pF) | 48.2 mV | 0.36 UI | 6.38 dB |
| 10400 | 51.0 mV | 0.38 UI | 6.14 dB |
| 9300 (0.6 pF) | 53.4 mV | 0.40 UI | 5.87 dB |

  The switch then grew to 2400 fins, which brought high boost at ss back to 6.2 dB with 9300
  fins, and 6.5 dB with the wider pair. Off, the larger switch's drain capacitance adds
  about 0.8 dB of low-boost peaking at ss.
- **Low-boost peaking at ff rose from 1.10 dB to 1.96 dB** (ctle bench at ff, schematic,
  against the first lane's netlists). Almost all of it came with the MOS bypass in rx_cg,
  whose zero now stays near 3.7 GHz at ff where the plain capacitor moved it to 5.8 GHz. The
  row is set at ss, where low boost reads 0.20 dB.
- **The short channel at ss fell between the two boosts.** On low boost it was
  under-equalised and on high boost over-equalised, so ber_width_short read 0.062 UI on the
  model at ss (see Model). A scratch run with the peaking capacitor halved (3.5 dB at ss) gave
  0.405 UI on the short channel and 0.198 UI on the long one (model bench, ss), so the
  capacitor was split into two halves of 4650 fins a side, each with its own 1200-fin switch
  and inverter. Alone, the first half peaks 3.79 dB at ss, slightly more than in the scratch
  run because the open second half still hangs on the sources. With both closed and both open
  the stage reads as with one section (6.49 and 0.21 dB at ss), since the switches keep the
  same fins per capacitor fin. rx_boost tries all three settings in training and keeps the one
  with the widest top sub-eye. On the long channel the front bench now keeps the middle
  setting at tt and ff and high at ss (table below). The lane at ss (`signoff sim
  signoff/lane.toml lane --corner ss`, schematic) opened -14.2, 60.9 and 77.4 mV on its front
  end, kept high, and read 0 errors of 256 bits with a smallest sub-eye of 53.3 mV and
  0.50 UI.
- **The cal switch was too weak** at 80 fins, leaving -8.4 dB of the line at the output.
  Behind the coupling capacitors 40 fins of each type leave -36 dB at ss (ctle bench).
- **With three settings the lock sat off the sub-eyes' centres at ss** (Design review, RT3).
  High boost over-equalised the long channel and put the Mueller-Muller lock 0.082 to
  0.089 UI before the centre of every sub-eye at 1e-12, and the middle setting put it 0.10 UI
  late. We first split the capacitor into 4650, 2325 and 2325 fins, which added a setting of
  6975 fins (5.40 dB at ss). On the model bench at ss (`signoff sim` on 15735eb, model)
  training kept it on the long channel, and the lock sat within 0.012 UI of the middle of
  every sub-eye's opening at 1e-12. The short channel still kept the 4650-fin setting, where
  the lock sat 0.117 to 0.125 UI before the middle (early edges -0.031 to -0.071 UI, late
  edges +0.281 to +0.304 UI about the lock), so it was over-equalised there in the same way.
  A scratch sweep of the first section alone on the short channel at ss used the model bench's
  own steps (front end, DC table, fit, vote table and loop copy at +200 ppm), with 1/32 UI a
  code in place of the interpolator's measured phase. The table gives the middle of each
  opening at 1e-12 about the lock, positive where the middle lies after the lock.

  | First section (fins a side) | Top sub-eye at the lock | T2 | T1 | T0 |
  |---|---|---|---|---|
  | open (low boost) | 47.1 mV | -0.039 UI | -0.056 UI | -0.043 UI |
  | 2325 | 72.7 mV | -0.095 UI | -0.111 UI | -0.095 UI |
  | 3100 | 81.1 mV | -0.071 UI | -0.086 UI | -0.069 UI |
  | 3500 | 81.0 mV | -0.029 UI | -0.040 UI | -0.027 UI |
  | 3875 | 79.4 mV | +0.030 UI | +0.022 UI | +0.032 UI |
  | 4650 | 74.4 mV | +0.123 UI | +0.117 UI | +0.125 UI |

  The lock crosses the middle near 3700 fins, where the top sub-eye also opens wider than at
  4650, so rx_boost picks that setting. The first section became 3700 fins and the second
  3275, which keeps 6975 for the long channel, while the third stays at 2325 for high boost.
  Each switch keeps about a quarter fin per capacitor fin. With four settings both channels
  centre, so no fifth setting was added: the model bench and the lane run the front end at
  every setting. The results on 8237df4 are in the table below.

| Figure (model bench at ss, `signoff sim` on 8237df4, model) | Long channel | Short channel |
|---|---|---|
| Top sub-eye at the lock, settings 0 / 1 / 2 / 3 | -15.3 / 34.3 / 83.8 / 70.2 mV | 47.2 / 78.8 / 56.6 / 31.0 mV |
| Setting kept | 2 (6975 fins) | 1 (3700 fins) |
| T2 early and late edge at 1e-12 about the lock, +200 / -200 ppm | -0.118, +0.133 / -0.112, +0.133 UI | -0.114, +0.124 / -0.115, +0.124 UI |
| T1 early and late edge | -0.171, +0.171 / -0.164, +0.170 UI | -0.163, +0.151 / -0.165, +0.151 UI |
| T0 early and late edge | -0.114, +0.131 / -0.107, +0.130 UI | -0.108, +0.122 / -0.109, +0.122 UI |
| Middle of the opening about the lock, T2 / T1 / T0, worse sign | +0.011 / +0.003 / +0.012 UI | +0.005 / -0.007 / +0.007 UI |
| Smallest width at 1e-12 (ber_width) | 0.237 UI | 0.230 UI |
| Jitter tolerance at 1 and 10 MHz, worse sign | 0.117, 0.086 UIpp | 0.078, 0.102 UIpp |

The short channel's smallest width fell from 0.312 UI with the 4650-fin setting to 0.230 UI,
because its sub-eyes before jitter are narrower at 3700 fins (0.46 to 0.55 UI against 0.52 to
0.59 UI), but the lock now has 0.108 UI on its near side instead of 0.030 UI. The jitter rows
rose from 0 and 0.016 UIpp (CI run on 8abd65e) to 0.078 and 0.086 UIpp and still miss. The
bench took 1756 CPU s with four settings, against 1451 s on 15735eb and 1416 s in the CI run
with three, on a machine shared with other runs.

Results on the schematic, from `signoff sim signoff/lane.toml rin ctle levels front`. The
peaking rows are from the ctle bench on 8237df4. The front rows were run with three settings,
whose middle one was 4650 fins.

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| Rin per side | rin | 46.7 to 49.4 ohm | 57.7 to 62.2 ohm | 36.9 to 39.1 ohm |
| Peaking at 8 GHz, high boost (setting 3, 9300 fins) | ctle | 8.81 dB | 6.49 dB | 9.55 dB |
| Peaking at 8 GHz, setting 2 (6975 fins) | ctle | 7.66 dB | 5.40 dB | 8.44 dB |
| Peaking at 8 GHz, setting 1 (3700 fins) | ctle | 4.95 dB | 2.98 dB | 5.75 dB |
| Peaking at 8 GHz, low boost (setting 0) | ctle | 1.20 dB | 0.21 dB | 1.98 dB |
| Outer over inner, rx_cg output | rin | 2.998 | 2.993 | 2.999 |
| Outer over inner, rx_ctle output | levels | 2.912 | 2.873 | 2.942 |
| Outer over inner, line | levels | 2.871 | 2.716 | 2.935 |
| Pair margin on the outer level | levels | 151 mV | 26 mV | 274 mV |
| Smallest sub-eye, high boost | front | 58.6 mV, 0.34 UI | 69.4 mV, 0.49 UI | 54.5 mV, 0.23 UI |
| Smallest sub-eye, middle boost | front | 81.9 mV, 0.56 UI | 58.0 mV, 0.47 UI | 67.5 mV, 0.64 UI |
| Smallest sub-eye, low boost | front | 0.6 mV, 0.26 UI | -15.0 mV | 14.1 mV, 0.33 UI |
| Boost kept | front | middle | high | middle |
| rx_lvl bias current | front | 24.97 uA | 24.56 uA | 26.14 uA |

The front bench opens each sub-eye about the threshold that training places (RA1) at the
Mueller-Muller lock phase, on the long channel through one rx_lvl at code 0. At ss the line
compresses the outer level by a further 5 % in rx_lvl, whose input sits at 0.49 V.

The crossed corners were run with `--at` on the same benches (schematic). Every deck prints
the rfac and cfac it ran at.

| Corner | Rin per side | Peaking high, low | CTLE ratio | Line ratio | Opening at the boost kept |
|---|---|---|---|---|---|
| ss at 0 C | 56.5 to 60.9 ohm | 8.01, -0.05 dB | 2.886 | 2.686 | 66.2 mV, 0.42 UI, high |
| ff at 105 C and 0.665 V | 38.3 to 41.5 ohm | 7.54, 1.91 dB | 2.937 | 2.917 | 58.9 mV, 0.51 UI, high |
| ss with R and C at 0.8 | 40.9 to 45.4 ohm | 4.71, 0.29 dB | 2.934 | 2.867 | 43.0 mV, 0.48 UI, high |
| ff with R and C at 1.2 | 54.0 to 55.7 ohm | 12.26, 2.23 dB | 2.916 | 2.884 | 11.8 mV, 0.26 UI, low |

Two of them miss. At ss with R and C at 0.8, high boost peaks only 4.7 dB, because the
source resistors fall while the MOS capacitors stay at their ss value, so the zero rises by
1.25. The opening there is still 43 mV and 0.48 UI. At ff with R and C at 1.2 the zero falls
to about 0.68 of its tt value on devices that are fast anyway, high boost peaks 12.3 dB and
closes the eye (-14.7 mV), and low boost opens only 11.8 mV and 0.26 UI. The MOS capacitors
follow the devices, not the resistors, so they cannot hold the zero against an R spread that
is independent of the device corner. rx_cg's common-gate margin on the outer level at ss at 0 C
is -10.1 mV, as at ss.

The two R and C crossings were run again with the middle setting (ctle and front benches,
schematic, with the present rx_lvl). At ss with R and C at 0.8 the three settings peak 4.71, 2.44
and 0.30 dB, and training keeps high at 51.4 mV and 0.53 UI. At ff with R and C at 1.2 they
peak 12.26, 9.36 and 2.24 dB. Low boost now opens 41.2 mV and 0.35 UI, and the front bench
keeps the middle setting for its larger height (65.3 mV, but only 0.23 UI). The middle setting
lies between the other two, so it cannot lift high boost above 6 dB or pull low boost under
1.5 dB at these crossings, and both ctle rows still miss there.

With the four settings of 8237df4 the crossings read the same at the outer settings (ctle
bench with `--at rfac=0.8 --at cfac=0.8` at ss and `--at rfac=1.2 --at cfac=1.2` at ff,
schematic). At ss with R and C at 0.8 the settings peak 0.30, 1.87, 3.72 and 4.71 dB, and at
ff with R and C at 1.2 they peak 2.25, 8.24, 11.20 and 12.26 dB. Both rows still miss there
by the same amounts, and the front bench was not rerun at the crossings.

### cal with data on the line (RT7, RB4)

The offset trim runs with cal set, and the far end may be sending PRBS7 meanwhile. cal now takes
the line off the pair before it shorts the inputs, and no bias moves.

- **The short alone let the data through** (Design review, RT7). It sat behind the 2 pF coupling
  capacitors, so above a few hundred megahertz it worked against their reactance and rx_cg's
  100 ohm of differential output. The ctle bench now sweeps the gain from the matched line to
  rx_lvl's input with cal set from 10 MHz to 8 GHz in 10 MHz steps, at low and at high boost.
  On the netlist before this change (`signoff sim` of the new bench on the netlist of 472fcb5,
  schematic) low boost at ss read -36.0 dB at 10 MHz, -16.2 dB at 100 MHz, -5.3 dB at 0.5 GHz,
  -3.2 dB at 1 GHz and -1.3 dB at 4 GHz, and high boost reached +3.9 dB. Turning rx_cg off
  instead would move the CTLE's gates by 0.17 V at each edge (RB4), so we kept every bias.
- **Choices weighed by hand, not simulated.** A short across the pads inside rx_cg would need
  about 2.5 ohm against rx_cg's 100 ohm input, about 3000 fins and 33 fF on each pad, and would
  leave about -28 dB at 8 GHz before the CTLE's own peaking, so high boost would miss -30 dB.
  A plain transmission gate in series with each coupling capacitor loads rx_cg's output with
  its channel, about 4 ps on top of the output's 3.7 ps time constant at ss, which is about
  0.4 dB of the 0.49 dB that high boost has to spare at 8 GHz.
- **The switch that was built.** A PMOS of 800 fins (pmos_slvt) sits between each rx_cg output
  and its coupling capacitor. Its gate reaches cal through its own 10 kohm (times rfac), so
  above about 300 MHz the gate follows its side and the channel does not load rx_cg's output.
  The switch then costs only its on-resistance, about 20 ohm at ss, against the pair's input.
  A NAND of cal and a copy delayed by 100 kohm and 40 fF closes the short about 4 ns after cal
  rises and opens it at once when cal falls, so the short is never on while a switch conducts
  and the coupling capacitors never charge to the data. With the short on, a 200-fin pmos_lvt
  clamp holds each open switch's gate at vdd, since a gate left on its resistor would follow
  the line and carry it across the switch's two overlap capacitances (about 9 fF each).
- **Results on the schematic.** The ctle bench (`signoff sim` on 8fbccfe) reads the worst gain
  with cal set as below. The normal path is unchanged within 0.06 dB. Run again at tt, ss and
  ff (`signoff sim` on 94886c3, 5 to 6 CPU s a corner), it gives every figure of the table to
  the digit shown.

| Figure (ctle bench) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Gain with cal set, low boost, 10 MHz | -41.3 dB | -110.4 dB | -36.0 dB | -80.6 dB | -46.9 dB | -117.9 dB |
| Gain with cal set, low boost, 0.5 GHz | -9.1 dB | -119.0 dB | -5.3 dB | -80.4 dB | -13.7 dB | -134.2 dB |
| Gain with cal set, low boost, 4 GHz | -3.0 dB | -76.7 dB | -1.3 dB | -74.1 dB | -4.8 dB | -81.8 dB |
| Gain with cal set, low boost, 8 GHz | -2.9 dB | -65.0 dB | -2.4 dB | -60.7 dB | -3.9 dB | -69.3 dB |
| Worst gain with cal set, low and high boost (ctle_cal_gain) | +4.8 dB | -57.1 dB | +3.9 dB | -54.1 dB | +3.7 dB | -61.5 dB |
| Peaking at 8 GHz, high boost | 8.81 dB | 8.79 dB | 6.49 dB | 6.50 dB | 9.55 dB | 9.53 dB |
| Peaking at 8 GHz, low boost | 1.20 dB | 1.14 dB | 0.21 dB | 0.15 dB | 1.98 dB | 1.92 dB |

- **The cal bench.** `model/annexq/calbench.py` runs the lane's front end (driver, long channel,
  pads, rx_bias, rx_cg, rx_ctle and one rx_lvl at code 0, biased as in the slice) in one run a
  corner at low boost: two pattern periods of PRBS7, cal set for four, then five more (five
  with cal set and the last two for the swing until the cheaper bench below). The operating
  point takes the pattern's mean, so the run before cal is periodic at once. The swing is the
  peak-to-peak differential at rx_lvl's input over the last period with cal set. After cal rises the line is gone, so the raw differential and common mode are read, and
  their settling time over the log of the step to its settled band gives a time constant (a
  plain exponential gives its own). After cal falls the pattern is back, so one-period means
  are held against the last period before cal, and a straight line through their log gives
  the time constant. The common mode there carries the pattern's own start-up, which the
  coupling capacitors settle with the same time constant, so only its step is read.
- **The first cal run at ss failed its measurement** (`signoff sim` of the cal bench on
  d9e0300): the first one-period window after cal fell still held the 0.25 ns in which the
  switches were closing, and the common mode drifted by 0.015 mV/ns from the pattern's
  start-up, so the fit found no decay. The windows now start 1 ns after the switches close and
  the fit takes the differential alone. Read again from that run's waveform with the measurement
  of 31a59e1 (not a new simulation), ss gives the figures in the table below.

| Figure (cal bench, schematic; ff by `signoff sim` on 31a59e1) | ss | ff |
|---|---|---|
| Peak-to-peak differential at rx_lvl's input with cal set, last two periods (cal_swing) | 0.264 mV | 0.112 mV |
| Differential after cal rises: largest step, settled after | 214.5 mV, 4.18 ns | 163.4 mV, 1.93 ns |
| Common mode after cal rises: largest step, settled after | 31.6 mV, 9.5 ns | 45.7 mV, 18.1 ns |
| Time constant after cal rises, worse of the two | 3.68 ns | 3.62 ns |
| Differential after cal falls: one-period mean against before cal, fitted time constant | +0.357 mV, 178 ns | +1.09 mV, 104 ns |
| Common mode after cal falls: one-period mean against before cal | +1.44 mV | +1.32 mV |
| Longest time constant (cal_settle) | 178 ns | 104 ns |
| CPU | about 810 s | 591 s |

  The differential at cal rise holds the last data on the floating gates until the short
  closes 4.2 ns later (at ss), then falls at once. The common mode dips by up to 32 mV while
  the switches, the clamps and the short switch turn, and recovers through the bias resistors in
  about 10 ns. After cal falls the differential keeps about 0.36 mV of the charge that the
  pair's input held when the switches opened (a few per cent of the data at that instant, as
  the pair's input capacitance over the coupling capacitor), and it decays through the bias
  resistors and coupling capacitors, Rb (Cc + Cin) = 100 kohm x 2.45 pF, about 294 ns at ss by
  hand (about 133 ns at ff, where the fit reads 104 ns). The fit over 30 ns reads 178 ns and
  cannot do better than some tens of per cent over so short a window, so we keep the wait on the
  larger of the two.
- **A cheaper cal bench.** The run took 608 CPU s at tt (`signoff sim` on 15fa079), about 810 s
  at ss and 591 s at ff. ngspice took its 2 ps largest step on almost every point (47802 points
  in 95.6 ns at tt), so the cost followed the step and the run's length. We cut the time with
  cal set from five pattern periods to four, since the common mode settles within 21 ns of cal
  rising at every corner, and the swing is now read over the last period alone, which holds
  every run of symbols that PRBS7 sends (at tt the last two periods read 0.1645 and 0.1647 mV
  one at a time). The deck now uses KLU, which cut the time a point by about a quarter. The five
  periods after cal falls stay, because the fit needs them.
- **The step, and what it did to the fit after cal falls.** A 4 ps step halved the cost again,
  but the one-period means after cal falls then wandered by 0.03 to 0.05 mV as the window slid,
  and the fit at tt read 115, 161 and 208 ns over three, four and five periods. The 2 ps runs
  wandered less but still moved with the window, 128, 130 and 158 ns at tt, and 100, 112 and
  178 ns at ss (2 ps with KLU and four periods with cal set, 552 CPU s), where the deviation
  even grew again over the last 15 ns. Neither step divides the UI (31.25 and 15.6 points a
  symbol), so a one-period window meets the symbol edges at another place on the grid at each
  of its ends, and what the solver gets wrong at an edge no longer cancels between them. With
  2.5 ps (25 points a symbol) the same three windows read 181, 170 and 166 ns at tt, 207, 206
  and 206 ns at ss and 106, 106 and 105 ns at ff, and 3.125 ps (20 points a symbol) gave the
  same fits to 0.1 ns at tt and ss. The bench now steps at 3.125 ps, and a pytest checks that
  the step divides the UI, the pattern period and every window.

| Figure (cal bench, schematic) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Peak-to-peak at rx_lvl's input with cal set (cal_swing) | 0.165 mV | 0.160 mV | 0.264 mV | 0.260 mV | 0.112 mV | 0.107 mV |
| Time constant after cal rises, worse of differential and common mode | 4.15 ns | 4.15 ns | 3.68 ns | 4.49 ns | 3.62 ns | 3.62 ns |
| Common mode after cal rises, settled after | 20.8 ns | 20.8 ns | 9.5 ns | 12.3 ns | 18.1 ns | 18.1 ns |
| Differential after cal falls, first one-period mean against before cal | +0.766 mV | +0.747 mV | +0.357 mV | +0.333 mV | +1.09 mV | +1.08 mV |
| Time constant after cal falls, fitted (cal_settle) | 158 ns | 166 ns | 178 ns | 206 ns | 104 ns | 105 ns |
| CPU | 608 s | 340 s | about 810 s | 334 s | 591 s | 352 s |

  Before is `signoff sim` on 15fa079 at tt, the run on d9e0300 read with the measurement of
  31a59e1 at ss and `signoff sim` on 31a59e1 at ff, all with 2 ps steps, five periods with cal
  set and the swing over two. After is `signoff sim` on 23f48fa. The swing moved by 0.005 mV at
  most, a tenth of the 0.05 mV that the bench already takes as the numerical spread of a node
  near 0.45 V. The fit moved by 8 ns at tt, 28 ns at ss and 1 ns at ff, less than the
  spread of the 2 ps fit over its own windows (30 ns at tt and 78 ns at ss), which was that
  fit's resolution. The
  common mode at ss settles later only because its end value is now read from the last tenth
  of four periods instead of five (the 2 ps run with four periods also reads 12.3 ns), and the
  rise's time constant is far from binding. The fit after cal falls still lies below the 294 ns
  by hand at ss, so the wait is kept on the larger of the two, as before.
- **rx_seq waits 1024 words (2.05 µs) after each cal edge**, seven times the 294 ns by hand
  and ten times the fitted 206 ns at ss. rx_offcal's trim starts only after the wait, and after
  cal falls nothing adapts until the wait ends. With the line calibration against E in
  training, the wait after cal falls comes ahead of the first line calibration, which is where
  adaptation now starts. The time-outs of the trim and of that line calibration count from the
  end of the wait. The row cal_settle holds the bench's figure under a fifth of
  the wait, 409 ns, and a pytest runs rx_seq in Icarus and checks both waits
  (`tests/test_cal_settle.py`).
- **The wait cost the logic bench a check** (boost_scan_within_2 at +200 ppm), since it moved
  where the loop starts. rx_boost now pulls the loop in ahead of its first setting, which mends
  it (Logic, Pull-in ahead of the first boost setting).
- **The lane at ss** (`signoff sim signoff/lane.toml lane --corner ss` on 92d67c7, schematic)
  read 0 errors of 256 bits, a smallest sub-eye of 81.5 mV and 0.484 UI (82.8 mV and 0.49 UI
  in the last CI run), agree_height 4.41 % and agree_width 3.43 %, with training ready after
  22713 words and the middle-high setting (2) kept. Its front end opened -15.1, 39.1, 88.5 and
  76.7 mV at the four settings, and its line table gave a DAC step of 4.91 mV at rx_lvl's
  input, whose quarter sets cal_swing at 1.2 mV. The rin and levels benches at ss read as
  before (Rin 57.7 to 62.2 ohm, cg_level_ratio 2.993, ctle_level_ratio 2.874), and the front
  bench at ss kept setting 2 at 82.8 mV and 0.505 UI (83.0 mV and 0.50 UI before; `signoff sim`
  on 96c81e6, 330 CPU s). The planted fault ctle_boost_polarity, moved to the new line numbers,
  still applies and reads 5.40 dB of high-boost peaking at ss against 6.
- **After the pull-in and the cheaper cal bench.** The front bench at ss (`signoff sim` on
  23f48fa, 297 CPU s) keeps setting 2 at 82.8 mV and 0.505 UI, as before. The lane at tt
  (`signoff sim` on 23f48fa, schematic, 1511 CPU s), whose training now runs the pull-in, reads
  0 errors of 256 bits and a smallest sub-eye of 73.4 mV and 0.530 UI (71.2 mV and 0.56 UI in
  the CI run on 33e6e6f), agree_height 0.62 %, agree_width 1.25 % and lane_phase_offset
  0.18 ps. Training was ready after 20857 words with no PRBS error, a PI span of 3 codes and
  setting 1 kept. The planted fault ctle_boost_polarity still applies, and the ctle bench on a
  patched copy of 754ca1c reads 5.40 dB of high-boost peaking at ss against 6.

## rx_bias

- **Outputs 7 % high at ff**, since each PMOS output sat at 0.45 V of Vds against 0.28 V on
  the diode. Every leg is now two stacked PMOS, within about 3 % over corners.

## rx_lvl

- **Gain fell to 0.76 at ss**, because single-fin mirror cells near 1 uA are dominated by
  DIBL and load the line. Stacked pairs in every mirror raise it to 0.84.
- **Bandwidth was 11 GHz at ss**, from the switches' and pull-up's drain capacitance on the
  line. The line switches of bits 3 to 5 were halved and the pull-up cascoded: 12.6 GHz.
- **The line sat at 0.21 V at ss**, at the edge of saturation for the DAC cells. The
  pull-ups carry about 20 uA more than the mean DAC current, which lifts the line to 0.26 V.
- **The LSB followed rfac**, 3.29 mV at ff, since the DAC mirrored the bias current into a
  resistor. A Vgs/R reference inside the block holds 3.8 to 4.04 mV over corners.
- **The line pole moved with rfac** (Design review, RV1). Each series resistor and the
  line's 4 fF made a pole at 12.6 GHz at ss, 1.45 dB down at 8 GHz there and 0.78 dB at ff.
  A 50 fF capacitor (times cfac) now sits across each resistor. Its zero and the new pole are
  both set by R, so they move together with rfac, and above a few GHz the signal reaches the
  line through the capacitor. At ss the response rises 0.2 dB between 1 and 4 GHz, since the
  line's DC load costs about 4 % of gain that the capacitor bypasses.
- **Range at ss was 239 mV** against the 252 mV that the annex-quad architecture asks of
  rx_lvl (Design review, RV4 and RA3). The end thresholds were not cut short by headroom, since
  the low-side follower's compression at code 63 raises them, but the LSB at the line was
  3.79 mV at ss. The series resistors went from 1940 to 2100 ohm, which raises the LSB by 8 %
  at every corner and leaves the DAC currents as they were.

The figures below come from `signoff sim signoff/lane.toml lvl --corner C`
(`benches/blocks/rx_lvl_tb.sp`, schematic). Range is the smaller end threshold times the
gain at code 0, so it is the full scale seen at the line. The response at 8 GHz is taken
at code 0 against its value at 100 MHz.

| Corner | DC gain | LSB at the line | Range at the line | 8 GHz | Largest peak | -3 dB |
|---|---|---|---|---|---|---|
| tt | 0.871 | 4.37 mV | 275 mV | -0.25 dB | 0 dB | 37 GHz |
| ss | 0.831 | 4.12 mV | 259 mV | -0.08 dB | 0.21 dB | 31 GHz |
| ff | 0.868 | 4.35 mV | 274 mV | -0.32 dB | 0 dB | 45 GHz |

Before these changes the same bench read 239 mV and 3.79 mV at ss, and 12.6 GHz. At code 63
on its threshold the small-signal gain at ss is 0.70 (0.84 at ff), because the low-side
follower's sink leaves saturation, so the E sampler sees a slower edge near the top of the
range.

The top level at the line reaches about 210 mV at ff on the short channel in high boost,
and the rule of the range asks for it plus 4 sigma of what the E code carries plus 4 codes.
At ff that leaves 274 - 210 - 17 = 47 mV for 4 sigma, so the E code may carry up to 12 mV
sigma. Taking the same top level at ss, 259 - 210 - 16 = 33 mV is left, or 8 mV sigma.

- **A carry step passed through far codes with data running** (Design review, RV12). The code
  pins drove the steering gates directly, so with the bits arriving 10 ps apart a 31 to 32
  step moved the line 23.9 mV from its old value at tt, about six codes. Each bit now passes a
  clocked-inverter latch that opens on the falling edge of ck (ck2g), so every bit reaches
  the steering gates within a few picoseconds of the others. The code must therefore change
  within 200 ps after a rising edge of ck2g, which holds when the logic launches it on that
  edge. With ck parked low the latches are transparent, which is how the DC benches run.
- **The step still moved the line 7.5 to 8.0 mV** against 6 mV for the row
  lvl_step_excursion_mv (one LSB plus half an LSB of settling, so that the line never
  reaches a code two steps from either end). The latches sat on the bits, and behind them x
  came from a NOR and xb from an inverter after x. The switches conduct only with their gate
  about 0.25 V above the line, so they turn off early in a falling edge and on late in a
  rising one. On the step up, x of bits 0 to 4 fell fast through the NOR's pull-down while
  x of bit 5 rose slowly through its series pull-up and xb followed a gate later, so for
  about 6 ps the cells of bits 0 to 4 fed neither side and outp swung toward code 0 before
  it moved to 32. Every switch gate now has its own clocked-inverter latch, and x, xb, y and
  yb are decoded ahead of the latches (a NAND and an inverter each), so all 24 gates move off
  the same falling edge of ck. The latch pull-ups are twice the pull-downs and their clock
  ckl leads ckb by one inverter, so a switch turns on just before its partner turns off.
  The block has 303 transistors, 72 more than with the bit latches.

The timing is a balance, not a margin to be widened. While both switches of a pair
conduct, the cell current splits by the line and source voltages, which follow the data, so
a long overlap is as bad as a gap. We ran trial decks of the step bench at tt (the same
deck through ngspice, schematic) before settling the sizes:

| Latch sizes | Overlap of a pair, at 0.5 V on the gates | Excursion at tt |
|---|---|---|
| pull-up equal to pull-down | none, a gap of about 2 ps | 7.35 mV |
| pull-up 1.5 times pull-down | about 0.6 ps | 6.18 mV |
| pull-up twice pull-down, bits 0 to 3 at 2 fins so every bit's edges align | about 2 ps | 4.97 mV |
| as above, ckb two inverters later | about 15 ps | 10.6 mV |
| pull-up twice pull-down, 1, 2 and 4 fins for bits 0 to 3, 4 and 5 (kept) | about 0.5 ps, bit 5 about 3 ps ahead | 4.30 mV |

With the kept sizes bit 5 leads the small bits by about 3 ps, since the fixed wire on their
gates slows bits 0 to 3 more, so the line reaches past the
new code by up to 0.9 mV rather than swinging back toward code 0 first. The same deck run
outside signoff read 4.04 mV at ss against 3.37 mV from signoff, with only the order of the
netlist changed, so the figure carries about 0.7 mV of numerical spread.

The step figures come from `signoff sim signoff/lane.toml lvl_step --corner C`
(`benches/blocks/rx_lvl_step_tb.sp`, schematic). Two instances see the same PAM4 data at
16 GBd, one steps 31 to 32 and back and the other holds 31, and the figure is the largest
distance of their difference from its value before each step.

| Corner | Before the latches | Bit latches | Gate latches (now) | Step at 31/32 | CPU time |
|---|---|---|---|---|---|
| tt | 23.9 mV | 7.5 mV | 4.30 mV | 3.71 mV | 125 s |
| ss | not run | 7.6 mV | 3.37 mV | 3.10 mV | 118 s |
| ff | not run | 8.0 mV | 4.68 mV | 3.81 mV | 111 s |

With the gate latches the lvl bench reads the same as in the table above at every corner
(gain 0.871, 0.831 and 0.868, LSB 4.37, 4.12 and 4.35 mV, range 275, 259 and 274 mV at tt,
ss and ff, 300, 317 and 270 CPU s), since the DC sweeps run with the latches transparent and
the switch gates still swing from rail to rail. The front bench at ss reads 69.3 mV,
0.49 UI and 24.6 uA of rx_lvl bias as before (164 CPU s).

- **Crossed corners miss the range** at two of four runs. The table comes from the lvl bench
  at ss with temp = 0, at ff with temp = 105 and vdd = 0.665, at ss with rfac = cfac = 0.8
  and at ff with rfac = cfac = 1.2 (`--at` on `signoff sim`, schematic). At ff, hot and at
  low supply, the LSB falls to 3.61 mV because the DAC current is the Vgs of an slvt device
  over a resistor, and that Vgs is at its lowest there. At ss with R and C at 0.8 the Vgs/R
  currents rise by a quarter while the resistors' drop falls, so the line sits at 0.227 V,
  the cells and the pull-up cascodes leave saturation and the line's DC load takes the gain
  to 0.72, which scales the LSB by the same factor. The line pole holds in all four runs.

| Run | DC gain | LSB at the line | Range at the line | 8 GHz | Largest peak |
|---|---|---|---|---|---|
| ss, 0 C | 0.861 | 4.79 mV | 302 mV | -0.13 dB | 0.08 dB |
| ff, 105 C, 0.665 V | 0.852 | 3.61 mV | 228 mV | -0.39 dB | 0 dB |
| ss, R and C at 0.8 | 0.719 | 3.55 mV | 224 mV | +0.33 dB | 0.40 dB |
| ff, R and C at 1.2 | 0.869 | 4.55 mV | 287 mV | -0.05 dB | 0.11 dB |

At ff with R and C at 1.2 the line's common mode rises to 0.38 V at code 0, against 0.23 to
0.29 V in the other runs, which the samplers' input pair must accept.

The two misses read the same with the gate latches (lvl bench with `--at`, schematic, 291
and 323 CPU s): 227.5 mV at ff, 105 C and 0.665 V (LSB 3.61 mV) and 223.9 mV at ss with R
and C at 0.8 (gain 0.719), since the DAC and its reference did not change. We tried raising
the current density of the Vgs device, which brings its temperature coefficient toward zero.
Trial decks that print the gain and the end thresholds as the lvl bench does (schematic)
gave these ranges:

| Vgs device and Rref | tt | ss | ff | ff, 105 C, 0.665 V | ss, R and C at 0.8 | ss, 0 C | ff, R and C at 1.2 |
|---|---|---|---|---|---|---|---|
| 4 fins, 16.5 kohm (kept) | 275 mV | 259 mV | 274 mV | 228 mV | 224 mV | 302 mV | 287 mV |
| 2 fins, 19 kohm | 273 mV | 266 mV | 270 mV | 236 mV | 226 mV | 294 mV | 282 mV |
| 1 fin, 22 kohm | 273 mV | 272 mV | 267 mV | 245 mV | 227 mV | 285 mV | 280 mV |

One fin narrows the spread, but the hot ff run still misses by 7 mV, and the gain at ss falls
from 0.831 to 0.818, which would cost the line's level ratio at ss (already pending). The
run at ss with R and C at 0.8 hardly moves, because it is a headroom limit. Every current of
the block, the followers' sinks and the pull-ups included, is mirrored from the Vgs/R
reference, so all of them rise by a quarter, the followers' Vgs grows and the line falls to
0.225 V. Holding 252 mV there needs the followers' current taken from ib rather than from the
reference, which is a change to the bias plan, so neither trial was kept.

**Step and offset over mismatch (RT8).** The lvl_spread bench (`model/annexq/lvlspread.py`,
`signoff sim signoff/lane.toml lvl_spread --corner ss` on 25f4128, schematic, no row reads it)
draws delvtrand for each of one rx_lvl's 303 transistors at 8 mV sigma, seeds 1 to 16, and
sweeps the input at codes −48, 0 and +48. The step is the threshold's rise over those 96 codes
times the gain at code 0's threshold, in mV at the line. Codes ±63 were tried first, and at ss
seed 3's line no longer crossed zero within ±0.5 V at one end, so that run failed.

| Figure, 16 seeds at ss | Value |
|---|---|
| Step, mean | 4.038 mV |
| Step, sigma | 0.604 mV (14.97 %) |
| Step, smallest and largest seed against the mean | −30.98 % and +28.71 % |
| Offset at the line at code 0, mean and sigma | −9.01 mV and 16.85 mV |
| CPU time | 368 s |

The same figures came out on 3aaf947, before the branch took main's later changes. Two lines
seeded apart therefore differ in step by about 21 % sigma, which is what the line calibration in
training takes out (Logic). The logic bench's line cases give a line a step from 36 % below E's
to 21 % above it.

- **The line carried 17 to 26 mV sigma of offset** (Design review, RT9). The lvl_spread bench
  read 23.5, 16.8 and 25.8 mV sigma at the line at tt, ss and ff over its 16 seeds (on
  9005a13 with the bench added, schematic). To find the devices we ran a trial deck of one
  rx_lvl at code 0 with no input, raised each device's delvtrand by 8 mV in turn and read the
  line (ngspice outside signoff, schematic, ss). The shifts add to 25.2 mV in quadrature,
  against the bench's 16.8 mV from 16 seeds. The pull-ups gave 55 % of the variance, 13.2 mV
  each, because a single 27-fin instance carries 65 uA and its current error drops across R
  straight onto the line. The followers gave 14 % (6.7 mV each, their Vt reaches the line
  almost whole), the line-side cells of bit 5 19 % and of bit 4 5 % (single stacked pairs at
  36 and 18 uA, in weak inversion), and the followers' sinks 4 %. The code-0 cells, the
  switches and the shared bias hardly count, since the bias moves both sides alike.
  Every mirror from bn now has a source resistor in place of the lower device of its stacked
  pair, each pull-up is four instances of the reference's 7 fins with a source resistor,
  and the followers, the sinks and the cells of bits 4 and 5 are split into instances of 6,
  30 and 8 fins. The resistors are ideal on ASAP7, so they add no mismatch, and each
  is sized per fin, so the mirror ratios and the drops hold with rfac. The block keeps 304
  transistors (303 before) and gains 32 resistors.
- **The degenerated pull-ups left saturation at ss.** With 75 mV on their source resistors
  the pull-ups had 0.11 V of Vds behind the 10-fin cascodes, and the gain at ss fell from 0.831
  to 0.809, which took the range to 251.8 mV (lvl bench at ss, schematic, before the cascode
  change). The cascodes went to 16 fins, whose lower Vgs gives the pull-ups 40 mV more, and the
  gain came back to 0.829. A slvt cascode went too far, leaving the cascode itself short of
  Vds (0.806 in a trial deck).
- **The line's level ratio at ss fell to 2.70** with 48 kohm a fin on the mirrors (about
  50 mV) and 24.3 kohm a fin on the pull-ups (levels bench at ss on 1396a88, against 2.72
  before). On the outer level the low line side sits about 95 mV below its common mode, and
  the larger drop took the cells of that side out of saturation. At 30 and 16.8 kohm a fin the
  ratio is 2.72 again (levels bench at ss on 04f2815), and the offset rises from 7.6 to 9.0 mV
  sigma at ss. Trial decks of the ratio (outer over inner at 0.24 and 0.08 V of input, ss)
  gave 2.879 for the old block, 2.859 at 48 kohm and 2.882 at 30 kohm.

The offset figures come from `signoff sim signoff/lane.toml lvl_spread --corner C` (16 seeds,
sigma of the code-0 threshold times the gain, at the line, schematic). The other figures of
the kept block come from the lvl, lvl_step and levels benches on 04f2815 (schematic). The ss
runs of the 48 kohm column ran on the tree that was then committed as 1396a88 with its comments
only changed.

| Figure | Corner | Before (9005a13) | 48 kohm a fin (1396a88) | Kept (04f2815) |
|---|---|---|---|---|
| Offset sigma at the line | tt | 23.5 mV | 8.3 mV | 10.1 mV |
| Offset sigma at the line | ss | 16.8 mV | 7.6 mV | 9.0 mV |
| Offset sigma at the line | ff | 25.8 mV | 8.6 mV | 10.5 mV |
| Step sigma (lvl_spread) | tt, ss, ff | 21.3, 15.0, 22.8 % | 21.7, 15.2, 24.5 % | 23.9, 17.8, 25.9 % |
| Gain, LSB and range at the line | tt | 0.871, 4.37 mV, 275 mV | 0.882, 4.39 mV, 276 mV | 0.873, 4.39 mV, 277 mV |
| Gain, LSB and range at the line | ss | 0.831, 4.12 mV, 259 mV | 0.829, 4.11 mV, 259 mV | 0.829, 4.14 mV, 261 mV |
| Gain, LSB and range at the line | ff | 0.868, 4.35 mV, 274 mV | 0.886, 4.36 mV, 275 mV | 0.873, 4.39 mV, 276 mV |
| Response at 8 GHz, code 0 | tt, ss, ff | -0.25, -0.08, -0.32 dB | -0.37, -0.13, -0.50 dB | -0.31, -0.12, -0.43 dB |
| lvl_step_excursion_mv | tt, ss, ff | 4.30, 3.37, 4.68 mV | 4.39, 3.69, 4.86 mV | 4.39, 3.75, 4.80 mV |
| Line level ratio (levels) | ss | 2.72 | 2.70 | 2.72 |

The line sits about 12 mV higher than before at code 0 (0.278 V at ss, 0.369 V at ff), since
the degenerated pull-ups hold their ratio to the reference better. Four sigma of the kept block's
offset at ss is 36 mV, or 8.7 codes of 4.14 mV. On the long channel E's top level at ss sits at
51 codes, which leaves 8 codes for four sigma, so rx_lvl alone still misses the range rule by
about one code there (the 48 kohm block met it, at the cost of the level ratio). The lane bench
at tt on 04f2815 read 0 errors of 256, a smallest sub-eye of 69.8 mV and 0.52 UI, and 1680 CPU s
(938 s in the whole slice), against 71.2 mV and 0.56 UI in the datasheet's CI run.

The crossed corners still miss (lvl bench with `--at` on 04f2815, schematic): 229 mV at ff,
105 C and 0.665 V (LSB 3.64 mV), and 233 mV with a gain of 0.739 at ss with R and C at 0.8,
against 228 and 224 mV before. The first comes from the Vgs/R reference's low current and the
second from the followers' headroom, which this change does not address.

## rx_sampler

- **Trim step 9.3 mV at tt against 7.5 mV.** The lvt varactors read 9.3 mV a step about code 0
  and 7.7 mV a step on average out to code 7 (`benches/blocks/rx_sampler_tb.sp`, schematic,
  before this change). rvt varactors alone gave 8.4 mV. With rvt varactors and a fixed
  always-on pair of 4 fins on xp and xn the block bench reads 7.58 mV at tt. The sampler
  slows by under 1 ps (clock to a valid output at 5 mV: 43.4 ps against 42.6 ps, tt).
- **The varactor step follows the input pair's overdrive**, so it cannot hold +-10 % over the
  corners. The block bench reads 7.19 mV at ss and 9.30 mV at ff (`signoff sim
  signoff/lane.toml sampler_block --corner ss`, and ff), so ff is 24 % high. The crossed
  corners spread it further: 5.63 mV at ss with temp = 0 and 8.91 mV at ff with temp = 105
  and vdd = 0.665 (same bench with `--at`). Trial decks with slvt varactors spread more
  (8.9 to 11.9 mV from ss to ff). A share of ideal C × cfac would cancel the spread
  at the locked corners only, since cfac runs opposite at the crossed corners, so it was
  not used. Compression also remains: the average step out to code 7 is 6.5 mV at tt, so
  the range is +-45 mV, about 3.5 sigma of the 13 mV at a sampler input.
- **A switched tail current holds the step but stops the lane's operating point.** We tried a
  trim in which each bit steers a unit current from the
  tail into one integrating node while the latch evaluates (xp when t3 is set, which raises
  the trip point as before). A unit is a 1-fin slvt device over a 1-fin rvt one, both gated
  by the bit's NAND, and the weights 2 and 4 are 2 and 4 fins of the same stack. The offset
  of a current against the pair's own gm moves far less with the corner than a load on
  the integrating nodes, whose step followed the pair's overdrive. Without the varactors,
  their drivers and the fixed pair the sampler has 67 devices against 87.
  We first tried other units in trial decks (the block bench's own trip search at codes
  ±1 and ±7 with 8 bisection steps, so 0.6 mV resolution, schematic, not a signoff run):

  | Unit | tt | ss | ff | Kept |
  |---|---|---|---|---|
  | 1 fin sram, one device | 24.7 mV | 24.1 mV | 26.6 mV | no, 3.3 times the step, range clipped at the search's ±80 mV |
  | 2 fins sram, with half of each weight on both sides while a bit is clear | 42.8 mV | not run | not run | no |
  | 3 fins of sram in series | −3.4 mV | −3.8 mV | −3.4 mV | no, the stack's own load outweighs its current, so the sense flips |
  | 2 sram in series | 1.25 mV | 0.31 mV | 1.56 mV | no |
  | 2 rvt in series | 3.1 mV | not run | not run | no |
  | 2 lvt in series | 6.25 mV | 5.63 mV | 6.56 mV | no, ss 25 % low |
  | 2 slvt in series | 9.69 mV | not run | not run | no |
  | slvt over lvt, and lvt over slvt | 9.06 mV, 5.63 mV | not run | not run | no |
  | 2 fins lvt over 1 fin lvt | 13.4 mV | not run | not run | no |
  | rvt over slvt | 0.94 mV | not run | not run | no |
  | slvt over rvt | 7.50 mV | 7.19 mV | 7.19 mV | yes |

  The slvt-over-rvt unit in the same trial decks reads 8.13 mV at ss and 0 C and 7.19 mV at
  ff, 105 C and 0.665 V, so it holds at the crossed corners too. Those two runs were made
  before the leaks below were added, and they have not been repeated with the bench's `--at`.
- **The operating point failed at ff** with the new trim (sampler_block, `signoff sim` on the
  first version), because the node inside each stack floats while its bit is clear. Leaving
  the slvt half on gave the node a path but raised the step to 12.03 mV at ff, since the node
  then sits at the tail and dumps its charge into xp at each edge. Both halves stay switched,
  and a 1 Gohm resistor from each inner node to the tail holds it for the operating point.
  Its current is under 1 nA, three orders below the unit current.

| Figure (sampler_block, `signoff sim` on 942aa65, schematic) | tt | ss | ff | Varactor trim, before |
|---|---|---|---|---|
| Trim step at ±1 | 7.42 mV | 7.11 mV | 7.42 mV | 7.58, 7.19, 9.30 mV |
| Mean step out to ±7 | 6.34 mV | 6.52 mV | 6.16 mV | 6.46 mV at tt |
| Clock to a valid output at 5 mV | 35.8 ps | 48.0 ps | 28.3 ps | 43.4, 57.9, 34.3 ps |
| Hysteresis | 0.94 mV | 1.09 mV | 1.25 mV | 0.31 mV at tt |
| Supply current | 20.6 uA | 19.2 uA | 23.8 uA | 27.4 uA at tt |

The step at ±1 holds 7.5 mV ±10 % at all three corners. Two things moved with it. The range
still compresses, to ±44 mV at tt and ±43 mV at ff, because the unit current falls as the
selected node rises. The sampler is also 7.6 ps faster at tt, since xp and xn lost the
varactors' load, and its hysteresis rose from 0.31 to 0.94 mV with the shorter integration.
The lane bench at tt on 942aa65 stopped in its clock-path probes. The whole-slice deck at PI
code 32 found no operating point (source stepping failed, with singular-matrix warnings at
nodes of rx_pi, rx_c2c and rx_div and then a time step too small at iref), while codes 0,
16 and 48 went through. The same deck with the varactor sampler put back converges by source stepping
(a trial of that deck's operating point alone). Moving the 1 Gohm leaks to xp, vss or vdd, or
removing them, did not help, and neither did the fixed rvt pair put back. A sampler with no
trim devices at all fails the same way, so the new trim's stacks are not the cause. The slice's
operating point at that code was only just reached by source stepping, and the varactor
structures happened to tip it. So rx_sampler keeps its varactor trim, and the current trim
waits until the slice's operating point is made robust. Its figures above are the best so far
for the step.

- **Singular-matrix warnings at the operating point are not the varactors' alone.** With
  every varactor removed, the operating point from the zero guess still needs gmin stepping
  and names a NAND output and an inverter's internal drain. Tying the varactor bulk to vdd,
  or NMOS varactors with the channel on xp, changed nothing.
- **Time steps collapse about 40 ps after a clock edge** in the sampler bench, as the
  StrongARM outputs and the SR latches flip, at every corner. ngspice then names a bias
  node of rx_bias, rx_cg or rx_ctle (iref, bias_pb, ibcg, cg_vgp) and cuts the step to
  1e-23 s, so the Newton iterations fail at any step. A step limit of 3 ps or more does
  this on almost every run, and 2 ps now and then. Gear of order 1 and 2, the trapezoidal
  rule, trtol = 1 and rshunt down to 10 Mohm all collapsed at the same place with a 10 ps
  limit. With the varactors removed one such run went through, but so did the same run with
  only the bench's load inverters removed, so the varactors are not shown to be the cause,
  and rx_sampler was not changed. The bench stops each fresh transient at its read, 30 ps
  after the edge, and reads a cycle again from a fresh transient after a collapse.

## Sampler bench

The sampler bench (`model/annexq/samplerbench.py`, bench sampler) holds the part of the slice that
sets a threshold: rx_bias, rx_cg, rx_ctle, and two rx_lvl fed from rx_ctle's output as in rx_slice.
The first is the threshold line, with T2's four samplers, and the second the error line, with E's
two samplers (ck0 and ck180). E's two dummy samplers are in the deck as their input capacitance
only, and the other two rx_lvl as their bias diodes and follower gates. Every transistor draws
delvtrand at 8 mV sigma, and each instance draws from a stream of its own (the seed and the
instance's place in the deck), so a block that gains devices no longer reshuffles every other
block's draws, as rx_ctle's fourth boost section did to seed 13. There are 16 fixed seeds at every
corner, each in one ngspice session that holds a core, run side by side.

cal stays set and the driver idle, as in the chip's trim. A probe is one short transient from the
operating point at its codes, trims and nudges: the samplers decide once, 12 ps in, and both lines
are read just before the clock moves. Every decision is kept as a bracket of that sampler's
threshold at that trim, in volts at the line, and every probe at a code also gives that code's
settled line. A code not probed yet is estimated from the nearest probed code, moved by the
unseeded line's step between the two, and trusted only to half that step plus 3 mV. The unseeded
line comes from one DC sweep a corner in a session without mismatch, in which the error line runs
63 codes above the threshold line, so 64 points cover every code. Without mismatch the two lines
are alike, and the samplers' inputs draw no current at DC.

rx_offcal's searches run probe by probe from `model/annexq/offcal.py`, but a probe is answered
from what is already known wherever it can be: from a bracket that lies clear of the line at the
probed code, or from a decision at another trim, since a positive trim lowers the trip. Only the
probes left open are simulated, and the bench picks them to learn the most. It bisects the
sampler's bracket (after a first step of 24 mV, or 8 mV once the trims are searched), bisects the
open trims at the offset code, and on each line takes the code that most waiting samplers can
learn from. The results are rx_offcal's own, which the tests check against `offcal.calibrate` run
directly on lines with a known answer. A seed takes 39 to 62 probes at tt, where rx_offcal makes
43 a sampler and 57 for each of E's.

The two lines are calibrated as rx_offcal calibrates T2 and E. T2's offset register is the median
of its four trips at trim 0, and its samplers are trimmed at that code. E's two samplers are read
at trims −6 and +6 (`offcal.REACH_TRIM`), both are trimmed at the code nearest 0 that both reach
(`offcal.error_target`), and off_E is the mean of their trimmed crossings (`offcal.error_offset`).
The trim sweep keeps the end toward the line where no trim flips. E's trips at trim 0 are not
rx_offcal's. The bench reads them for the figures before trim, often from what the other trims
have shown, and narrows their brackets to 4.5 mV.

Once the trims are set, each sampler's threshold at its trim is bracketed to 0.5 mV. A bench
current source between the line's two nodes (the nudge, zero during the searches) moves the line
by a fraction of a code for this, so a bracket is no longer as wide as the DAC's step, which
reached 9.5 mV at a carry in the one-line bench. Before trim a bracket is left as the searches
leave it, within one code's step, because refining it would cost about a quarter of a seed more.

### Where training places the lines

The bench runs the model's own steps at its corner: the lane's front end at every boost, rx_lvl's
DC table, then `modelbench.build_channel` and `choose_boost`. The boost, the lock, the top and
bottom levels at the lock and each code's threshold (`frontfit.line_offsets`) are therefore the
model bench's, and so are the codes that training gives a part without mismatch. E's samplers are
taken at the lock itself, because their phases sit within 1 ps of even spacing.

A seeded sampler's threshold on its line at code c, in volts of the code-0 line, is the model's
threshold of code c, plus the sampler's trip at the line, less the seeded line's settled voltage
at c over the unseeded line's. Both lines are read with cal set, so that difference holds the
line's own offset, its DAC's step error at c and rx_ctle's pair, which reaches both lines. Training
is then emulated on these thresholds:

1. E's code at each level is where the mean threshold of its two samplers meets the level, at the
   nearest code, as sign-sign LMS holds it;
2. dLev and dLow are those codes less off_E;
3. T2's level is mid + third in sixteenths of a code, and T2's code is that level plus T2's
   relation to E, rounded once, as rx_dlev places it;
4. T2's relation is its offset register (times 16) until rx_linecal has calibrated it against E,
   and rx_linecal's measured relation after that (below).

Every code that this reads (E's codes at both levels and their neighbours, T2's code, and every
code and parked level of the calibration below) gets an operating point of its own in the seed's
session, until none is left to estimate. Each T2 sampler's error is its threshold at its code against the model's T2
threshold, and each E sampler's is its threshold at E's code against the model's E threshold.
Before trim the offset registers and trims are zero. The row's figures are the largest reach of
any error over the seeds, its size plus half its bracket, and the middles are printed as
estimates. The seeded line's gain is taken as the unseeded one's, because the deviation is read at
cal while T2 crosses about 150 mV higher, so a gain 1 % off would move T2 by about 1.5 mV.

The error line's range is a row of our own, sampler_e_margin. At ss the bench also runs the short
channel, and e_margin_codes is the fewest codes that any seed leaves between E's code at the short
channel's top level and full scale (63), with E's line, its samplers after trim and rx_ctle's pair
all in it, counted past 63 as a fraction where E would need more. It must be at least 4. Each
seed's line prints what E carries there.

### Calibration of the threshold line against E

Training calibrates T2 against E (`rtl/rx_linecal.sv`, design notes, Logic), and the bench steps
it as rx_linecal does (`samplerbench.line_calibration`), window by window. E is parked at dLev and
then at mid plus half a third, in its own codes less off_E. At each point T2's code starts from the
relation so far and moves one code a window toward agreement with E. Once the steps turn, T2's code
less E's level is summed over 8 windows at each point. The sum of the 16 windows is T2's relation
in sixteenths, and rx_dlev places T2 from it. A line at the end of its range brings E in instead,
by at most a quarter of a third, and sets range_error beyond that.

A window's count is rx_dlev's: on each even phase the ones of T2's sampler less the ones of E's
sampler on that phase. T2's samplers on ck90 and ck270 take no part, because E samples only the
even symbols (`logicfront.E_PHASES`). The symbols on the parked level are stood in for by values
spread evenly over ±64 mV about E's threshold there, so a count is positive where T2's two even
samplers lie lower on average than E's two and zero only where the two sums agree to 0.125 mV.
The walk therefore dithers a code either side of where the lines cross, as rx_linecal does on a
quiet line, and the relation lands within half a code of the crossing.

The row's figure (offset_trimmed_mv) is read at this calibrated T2, and E's samplers at E's code
at the top level. T2 at its offset register plus its level, as training placed it before the
calibration, is printed as offset_uncalibrated_mv. Before trim (offset_raw_mv) the offset
registers and trims are zero and the threshold line is not calibrated.

### Cost

Every probe and every code that training reads needs an operating point. From zero, ngspice reaches
this deck's operating point only by dynamic gmin stepping, about 140 Newton steps or 2 CPU s at ss,
because its first Newton step meets a singular matrix (the varactors' internal drain nodes and a
sampler's tail float while their devices are off). Nodesets near the solution bring it to 8 Newton
steps, but only where every code and trim bit inside rx_lvl and the samplers already sits on its
final side. From code 0's solution an operating point at code 3 still ran the whole gmin stepping,
and a DC sweep gmin-steps at every code, because one step of a bit is too far for Newton.

The unseeded session therefore keeps every node's voltage from its sweep (each line's nodes at every
code) and from three operating points that give each of the 15 trims to one of the six samplers. For
each probe a seed puts its guess together from the common nodes, each line's nodes at its code and
each sampler's nodes at its trim, and loads the deck again with those nodesets, since ngspice takes
nodesets only from a deck (0.03 CPU s a load). Shunts of 1 Tohm on every node save about a tenth of
the Newton steps. A probe now costs about 2 CPU s, most of it the 43 ps transient.

We checked this against the slow way on seed 1 at ss. The 37 probes that the bench made on 4e18f03 were
run again from operating points found by gmin stepping, by a script outside the bench on the same deck.
The lines agreed to 0.2 uV, and 2 of the 222 decisions differed, both of a sampler within 0.14 mV of
its threshold. That is below the 0.5 mV to which a bracket is narrowed, and within what Newton's
tolerance leaves open at a node near 0.3 V (reltol 1e-3). The slow way failed on 2 of the 37 probes,
where the transient after a gmin-stepped operating point collapsed in its first femtoseconds at every
step limit, and the bench before this change, run on its own on seed 1 at ss, stopped on the same
failure in its trim search. The shunts moved no line by more than 0.2 uV and changed no decision. The
seed cost 340 CPU s the slow way, 85 s with the nodesets and 76 s with the shunts as well. Seed 1 at
tt, run whole both ways (the bench before this change from a script, against the signoff sim on
28d7ef5), gave the same 29 probes, trips, offset registers, trims and trimmed trips. Five of the six
thresholds after trim came out identical and the sixth 0.07 mV apart, inside both brackets, and
rx_offcal's searches cost 144 CPU s the slow way against about 53 s.

The model's steps are run as the model bench runs them, four front-end runs a channel (about 55 CPU s
each at ss, 53 s with KLU, whose waves agree to 10 nV) and rx_lvl's table. At ss the short channel
doubles them.

**Training's codes took more than six rounds.** The first run at tt (signoff sim on 5692466) stopped
because one seed's codes did not settle in the six rounds that the bench allowed. Seed 3, which settled
the most codes, has an error line that steps 2.54 mV a code against the unseeded 4.3 mV, so every code
learned near E's estimate moved the estimate up again, from code 35 in the second round to 61 in the
fifth. Each round settles at least one new code, so the rounds are now bounded by the number of codes.

### Results

Results of `signoff sim signoff/lane.toml sampler --corner C` on 02b7a29 (schematic, 16 seeds), with
E trimmed toward code 0 and T2 calibrated against E as main's RTL does both, on main's rx_lvl. After
trim is the row's figure (offset_trimmed_mv), the largest reach of any error over the seeds at the
calibrated T2 and at E's top code. Uncalibrated is the same after trim with T2 at its offset register
plus its level (offset_uncalibrated_mv), and before trim the row sampler_offset_raw.

| Corner | After trim | Uncalibrated | Before trim | E's worst code, long channel | e_margin_codes | Probes | CPU: model, nominal, probes, placements | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 26.39 mV | 83.91 mV | 104.61 mV | 67.25 | (ss only) | 730 | 316, 103, 1284, 199 s | 1922 s |
| ss | 24.82 mV | 58.80 mV | 70.65 mV | 65.33 | −10.54 | 742 | 589, 119, 1349, 274 s | 2354 s |

At tt the calibration against E brings seed 3, the worst before it, from 83.9 mV uncalibrated to
16.1 mV, and seven seeds (5, 6, 8, 10, 11, 13 and 14) trim within 8 mV against five on 28d7ef5. The worst is seed 1,
whose T2 samplers sit 24 to 26 mV below the model's T2 threshold at code +21. Its lines agree with
each other at both points of the calibration (relation +2.0 codes), so the error is in the level
that T2 is sent to. E's line steps 5.1 mV a code above code 0 and 4.3 mV below it, so E meets the
top level at +31 and the bottom level at −41. mid then comes out at −5 and T2's level at +19 in E's
codes, where E's threshold lies about 19 mV below the model's T2 (estimated from the settled codes
around it). The two points either side of T2 (E at +31 and +7) also straddle bits that step unevenly
on both lines, so T2 lands another 6 mV below E's threshold at its level. rx_linecal interpolates in
E's codes, so neither step follows a DAC whose halves or bits step unequally, and the next worst
seeds are of the same kind (seed 16 at 16.5 mV, seed 7 at 14.0 mV). Seed 3 keeps 16 mV because its
error line needs E at 67.25 to meet the top level and stops at 63 (Design review RT9), and seed 2
needs 63.9. No seed's calibration reached the end of T2's range.

At ss (long channel at boost 2, short channel at boost 1, as before) seed 1 is again the worst, its
T2 samplers 18 to 25 mV low at code +28, because E meets the levels at +40 and −51 and mid comes out
at −6. Seven seeds trim within 8 mV (5, 6, 9, 10, 12, 14 and 16). On seeds 11 and 15 the calibration
moves T2 further off than its offset register left it (12.8 against 3.3 mV and 11.3 against 7.6 mV),
since their lines agree with E at the two points but not midway between them. E at the short
channel's top level now needs at most 73.5 codes (seed 3, its error line 43.5 mV off there), against
80.1 before E's trim toward code 0, so sampler_e_margin reads −10.54 codes against −17.10. Seeds 2,
3, 9 and 11 leave fewer than four codes.

Every trim at tt and ss ended inside the range, with the sweep's new end rule in force. The one-line
bench's seed 13 drew other offsets, so that case is still not rerun.

The bench costs more than before, 1922 CPU s at tt and 2354 s at ss. E's two searches at trims −6
and +6 and its trips at trim 0 for the figures before trim bring the probes from 489 to 730 at tt,
and every code that the calibration's walk passes through gets an operating point.

The figures are on main's rx_lvl. rx_lvl's circuit is being changed elsewhere to cut its offset, and
the bench has to be rerun on it.

Earlier results of the same bench, on main's rx_offcal and rx_dlev before E's trim toward code 0 and
the line calibration. After trim and before trim are the rows' figures at the codes that training
placed then. Against E was the bench's own emulation of a calibration (offset_calibrated_mv), which
parked E at T2's level and stepped T2 to it.

| Corner | Commit | After trim | Before trim | Against E | E's worst code, long channel | e_margin_codes | Probes | CPU: model, nominal, probes, placements | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 28d7ef5 | 113.57 mV | 107.00 mV | 41.80 mV | 72.6 | (ss only) | 489 | 361, 101, 975, 129 s | 1580 s |
| ss | 84de1d8 | 66.24 mV | 67.36 mV | 39.20 mV | 71.9 | -17.10 | 499 | 661, 134, 890, 189 s | 1890 s |
| ff | 84de1d8 | 97.18 mV | 126.04 mV | 23.04 mV | 66.4 | (ss only) | 483 | 236, 134, 958, 117 s | 1458 s |

The figures read far worse than the one-line bench's, because they now hold the step error between
the two lines and the error line's own offset. At tt the worst after trim is seed 3. Its error line
steps 2.54 mV a code against the threshold line's 4.48 mV, so E's codes (+60 at the top level, -63 at
the bottom) put T2 at code +46 on its own line, where the model has +28, and T2's samplers sit 110 to
113 mV high (Design review RT8). The calibration against E brings that seed to 16.5 mV. The worst
against E is seed 2, whose error line lies 110 mV off at the top level, so E would need code 72.6 and
stops at 63 (Design review RT9). The mid and third that training takes from E's codes are then
wrong, and T2 lands 42 mV off after the calibration against E as well. Only seeds 6, 11, 13, 14 and 15
trim within 8 mV at tt.

At ss the model keeps boost 2 on the long channel with codes T2/T1/T0/E of +32/0/-32/+48 and boost 1
on the short channel with +37/0/-37/+56, as in the ss lane. The same two seeds are the worst: seed 3's
T2 samplers sit 66 mV high at code +41, and seed 2's error line, 74 mV off at the top level, would need
E at 71.9 on the long channel and 80.1 on the short one. Seeds 2, 3, 9 and 15 leave fewer than four
codes on the short channel, so sampler_e_margin reads -17.1 codes. Seeds 6, 10, 11 and 15 trim within
8 mV. The bench's code at ss and ff is that of tt (84de1d8 adds tests only).

At ff (boost 2, +24/+1/-22/+35) seed 3 is again the worst after trim, its T2 samplers 91 to 97 mV
high at code +36 with an error line of 2.53 mV a code against 4.67. Seed 2's error line lies 121 mV
off at the top level and would need E at 66.4, and after the calibration against E its T2 samplers
stay 23 mV low. Only seeds 11 and 13 trim within 8 mV. The bench stays within 1,500 CPU s at ff
(1458 s) but not at tt (1580 s) or ss (1890 s), where the short channel's four front-end runs come on
top.

### In CI with rx_lvl's offset cut

The clean-clone CI run on 22eb43e ran the bench with rx_lvl's degenerated cells, E's samplers
trimmed toward code 0 and T2 calibrated against E (16 seeds, schematic). After trim the worst
error is 12.67 mV at tt and 12.39 mV at ss, against 26.39 and 24.82 mV with the rx_lvl before
the cut, and 10 seeds at tt and 12 at ss now read within 8 mV. The worst are T2's samplers of
seed 15 at tt (−12.5 mV) and of seed 6 at ss (+12.2 mV). All four of seed 15's T2 samplers
sit 8.5 to 12.5 mV low, so the residual is the line's, what the calibration leaves where E's own
line steps unequally, rather than the samplers' trims. On the short channel at ss E would still need codes 71.7, 65.9 and 64.5 in
seeds 3, 2 and 4, whose error lines lie 50.0, 39.2 and 17.1 mV off at the top level, so
sampler_e_margin reads −8.75 codes (−10.54 before the cut).

- **The ff run stopped on contradictory decisions.** Seed 3's E sampler at trim +6 read 0 at a
  line of −5.91 mV and 1 at −8.29 mV, which no single trip explains, and the bench raises on
  that rather than pick one. The line voltages of both decisions were estimates from
  neighbouring codes with a doubt of half the unseeded step plus 3 mV. Seed 3's error line is
  the one that runs out of range, so an estimate near the end of E's range, where the line
  compresses, may be off by more than its doubt. The two voltages are also about one of seed
  3's error-line codes apart (about 2.5 mV a code), and the seed's log ends on E codes −6 and
  −7 at trim +6, so a second candidate is a decision that depends on the state the probe starts
  from, since every operating point starts from the unseeded deck's nodesets, the samplers'
  latches included. This is not traced yet. The fix will either simulate the code's own
  operating point before a decision is kept, or widen the doubt where the unseeded line bends,
  or start each probe's latches from a state of their own. The bench costs 2088 CPU s at tt and 2470 s at ss in that run.

### The one-line bench

The bench before it drew delvtrand at 8 mV
sigma for every transistor of rx_bias, rx_cg, rx_ctle, one rx_lvl and its four samplers, for
16 fixed seeds, and runs rx_offcal's calibration on that line in one ngspice session a seed.
cal stays at 1 throughout, so rx_ctle's inputs are shorted behind the coupling capacitors and
the line's code is the only ruler, as in the chip's own calibration. rx_cg's offset cannot
pass the 2 pF coupling at DC, so it drops out of the bench by its design, while rx_ctle's and
rx_lvl's own mismatch stay in as the line offset that every sampler sees and that the offset
register and the trims must take out. That line offset reaches 62 mV (seed 5 at tt).

Each sampler gets exactly rx_offcal's probes (`model/annexq/offcal.py`, written probe by probe
from the RTL):

1. a 7-step ruler bisection from code 0 for its trip, the lowest code where it reads zeros;
2. the median of the four trips, a half rounded up, into the offset register;
3. a sweep of all 15 trims with the line at that code;
4. on a line with no noise both trims of the flip split alike, so a ruler bisection at each
   of the two, and the trim whose trip lies nearer the offset wins (the lower one on a tie).

That is 43 probes a sampler. Each code gets a transient of its own from the operating point,
which is the line settled at that code, as rx_offcal has it after its settling words. One
cycle serves every sampler that waits on that code, and the trims change between cycles of
the same transient. A probe is answered without a cycle where an earlier decision of the same
sampler at the same trim, at a line voltage beyond the settled line at the probed code,
already decides it.

Every decision is kept with the line voltage where the samplers take it: the line is read 22
and 12 ps before the edge and carried on by its slope to 10 ps after it, and the slope over
12 ps is allowed either way. This gives each sampler a bracket of its threshold at each trim.
The error before trim is the bracket at trim 0 against the settled line at code 0, and after
trim the bracket at the chosen trim against the settled line at the offset code. The row's
figures (offset_trimmed_mv, offset_raw_mv) are the largest reach of any bracket from its
settled line, so they hold whatever the threshold's place inside its bracket. The middles are
printed as offset_trimmed_estimate_mv and offset_raw_estimate_mv, and the widest bracket after
trim as bracket_mv.

The DAC's sign bit is set for a positive code, as in the lane, because rx_lvl pulls outp down
with d6 set and the ruler needs a line that falls with the code. rx_dlev first set d6 for a
negative code, so on the RTL's port the line would have risen with the code and rx_offcal would
have found every trip at an end of the range. Its line ports now set d6 for a positive code
(rx_cg's trim port keeps the plain sign and magnitude), and the logic bench reads them that way. The trims follow rx_offcal's own sign,
t3 for a negative trim, which only decides which trim wins an exact tie.

Results of `signoff sim signoff/lane.toml sampler --corner C` (schematic). The figures after
trim are the largest reach of a bracket, with the largest middle in parentheses.

| Corner | Clock | Seeds | After trim | Before trim | Widest bracket after trim | Restarts | CPU |
|---|---|---|---|---|---|---|---|
| tt | 120 ps | 16 | 6.74 mV (4.63 mV) | 82.48 mV | 5.69 mV | 5 | 1497 s |
| ff | 120 ps | 10, then a collapse before the read on seed 11 | at most 5.13 mV (4.0 mV) | 72.8 mV (middle) | 5.15 mV | 4 | not printed |
| ss | 120 ps | 6, stopped | 67.2 mV (65.6 mV) | 57.2 mV (middle) | 5.71 mV | 0 | not printed |
| ss | 250 ps | 16 | 7.14 mV (6.26 mV) | 65.85 mV | 4.75 mV | 0 | 1915 s |
| ss, with rx_lvl's gate latches and the three-setting rx_ctle | 250 ps | 16 | 5.66 mV (4.95 mV) | 74.67 mV | 4.82 mV | 0 | 2126 s |
| tt, same design | 250 ps | 16 | 8.70 mV (6.85 mV) | 83.15 mV | 4.68 mV | 9 | 2018 s |
| ff, same design | 250 ps | 16 | 9.14 mV (6.83 mV) | 83.93 mV | 7.10 mV | 13 | 2071 s |

At tt and ff (both on 381e45e) the row misses by 0.7 and 1.1 mV. At tt the largest is seed 14's
sampler 0, which took trim +4 and whose trip stays one code (4.4 mV) past the offset code, with
a bracket of 4.7 mV about it. Half a trim step (3.8 mV at tt, 4.7 mV at ff) and the code step
of the ruler that the trimmed trip sits in (up to 4.7 mV wide) together reach past 8 mV, while
the plan counts on half a trim step alone (annex-quad architecture, Budgets).

The line offset that the register takes out reaches 62 mV (seed 5 at tt), and the LSB fitted
per seed runs from 3.15 to 5.43 mV at tt, so rx_lvl's mismatch moves its own step by a third.

### Offset after trim

After rx_offcal's trim each sampler's trip is within one code of the offset code, so the
residual is set by the ruler's step there as well as by the 7.5 mV trim step. The ruler's
brackets are one code step wide, and a step can be much wider than the LSB with mismatch. On
seed 16 at tt the step from code 15 to 16, a carry into bit 4, is 9.5 mV against an LSB of
3.75 mV, and the trims placed all four samplers inside it.

| Attempt | tt | Cost at tt |
|---|---|---|
| brackets from the ruler alone | 9.31 mV (4.86 mV), seed 16 | 1375 CPU s |
| the line crossing every trimmed trip's code step, 5 cycles each way | stopped after 2 seeds, brackets 2.0 to 2.2 mV | 2.5 minutes a seed |
| the line crossing a trimmed trip's step only where the bracket reaches past 5 mV, 3 cycles each way | 6.74 mV (4.63 mV), seed 16 | 1497 CPU s |

The crossing reads the line on its way from one code to the next, one cycle after the other,
so the brackets get voltages that the ruler never reaches. On seed 16 it brought the widest
bracket after trim from 9.5 to 5.0 mV, since the line covers most of that step in one cycle.

**The trim sweep at ss found no flip** on two of the first six seeds with the clock at 120 ps
(seeds 4 and 5), so rx_offcal kept trim -7, as it does when every trim splits alike, and those
samplers were left 51 and 66 mV off. Seed 4's sampler 1 read 0 at the offset code at every trim
in the sweep, while the same trim +7 read 1 from a fresh operating point at codes 7 and 8,
which lie lower. The trims change between cycles of one transient, and at ss the varactor
controls (a 2-fin inverter on up to 16 fins of varactor) and the line most likely had not
recovered from each edge within 120 ps. The line itself moved by 1 to 3 mV after the first edge from the
operating point at a trim of -7. The samplers run at 4 GHz in the slice, so the bench's clock
went to 250 ps with half of each period high, which gives the controls twice the time. That
run is the last row of the results table. Every trim sweep there found its flip, and the
largest offset after trim, 7.14 mV, is seed 14's sampler 0, whose trip stayed one code past the
offset because the trim step at ss (7.2 mV) is near two codes (3.65 mV). tt and ff were run
with the 120 ps clock only, so their figures are not yet to be trusted (listed).

**A sampler without a flip kept trim -7 whichever end it needed.** rx_offcal and its copy kept the
end of the sweep whose probe split more evenly, and -7 when both split alike, as they always do
on a line without noise. A sampler whose trip lies below the line reads ones at every trim and
needs -7, which raises its trip most, but one whose trip lies above the line reads zeros at every
trim and needs +7, so its trim moved the trip away from the line by up to 52.5 mV. The likely case
is the sampler bench's seed 13 (below), whose trimmed trips lay further off than its raw ones.
Both copies now keep the end that the sweep's majority points to: -7 where every trim read ones
and +7 where every trim read zeros, whichever end split more evenly. The tests take a sampler
beyond the range on each side and, for both majorities, a sweep whose far end splits more evenly,
in the copy (`tests/test_offcal.py`) and in the RTL against the copy. The old rule fails both
orders there. The seeded two-line bench runs with the new rule (results above), but its seeds draw
other offsets than the one-line bench's, so seed 13 is not yet confirmed.

- **The earlier bench read the trips on a DC input current**, which the AC-coupled rx_ctle
  blocks. It also ran its own trim search (a 4-probe bisection of all four samplers together),
  which was not rx_offcal's, since the RTL sweeps all 15 trims for each sampler and breaks the
  tie on the ruler. Two seeds of it gave 17.7 mV after trim at tt and 22.4 mV at ss on the
  DC-coupled front end, mostly from training's copy of rx_cg's offset.
- **The line settles slowly after a code step.** Its time constant is about 120 ps (rx_lvl's
  2.1 kohm with Cf and the samplers' inputs), and at tt the line is still 5 mV short of its
  settled value 430 ps after a step from code 0 to 32. A first version kept the clock running
  at 120 ps and waited for the line to settle at each code. It needed 4 to 7 cycles a code at
  about 2 CPU s each, 3.3 minutes a seed at tt. A fresh operating point at each code costs 1.3
  to 1.6 s with KLU and the first cycle under a second, about 1.4 minutes a seed.
- **KLU** brings the operating point from 17 s to 1.6 s and a time point from 40 to 23 ms.
  Loading the 640 BSIM-CMG instances is 90 % of the time (7.6 ms an iteration).
- **The cost is 1497 CPU s at tt (120 ps clock) and 1915 CPU s at ss (250 ps)**, against about 5 minutes planned in annex-quad architecture,
  Budgets. A seed takes 31 to 44 cycles, about 20 of them at a fresh operating point, and most
  of the rest are the trim sweep at the offset code. The plan counted on far fewer probes than
  rx_offcal's 43 a sampler and on a line that settles within a cycle (listed).
- **Time steps collapse** about 40 ps after an edge (rx_sampler, above). A restart reads the
  same cycle again from a fresh transient, and the count is printed as restarts. At ff seed 11
  collapsed 27 ps after the edge of a fresh transient, before its read, and again on the
  restart, which stopped that run. A cycle that collapses again is now read with steps of 1.5
  and then 1 ps.

**Seed 13 leaves the trim's range with four boost settings.** In the CI run on 9c481ff the
sampler bench read 67.12 mV at tt and 144.35 mV at ff after trim, against 8.70 and 9.14 mV in the
CI run on 8abd65e, and 6.86 mV at ss. rx_ctle's third peaking section added devices ahead of the
samplers, so the fixed seeds now draw other offsets. Fifteen seeds trim to within 2.7 mV at tt and
4.7 mV at ff. Seed 13 puts 82 mV (tt) and 103 mV (ff) of raw offset on sampler 1 of its line,
beyond the trim's ±52.5 mV, and its trim ends at −7. Its trimmed trip lies further off than the
raw one (−40 and −55 codes against −32 and −40), so the trim there moved the trip away, which a
saturated trim alone does not explain.

- **rx_offcal keeps the wrong end of the trim range when no trim flips.** On a line without noise
  every trim splits alike, so the rule for a sweep with no flip keeps −7, the trim that raises the
  trip most, also where the sampler read 0 at every trim and needed the other end. Such a
  sampler's trip moves up by the whole range instead of down, which fits what the one-line bench
  read on seed 13 (its sweep was not logged). The rule should keep the end toward the line: −7 where every
  trim read 1 and +7 where every trim read 0. That is a change to rx_offcal and to its copy in
  `model/annexq/offcal.py`, which the sampler bench follows as it stands, and it is not made yet.

### Offset against the sampler's own line (RC4, RC5)

The rows sampler_offset and sampler_offset_raw now read the specification's sampler offset: each
sampler's trip against its own seeded line at the code where rx_offcal trims it. For T2's four
samplers that code is the threshold line's offset register, the median of their trips at trim 0.
For E's two it is the code at which rx_offcal trims them (`offcal.error_target`), which can differ
from off_E by a code, since off_E is read from the trimmed trips afterwards (seed 16 at tt trims E
at code 0 and sets off_E to +1). After trim the trip is the threshold at the sampler's own trim,
bracketed to 0.5 mV as before. Before trim it is the threshold at trim 0 against the same line at
the same code, and its bracket is left at most 4.5 mV wide (`RAW_WIDTH_V`, printed as
raw_bracket_mv). The line voltage at that code always comes from a simulation at that code, a
probe or an operating point of its own. Each figure is the largest size plus half its bracket over
the 16 seeds and all six samplers, and the bench prints it for each line as well
(offset_trimmed_t2_mv, offset_trimmed_e_mv and the same before trim).

For example, seed 4 at tt has T2 trips at codes +15, +9, +3 and −1, so its offset register is +6.
Sampler 0 trips 29.0 mV below the line at code +6 before trim, and 0.2 mV above it after its trim
of −5. The line's own offset and the DAC's step error between code 0 and code +6 are in neither
figure, since both are read against the line at code +6 itself.

What the row read before, each trimmed trip against the threshold that training places with T2
calibrated against E, is now placement_mv, a stretch row of our own (sampler_placement). It holds
E's unequal steps as well as the trims, and it is what the lane sees. The placement needs the
model's steps and training's codes, which cost 400 and 191 CPU s at tt in the CI run on 22eb43e,
so the bench runs them only at ss, where sampler_e_margin needs them anyway. With
SAMPLER_PLACEMENT=1 the bench runs them at any corner, and `make sampler-placement` runs tt and ff
that way and writes the table Sampler bench with training's placement. T2 left at its offset
register plus its level, before the calibration against E, is printed as
placement_uncalibrated_mv. The old figure before trim, training's codes with the registers and
trims at zero, is no longer printed.

**Every decision now rests on a simulated line and a decided sampler (RC5).** Two changes were
made.

1. A probe of rx_offcal's searches is answered from the brackets only at a code whose line has been
   simulated. Where the estimate from a neighbouring code says that a bracket would answer, the code
   gets an operating point of its own first (settles in the seed rows, about 14 a seed), which costs
   far less than a probe. The estimate still picks which code to probe next.
2. The stop at ff was not caused by the estimates. Both of seed 3's decisions came from probes of
   their own, and a trial of four seeds at ff on a copy of the tree (fa80d19) stopped on them again.
   The sampler's outputs differed by −7.6 uV at code −7 and +1.5 uV at code −6 when they were read.
   In seed 3 rx_ctle's bias node sits at 0.20 V against 0.32 V in
   seed 1, and its output common mode at 0.69 V against 0.57 V, so the lines ride at 0.45 to 0.50 V
   instead of 0.31 to 0.33 V (an operating point of each seed at ff). The PMOS input pair then has
   little overdrive, and 30 ps after the edge, where the bench read the decisions, both StrongARM
   outputs were still under 10 mV. The sign read there was the integration's, and it flipped from
   probe to probe. At ss the same happens in a milder form. Both outputs of a slow sampler sit near
   0.25 V and a few millivolts apart 30 ps after the edge, and in seed 16 three of ten such reads of
   sampler 4 had turned by 100 ps. A first version that tested only whether one output had risen
   stopped seeds 5 and 16 at ss that way (on bd65ffe).

   A sampler has now decided only once its outputs lie a quarter of vdd apart. A probe in which a
   sampler that it is for has not decided is read again from the same operating point 100 ps after
   the edge, the sampler's own resolution time and still inside the clock's high phase, and the
   decisions of other undecided samplers are dropped. A sampler still undecided at 100 ps stops its
   seed. A seed that stops no longer stops the bench. It is printed with its cause, the rows'
   figures are left out (partial_offset_trimmed_mv and the like, over the seeds that ran, are
   printed instead) and the bench exits with an error, so the rows fail.

Seed 3's E samplers at ff use most of the 100 ps. At E code −22, sampler 5's outputs were 0.09 and
0.12 V 60 ps after the edge and only 0.01 and 0.38 V at 100 ps, which is at the limit of the
architecture's 5 mV in 100 ps. The cause is rx_ctle's bias under mismatch, so the lane may see it
too, and that is not checked yet. At tt and ss most probes now need the second read (618 of 670 and
674 of 678), so the read 30 ps after the edge mostly costs time. Going straight to the late read
once a seed's previous probe needed it would save about a quarter of the probes' CPU time, and it
is not built yet.

Results of `signoff sim signoff/lane.toml sampler --corner C --out /tmp/sampler_C` with
ANNEXQ_WORKERS=5 (16 seeds, schematic). tt and ss ran on f4c5000, as CI runs the bench. At ff
that commit stopped on seed 3, whose E sampler 4 at E code −28 and trim −6 had its outputs at
0.25 and 0.29 V 100 ps after the edge. A sampler that a probe is for now keeps its sign at the late
read once one output has risen past a quarter of vdd, since the pair then regenerates on its own,
and with that (8d1ab31) every seed at ff gives its figures. The ff column is that run, made by
`make sampler-placement` on 8d1ab31, which is the same bench with the placement added. Between the
two commits only a probe that would have stopped its seed changed, and none did at tt or ss. The
placement at tt is from `make sampler-placement` on 8d1ab31 as well, with only documents changed in
the tree (its table reads 8d1ab31-dirty), and it read the same offsets as the run on f4c5000, in
1896 CPU s with the placement. `make sampler-placement` on fc840f8, with a clean tree and the
bench as merged, read the same offsets and placements at tt and ff (1975 and 2086 CPU s). At ff the bench as CI runs it, without the placement, read the same
offsets on 899567e, whose bench differs from 8d1ab31's in a docstring only, in 1602 CPU s. Before
is the CI run on 22eb43e, which read the old definition, the error against training's placement.

| Figure | tt | ss | ff |
|---|---|---|---|
| Offset after trim, T2 and E (offset_trimmed_mv) | 5.77 mV | 4.39 mV | 6.49 mV |
| Offset after trim, T2 / E | 5.77 / 5.51 mV | 4.39 / 4.22 mV | 6.49 / 5.94 mV |
| Offset before trim, T2 / E | 35.56 / 33.83 mV | 35.38 / 35.97 mV | 34.31 / 37.33 mV |
| Widest bracket after trim / before trim | 0.50 / 4.50 mV | 0.50 / 4.44 mV | 0.50 / 4.42 mV |
| Placement, T2 / E (placement_mv) | 14.60 / 12.58 mV | 12.78 / 5.91 mV | 12.01 / 6.43 mV |
| Placement, uncalibrated | 91.01 mV | 68.47 mV | 91.74 mV |
| e_margin_codes | | −9.89 | |
| Probes, of them read again at 100 ps | 670, 618 | 678, 674 | 654, 498 |
| CPU: model, nominal, probes, placements | 0, 69, 1756, 0 s | 307, 58, 1883, 136 s | 166, 105, 1537, 93 s |
| CPU | 1834 s | 2397 s | 1912 s with the placement, 1602 s without (899567e) |
| Before: after trim, CI run on 22eb43e | 12.67 mV | 12.39 mV | no value |
| Before: CPU | 2088 s | 2470 s | not printed |

The worst offsets after trim are T2's sampler 1 of seed 5 at tt (+5.6 mV at the middle of its
bracket), T2's sampler 3 of seed 3 at ss (+4.3 mV) and T2's sampler 0 of seed 5 at ff (+6.3 mV),
each within one trim step of 7.5 mV as the closed-loop trim leaves it. On E the worst are sampler
5 of seed 6 at tt and ff (+5.3 and +5.7 mV) and sampler 4 of seed 8 at ss (+4.1 mV). Before trim
the worst are T2's sampler 3 of seed 6 (+34.3, +33.4 and +33.0 mV at tt, ss and ff) and E's
sampler 5 of seed 5 at tt (+31.7 mV) and of seed 11 at ss and ff (−34.8 and −36.0 mV). The
placement is worst on seed 15 at tt, whose T2 samplers sit 9.5 to 14.4 mV low at the calibrated
T2, as in the CI run on 22eb43e, and on seed 3's E samplers (−12.4 mV), whose line would need E at
66.02 codes at the long channel's top level and stops at 63. At ss it is worst on seed 6, whose T2
samplers sit 5.8 to 12.6 mV high, and at ff on seeds 14 and 15 (+7.0 to +11.8 mV and −5.0 to
−11.1 mV). 11 seeds of 16 place within 8 mV (bracket middles) at tt, 12 at ss and 13 at ff. E at the short channel's top level needs 72.9 codes on seed 3,
67.0 on seed 9 and 66.0 on seed 2 at ss, so sampler_e_margin reads −9.89 codes.

Earlier runs of this change, before the test of a decided sampler was tightened, read 5.77 mV at
tt (bd65ffe, 985 CPU s) and 6.49 mV at ff (a67a92c, 1146 CPU s, every seed), and stopped on seeds 5
and 16 at ss (bd65ffe). The run at ff on f4c5000 read 6.49 mV over the 15 seeds that ran, in
1658 CPU s. The late reads cost the difference, since a read 100 ps after the edge runs a
transient 2.6 times as long as one at 30 ps.

## rx_demux and rx_gray

- **ck0 and ck2g raced.** ck2g lags ck0 by about one clock-to-output delay, so a ck0
  flip-flop feeding the ck2g flip-flops could hand over either word. The ck0 stage is a
  latch that closes on the rising edge of ck0, and the earlier word is held on the falling
  edge of ck2g.
- **Phase 0 retimed on ck270 was too tight** for the ck0 step that follows, so phase 0 goes
  through ck180 and then ck0.

## rx_pi

- **Input switches of 1.3 to 1.7 kohm at ss.** The polarity of I and Q was chosen by
  transmission gates at the inputs. At a 0.55 V common mode and 0.665 V supply the NMOS half
  has about 0.1 V of gate drive, so the PMOS half alone conducts, and with the pair gates
  behind it the input pole sat near 15 GHz (177 mV a side against 200 mV). The switches are
  gone: every unit cell now has a degenerated pair for each of I, -I, Q and -Q, the inputs see
  only the 50 ohm source and the gates, and the polarity is chosen by which tail is biased.
  The load resistors went from 290 to 315 ohm, which gives 209 mV a side at tt (pi bench).
- **The edge passed the target at the quadrant boundaries.** The polarity followed its bit
  through two inverters while the moving cell followed an XOR, an AO21 and its switch, so
  15 to 16 ran 84.6, 95.4 and then 90 degrees. No fixed order of the two paths is right in both
  directions, since 15 to 16 needs the polarity after the cell and 16 to 15 before it. Now only
  cell 16, driven by the quadrant bit alone, crosses between I and Q at a boundary, and the
  polarity lives on four switched bias lines. The first version closed every new line about
  70 ps after its bit and opened the old one at once, so cell 16 sat switched off in between.
  That held the phase, but the missing 9 % of current moved the output common mode, and rx_c2c,
  which slices each side on its own, moved ck0 to ck270 by up to 1.74 ps past the new code and
  spread the four phases by 3.3 ps on the step back to 15 (pi bench at ss). The other bit, which
  is steady at these steps, now tells the direction: where cell 16 leaves a side, that side's new
  line still waits for the late copy and the old line floats, which keeps cell 16 on until it
  moves; where cell 16 arrives, the new line closes at once, before the cell gets there.
- **A binary decode slipped the divider at 7/8.** The first pi bench run of the new cells
  kept the XOR chain and the AO21 tree. At 7 to 8 and 23 to 24 the ripple through the XORs
  pulsed several cells, the interpolator's output gave a runt, and ck0 moved by half its
  period (pi bench at tt, schematic). The thermometer is now taken straight from the inner
  Gray bits with AO21 and OA21 gates that each use a bit in one sense only. Every h_j is
  unate in every bit, so the bit that changes in a step moves exactly one h_j and no node can
  pulse. This also removed the three XORs and a third of the gates.
- **The polarity switch briefly shorted the bias diode.** The bias lines' pull-downs were
  driven by the complement of the switch's gate, one inverter late, so at each boundary the
  25 uA diode was pulled down for a gate delay, every tail dipped and rx_c2c's self-bias took
  about a nanosecond to recover (ck0 edges 0.9 ps off on a revisited code, 1.34 ps excursion
  at 47 to 48, pi bench at tt). The pull-downs now take the late copy of the bit, so they let
  go before the switch closes.
- **Every switching event still drew on vb.** A tail gate that turns on takes its charge from
  the bias node, and a cell's gate switch and pull-down, driven by sel and its complement an
  inverter apart, overlapped on every move onto the I side and off the Q side, shorting vb to
  vss for a gate delay. Every tail dipped, the output common mode moved, and rx_c2c put ck0 to
  ck270 up to 1.12 ps past the new code at 29 to 30 and 61 to 62, where a cell moves from Q to
  I (pi bench at ss). The bias node now holds 300 fF instead of 50 fF, and each cell makes one
  more inverter delay (seld) so that a gate switch closes only after its pull-down has let go
  and a pull-down closes only after its switch has opened.
- **Cell 16 always moves last** in a quadrant, while cells 1 to 15 move in turn up the code in
  even quadrants and down it in odd ones. The ideal fins for an even step cannot mirror
  about cell 8 and also end on cell 16, so the fins are a fit to an ideal sum of sines: 9, 9,
  8, 7, 7, 6, 6, 6, 6, 6, 7, 7, 8, 9, 9 and 11, 1.2 degrees of INL by calculation.

## rx_div

- **ck0 and ck180 were late (RV14).** rx_demux takes its clock pins mostly from ck0 (4.28 fF
  of charge at tt), then ck180 (2.8 fF) and ck90 (2.08 fF), and none from ck270, and the error
  samplers sit on ck0 and ck180. Each femtofarad costs about 0.8 ps at tt, so with a dummy
  sampler on ck90 and ck270 the phases were still 1.9, 1.2 and 3.4 ps early against ck0
  (c2c and divider with the slice's loads, tt). Gate capacitance was added on ck90 (24 fins
  of each type), ck180 (16) and ck270 (42), which brings every phase within 0.05 ps of even
  spacing at tt. The dummies are real gates and so track the demux's pins over corners,
  while the pi bench holds the demux's pins as fixed capacitors measured at tt.
- **Still over 1 ps at the slow and fast corners.** With those loads the pi bench reads a
  worst spread of 0.94 ps at tt, 1.17 ps at ss and 1.13 ps at ff over all code windows (means
  0.20, 0.58 and 0.60 ps). The fixed pin capacitors do not follow the corner while the dummy
  gates do, so part of this is the bench, but it is not yet shown to be within 1 ps.

## Channels

- **ngspice `.param` expressions have no `pi`**, so each section defines its own.
- **A least-squares fit of the skin and dielectric branches** gave uneven weights with some
  at zero. The weights now follow the square root of each corner frequency (skin) and the
  frequency (dielectric), with corners 4 times apart.
- **The channels between the two are the long route cut short.** Each takes 6, 8, 12 or 14
  of the 40 mm route's 2.5 mm sections with its ball and via, so they differ from the long
  channel in length alone, and `annexq.routes` copies the section and the transition from the
  long route's deck, which keeps the two from drifting apart. At 8 GHz they lose 3.32, 4.05,
  6.03 and 7.07 dB (channels bench at tt on 49b28b0). The 15 mm route loses only 0.32 dB more
  than the 12 mm stripline, because the stripline loses 0.25 dB a millimetre and the route
  about 0.19 dB (0.47 dB a section between the 35 mm route and the long one).

## Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow: ss devices at 0 C, ff devices at 105 C and 0.665 V, and R and C against the
devices (ss with rfac = cfac = 0.8, ff with 1.2). Every figure is from the schematic, with
`signoff sim signoff/lane.toml BENCH --corner C --at ...`. The blocks' own sections give the
detail. What missed stands on `signoff/pending`.

| Block and bench | ss at 0 C | ff at 105 C, 0.665 V | ss, R and C at 0.8 | ff, R and C at 1.2 |
|---|---|---|---|---|
| rx_cg, rx_ctle (rin, ctle, levels, front) | met | met | high boost 4.71 dB, misses 6 dB | low boost 2.25 dB, misses 1.5 dB; with three settings the front bench kept the middle one at 65.3 mV and 0.23 UI |
| rx_lvl (lvl) | met, 302 mV range | range 228 mV, misses 252 mV (also with the gate latches) | range 224 mV and gain 0.72, misses (also with the gate latches) | met, 287 mV |
| rx_sampler (sampler_block) | trim step 5.63 mV, outside 7.5 mV ±10 % | trim step 8.91 mV, outside | no R or C in the block | no R or C in the block |
| rx_div (div) | 0 dead states, 0.56 ps | 0 dead states, 0.60 ps | no R or C in the block | no R or C in the block |
| rx_pi, rx_c2c, rx_div (pi) | monotonic, INL 2.19 deg, spread 1.12 ps | monotonic, INL 1.69 deg, spread 1.17 ps, swing 176 mV | monotonic, INL 2.65 deg, spread 1.12 ps, swing 163 mV | monotonic, INL 1.27 deg, spread 1.09 ps, swing 240 mV |
| rx_pi, rx_c2c, rx_div (pi), bench clocks ramped in | step 31 to 32 passes by 0.98 ps against 0.977 ps, so not monotonic by the bench's rule, INL 2.19 deg, spread 1.04 ps | monotonic, INL 1.69 deg, spread 0.84 ps | monotonic, INL 2.63 deg, spread 0.94 ps | monotonic, INL 1.27 deg, spread 0.76 ps |
| rx_gray, rx_demux (demux_block) | 0 errors of 460, 12.3 ps hold margin | 0 errors of 460, 9.8 ps hold margin | no R or C in the blocks | no R or C in the blocks |

The front end's two misses come from the MOS peaking capacitors, which follow the devices
while the source resistors follow rfac, so the zero moves by the resistor spread alone when
the two are crossed. The middle boost setting lies between the other two, so it does not
cover them. The ctle rows judge the outer settings, so a fix must hold the zero at high and
low boost themselves. rx_lvl's DAC current is the Vgs of an slvt device over a resistor, and
that Vgs is lowest at ff, hot and low supply, which shrinks the range there.

## Model

The model bench (`signoff sim signoff/lane.toml model --corner C`) fits each front-end run
with a linear pulse response plus compression of the main symbol, builds the sub-eyes from
independent symbols, and closes the loop copy around its own Mueller-Muller detector. Every
figure below is an estimate from that bench on the schematic's block benches, with the
jitter and noise that the bench prints.

- **The fit leaves a residual of 7.9 mV rms on the long channel at tt** (10.1 mV at ss,
  3.0 mV at ff). It is deterministic (the pattern repeats to 0.3 mV) but is not explained
  by products of the main symbol with its neighbours or by a longer tail, so it is taken
  as its own bounded distribution, independent of the ISI. The 160 symbols of a front-end
  run are too few to fit a table over the three strongest symbols.
- **The thresholds sit off the outer sub-eyes' centres.** Outer over inner level is 2.5 at
  the line on the long channel at tt, and the logic places T2 and T0 at a third of
  dLev - dLow from the middle, as for a linear line. T2 lands 6.6 mV below its sub-eye's
  centre and T0 6.8 mV above (tt), 7.3 and 8.4 mV at ss. At tt this narrows the outer
  sub-eyes before jitter from 0.081 to 0.016 UI (T2) and from 0.093 to 0.013 UI (T0).
- **The model's width moves with a code.** The line table takes the mean common mode of
  all eight front-end runs, both channels at every boost. Taking the long channel's alone moved
  the long channel's codes at ss with doubled wire loads from 32, 1, -32 and 48 to 31, 0, -31
  and 46 (T2, T1, T0, E), and its narrowest width from 0.140 to 0.156 UI (model bench with
  `signoff sim` on 1311b14). Both channels stay in, so the runs at wire = 1 and 2 keep one rule.
- **The loop's dither is random, not a limit cycle.** With the loop copy's 3/8-code
  proportional step, a word's vote is the sign of about four noisy terms near lock, so the
  phase random-walks against a weak restoring slope. The locked phase spread by 0.034 UI
  rms (1.1 codes) on the long channel at ss, and with the tails continued to 1e-12 that
  closed every sub-eye (0.009 UI). On the narrow gains that the loop now takes once ready
  (see Logic), the spread is 0.017 UI rms and the long channel's narrowest sub-eye is
  0.205 UI wide at 1e-12 (model bench, ss).
- **The Mueller-Muller lock is not at the sub-eyes' centre.** After jitter, the short
  channel's sub-eyes span -0.18 to -0.01 UI (T1) and -0.11 to -0.05 UI (T2, T0) about
  the lock at tt, and -0.17 to -0.02 UI (T2) at ff, so the lock sits late. On the long
  channel at ff the lock sits early: T2 spans +0.07 to +0.15 UI. Either way the lock lies
  outside the outer sub-eyes, so lock_inside fails even where the width is met (short
  channel at ff, 0.143 UI).
- **The short channel at ss needed a boost between the two.** On low boost its outer
  sub-eyes were 0.18 UI wide before jitter, against 0.37 UI on the long channel at high
  boost (model bench, ss). At the lock the first cursors were h(-1) = 2.9 mV and
  h(+1) = 2.5 mV, so low boost left the short channel under-equalised, while high boost
  closed its top sub-eye further (31 mV against 44 mV at the lock), and ber_width_short read
  0.062 UI. With 0.01 UI rms of random jitter taking 0.14 UI at 1e-12, the width row needs
  about 0.25 UI before jitter. rx_ctle now has a middle setting (3.79 dB at ss, see rx_ctle)
  and training tries all three. The model bench at ss then keeps high on the long channel
  and the middle setting on the short one:

| Top sub-eye at the lock (model bench, ss) | Low | Middle | High |
|---|---|---|---|
| Long channel | -15.5 mV | 54.9 mV | 70.1 mV |
| Short channel | 46.3 mV | 74.3 mV | 31.2 mV |

  On the middle setting the short channel's sub-eyes are 0.52 to 0.59 UI wide before
  jitter and 0.318 UI at 1e-12, and the lock lies inside every one of them (lock_inside_short
  met). The long channel reads 0.205 UI at 1e-12, as before on high boost.
- **The loop follows 1 UIpp at 1 MHz only loosely.** At ss with +200 ppm the loop copy's
  phase error grows from 0.038 UI rms locked to 0.098 UI rms (0.47 UI peak to peak over
  5,000 words) on the long channel, and to 0.053 UI rms with 0.1 UIpp at 10 MHz. Near
  lock few words vote the same way, so the proportional path slews well below its
  5.9 x 10^6 UI/s, and the jitter rows would fail on tracking alone even with an open eye.
- **The loop copy's code now samples at the interpolator's measured phase.** The model used
  to take 1/32 UI a code. The model bench now steps rx_pi, rx_c2c and rx_div through all 64
  codes in the pi bench's two runs, and a code's sampling phase is ck0's delay at that code,
  unwrapped upward and counted from the loop's start code. This holds in the lock spread, in
  the tracking and jitter-tolerance runs and for the lock's PI code. Each code is read in its
  first window after a run's start-up, as in the pi bench, so the two benches agree: at ss
  the table has 1.80 degrees of INL and steps of 4.10 to 6.65 degrees against 5.625 (0.73 to
  1.18 codes). The uneven steps near the lock make the dither a little wider, and with the
  tails continued to 1e-12 (about 7 sigma a side) the extra 0.0007 UI rms accounts for most
  of the width lost on the long channel. Before and after, model bench at ss, schematic:

| Figure | 1/32 UI a code | Measured phase (c77e0a6) |
|---|---|---|
| width_long_ui | 0.2078 | 0.1956 |
| lock_inside_long | 1 | 1 |
| width_short_ui | 0.3174 | 0.3116 |
| lock_spread_long (UI rms, +200 / -200 ppm) | 0.0169 | 0.0175 / 0.0177 |
| jtol_1mhz_uipp | 0 | 0 |
| jtol_10mhz_uipp | 0.0234 | 0.0156 |
| cpu_s | 839 | 1444 |

  With wire = 2 the table has 1.95 degrees of INL and steps of 3.91 to 7.14 degrees, and the
  long channel reads 0.186 UI (1384 CPU s). The long channel's lock now sits 0.009 to 0.013
  UI after the early edges of T0 and T2, against 0.016 to 0.019 UI on 8f89d7a, so the 10 MHz
  tolerance falls to 0.016 UIpp. The two clock-path runs cost about 600 CPU s, so the bench's
  time-out in signoff/lane.toml went from 20 to 40 minutes.

- **The model bench placed its lines by the code's DC threshold.** The lane's model eye and
  the model the logic trains on move a line at code c by the code's mean offset from code 0
  over the pattern (Lane), while the model bench took the fitted transfer at the code's DC
  threshold. At ss that kept the long channel's outer lines four to six codes nearer the
  middle than the logic places them, and lock_inside_long read 1 on that alone (RT4). The
  three now share `frontfit.line_offsets`, which averages each code's offset over one period
  of the pattern on the fitted code-0 line, and `tests/test_frontfit.py` holds them to the
  same threshold for unequal codes (dLev 51, dLow −17) on a two-tap line whose mean square is
  known. The lane's model eye and the training already averaged over one period, so their
  figures do not change, and the lane bench was not rerun.

  The model bench now picks the codes that the logic trained on the model in the lane bench at
  ss (+34 / 0 / −34 / +51). The outer thresholds sit within 2.7 mV of their sub-eyes' centres,
  but the outer sub-eyes of the long channel now begin 0.002 to 0.005 UI after the lock at
  1e-12, so lock_inside_long reads 0 and no jitter amplitude holds on the long channel. The
  loop's lock has to move later, or the sub-eyes open earlier, before the jitter rows can be
  met (Logic). Every figure that moved, base `signoff sim signoff/lane.toml model --corner ss`
  on 6ecf777 and new on 7305334, schematic and model:

| Figure | DC threshold (6ecf777) | Mean offset (7305334) |
|---|---|---|
| ber_width_long (width_long_ui) | 0.1956 | 0.1677 |
| ber_width_short (width_short_ui) | 0.3116 | 0.2838 |
| lock_inside_long | 1 | 0 |
| lock_inside_short | 1 | 1 |
| jtol_1mhz (long / short at +200 and −200 ppm) | 0 (0 / 0 / 0.0391 / 0.0391) | 0 (0 / 0 / 0.0391 / 0) |
| jtol_10mhz (long / short at +200 and −200 ppm) | 0.0156 (0.0156 / 0.0234 / 0.0469 / 0.0430) | 0 (0 / 0 / 0.0273 / 0.0313) |
| wire2_width, and the long channel's codes with wire = 2 | 0.1860, +30 / 0 / −30 / +45 | 0.1541, +33 / 0 / −33 / +49 |
| Long channel: codes T2 / T1 / T0 / E | +30 / 0 / −30 / +45 | +34 / 0 / −34 / +51 |
| Long channel: threshold from the sub-eye's centre, T2 / T1 / T0 (mV) | −2.75 / −0.63 / 2.08 | 2.60 / −0.11 / −2.72 |
| Long channel: width before jitter, T2 / T1 / T0 (UI) | 0.369 / 0.443 / 0.370 | 0.362 / 0.445 / 0.354 |
| Long channel: T2 width at 1e-12, +200 / −200 ppm (UI) | 0.1988 / 0.1982 | 0.1712 / 0.1703 |
| Long channel: T2 early edge at 1e-12, +200 / −200 ppm (UI) | −0.0116 / −0.0133 | 0.0035 / 0.0018 |
| Long channel: T2 late edge at 1e-12, +200 / −200 ppm (UI) | 0.1872 / 0.1848 | 0.1747 / 0.1721 |
| Long channel: T1 width at 1e-12, +200 / −200 ppm (UI) | 0.2602 / 0.2593 | 0.2621 / 0.2612 |
| Long channel: T1 early edge at 1e-12, +200 / −200 ppm (UI) | −0.0483 / −0.0500 | −0.0491 / −0.0508 |
| Long channel: T1 late edge at 1e-12, +200 / −200 ppm (UI) | 0.2120 / 0.2093 | 0.2130 / 0.2104 |
| Long channel: T0 width at 1e-12, +200 / −200 ppm (UI) | 0.1966 / 0.1956 | 0.1686 / 0.1677 |
| Long channel: T0 early edge at 1e-12, +200 / −200 ppm (UI) | −0.0089 / −0.0105 | 0.0047 / 0.0030 |
| Long channel: T0 late edge at 1e-12, +200 / −200 ppm (UI) | 0.1877 / 0.1851 | 0.1733 / 0.1707 |
| Short channel: codes T2 / T1 / T0 / E | +33 / 0 / −33 / +50 | +38 / 0 / −38 / +57 |
| Short channel: threshold from the sub-eye's centre, T2 / T1 / T0 (mV) | −5.54 / −0.20 / 5.24 | 1.25 / 0.51 / −0.71 |
| Short channel: width before jitter, T2 / T1 / T0 (UI) | 0.531 / 0.586 / 0.523 | 0.500 / 0.586 / 0.492 |
| Short channel: T2 width at 1e-12, +200 / −200 ppm (UI) | 0.3227 / 0.3186 | 0.2920 / 0.2879 |
| Short channel: T2 early edge at 1e-12, +200 / −200 ppm (UI) | −0.0399 / −0.0367 | −0.0229 / −0.0196 |
| Short channel: T2 late edge at 1e-12, +200 / −200 ppm (UI) | 0.2827 / 0.2819 | 0.2691 / 0.2683 |
| Short channel: T1 width at 1e-12, +200 / −200 ppm (UI) | 0.3771 / 0.3730 | 0.3780 / 0.3739 |
| Short channel: T1 early edge at 1e-12, +200 / −200 ppm (UI) | −0.0735 / −0.0702 | −0.0739 / −0.0706 |
| Short channel: T1 late edge at 1e-12, +200 / −200 ppm (UI) | 0.3035 / 0.3027 | 0.3041 / 0.3033 |
| Short channel: T0 width at 1e-12, +200 / −200 ppm (UI) | 0.3157 / 0.3115 | 0.2880 / 0.2838 |
| Short channel: T0 early edge at 1e-12, +200 / −200 ppm (UI) | −0.0352 / −0.0319 | −0.0198 / −0.0165 |
| Short channel: T0 late edge at 1e-12, +200 / −200 ppm (UI) | 0.2804 / 0.2796 | 0.2682 / 0.2674 |

  The edges are measured from the lock. The tracking figures, the lock spread, the lock phase
  and the PI codes did not move, since the detector's vote table does not depend on the line
  codes. The run took 1298 CPU s against 1224 s.

- **Jitter tolerance took the sinusoid's tracking error as random.** The estimate passed the
  loop's whole phase error, sinusoid included, to the Gaussian tail extension, so a ±0.05 UI
  sinusoid put 27 % of its mass beyond ±0.05 UI (RT6). `loopsim.worst_rate` now sorts each
  word's error into 32 bins of the sinusoid's phase and takes each bin's mean as a bounded
  offset, joined by straight lines between the bins' mean phases. Only the remainder gets
  Gaussian tails, convolved with the 0.01 UI of random jitter, and the rate is the mean over
  the words, which is the mean over the period. A bin's mean over a finite run also takes in
  some of the loop's dither. The two halves of the run give that part, because their bin means
  differ by twice its rms, and it goes back in as Gaussian jitter, so every random term keeps its
  tails. On the long channel at 1 MHz with no sinusoid the bins would take in 0.0029 UI of
  the 0.0171 UI rms dither, and 0.0008 UI at 10 MHz (the loop copy run again on the vote
  table saved by the run on 6ecf777). The search's first step, with no
  sinusoid, takes the whole error as before. `tests/test_loopsim.py` holds the estimate on a
  0.04 UI sinusoid with 0.012 UI rms of Gaussian dither at +0.02 and −0.02 UI of offset
  against the rate worked out from Gaussian tails (within 20 %).

  With the shared placement the long channel's lock lies outside its outer sub-eyes, so the
  long channel holds no amplitude either way and both rows still read 0. On the short channel
  the tolerance about doubles. The second column replays the run on 6ecf777 from its saved vote
  tables and rates with the new estimate, and the last column is
  `signoff sim signoff/lane.toml model --corner ss` on d283ae9 (1421 CPU s), model, schematic
  blocks:

| Tolerance at ss (UIpp), +200 / −200 ppm | DC threshold, whole error (6ecf777) | DC threshold, bounded sinusoid (replay) | Mean offset, whole error (7305334) | Mean offset, bounded sinusoid (d283ae9) |
|---|---|---|---|---|
| Long channel, 1 MHz | 0 / 0 | 0 / 0.0391 | 0 / 0 | 0 / 0 |
| Long channel, 10 MHz | 0.0156 / 0.0234 | 0.0234 / 0.0273 | 0 / 0 | 0 / 0 |
| Short channel, 1 MHz | 0.0391 / 0.0391 | 0.0781 / 0.0781 | 0.0391 / 0 | 0.0391 / 0.0391 |
| Short channel, 10 MHz | 0.0469 / 0.0430 | 0.0820 / 0.0742 | 0.0273 / 0.0313 | 0.0547 / 0.0469 |
| jtol_1mhz, jtol_10mhz | 0, 0.0156 | 0, 0.0234 | 0, 0 | 0, 0 |

  With wire = 2 the short channel holds 0.0781 UIpp at 1 MHz and 0.0977 / 0.0898 UIpp at
  10 MHz on d283ae9, against 0.0391 and 0.0547 / 0.0430 on 7305334. The search bisects seven
  times below its ceiling, so a figure steps by 0.0391 UIpp at 1 MHz and 0.0039 UIpp at
  10 MHz. Both rows stay far below their 1 and 0.1 UIpp, and they wait on the loop's lock and
  tracking, whose phase error is still 0.99 UIpp under the 1 MHz row's jitter
  (track_1mhz_*_pp_ui, unchanged).

**The planted fault for a model row.** The model's width at ss turned out hard to move with a
slip that still lets every bench run. Each slip below was applied to a copy and run through the
model bench at ss (`signoff sim signoff/lane.toml model --corner ss`, before the middle boost
setting). Slips that slow rx_lvl's line enough stop the sampler aperture search, so the bench
fails without a figure. The rx_cg regulation resistor at ten times its value is the planted
fault (tests/faults/cg_regulation_resistor.patch): rin does not see it, and the width falls to 0.

| Slip | Width at 1e-12, long / short (UI) | Other |
|---|---|---|
| none | 0.207 / 0.062 | |
| rx_lvl bypass Cf at 5 fF instead of 50 fF | 0.148 / 0.023 | lock inside on the long channel |
| rx_lvl sink devices at 6 fins instead of 60 | 0.184 / 0.043 | lock inside on the long channel |
| rx_lvl bypass Cf from the line to ground | no figure | aperture search fails |
| rx_lvl bypass Cf to the opposite line | no figure | aperture search fails |
| rx_sampler cross-coupled NMOS diode-connected on one side | 0.207 / 0.063 | |
| rx_sampler input pair lvt instead of slvt | 0.207 / 0.062 | |
| rx_ctle load at 250 ohm instead of 150 | no figure | rx_lvl table fails at code -63 |
| rx_ctle coupling capacitors at 0.2 pF instead of 2 pF | 0.167 / 0.083 | |
| rx_cg bypass capacitors at a tenth | 0.233 / 0.339 | lock inside on both, peaking 3.54 dB at ss misses ctle_peak_high |
| rx_cg regulation resistors at 50k instead of 5k | 0 / 0 | rin 55.5 to 58.8 ohm, met |
| rx_cg series resistors at 86 ohm instead of 43 | 0 / 0 | |

The sampler slips leave the model unchanged because the model takes from the sampler only its
aperture, which sets the PI code, and its sensitivity, which stays at the bottom of its search
(0.05 mV) with either slip. The rx_cg bypass at a tenth is not a fault at all on the model, and
led to the middle boost setting (rx_ctle).

## Logic

Figures here are from the logic bench (`make -s -C tests/logic`, rx_logic in Icarus around the
stand-in front end, no corner). Besides its failed checks, the bench prints three figures that
guard the loop and the DACs: `loop_mismatches` (words of both lock cases on which rx_mmpd's vote
or rx_loop's next state differs from the model's loop copy fed the same samples and state),
`pi_step_max` and `line_step_max`. They read 0, 1 and 1. A planted fault that adds the integral
register's old value to the accumulator still reaches ready in both lock cases, and the copy
comparison reads 17153 mismatches (logic bench on a patched copy of the two-gear loop with three
boost settings).

Two changes to rx_dlev were kept, and five checks still fail on the stand-in, against eight
before (`signoff sim signoff/lane.toml logic --corner tt`). mid is now rounded once from the
levels' fractional bits, mid = round((dLev_fine + dLow_fine) / 32) with 4 fractional bits,
instead of from the rounded
dLev and dLow as in annex-quad architecture, Logic. third still comes from the integer levels.
top_high is raised 4 codes from full scale as before, but cleared only 6 codes from it. The loop
itself, and so its copy and the loop budget (3/8 code, 1/512 code of integral step, 3 words of
latency), is unchanged.

**Thresholds after rx_cg's offset (CR1, RA3).** With 58 mV ahead of the trim, T2 landed 4.21 mV
and T1 4.52 mV from their levels. mid is taken from dLev and dLow, which E measures through its
own offset register. rx_cg's trim stopped at -31 codes, which leaves -4 mV (one code) of common
offset, and the mid made from the rounded dLev and dLow did not see it.

| Attempt | T2 | T1 | T0 | Result |
|---|---|---|---|---|
| rx_offcal finds each trip again with the trims in and keeps the mean | +4.14 mV | +5.25 mV | +1.82 mV | the line_offsets case's T2 fails (+4.26 mV), not kept |
| rx_cg's trim steps on the levels' fractional bits, to within a quarter code | +3.96 mV | +4.72 mV | +2.82 mV | top_high case fails (495 of 500 words, 2 votes), not kept |
| mid rounded once from the fractional bits | +2.56 mV | +3.25 mV | +1.27 mV | top_high case fails (497 of 500 words, 1 vote) |
| as above, with top_high cleared 2 codes below its margin | +2.56 mV | +3.25 mV | +1.27 mV | kept |

In the top_high case dLev sits at the margin, so a trim or a level that moves by one code turned
top_high, and with it the votes, on and off. The hysteresis keeps the votes off throughout.

**Loop gains in two gears (Design review, DR5 and DR6).** The loop now pulls in on the wide
gains of the plan (3/8 code, 1/512 code of integral step) and switches to narrow ones (1/16 code,
1/4096 code) once the lane is ready, and through the boost scan from the middle of each setting's
settle. The integral register carries over, so the frequency found on the wide gains is kept.
Register 0 bit 4 (wide_loop) keeps the wide gains after training. The loop copy takes the same
select, and the logic bench compares it with the RTL on every word.

The wide gains alone gave 5.27 and 4.92 codes peak to peak locked at +200 and -200 ppm, and the
boost scan moved 2.22 and 3.90 codes. The three earlier attempts on one set of gains are below,
each with the loop copy equal to rx_loop and rx_mmpd.

| Attempt | +200 ppm | -200 ppm | 1 UIpp at 1 MHz | Result |
|---|---|---|---|---|
| 1/4 code, integral 1/128 code, no vote where the sum is within ±2 | 3.70 codes, 0 errors | 1455 codes, boost 0 chosen | 1334 codes | lock lost at -200 ppm |
| 5/16 code, integral 1/256 code, same dead band | 3.61 codes, 0 errors | 4.60 codes | 1473 codes | lock lost under jitter |
| dead band alone, 3/8 and 1/512 code kept | 4.05 codes, 0 errors | 4.23 codes | 22.2 codes | top_high case fails |
| wide gains in training, 1/16 and 1/4096 code once ready and in the scan | 2.94 codes, 0 errors | 1.88 codes | 356.58 codes | kept |

With the two gears, the logic bench has one failed check against five before. The boost scan
now moves 0.98 and 0.83 codes. The failure is the jitter case. On the narrow gains the loop slews
1/16 code a word, against up to 0.2 code a word that 1 UIpp at 1 MHz needs, so it slips.

**Three boost settings.** rx_logic now runs rx_boost with three settings and drives rx_ctle's
two sections as a thermometer (rx_boost itself still counts settings in binary). The stand-in
front end gives the middle setting a post-cursor width of 0.85 UI, between the 1.0 and 0.8 UI
of the other two, so the lock cases must keep setting 2. They do, the boost scan moves at most
0.98 codes, and the jitter case is still the one failure (253.53 codes peak to peak). The boost
step takes at most 3 x (2048 + 63 x 64) = 18,240 words, within its time-out of 32768.

**Return to the kept boost (RT1).** After a change of boost setting, E still sits at the top
level of the setting before. When the new top level is lower, E lies above every +3 symbol, so
every vote is -(d(k-1) - d(k+1)) and carries no timing. T2 is placed from the same stale levels,
so the symbols decided +3 are those that their neighbours lifted, the votes lean one way, and the
loop runs off. rx_boost now holds the votes (through vote_enable) after each change of setting,
the changes of the scan and the jump back to the kept setting, while rx_dlev goes on learning. The
hold ends once dLev and dLow have each stayed within one code over a check of 128 words, which is
one round trip of E between them. After 16 checks (2048 words) without that, rx_boost stalls
with the votes held, and the boost step's time-out raises beyond_reach. The integral register
keeps turning the phase through the hold, so the frequency found before is kept. The loop copy
sees a held vote as it sees any disabled one.

The logic bench's boost_return case gives the stand-in post-cursor widths of 1.0, 0.75 and
0.85 UI and gains of 0.9, 1.0 and 1.3 at settings 0, 1 and 2. Its top levels are then about 34,
40 and 50 codes and its top sub-eyes -5.6, 10.9 and 5.6 codes, so the middle setting must be
kept and the return moves dLev down by about 10 codes. The case checks that the PI code stays
within 8 codes (peak to peak) from the last change of setting to ready. The boost_unsettled case
lifts E's line far above the signal from the first change of setting on, so dLev runs down
through the whole hold, and the boost step must end in beyond_reach with rx_boost stalled.

| rx_boost | PI code, last change to ready | Words without votes | Largest integral | Logic bench |
|---|---|---|---|---|
| before the hold (6c34904) | 6 to 107 (101 codes) in 1283 words | 22 | +12,384 | 3 failures: jitter_1mhz, boost_return, boost_unsettled |
| with the hold (ff25ea5) | 3 to 7 (4 codes) in 1155 words | 649 | -1,040 | 1 failure: jitter_1mhz |

Both rows are `make -s -C tests/logic` on the stand-in front end, the first with the new cases on
the earlier rx_boost. dLev went from 50 to 40 and 39 codes. With the hold, the lock cases reach
ready about 500 words later (13,180 and 13,116 words), the boost scan moves at most 1.02 codes,
and the jitter case still slips (388.86 codes peak to peak, against 253.53 without the hold).

A setting takes at most 2048 words of settle, 63 windows and 62 relocks of 32 words and one word
to choose, 6,049 words in all, and a hold at most 2048 words. With four settings the boost step
therefore takes at most 4 x 6,049 + 4 x 2,048 = 32,388 words (three holds in the scan and one
on the return), within its time-out of 32,768. With three settings it is 24,291. rx_logic built
with four settings outside the bench (stand-in widths 1.0, 0.75, 0.85 and 0.8 UI, gains 0.9,
1.0, 1.3 and 1.35, on ff25ea5) kept setting 1 after 14,468 words of boost step, with holds of
128, 640, 256 and 640 words, and its PI code stayed within 3 codes from the return to ready.

**Why no set of gains meets both the width and the jitter rows.** The gains were chosen on the
model bench's vote table of the long channel at ss (`signoff sim signoff/lane.toml model --corner
ss`, loop copy run offline on its saved table). The word vote's mean moves 0.19 per code near
lock, and about 14 % of words cast no vote. The proportional path random-walks by about
sqrt(p / 2K) codes, where p is its step and K that slope, and the integral register adds a walk
of its own. The table below gives the phase spread at +200 ppm over 30,000 words, the width of
the narrowest sub-eye at an estimated 1e-12, and the largest 1 MHz jitter the loop follows at
-200 ppm with its phase error under 0.2 UI.

| Proportional, integral step | Spread (codes rms) | Width at 1e-12 | Follows at 1 MHz |
|---|---|---|---|
| 3/8, 1/512 code (wide) | 1.08 | 0 UI | 0.90 UIpp |
| 1/8, 1/1024 code | 0.70 | 0.149 UI | 0.43 UIpp |
| 1/16, 1/4096 code (narrow) | 0.55 | 0.192 UI | 0.31 UIpp |
| 1/16, 1/1024 code | 0.66 | 0.172 UI | 0.20 UIpp |

Following 1 UIpp at 1 MHz within ±2 codes (RA2) needs the proportional path to slew well over
0.2 code a word near lock, and a step that large spreads the lock by over a code. Two other
schemes were run in the same way and not kept. A larger step after a run of same-sign votes
spread the lock by 0.72 to 1.01 codes, because runs of four occur by chance near lock. Wide
gains for a window after a one-sided window of 16 or 32 words followed only 0.23 to 0.62 UIpp.
The narrow gains are the default because they meet ber_width_long. A lane that must follow
large jitter can keep the wide gains, at a lock spread of 1.08 codes.

### Clipped-sum vote, lock on the eye, and a READY that falls back (RT2, RT5, RB1)

rx_mmpd's word vote is now the sum of its symbols' votes over 8, clipped to ±2 and counted in
quarter units, so a word votes -8..+8. Every symbol's vote is even, so the vote is the sum halved
and clipped. On the model bench's tables at ss the mean vote moves 0.73 quarter units a code near
lock with a sigma of 3.1, which is 1.43 times the information of the sign of the same sum
(0.18 a code, sigma 0.93), as RT5 expected.

rx_loop has three gears that share the integral register. The boost step pulls in on the wide
gear for the first half of each settle and reads its eyes on the quiet one, rx_seq's LOCK step
runs on the wide gear, and the tracking gear comes with ready:

| Gear | Vote taken | Proportional | Integral | When |
|---|---|---|---|---|
| wide | sign | 1/2 code | 1/512 code | boost settle (first half), LOCK, after a fall back |
| quiet | sign | 1/16 code | 1/4096 code | boost settle (second half) and scan |
| tracking | -8..8 quarter units | 5/32 code a unit | 3/1024 code a unit | READY |

The integral stops at 32767 (just under half a code a word), so with the largest proportional
step of any gear a word moves the code by less than one. Register 0 bit 4 (wide_loop) still keeps
the wide gear throughout.

rx_seq counts windows of 256 words from the end of the boost choice, so no boost change falls
inside them. Lock is declared, and ready and the tracking gear follow on the next word, when two
windows in a row pass every test below. Once ready, only the eye is watched, because tracked
jitter swings the integral and unbalances the votes (RB1). READY falls back to LOCK, on the wide
gear with the lock check started afresh, after two windows in a row that fail the eye test.

| Test | Rule at the end of a window |
|---|---|
| votes balanced | sum of \|vote\| at least 64 and 4 x \|sum of votes\| at most the sum of \|vote\| |
| votes uncorrelated | 5 x sum of vote(n) x vote(n-1) at most the sum of vote squared |
| levels steady | dLev and dLow within 1 code of their values at the window before |
| integral steady | within 1024 (1/64 code a word) of its value at the window before, and under 31744 in size |
| eye test once ready | dLev and dLow within 4 codes of their values at lock, and the integral not at 31744 or more at both ends of the window |

The loop copy (model/annexq/loop.py) holds the vote rule, the three gears and this sequence. The
logic bench compares rx_seq's step and READY with the copy on every word from the first word of
LOCK (seq_matches_copy), and the count goes into loop_mismatches with the vote and loop
comparisons. The model's loop runs take the copy's sequence, with dLev and dLow stepping 1/16
code a word toward the top and bottom level medians at the word's phase error, 64 words at each
in turn. The levels' own noise is left out there, so the copy's dLev is a little steadier than
the logic's. The jitter of the tracking and tolerance runs now starts when the copy has settled
(3,000 words), as on a trained lane.

Four attempts failed on the way, each run on the logic bench (`make -s -C tests/logic`) or on
the loop copy:

- **Wide gains on the whole vote.** With 3/64 code and 1/4096 code a quarter unit on both gears,
  the stand-in at -200 ppm never caught its phase in the boost step and its integral ran to
  +32767, the wrong sign. The Mueller-Muller vote averaged over every phase leans toward the
  longer tail (the stand-in's post-cursor is 0.8 to 1.0 UI wide against 0.55 UI before the
  peak), and a proportional step weaker than the sign's lets a loop that has not caught the phase
  slip and walk its integral off with that lean. The wide gear now takes the sign alone.
- **The tracking gear through the boost scan.** With the sign at 3/8 code on the wide gear and
  the tracking gear in the scan, as the old narrow gains were, the -200 ppm case again ran its
  integral to the limit in the scan's second half, because the tracking integral step is
  16 times the old narrow one. The tracking gear now comes only with ready. The scan on the wide
  gear then spread the lock by 4.3 to 5.5 codes peak to peak in the 256 words before each scan
  and failed boost_scan_within_2 in both lock cases, so the scan has the quiet gear (the old
  narrow gains). At 3/8 code the -200 ppm jitter case (seed 16) still never caught its phase and
  timed out in LOCK; at 1/2 code it pulls in during the second boost setting.
- **Lock on balance and steady levels alone.** The tests that RT2 proposes passed a steady slip:
  the loop copy at 1500 ppm on a test table was ready at word 768 with dLev at 36 against 40
  locked. A slip through every phase averages the votes out and the levels over the phases, and
  on the stand-in it moves dLev by only 1.3 codes (39.1 to 37.8, the stand-in's pulse in Python).
  A slip shows instead as runs of votes of one sign. The lag-one correlation over a 256-word
  window reads -0.11 to 0.14 locked at ±200 ppm, 0.22 to 0.71 in slips from 600 to 3000 ppm and
  0.06 to 0.21 at 6000 ppm, where the slip is faster than the votes follow (loop copy on the same
  table), so the lock check now needs it under 0.2, and an integral pinned at its limit fails the
  check as well.
- **The review's tracking gains.** 3/16 code and 1/192 code a unit (3072 and 85 a quarter unit)
  hold the stand-in under 1 UIpp at 1 MHz (6.5 and 6.8 codes peak to peak at -200 and +200 ppm),
  but on the model's tables they spread the lock by 0.85 codes rms and narrow width_long to
  0.080 UI, under the specification's 0.10 UI.

**Tracking gains against spread, width and tolerance.** The loop copy was run offline on the
vote tables rebuilt from the kept front-end runs and line table of the model bench at ss on main
6ecf777 (signoff sim, schematic block benches, three boost settings, lines placed by the DC
threshold): the lock spread at ±200 ppm over 100,000 words (seed 1), and 1 UIpp at 1 MHz and
0.1 UIpp at 10 MHz over 5,000 words after 3,000 to settle (seed 2), with the model bench's own
functions. The rebuilt tables equal the kept P(+1) and P(-1) to 2e-16, and the quiet gains after
ready reproduce that run's widths (0.197 and 0.311 UI against 0.196 and 0.312). Tracking is the
sinusoid's part of the phase error, its mean in 50 bins of the sinusoid's phase, peak to peak on
the long channel. The tolerances are what the present estimate gives, which passes the whole
phase error to Gaussian tails. The last column is the loop copy closed around the logic bench's
stand-in front end in Python (ideal thresholds, seed 16), phase error peak to peak under 1 UIpp
at 1 MHz at -200 / +200 ppm.

| Tracking gains a unit (a quarter unit) | Spread long / short (codes rms) | Width at 1e-12 long / short (UI) | Lock inside long / short | Tracking 1 MHz / 10 MHz (UI pp) | jtol 1 and 10 MHz, both signs (UIpp) | Stand-in at 1 MHz (codes pp) |
|---|---|---|---|---|---|---|
| quiet gains after ready (sign, 1/16 and 1/4096 code) | 0.57 / 0.59 | 0.197 / 0.311 | 1 / 1 | 0.99 / 0.20, whole error (model bench run) | 0 and 0.016 (model bench run) | 253.5 (logic bench before, jitter from the start) |
| 1/8 and 1/512 code (2048, 32) | 0.70 / 0.74 | 0.153 / 0.263 | 0 / 1 | READY lost under 1 UIpp | | |
| 1/8 and 1/256 code (2048, 64) | 0.81 / 0.86 | 0.107 / 0.207 | 0 / 0 | 0.260 / 0.110 | | |
| 5/32 and 3/1024 code (2560, 48) | 0.76 / 0.81 | 0.126 / 0.237 | 0 / 0 | 0.339 / 0.111 | 0 | |
| 5/32 and 1/256 code (2560, 64), kept | 0.80 / 0.85 | 0.112 / 0.206 | 0 / 0 | 0.239 / 0.112 | 0 | 76.1 / 84.1 |
| 5/32 and 9/2048 code (2560, 72) | 0.82 / 0.88 | 0.090 / 0.201 | 0 / 0 | 0.214 / 0.112 | 0 | 60.3 / 9.8 |
| 5/32 and 5/1024 code (2560, 80) | 0.84 / 0.90 | 0.087 / 0.192 | 0 / 0 | 0.196 / 0.114 | | 7.4 / 7.6 |
| 3/16 and 1/256 code (3072, 64) | 0.81 / 0.86 | 0.092 / 0.205 | 0 / 0 | 0.219 / 0.113 | 0 | |
| 3/16 and about 1/192 code (3072, 85) | 0.85 / 0.91 | 0.080 / 0.179 | 0 / 0 | 0.178 / 0.114 | 0 | 6.5 / 6.8 |
| 3/16 and about 1/96 code (3072, 170) | 1.02 / 1.11 | 0.026 / 0.088 | | 0.101 / 0.124 | | |
| 1/4 and 3/256 code (4096, 192) | | | | | | 3.7 / 4.0 |

No gains meet both rows on this model. The stand-in needs an integral step of about 5/1024 code
a unit not to slip at -200 ppm, and the model's width_long falls under 0.10 UI from about 9/2048
code. The kept gains, 5/32 and 1/256 code, are the largest that keep width_long over 0.10 UI.
They follow 1 UIpp at 1 MHz with 0.24 UI of tracking error on the model (0.99 UI on the quiet
gains), but the wider spread moves the early edges of T2 and T0 at 1e-12 past the lock on both
channels (the lock sits 0.03 to 0.04 UI before them on the long channel and 0.01 to 0.02 UI on
the short one), so lock_inside reads 0 on this model, where the lock sits off the sub-eyes'
centres. A lock centred by a boost setting between middle and high (RT3) would leave about
0.056 UI on each side in the narrowest sub-eye. The model bench at ss on 2ae8c27 (signoff sim,
schematic) reads the same as the offline runs: width_long 0.112 UI, width_short 0.206 UI,
lock_inside 0 on both channels, jtol 0 at 1 and 10 MHz, the copy ready at word 1,024 to 1,280
and never out of READY in the spread and tracking runs (1,557 CPU s; its wire = 2 run was
stopped and gave no figure).

**Logic bench with the clipped-sum vote** (`signoff sim signoff/lane.toml logic --corner tt` on bbe81ae):

| Case | Result |
|---|---|
| lock_plus_200ppm, lock_minus_200ppm | ready after 13,052 and 13,116 words with the integral at 13,424 and -13,440 (0.205 code a word), 2.86 and 2.83 codes peak to peak over 2,000 words, 0 PRBS errors, boost scans within 0.92 to 1.26 codes |
| jitter_1mhz (-200 ppm), jitter_1mhz_plus | ready, then 1 UIpp at 1 MHz from ready on: READY held through all 2,000 words, but the loop slipped (98.4 and 41.2 codes peak to peak), so locked_peak_to_peak_at_most_4 fails in both |
| slip_never_ready (1500 ppm) | never ready in 19,951 words, beyond_reach at the lock time-out |
| lock_lost (-200 ppm, then 1500 ppm after ready) | READY fell 2,560 words after the step and did not come back in the next 8,192 words |
| copies | loop_mismatches 0 over the lock, jitter, slip and lost-lock cases |

READY held through the jitter cases' slips because a slip under jitter barely moves dLev on the
stand-in, as above, and the integral did not pin. The eye test cannot take the vote correlation,
because tracked jitter correlates the votes too.

The planted fault (the integral register's old value added to the accumulator), regenerated for
the three-gear rx_loop, still lets both lock cases reach ready, and the copy comparison reads
34765 mismatches (logic bench on a patched copy of be30e44).

**Tracking gains on the centred lock.** With four boost settings and the lock centred in every
sub-eye, the model bench at ss on 733256c (signoff sim, schematic block benches) met
ber_width_long at 0.160 UI but left width_short at 0.085 UI, under the specification's 0.10 UI,
with 5/32 and 1/256 code a unit. The short channel's word vote moves only 0.49 quarter units a
code at lock against 1.29 on the long one, with the same sigma of 3.11. Its loop gain is therefore
2.6 times lower, and with the same integral step its loop is far less damped. Treating the loop as
a continuous second-order loop and leaving the latency out, 1/256 code a unit gives a damping
factor of about 0.44 on the short channel and 0.71 on the long one, so the integral's wander
spread the short channel's lock to 0.034 UI rms against 0.019.

We reran the loop part of that bench offline on the vote tables and rates that the run kept, with
the model bench's own functions (lock spread, sub-eyes and jitter tolerance, seeds 1 and 2). At
5/32 and 1/256 code the copy gives exactly the run's figures on both channels. Spread is the worse
sign's, tracking is the whole phase error peak to peak under 1 UIpp at 1 MHz on the worse sign, and
the words out of READY are summed over the eight tracking runs at 1 and 10 MHz (model bench at ss
on 733256c, signoff sim, loop copy offline):

| Tracking gains a unit (a quarter unit) | Spread long / short (UI rms) | Width at 1e-12 long / short (UI) | Lock inside long / short | Tracking 1 UIpp at 1 MHz long / short (UI pp) | Words out of READY in the row runs | jtol 1 MHz long +/-, short +/- (UIpp) | jtol 10 MHz long +/-, short +/- (UIpp) |
|---|---|---|---|---|---|---|---|
| 5/32 and 1/128 code (2560, 128) | 0.022 / 0.042 | 0.137 / 0.000 | 1 / 0 | 0.20 / 0.38 | 0 | 1.055, 1.094 / 0.000, 0.000 | 0.082, 0.090 / 0.000, 0.000 |
| 5/32 and 1/256 code (2560, 64), before | 0.019 / 0.034 | 0.160 / 0.085 | 1 / 1 | 0.25 / 0.54 | 0 | 0.820, 0.820 / 0.078, 0.117 | 0.113, 0.121 / 0.031, 0.043 |
| 5/32 and 3/1024 code (2560, 48), kept | 0.018 / 0.031 | 0.169 / 0.110 | 1 / 1 | 0.33 / 0.82 | 4,224 | 0.742, 0.703 / 0.195, 0.195 | 0.121, 0.125 / 0.074, 0.090 |
| 5/32 and 5/2048 code (2560, 40) | 0.018 / 0.030 | 0.176 / 0.126 | 1 / 1 | 0.40 / 0.79 | 8,320 | 0.664, 0.625 / 0.195, 0.195 | 0.129, 0.133 / 0.098, 0.113 |
| 5/32 and 1/512 code (2560, 32) | 0.018 / 0.029 | 0.177 / 0.141 | 1 / 1 | 0.55 / 0.99 | 8,320 | 0.586, 0.625 / 0.195, 0.195 | 0.137, 0.141 / 0.129, 0.137 |
| 5/32 and 1/1024 code (2560, 16) | 0.017 / 0.026 | 0.191 / 0.175 | 1 / 1 | 0.74 / 1.00 | 15,872 | 0.508, 0.508 / 0.234, 0.234 | 0.145, 0.148 / 0.156, 0.168 |
| 5/32 and 1/2048 code (2560, 8) | 0.017 / 0.025 | 0.198 / 0.193 | 1 / 1 | 0.68 / 0.84 | 13,568 | 0.508, 0.508 / 0.273, 0.273 | 0.145, 0.156 / 0.172, 0.188 |
| 5/32 and 1/4096 code (2560, 4), fails lock_lost | 0.017 / 0.024 | 0.199 / 0.198 | 1 / 1 | 0.64 / 0.79 | 6,784 | 0.547, 0.547 / 0.312, 0.312 | 0.156, 0.156 / 0.180, 0.191 |
| 5/32 and 1/8192 code (2560, 2) | 0.016 / 0.023 | 0.199 / 0.197 | 1 / 1 | 0.61 / 0.75 | 6,784 | 0.547, 0.547 / 0.312, 0.312 | 0.156, 0.160 / 0.180, 0.199 |
| 1/8 and 3/1024 code (2048, 48) | 0.018 / 0.032 | 0.181 / 0.103 | 1 / 1 | 0.39 / 1.00 | 8,320 | 0.664, 0.625 / 0.117, 0.156 | 0.129, 0.133 / 0.078, 0.086 |
| 11/64 and 3/1024 code (2816, 48) | 0.019 / 0.032 | 0.167 / 0.113 | 1 / 1 | 0.31 / 0.66 | 0 | 0.742, 0.742 / 0.195, 0.195 | 0.121, 0.125 / 0.070, 0.090 |
| 3/16 and 3/1024 code (3072, 48) | 0.019 / 0.032 | 0.158 / 0.111 | 1 / 1 | 0.30 / 0.61 | 0 | 0.781, 0.742 / 0.195, 0.195 | 0.121, 0.125 / 0.070, 0.082 |
| 7/32 and 1/256 code (3584, 64) | 0.020 / 0.034 | 0.144 / 0.066 | 1 / 1 | 0.24 / 0.48 | 0 | 0.898, 0.938 / 0.117, 0.156 | 0.105, 0.109 / 0.039, 0.051 |
| 1/16 and 1/1024 code (1024, 16) | 0.015 / 0.026 | 0.227 / 0.184 | 1 / 1 | 0.99 / 0.99 | 17,152 | 0.234, 0.234 / 0.117, 0.117 | 0.172, 0.172 / 0.195, 0.176 |
| 1/8 and 1/1024 code (2048, 16) | 0.016 / 0.025 | 0.205 / 0.188 | 1 / 1 | 1.00 / 0.99 | 15,104 | 0.430, 0.430 / 0.195, 0.195 | 0.156, 0.160 / 0.172, 0.180 |
| 3/16 and 1/1024 code (3072, 16) | 0.018 / 0.027 | 0.176 / 0.155 | 1 / 1 | 0.49 / 0.73 | 8,320 | 0.586, 0.625 / 0.234, 0.273 | 0.137, 0.141 / 0.145, 0.145 |
| 1/8 and 1/4096 code (2048, 4) | 0.015 / 0.022 | 0.210 / 0.213 | 1 / 1 | 0.85 / 1.00 | 12,736 | 0.430, 0.430 / 0.273, 0.273 | 0.164, 0.168 / 0.195, 0.219 |
| 3/16 and 1/4096 code (3072, 4) | 0.018 / 0.026 | 0.183 / 0.178 | 1 / 1 | 0.48 / 0.67 | 0 | 0.625, 0.625 / 0.312, 0.312 | 0.141, 0.145 / 0.160, 0.176 |
| 7/32 and 1/4096 code (3584, 4) | 0.019 / 0.027 | 0.168 / 0.149 | 1 / 1 | 0.38 / 0.58 | 0 | 0.664, 0.664 / 0.312, 0.312 | 0.133, 0.141 / 0.145, 0.145 |
| 7/32 and 0 code (3584, 0) | 0.019 / 0.027 | 0.165 / 0.146 | 1 / 1 | 0.36 / 0.55 | 0 | 0.664, 0.742 / 0.312, 0.352 | 0.137, 0.145 / 0.148, 0.152 |

On the model, every smaller integral step is better on the short channel down to 1/4096 code a
unit, and below that the rows hardly change. An integral step of 0 gives the same tolerance,
because the wide gear has learnt the ±200 ppm before ready. At 5/32 and 1/4096 code both widths
come to 0.20 UI and the worst cases to 0.312 UIpp at 1 MHz and 0.156 UIpp at 10 MHz. The short
channel sets jtol_1mhz at every gain.

That integral step failed the logic bench's lock_lost case (Python stand-in, -200 ppm and then 1500
ppm after ready, `make -s -C tests/logic` on 0d95fb0). READY stayed up through 4,096 words of slip
and the 8,192 after, while with 1/256 code it fell 2,560 words after the step (logic bench on
bbe81ae). On the stand-in a slip moves dLev by about a code, so the eye test only sees a lost lock
once the integral pins at 31744 at both ends of a window, and a small integral step takes too long
to get there. On the model's own tables the same frequency step falls back after 584 words (long) and 840
words (short) at every integral step from 1/4096 to 1/256 code, because their levels move with the
phase (loop copy offline on the same tables, seed 3). We ran lock_lost alone on copies of the tree
with the integral step changed in rx_loop and the loop copy together. It still failed at 1/1024,
5/2048 and 1/512 code a unit, and passed at 3/1024 code (READY fell 2,816 words after the step, and
was never back before beyond_reach).

We keep 5/32 and 3/1024 code a unit (2560 and 48 a quarter unit), the smallest integral step that
still lets lost lock pull READY down on the stand-in. Only the integral step changes. At that step
5/32 code gives the best 10 MHz tolerance, and 11/64 or 3/16 code give the same at 1 MHz and hold
READY through every row run, with 0.004 UIpp less at 10 MHz. Against 1/256 code, width_short rises
from 0.085 to 0.110 UI, width_long from 0.160 to 0.169 UI, and the worst cases from 0.078 to 0.195
UIpp at 1 MHz and from 0.031 to 0.074 UIpp at 10 MHz, all on the short channel. width_short keeps
only 0.010 UI over the specification's limit at ss. The short channel falls out of READY for 2,112
words in each 1 UIpp run at 1 MHz, because its tracking error of about 0.8 UI peak to peak moves
dLev past the eye test. The row misses its rate at every gain anyway.

A gain that follows the chosen boost setting was checked only on the two channels' own columns
and not built. The short channel sets both worst cases at 3/1024 code, and the lock_lost bound on
the integral step holds on every channel, so the long channel's own best gains would not raise them.
A smaller integral step would need a lost-lock test in READY that does not wait for the integral
to pin.

The logic bench on the kept gains (`make -s -C tests/logic` on b4a000a) reaches ready in both lock
cases (2.79 and 2.51 codes peak to peak over 2,000 words), drops READY 2,816 words after the
lock_lost step, and reads loop_mismatches 0 and pi_step_max 1. Its jitter cases still slip under
1 UIpp at 1 MHz, now by 233.8 and 229.4 codes peak to peak at -200 and +200 ppm, with READY held.

**Lock check on the wide gear timed out on the short channel at tt.** `make range` on f04c9b5
(model built on the schematic's block runs, seeds 1 to 3) trained the short channel at tt to
beyond_reach in two seeds: the boost step kept low boost and finished, and LOCK ran out its 8,192
words. Rerunning the training on the same model with the sequencer's step traced showed every
other test passing in every window, while the word-to-word correlation of the votes read 0.15 to
0.48 of their power, against the 0.2 that the check allows. LOCK ran on the wide gear (1/2 code
a vote, three words of latency), whose limit cycle puts the votes in runs of one sign. The lock
check now runs on the quiet gear, which the loop already uses through the scan and the second
half of the kept setting's settle, and the loop copy in the model pulls in on the wide gear for
1,024 words and then follows the same gears. On b7ca2dd the short channel at tt reached ready in
all three seeds (19,801 words for seed 1, PI span 2, 0 PRBS errors, lock 0.0016 UI from the
model's; `signoff sim signoff/lane.toml range_pick --corner tt` with RANGE_CHANNEL=short).

**The merged loop on the model bench at ss** (b7ca2dd: four boost settings, one line placement,
the clipped-sum vote, the tracking gear at 5/32 and 3/1024 code a unit, and the lock check on the
quiet gear; `signoff sim signoff/lane.toml model --corner ss`, schematic block runs):

| Figure | Long channel | Short channel |
|---|---|---|
| Boost kept | 2 | 1 |
| Lock spread at +200 / -200 ppm (UI rms) | 0.0184 / 0.0183 | 0.0314 / 0.0314 |
| Width at 1e-12, narrowest sub-eye (ber_width_*) | 0.169 UI | 0.110 UI |
| Lock inside every sub-eye (lock_inside_*) | 1 | 1 |
| Jitter tolerance at 1 MHz, +200 / -200 ppm | 0.742 / 0.703 UIpp | 0.195 / 0.195 UIpp |
| Jitter tolerance at 10 MHz, +200 / -200 ppm | 0.125 / 0.129 UIpp | 0.074 / 0.094 UIpp |

The bench itself stopped in the 1 MHz search on the long channel: with the loop slipping at
large amplitudes, the random error that the sinusoid's bin means take in grew past 0.13 UI, and
the Gaussian kernel for it came out wider than the phase grid, so `np.convolve(..., mode="same")`
returned the kernel's length. total_spread now takes the middle of the full convolution, which
keeps the grid's size and leaves every narrower case as it was. The tolerances above are the
bench's saved tables rerun offline through modelbench.jitter_tolerance with the fix, and the CI
run that the README names reruns the whole bench.

On the same run the lock lies 0.003 to 0.019 UI before the middle of each sub-eye's opening at
1e-12 on the long channel and within 0.012 UI of it on the short one, at both ±200 ppm, so four
boost settings meet the 0.03 UI that the settings were designed for.

### Votes at dLow with the top level near full scale (RT9, RB2)

top_high is raised when E's code for the top level (off_E + dLev) comes within 4 codes of full
scale. Until now rx_logic then held every vote, those at dLow too, so a part whose E offset ate
its range ran its loop open on the integral alone. Now only the words with E at dLev are silenced,
and once the boost is kept E no longer goes to dLev at all:

| rx_seq step | top_high low | top_high raised |
|---|---|---|
| boost (settle, scan, holds) | E alternates, 64 words at each level, every word votes | E alternates, only the words at dLow vote, and after a scan window E relocks at dLow |
| LOCK and READY | E alternates, every word votes | E stays at dLow, every word votes on -3 symbols and learns dLow, dLev and rx_cg's trim hold |

Parking E matters because a dwell at dLev leaves the loop open for 64 words (128 ns), which under
1 UIpp at 1 MHz lets the phase drift by about 0.16 UI before the votes come back (RB2's estimate). During the boost
step E still visits dLev, so that dLev can follow each setting's top level and top_high can clear
when a setting brings the level back within reach.

dLev no longer climbs past the code at which E reaches full scale (off_E + dLev = 63). Before,
a top level beyond E's reach saw every +3 symbol above E, and sign-sign LMS walked dLev to its
limit of 63 codes, which placed T1 and T2 high. Now dLev stops at the last code E can reach and
still comes down if the level falls. The thresholds are then placed from a dLev that is short by
the level's excess s, so T2 lies 5s/6, T1 s/2 and T0 s/6 codes low. A short dLev also pulls mid
low, and rx_cg's trim would follow it and raise the signal further out of reach, so while E sits
at full scale the trim only steps down. That is the direction in which a common offset ahead of
the trim pushed the top level out in the first place, so it can still be trimmed away.

rx_seq needs no change. From LOCK on with top_high dLev is constant, so the lock check's level
test rests on dLow, which now learns on every word, and the votes come on every word, so the
balance and correlation tests see the same kind of window as before. Once ready the eye test can
fail only through dLow or a pinned integral. Note that top_high cannot clear while E is parked,
because dLev holds. A top level that later falls back within reach is therefore found only at the
next training (run cleared and set again). Nothing of this kind is done for a bottom level below
E's reach. An offset that lifts E's codes toward the top end moves the bottom level away from the
other end, so the two rarely meet in one part.

The model follows. The loop copy's vote rule is unchanged, and `loop.votes_at` states which
words may vote with top_high. In the model bench a channel whose E code lies within 4 codes of
full scale now takes a vote table built on -3 symbols with E at the bottom level's median, in
place of a silent one. In its loop runs the words at dLev cast no vote during the wide pull-in,
and from the lock check on E stays at dLow, where dLow learns on every word and dLev holds. The
model bench also raised top_high one code late (an E code above 59, where rx_dlev raises it at
59), and now takes the same margin as the logic. At ss both channels read top_high 0, so none of
their figures can move. The model bench at ss on c192724 (`signoff sim signoff/lane.toml model
--corner ss`, schematic block runs, ss and ss with wire = 2) places E at codes 48 and 56 on the
long and short channels (47 and 55 with wire = 2), top_high 0 on both, and reads width_long
0.169 UI, width_short 0.110 UI, lock_inside 1 on both, jtol_1mhz 0.195 UIpp and jtol_10mhz
0.074 UIpp, the figures of the last CI run on main, and wire2_width reads 0.140 UI. Main's code
was not rerun beside it, so only these figures were compared. For a channel without top_high the
loop runs take the same path as before, draw for draw.

The logic bench keeps its top_high case (a stand-in amplitude of 100 mV, both levels near 71
codes), and its check now states the new rule. It was no_votes_while_top_high, which required
every vote to be zero for 500 words after top_high. It is now votes_only_at_dlow: no word at dLev
votes while top_high is raised, and at least a quarter of the words at dLow do. A new case,
top_out_of_reach, puts 60 mV of common offset ahead of rx_cg's trim and turns the trim off
(register 0 bit 2), on a stand-in of 70 mV with post-cursor widths of 0.8, 0.7, 0.6 and 0.65 UI.
Its top level of 65 to 67 codes then lies 2 to 4 codes past E's reach at every setting, and its
bottom level sits near -37 codes. The case runs at -200 ppm and must reach ready, hold the phase
within 4 codes peak to peak over 2,000 words, keep E at dLow with top_high and dLev constant
through them, stop dLev where off_E + dLev = 63, vote only at dLow, pass 300 words of PRBS with no
error and match the loop copy on every word.

The first version of the case placed E's line 60 mV low instead, expecting off_E near 15 codes
(logic bench on 6a95c42). rx_offcal set off_E to 8 and took the rest into the E samplers' trims
(-4 and -5), so the top level stayed within reach (off_E + dLev peaked at 61) and the case failed
its own check that dLev stops at full scale. A trace of the same case showed that the E ruler had
read both trips at 17 codes, yet off_E, their median, came out at 8. rx_offcal stores the last
sampler's trip on the same clock edge at which it takes the median, so the median still holds an
older trip in place of that sampler's. This is left to the work on rx_offcal. The case now lifts
the signal ahead of every line instead, which does not depend on how rx_offcal splits an offset
between the code and the trims.

The logic bench on c192724 (`ANNEXQ_WORKERS=2 make -s -C tests/logic`, stand-in front end, 1,100
CPU s) fails only the two known jitter checks, at 197.24 and 170.06 codes peak to peak as in the
run on b7ca2dd that the pending list quotes, and reads loop_mismatches 0, pi_step_max 1 and
line_step_max 1:

| Case | Result |
|---|---|
| top_out_of_reach | ready after 18,281 words (integral -13,424), 2.36 codes peak to peak over 2,000 words, E at dLow with top_high in all 2,000 words, dLev held at 62 (off_E + dLev = 63), 0 votes from 3,748 words at dLev and 7,381 from 11,986 at dLow, 0 PRBS errors, 0 of 20,582 votes and updates and 0 of 3,072 sequence words differ from the copy |
| top_high | 0 votes from 243 words at dLev and 250 from 256 at dLow |
| lock_plus_200ppm, lock_minus_200ppm | 2.72 and 2.22 codes peak to peak, 0 PRBS errors |
| lock_lost | READY fell 2,816 words after the step |

The planted fault (the integral register's old value added to the accumulator) still applies to
this tree, and the logic bench on a patched copy of c192724 reads loop_mismatches 61659, with
loop_matches_copy failing in every case that compares the copy, top_out_of_reach included (8,617
of 20,582 updates differ there).

### Offset trim (rx_offcal)

rx_offcal is checked against its Python copy (`offcal.calibrate`) on a testbench of fourteen
samplers that read their line codes and trim bits from its ports (`tests/logic/offcal_line_tb.sv`,
run from `tests/test_offcal.py`). Each sampler trips at a set code, moved by its trim in
rx_sampler's sense, and a sampler can be given fixed counts of ones at one code for each trim.
The test holds every probe (sampler, code, trim and count), the four offset registers, the 14 trims
and range_error to the copy.

**The median took the last sampler's old trip.** rx_offcal stored the last sampler's trip and the
line's median on the same clock edge, so the median still read that sampler's register as the
previous line (or reset) had left it. In the logic bench's first top_out_of_reach case both E
trips read 17 codes and off_E came out 8 (votes-at-dLow branch, c192724). The median now takes
that trip straight from the ruler. With a line whose last trip is the only one that moves the
median (`test_each_line_offset_takes_its_last_samplers_own_trip`), the RTL before the fix reads
T2's offset as -15 codes against the copy's 0.

**E's offset went into off_E and used up E's codes (RB2).** off_E was the median of the two E
samplers' trips, so it carried rx_ctle's pair, E's own rx_lvl and the mean of the two samplers'
offsets (about 12 mV sigma with rx_lvl mended), and every code of it came off the range left for
the top level. The trims act at each sampler and use none of E's codes, so rx_offcal now trims the
E samplers toward E's code 0, the line's own zero, and off_E takes only what the trims cannot:

1. each E sampler's trip is read on the ruler at trims of -6 and +6, its reach;
2. the target is the code nearest 0 that both reach (the middle of the gap if their reaches do
   not meet, where both trims end at the ends and range_error is raised);
3. both samplers are swept at the target as before;
4. each trimmed trip is read on the ruler at its chosen trim, and off_E is the mean of their
   midpoints (half a code below each trip), a half rounded up.

Reading the reach at ±6 keeps a trim chosen at the edge of the reach off the ends, where it would
raise range_error. With the two samplers crossing 8 and 9.5 codes up, for example, the trims come
out -4 and -5, which leave them crossing at 0.4 and 0 codes, and off_E is 0, where it was 9
before. With crossings 20 and 23 codes up the target is 12, the nearest code that a trim of -6
reaches on the second sampler, and off_E is 12. E's code then carries the top level, the rest
below half a trim step and whatever lies beyond the trims' reach. The threshold lines are
unchanged. E's calibration takes 28 more probes (four rulers at
the reach and two at the end, against two before), about 280 words, well within the trim step's
time-out of 16384 words.

Nothing in rx_dlev, the training model or the logic bench's stand-in needed to change. rx_dlev
and the bench's checks read E's code as off_E + dLev, and the stand-in and the model's front end
take each trim through its port bits, so they follow wherever the offset is split. `offcal.calibrate`
runs the same steps and the testbench above holds the RTL to it, for E trips within the reach,
beyond it on the negative side and too far apart for both trims.

The first version took off_E as the median of the two trimmed trips, a half rounded up, as for
the untrimmed trips of a threshold line. A trip is the lowest code that reads zeros, so it lies
half a code above the sampler's crossing, and the rounding added another quarter code on
average. The sweep places each crossing, not each trip, at the target, so off_E came out about a
code above E's crossings. On the logic bench's line_offsets case (stand-in seed 12) E's samplers
crossed at 0.07 and -0.29 codes with trims 0 and +2, off_E read 1, dLev and dLow read a code low,
rx_cg's trim followed mid by 3 steps, and T2 and T0 were placed 5.12 and 5.71 mV low against 4
(`make -s -C tests/logic` on that first version, which was not committed). Taking the midpoints'
mean instead gives off_E 0 there, and the case places T2, T1, T0 and E at -0.09, +1.43, -0.80 and
+0.11 mV (-0.25, +1.15, -1.19 and -0.05 mV with rx_offcal as it was on 9005a13, the same case run
alone).

The logic bench on 9adb1fd (`ANNEXQ_WORKERS=2 make -s -C tests/logic`, stand-in front end, 907
CPU s) fails only the two known jitter checks, at 180.83 and 184.72 codes peak to peak (197.24 and
170.06 in the run that the pending list quotes), and reads loop_mismatches 0, pi_step_max 1 and
line_step_max 1. The jitter figures differ from that run because the calibration now takes
other words, so the stand-in's draws fall differently. The loop and its gains are unchanged.

| Case | Result on 9adb1fd |
|---|---|
| line_offsets | T2, T1, T0 and E placed -0.09, +1.43, -0.80 and +0.11 mV from their levels |
| cg_offset | T2, T1 and T0 placed -2.04, -0.75 and -1.88 mV, rx_cg's trim at -28 codes |
| top_out_of_reach | ready after 19,429 words, 2.20 codes peak to peak, off_E + dLev at most 63, 0 votes from 3,799 words at dLev |
| lock_plus_200ppm, lock_minus_200ppm | 2.59 and 2.40 codes peak to peak, 0 PRBS errors |
| lock_lost | READY fell 2,560 words after the step |

The planted loop fault (the integral register's old value added to the accumulator) applied to a
copy of 9adb1fd reads loop_mismatches 61118, with loop_matches_copy failing in all six cases that
compare the copy. The pytest suite on 9adb1fd passes (549 tests).

The lane bench at tt (`signoff sim signoff/lane.toml lane --corner tt` on 9adb1fd, schematic,
1801 CPU s of which the whole slice took 996 s) carries the pattern with 0 errors in 256 bits.
Training left every trim at 0 as before, with off_E 1 and line codes +28 / 0 / -28 / +42, boost
setting 2 and PI code 2. The threshold codes sit one code above those of the run on e4b56a4
(+27 / -1 / -29 / +42). Trained alone on the same model (the bench's model.json), rx_offcal as
on 9005a13, with the median's fix and with the rule without a flip all give +27 / -1 / -29 / +42,
and the E trim gives +28 / 0 / -28 / +42, with off_E 1, dLev 41 and every trim 0 in all four. So
the E trim moved the threshold codes neither through off_E nor through a trim, most likely through
the training's timing, since its calibration takes 280 more words and the model's samplers decide
at random inside their dead band.
The smallest sub-eye reads 72.7 mV and 0.565 UI on the transistors and 78.8 mV and 0.563
UI on the model (agree_height 8.46 %, agree_width 0.31 %), and lane_phase_offset reads 0.62 ps
against 1.95 (0.49 ps at tt in the CI run on 33e6e6f).

### Threshold lines calibrated against E (RT8, RB3)

Each rx_lvl has its own DAC step and offset under mismatch, and T2, T1 and T0 used to be placed
at their offset register plus their level in E's codes (mid + third, mid, mid − third). A line
whose step differs from E's by a fraction f then lands f times its level off. The lvl_spread
bench gives the spread of one instance's step (rx_lvl section).

rx_linecal calibrates each threshold line against E. For T2, T1 and T0 in turn, E is parked on
the outer data level next to the line and then on the inner one (+3 then +1 for T2, +1 then −1
for T1, −3 then −1 for T0, with ±1 at mid ± half a third). At each point the line's code moves
one code a window of 8 words (4 to settle, 4 counted) toward the code where its decisions and
E's agree on the even symbols. Once the steps turn (the first step back, or a window with no
disagreement), the line's code less E's level is summed over 8 windows. The sum of both points
is the line's relation to E in 1/16 code, and from then on the line's code is its relation plus
its level in E's codes. The relation holds at the line's own level, midway between the points.

| Signal | Width | Meaning |
|---|---|---|
| relation_t2, relation_t1, relation_t0 | 12 bits, 1/16 code | a line's code less E's level where the two agree; the offset register times 16 until calibrated |
| park_level | 8 bits | E's level while a line is calibrated, passed to rx_dlev through scan_level |
| probe, probe_code | 3 bits, 8 bits | the line under calibration and the code it is sent to |
| balance (rx_dlev) | 7 bits | the count that rx_dlev learns its levels from, or while a line is probed, its disagreements with E signed by E's decision |

E is not parked at the line's own level, as the plan has it, because in an open sub-eye no symbol
falls between the two thresholds and their decisions agree over the whole opening. On a data
level they part within a code. A line whose step cannot reach the outer level stays at the end
of its range while E comes in toward it instead, by at most a twelfth of dLev − dLow (half the
way to the sub-eye's middle), and a line that needs more raises beyond_reach. The inner point
then moves in by as much, so that the two points stay either side of the line's level.

rx_dlev now keeps each line's level in 1/16 code, mid from dLev and dLow with their fractional
bits and a third of their spread divided in the same units, and rounds once with the relation.
Rounding mid and third to whole codes first, as before, could leave T2 or T0 most of a code off
its level. The three targets share one adder, one line a word in turn, so a target is up to
three words old while its line moves a code a word toward it. rx_dlev's count of outer symbols
also serves the calibration, since the levels do not learn while a line is probed.

The calibration runs twice: before the boost choice after 1,024 words in which the loops pull in
and the levels settle (wide gear for the first half, quiet for the second), so that rx_boost
reads its eyes through calibrated lines, and at the kept setting after 256 words, since
rx_boost's own settle precedes it there. Votes and level updates are held from the first line to
the return of the last. The relation keeps E's slope, so when a level moves by ΔL codes after
calibration, a line whose step is s against E's s_E lands ΔL (s_E − s) off. With 16 % between
the steps and T2's level moving by READY's 4 codes, that is about 1.7 mV.

The calibration sees only the line's samplers on the even phases, because E samples only the
even symbols, so the odd samplers' trim remainders stay. They are up to half a trim step each,
and in the cg_offset case they put T0's four-sampler mean 3.1 mV below its even pair's.

Three designs failed on the way (logic bench, `make -s -C tests/logic`):

- **One calibration after the boost choice, with a 256-word relock between lines** (on 4cb7392).
  The boost_return case's PI code spanned 1 to 12 codes from the last change of boost to ready,
  against 8. The short relocks on the quiet gear moved the integral register to −272 and then
  +624 (it held −16 through the first line), and the holds after them drifted on those values.
  The loop is not let run between lines.
- **The same design on unequal steps** (on 4cb7392). The line_steps cases placed every line
  within 2.8 mV of E's threshold at its level but counted 2,657 and 2,626 PRBS errors, because
  rx_boost had read its eyes through the uncalibrated lines and kept setting 0, whose eye is
  closed. The calibration now also runs before the boost choice.
- **Two calibrations of 32 windows and 16 averaged at each point, after 1,024 words each** (on
  cadea5b, 1,762 CPU s). Every case reached ready and the line cases counted no PRBS error, but
  cg_offset placed T0 4.03 mV below its level and line_step_reach placed T2 6.53 mV below E's
  threshold at its level. A trace of cg_offset showed T0's level at −24 codes where dLev and
  dLow put it at −23.17, 3.3 mV from rounding mid and third apart, and T0's odd samplers 3.1 mV
  below its even ones. In line_step_reach E came in one code at T2's outer point, which moved
  the points' middle 1.5 codes below T2's level (2.4 mV at T2's step), the odd samplers took
  2.0 mV and the level's move after calibration 1.6 mV. The lock cases reached ready about 7,200
  words later than on main, and the logic grew from 9,089 to 10,771 cells.

The logic bench's line_steps cases give every line DAC its own step and offset, with T2's step
below E's and T1's and T0's above it, and line_steps_swapped the other way. line_step_reach gives
T2 2.8 mV a code against E's 4.4 mV, with a top level near 185 mV, beyond the 176 mV that T2
reaches at code 63, and line_step_reach_low does the same at the bottom with T0, so that E comes
up toward a line at code −63. Each case checks that T2, T1 and T0 lie within one LSB (4 mV) of E's
threshold at their level, with that level taken exactly from dLev and dLow, and that the PRBS
checker counts no error. The same cases on main's RTL (bench of this branch on 4cb7392, rtl/
from main) and on this RTL (logic bench on 645f109, 1,482 CPU s):

| Case | main's RTL: T2, T1, T0 from E's threshold, PRBS errors | This RTL |
|---|---|---|
| line_steps (T2 3.2, T1 4.4, T0 4.6, E 3.8 mV a code) | −18.61, −1.70, −22.93 mV, 6,900 errors | −1.73, −0.57, +0.65 mV, 0 errors |
| line_steps_swapped (T2 4.6, T1 3.6, T0 3.2, E 4.2 mV a code) | +11.34, +1.35, +23.84 mV, 4,614 errors | −1.07, +1.74, −1.26 mV, 0 errors |
| line_step_reach (T2 2.8, T1 4.0, T0 4.0, E 4.4 mV a code) | −46.65, −2.83, +5.60 mV, 2,988 errors | −1.70, −0.68, +1.02 mV, 0 errors |
| line_step_reach_low (T2 4.0, T1 4.0, T0 2.8, E 4.4 mV a code) | not run | −0.96, −0.23, +0.03 mV, 0 errors |

On the same run cg_offset places T2, T1 and T0 −0.92, −0.75 and −3.23 mV from the stand-in's
levels, and line_offsets +0.30, +0.39 and +0.12 mV. The bench fails only the two known jitter
checks, at 262.92 and 201.81 codes peak to peak (197.24 and 170.06 on main), and reads
loop_mismatches 0, pi_step_max 1 and line_step_max 1. The lock cases reach ready after 19,213
and 19,394 words, against 16,605 and 16,541 on main, so the two calibrations cost about 2,700
words (5.4 µs). The logic has 10,537 cells against main's 9,089 (generic synthesis, `make -s -C
tests/logic synth` on 645f109, no latch), of which rx_linecal is 1,084.

The jitter cases slip steadily on both RTLs, because the integral register walks off its
−200 ppm value under the jitter (from −13,360 at ready to about −5,000), so their peak-to-peak
figure counts slips. We ran the jitter_1mhz case with the jitter started 0, 50 and 150 words
after ready, in a cocotb case kept outside the tree, on main's RTL (9005a13) and on this one
(cb24f8e, and 1917c07 for the later starts, which differs only in a signal's name). Main's
reads 197.24, 145.22 and 292.01 codes and this one 262.92, 200.00 and 199.67, so the figure
depends on where the jitter starts far more than on the calibration.

The planted fault that adds the integral register's old value to the accumulator is still
caught: lock_plus_200ppm alone on a patched copy of 2fd0522 reaches ready and reads 11,888 of
21,313 loop updates different from the copy.

The range bench at tt (`signoff sim signoff/lane.toml range --corner tt` on 2fd0522, the
model built from the schematic's block runs, 30 mm route, seeds 1 to 3) meets its four rows:
every seed trains to ready, after 22,889, 18,887 and 23,574 words, with no PRBS error, a PI span
of 2 codes and a lock 0.0072, 0.0095 and 0.0057 UI from the model's (1,053 CPU s, 336 s of it
training). Seeds 1 and 3 keep boost 1 and seed 2 keeps boost 0, as on main (e4b56a4), where the
run with the first calibration design (cadea5b) had kept boost 1 on all three after 27,155 to
28,226 words. The model's lines are one rx_lvl table, so its steps are equal.

The lane at tt (`signoff sim signoff/lane.toml lane --corner tt`, started on f248864, whose RTL
differs from 645f109's only in names and comments) meets every row: training reaches ready after
21,511 words at boost 2, and the whole slice reads eye_height 70.98 mV, eye_width 0.565 UI, no
error in 256 bits, energy 0.282 pJ, agree_height 12.6 %, agree_width 0.31 % and
lane_phase_offset 0.67 ps (1,774 CPU s, 1,023 s of it the slice). The README's tt column, from
main, reads 71.2 mV, 0.56 UI, 9.4 %, 0.2 % and 0.57 ps. The lane at ss and ff was not run.

### Pull-in ahead of the first boost setting

With rx_seq's wait after each cal edge, the logic bench (`make -s -C tests/logic` on 92d67c7,
1038 CPU s) lost a check. lock_plus_200ppm's boost_scan_within_2 read 2.90 codes on boost 0
against 2, with boosts 1 to 3 within 1.05 to 1.20 codes.

The trace of that case shows the cause. The loop starts from a zero integral, and at +200 ppm it
slips by about half a UI while the wide integral builds up to the 0.205 code a word that the
offset needs. Where that slip ends depends on the phase at which adaptation starts, which the
wait after cal falls moved by 6.5 UI. Before the wait the loop came back to boost 0's lock (0.30
UI after the pulse's peak) within the wide half of the settle, but after it the slip ended 0.25
UI before the peak. There boost 0's eye is closed, about 40 % of the decisions are wrong and the
Mueller-Muller votes lean only weakly toward the lock (an offline estimate of the stand-in's votes
against phase). The wide half of the settle ended there, and the quiet gear then crept toward the
lock through the scan, 2.3 codes in 800 words.

rx_boost now gives the loop 1024 words on its wide gains alone before the first setting's
settle. In the same case the loop then leaves that region about 400 words later than the wide
half used to end, jumps to 0.35 UI and settles at 0.30 UI. boost_scan_within_2 reads boost 0
within 0.98 codes (0.89, 1.20 and 0.90 at boosts 1 to 3), and the logic bench (`make -s -C
tests/logic` on 2a1bc98, 892 CPU s) fails only the two jitter_1mhz checks (198.72 and 141.74
codes peak to peak against 4), with loop_mismatches 0. Training takes 1024 words (2 us) longer.

The branch was then rebased onto the line calibration against E, where adaptation starts at the
first line calibration and the wait after cal falls now sits ahead of it. The logic bench there
(`make -s -C tests/logic` on 3479310, 1621 CPU s, 18 cases) fails the two jitter_1mhz checks
(198.89 and 199.69 codes) and boost_unsettled, whose 40000 words ran out before the boost step's
time-out of 32768 words, which starts only after the trim, both waits and the first line
calibration. The case now runs up to 48000 words and, run alone, raises beyond_reach after 40317
words with rx_boost stalled. The whole bench was not run again, and neither was the lane on the
rebased tree. The runs named above on 2a1bc98, 94886c3, 23f48fa and 754ca1c were made before this
rebase. Their rebased commits are c98877a, 0978186, b65854c and 861fb8c, with the same circuits,
decks and cal, ctle and front benches, but the lane's training runs other RTL there. Whether the pull-in is still needed once the line calibration's own 1024 settling
words come first was not checked.

### Training on parts of either sign (RC1 to RC3, RD1, RD2)

Until now every logic-bench case kept mid and the offsets at zero or above, and the lane has no
mismatch, so three faults of the logic went unseen. They are mended together, and each has cases
of both signs.

**Scan end compared unsigned.** rx_boost ended a setting's scan when
`9'(base) - 9'(step) <= 9'(mid) + 9'sd1`. step is unsigned, so the whole comparison was unsigned
and mid = −2 read as 511. Every scan then ended after one window, every setting scored the same,
and the lowest one was kept. We first ran four new cases on the RTL of ef1d5ce, each with rx_cg's
trim off and a common offset of mid × 4 mV ahead of it, on a stand-in whose eye opens widest at
boost 2 (`make -C tests/logic bench CASES="mid_minus_2 mid_minus_6 mid_plus_2 mid_plus_6"`,
121 CPU s). mid_plus_2 and mid_plus_6 passed. mid_minus_2 and mid_minus_6 kept boost 0 with 0
clean windows and counted 2645 and 2661 PRBS errors in 300 words. The end test now compares in
int. We read every comparison in rtl/ that mixes signed and unsigned operands. The only other one
that can go wrong is rx_linecal's reach bound, `8'(moved) >= sixth >>> 1`. There the unsigned
side turns the shift logical, which matters only if third goes negative, but it is signed now too.
The rest mix signs only in sums that wrap alike either way, or between values that cannot be
negative. With the fix all four cases keep boost 2 and pass their PRBS check.

**E's reach at both ends.** dLev stopped where E reached full scale, but dLow ran on to −63 in
its own units, and both were capped at ±63 in dLev's units rather than at E's reach. With off_E
negative a top level past 63 was pinned short while E still had codes to spare, and a bottom level
past E's reach walked dLow to its limit, with E parked two codes above every −3 symbol. Now both
levels stop exactly where off_E + level reaches ±63, whatever off_E, and only the inward limit of
±63 codes stays (it keeps dLev − dLow within the spread's 13 bits). A stopped level raises its flag
(top_high or bottom_low), its dwell casts no vote, and from the lock step on E parks at the other
level. The flag clears two codes inside full scale. top_high used to be raised 4 codes inside full
scale. Mirrored at the bottom, that rule raises both flags on a part whose levels are both within
reach (E at +59 and −60, seed 9 of the sampler bench at ss), and then no word votes. Both flags
raised at once now stop the training with beyond_reach in LINES, BOOST, LOCK or READY. rx_cg's trim
takes the mirror of its top rule, so with the bottom level stopped it only raises the signal.

**Retraining.** beyond_reach was cleared only by reset, and only READY looked at run. rx_seq now
returns to IDLE from any step within two words of run falling, with cal, adapt and ready dropped,
and clears beyond_reach when run starts a training. rx_offcal, rx_linecal and rx_boost are cleared
when run is low, and rx_linecal and rx_boost also at the trim's start. rx_offcal restarts on start
from any stage. A cleared rx_boost sits in IDLE at the lowest setting with hold and scan low, so a
stalled or half-scanned boost step can neither hold the votes nor switch the CTLE in the next
training. rx_offcal keeps its trims and offsets when cleared, so the samplers stay trimmed while
run is low.

The model's loop copy follows. `loop.votes_at` takes bottom_low, the model bench raises each flag
where E's code reaches full scale (it used the old 4-code margin) and prints bottom_low beside
top_high, and a channel with both flags stops the bench. In the last CI run the model put E at 48
and 56 codes on the long and short channels at ss, so neither the old rule nor the new one raised a
flag, and no figure of the model can move.

New logic-bench cases:

| Case | Stand-in | Must |
|---|---|---|
| mid_minus_2, mid_minus_6, mid_plus_2, mid_plus_6 | common offset of mid × 4 mV, rx_cg's trim off | keep boost 2, mid within a code of its setting, pass PRBS |
| bottom_out_of_reach | top_out_of_reach with −60 mV, at +200 ppm | lock within 4 codes, park E at dLev with dLow held at E's −63, vote only at dLev, pass PRBS, match the loop copy |
| levels_near_full_scale | 84.5 mV, −2 mV of common offset | E at +60 and −60 once locked (+61 and −61 at most in training), no flag, lines within an LSB, PRBS |
| top_past_63 | E's line 80 mV high (off_E −5), 32 mV of common offset | dLev at 67 and E at 62 once locked, no flag, lines within an LSB, PRBS |
| bottom_past_63 | top_past_63 with every sign flipped (off_E +9) | dLow at −67 and E at −58 once locked, no flag, lines within an LSB, PRBS |
| both_out_of_reach | 106 mV with off_E −8 | both flags, beyond_reach in STOPPED, no vote over 256 words after |
| both_out_of_reach_high | 125 mV with E's line 80 mV low (off_E +12) | the same |
| top_high (rechecked) | 100 mV, both levels near 71 codes | as both_out_of_reach. It used to check votes at dLow with top_high alone |
| run_dropped | seed 30 | IDLE within 4 words with everything idle after run falls in TRIM, LINES, BOOST and LOCK, then READY and PRBS |
| retrain_after_failure | a sampler 90 mV off, mended after the first training | beyond_reach first, then READY with beyond_reach cleared within 2 words of the start |
| retrain_after_stall | E 1000 mV high at boosts above 0, mended after the stall | rx_boost stalled first, then READY with rx_boost idle at boost 0 until its own step |

bottom_past_63 and both_out_of_reach_high came after the CI run on a9a4bad, so that E's offset
is tried with both signs in the reach cases. both_out_of_reach_high first ran at 106 mV, the
amplitude of its mirror, but its seed put off_E at +12 rather than about +8, so E still reached
the bottom level (code −56), no bottom flag rose and the case's premise failed, not the logic.
At 125 mV both ends lie past reach (dLev 51 and dLow −75 with E at +63 and −63). The whole bench
with both (`make -C tests/logic bench` on 4918955, 31 cases, 1173 CPU s, 172 s wall) again fails only the two
jitter_1mhz checks.

The whole logic bench on e9ec12e (`ANNEXQ_WORKERS=6 make -C tests/logic bench`, 29 cases, 1081 CPU
s, 199 s wall) fails only the two known jitter_1mhz checks (198.89 and 199.69 codes peak to peak
against 4), with loop_mismatches 0 and PI and line steps of 1 code. In that run the mid cases
kept boost 2 with 6 or 7 clean windows and read mid at −3, −6, 2 and 5. Yosys maps the logic
to 10,862 cells, and the reset test reads no unknown output. The lane was not rerun on this RTL
before CI. Its training can differ from before only where mid is −2 or lower, where E's code for
a level reaches 59, or where a level passes 63 codes.

**The lane's own training was cut short by the unsigned scan end.** The lane at tt on 331f844
(`signoff sim signoff/lane.toml lane --corner tt`, schematic, 968 CPU s) trained to boost 2
with +28/0/−28/+41 and PI code 2, where the CI run on 22eb43e had boost 1 with +25/0/−25/+37
and code 44. We replayed the training of that run's model of the slice on both RTLs with a
traced copy of the training bench. mid moved between −3 and +1 during the boost step and read
−1 at ready. On ef1d5ce's RTL the scans at boosts 2 and 3 ended after 4 and 1 windows, because
mid was −2 or −3 when they ran, and boost 1 was kept with 17 clean windows. With the fix they run
24 windows each and boost 2 is kept with 20, against 22 windows and 17 clean at boost 1. The lane
search's own top sub-eye agrees (78.7 mV at boost 2 against 76.0 at boost 1). So RC1 reached the
unseeded lane too, through an error line whose levels sit a code or two below the middle
(dLev 41 and dLow −43). At boost 2 the lane at tt carries the pattern with 0 errors in 256 bits,
its smallest sub-eye is 67.4 mV and 0.55 UI (69.4 mV and 0.52 UI at boost 1), and the model's
sits 15.6 % higher in height (3.8 % at boost 1), against the agree row's 20 %. The model's
smallest sub-eye at boost 2 is T2 on ck180 (77.9 mV), while the transistors' is T2 on ck270.

The same replay at the other corners, with each lane run's own model of the slice (`signoff sim
signoff/lane.toml lane --corner C` on 331f844, schematic):

| Corner | Scans on ef1d5ce's RTL (windows at boosts 0 to 3) | Kept | Scans now | Kept now | Lane now |
|---|---|---|---|---|---|
| tt | 12, 22, 4, 1 | boost 1, 17 clean | 12, 22, 24, 24 | boost 2, 20 clean | 0 errors, 67.4 mV, 0.55 UI, agree 15.6 % and 0.1 %, instants 0.69 ps |
| ss | not replayed | boost 2 | not replayed | boost 2, codes and PI code as on 22eb43e | 0 errors, 77.6 mV, 0.47 UI, agree 4.1 % and 1.0 %, instants 0.87 ps (clean-clone CI run on a9a4bad, as on 22eb43e) |
| ff | 9, 13, 19, 4 | boost 2, 16 clean | 9, 19, 20, 19 | boost 1, 16 clean (a tie with boost 2, which keeps the lower) | 0 errors, 62.3 mV, 0.57 UI, agree 2.7 % and 2.2 %, instants 1.84 ps |

At ff the instants now sit 1.84 ps from the logic's lock, against 1.07 ps at boost 2 and the
row's 1.95 ps, and the logic's lock lies 0.041 UI from the model's. Energy is unchanged (0.282
pJ at tt, 0.327 pJ at ff). The clean-clone CI run on a9a4bad gave the same figures at tt and ff.

### Tests of the row code (RC6)

The lines that turn each bench's results into the figures that sign-off reads now sit in small
functions. In calbench these are `time_constants` and `report_figures`, in samplerbench
`channels_at`, `figures_by_channel` and `figure_lines`, in rangebench `train_seeds`,
`report_seeds` and `report_worst`, and in training `bench_env`. Every printed name and value is
the same on valid inputs, and a missing or garbled figure now fails. Each function has tests with
a known answer and unequal values in both orders. The four mutations of the review that moved a
row each fail a test:

| Mutation | Test that fails |
|---|---|
| tau_ns from the shorter time constant | `test_the_settle_figure_is_the_slowest_time_constant` |
| sampler_e_margin from the long channel | `test_the_error_lines_range_row_reads_the_short_channel` |
| seed 1 trained three times, or the seed lost on its way to train_bench | `test_each_seed_trains_on_its_own_and_a_bad_one_fails_the_bench`, `test_the_lane_hands_its_seed_to_the_training`, `test_training_hands_its_seed_to_the_bench`, `test_the_bench_environment_holds_what_train_bench_reads` |
| sampler_offset_raw read with the offset registers | `test_the_figures_before_trim_leave_out_the_offset_registers` (registers of both signs) |

We then ran 151 more one-line mutations of the same code against the tests. 148 now fail a test.
Three still pass, and none of them moves a row. The cal bench's sampling of the decay at 1 ns
instead of 0.5 ns gives the same fit on any clean decay. `>=` for `>` in `level_code` gives the
same code, because ties already go to the lower code. Half the span of E's disagreement samples
changes only the count's resolution, since the walk takes its sign alone.

### A lock search that depended on the machine

On this machine `test_an_unseeded_part_gets_the_model_benchs_codes` failed on ef1d5ce as well,
with no lock found, though it passed in that commit's CI. Its channel has equal pre- and
post-cursors, and from offset 0 on the fitted cursors stay equal, so the mean vote falls to zero
and stays there. After the convolutions it ended at +4e-13 here, where the lock search needs a
value at or below zero. `VoteTable.lock_ui` now counts a mean vote within 1e-9 quarter units of
zero as zero. Tests of a balance that settles at +4e-13, −4e-13 and 0 find the lock at the
offset where it arrives. A real table has no balance that small except at such a plateau, so the
model's figures should not move.

# annex-quad

annex-quad is a PAM4 receiver slice for the host link of a processor, at 16 GBd (32 Gb/s,
62.5 ps a symbol), on the ASAP7 predictive FinFET models at 0.70 V ±5 % and 0 to 105 °C.
The line is terminated by a common-gate stage that takes the driver's current directly, a
CTLE restores the high frequencies, and four source-follower level shifters turn the one
differential signal into three threshold lines and an error line. Fourteen quarter-rate
StrongARM samplers decide, and a Gray decoder and a TSPC demultiplexer bring the bits down to
16 data bits and 4 error bits at 2 GHz. The sampling clock comes from a CML phase interpolator
on the bench's quadrature 8 GHz clocks, a CML-to-CMOS converter and a TSPC divider.

Every block is a hand-written SPICE subcircuit in `circuits/`, simulated from its schematic
with estimated wire loads. The logic (Mueller-Muller loop, sign-sign LMS of the error
threshold, offset trim, boost choice, PRBS and sequencer) is synthesisable SystemVerilog in
`rtl/`, and the statistical model is a Python package in `model/annexq/` with a bit-exact copy
of the loop.

## Block diagram

```
 bench: PAM4 driver, 50 ohm a side, 150 fF ── channel (12 mm or 40 mm) ── 150 fF pad
   │
 rx_cg ── rx_ctle (boost, cal) ──┬── rx_lvl T2 ── 4 × rx_sampler ──┐
                                 ├── rx_lvl T1 ── 4 × rx_sampler ──┼── 4 × rx_gray ──┐
                                 ├── rx_lvl T0 ── 4 × rx_sampler ──┘                 ├── rx_demux ── q0..q19 @ 2 GHz ── rx_logic
                                 └── rx_lvl E ─── 4 × rx_sampler (2 dummies) ────────┘
 bench I/Q 8 GHz, Q lagging I ── rx_pi (Gray code) ── rx_c2c ── rx_div ── ck0 ck90 ck180 ck270 @ 4 GHz, ck2g @ 2 GHz
 rx_bias: 50 uA reference into every block's bias
 rx_logic: PI code, line codes, trims, boost and cal back to the slice
```

## Results

Every figure below comes from `signoff run signoff/lane.toml` as CI ran it on a clean clone
at commit a9a4bad (`make test`). Transistor figures come from the schematic in ngspice on the
ASAP7 models. Model figures come from the statistical model, whose block parameters are
measured on the schematic at the same corner. Nothing is drawn, so no figure comes from an
extracted layout. A row that is missed stands on `signoff/pending` with its reason. An empty
cell is a corner at which CI does not run the row's bench.

| Row | Limit | tt | ss | ff | From | Bench |
|---|---|---|---|---|---|---|
| Bit errors, long channel (prbs_typical, prbs_corners) | 0 | 0 of 256 | 0 of 256 | 0 of 256 | schematic | lane |
| Bits compared (prbs_bits) | at least 254 | 256 | 256 | 256 | schematic | lane |
| Smallest sub-eye height at the sampler inputs (eye_height) | at least 20 mV at ss | 67.4 mV | 77.6 mV | 62.3 mV | schematic | lane |
| Smallest sub-eye width at the sampler inputs (eye_width) | at least 0.30 UI at ss | 0.55 UI | 0.47 UI | 0.57 UI | schematic | lane |
| Energy per bit (energy, stretch) | at most 0.6 pJ at tt | 0.282 pJ | 0.249 pJ | 0.327 pJ | schematic | lane |
| Input resistance per side, bias point and four levels (rin) | 35 to 65 ohm | 46.7 to 49.4 ohm | 57.7 to 62.2 ohm | 36.9 to 39.1 ohm | schematic | rin |
| CTLE peaking at 8 GHz, highest setting (ctle_peak_high) | at least 6 dB at ss | 8.79 dB | 6.50 dB | 9.53 dB | schematic | ctle |
| CTLE peaking at 8 GHz, lowest setting (ctle_peak_low) | at most 1.5 dB at ss | 1.14 dB | 0.15 dB | 1.92 dB | schematic | ctle |
| Interpolator monotonic (pi_monotonic) | 1 at ss | | 1 | | schematic | pi |
| Interpolator INL, degrees of 8 GHz (pi_inl) | at most 16 at ss | | 1.80 | | schematic | pi |
| Sampler offset after trim, each sampler against its own line at its trim code (sampler_offset) | at most 8 mV | 5.77 mV | 4.39 mV | 6.49 mV | schematic | sampler |
| Sampler offset before trim, the same way (sampler_offset_raw, stretch) | none | 35.56 mV | 35.97 mV | 37.33 mV | schematic | sampler |
| Width at an estimated 1e-12, long channel (ber_width_long) | at least 0.10 UI at ss | | 0.174 UI | | model | model |
| Width at an estimated 1e-12, short channel (ber_width_short) | at least 0.10 UI at ss | | 0.108 UI | | model | model |
| Lock phase inside every sub-eye, long and short (lock_inside_*) | 1 at ss | | 1, 1 | | model | model |
| Jitter tolerance at 1 and 10 MHz, ±200 ppm (jtol_*) | 1 and 0.1 UIpp at ss | | 0.195, 0.063 UIpp (listed) | | model | model |
| Width at 1e-12 with wire loads doubled (wire2_width, stretch) | at least 0.06 UI at ss | | 0.148 UI | | model | model |
| Model against transistors (agree_height, agree_width) | within 20 % | 15.6 %, 0.1 % | 4.1 %, 1.0 % | 2.7 %, 2.2 % | schematic and model | lane |
| Logic bench failures (logic_bench) | 0 | 2 (listed) | | | RTL | logic |
| Outputs unknown after reset (logic_reset) | 0 | 0 | | | RTL | logic |
| Flow violations and slack (flow_*) | 0, positive | flow not built yet | | | | flow (listed) |

Rows of the project's own, from the design reviews:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| rx_cg outer over inner level (cg_level_ratio) | 2.85 to 3.15 | 2.998 | 2.993 | 2.999 | rin |
| rx_ctle outer over inner level (ctle_level_ratio) | 2.85 to 3.15 | 2.911 | 2.874 | 2.942 | levels |
| rx_div dead start states (div_dead_states) | 0 of 32 | 0 | 0 | 0 | div |
| Front-end sub-eye about its threshold at the lock phase (front_height, front_width) | 40 mV and 0.40 UI at ss | | 82.8 mV, 0.50 UI | | front |
| rx_lvl bias in the front bench and the lane (lvl_bias, lane_lvl_bias) | 22.5 to 27.5 µA | 25.0 µA | 24.6 µA | 26.1 µA | front, lane |
| rx_lvl line excursion on a 31/32 code step (lvl_step_excursion_mv) | at most 6 mV | 4.39 mV | 3.75 mV | 4.80 mV | lvl_step |
| Sampling instants from the logic's lock on the model (lane_phase_offset) | at most 1.95 ps | 0.69 ps | 0.87 ps | 1.84 ps | lane |
| Gain from the line to rx_lvl's input with cal set, up to 8 GHz (ctle_cal_gain) | at most −30 dB | −57.1 dB | −54.1 dB | −61.5 dB | ctle |
| Swing at rx_lvl's input with cal set and PRBS7 on the line (cal_swing) | under a quarter LSB | 0.160 mV | 0.260 mV | 0.107 mV | cal |
| Settling time constant after a cal edge (cal_settle) | a fifth of rx_seq's wait | 166 ns | 206 ns | 105 ns | cal |
| E's code at the short channel's top level, fewest codes left over 16 seeds (sampler_e_margin) | at least 4 codes at ss | | −9.89 codes (missed) | | sampler |
| Error of a trimmed trip against the threshold that training places (sampler_placement, stretch) | none | | 12.78 mV | | sampler |
| Logic against its Python loop copy (logic_loop_copy) | 0 words | 0 | | | logic |
| rx_loop alone against the loop copy on a fixed vote file (loop_copy_words) | 0 words | 0 of 8,300 | | | loop |
| Largest PI and line code steps (logic_pi_step, logic_line_step) | 1 code | 1, 1 | | | logic |
| Training on the 30 mm route over three seeds: ready, PRBS errors, PI span, lock from the model's (range_*) | 1, 0, at most 4 codes, at most 0.1 UI | 1, 0, 2, 0.004 UI | 1, 0, 2, 0.012 UI | 1, 0, 2, 0.0002 UI | range |

The lane carries the 127-symbol Gray-coded PRBS7 pattern from the bench driver through the
pads and the 40 mm channel into `rx_slice` and compares 128 symbols (256 bits) of the demux
outputs with the symbols sent. Such a short run proves no low error rate, and ngspice's
devices are silent in transient, so the errors column only shows that the lane carries the
pattern. The lane takes its codes from the logic: it runs the front end at the four boost settings, a DC
table of rx_lvl, four clock-path probes, the sampler's aperture and its sensitivity, builds
the model of the slice from them, and lets rx_logic train on that model in Icarus. The whole
slice then runs with the boost, PI code, line codes and trims that the logic settled on. Each
sub-eye is measured about its sampler's trip point and per sampler phase, and the smallest of
the twelve is the one reported. The model's line for the same 127 symbols is measured the same
way at the same instants, and the agree rows compare the two.

The loop's vote is the clipped sum of its symbols' votes, and once ready it runs on a tracking
gear (5/32 code and 3/1024 code a vote unit). rx_ctle's four boost settings
let training put the Mueller-Muller lock near the middle of every sub-eye: on the model at ss it
sits within 0.019 UI of the middle of every opening on both channels. There the narrowest sub-eye is 0.174 UI wide
at an estimated 1e-12 on the long channel and 0.108 UI on the short one. The long channel holds
0.74 UIpp of jitter at 1 MHz and 0.125 UIpp at 10 MHz, but the short channel's detector gain is
2.6 times lower, so its loop follows less and spreads more, and it holds only 0.195 and
0.063 UIpp. The jitter rows therefore stay pending. The model takes the interpolator's measured
phase at each code and the phases' offsets from the slice's own back end. Every rate from the
model is an estimate that assumes 0.01 UI rms random jitter, the loop copy's phase spread at
±200 ppm, its tracking of sinusoidal jitter as a bounded offset at each phase of the sinusoid,
the sampler's sensitivity as a dead band and the front-end fit's residual, and no other noise.

Training is also tried on channels it was not tuned on. The range bench builds the model of the
slice on a channel of our own between the short and the long one and lets the logic train on it
with three seeds. CI runs it on the 30 mm route at every corner, and `make range` runs all six
channels from 12 to 40 mm (`doc/range.md`).

The clean-clone CI run on commit a9a4bad took 31 minutes and 20 seconds, with a test time of
1874 s: 1678 s in signoff's spec stage and 141 s on the three planted faults, all caught. Every
bench starts the simulations that need no other side by side, and each simulation waits for a
core of its own, the steps of a chain first and the sampler bench's seeds last. The command
benches took 13,045 CPU s: the lane 818 to 888 s a corner, the sampler bench 1705, 2144 and
1576 s at tt, ss and ff, the model bench 615 s at ss and 599 s with doubled wire loads, the
logic bench 1009 s, the range bench 454 to 462 s, the pi bench 257 s and the cal bench 135 to
141 s. The loop fault reruns the loop bench, which takes under a second, and the regulation
fault the model bench at ss (586 s). Benches that did not change took about half the CPU time
that they took in the run on 22eb43e (60 minutes and 30 seconds), so most of the fall is the
machine's. A second clean-clone run on 8142710 took 40 minutes and 5 seconds (test time 2396 s,
16,842 CPU s) with the same figures, every bench 25 to 30 % slower. CI prints each bench's CPU
time and the whole run's test time.

## Running it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with the OSDI BSIM-CMG model | every simulation |
| ASAP7 models under `$PDK_ROOT/asap7/models` | devices |
| `signoff` | the project's sign-off, run by CI |
| Python 3.11 with the packages in `requirements.txt` | benches, measurement code, model, tests, cocotb |
| Icarus Verilog, Yosys with read_slang, Verilator | the logic's benches, synthesis check and lint |

The main job is the transistor lane at tt on the long channel, which prints each step as it
starts and its CPU time, then the errors, the bits compared, the sub-eyes and the energy:

    make lane

Every make target that simulates runs its bench through `signoff sim signoff/lane.toml BENCH
--corner C`, so the corner header is always the one that the sign-off writes.

The tests are what CI runs: pytest, then `signoff run signoff/lane.toml`:

    make test

`signoff` is a tool that the project needs and does not contain. Its last line is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on `signoff/pending`, which lists every row that is not met and every part of the
specification that is not built yet, each with its reason.

Other targets:

| Target | What it does |
|---|---|
| `make lane CORNER=ss` | the lane at another corner |
| `make lane-short` | the lane on the short channel |
| `make lane-standin` | the lane with every block replaced by its behavioural stand-in (debugging only) |
| `make lane-trial TRIAL="..."` | the whole slice alone at given codes, to compare solver settings |
| `make sweeps` | gm/ID, current density and capacitance tables of the kit's devices at every corner |
| `make channels` | the channel loss deck and `doc/channel_loss.png` |
| `make range` | the range bench (block runs and training over three seeds) on all six channels at tt, ss and ff, one run at a time, and its table in `doc/range.md`; `RANGE_CHANNELS` and `RANGE_CORNERS` pick fewer |
| `make sampler-placement` | the sampler bench with training's placement at tt and ff (`SAMPLER_CORNERS` picks others), one run at a time, and its table in `doc/sampler_placement.md` |
| `make blocks` | every block bench in `benches/blocks/` at one corner |
| `make -C tests/logic` | the logic's reset test and cocotb bench, each case in an Icarus run of its own and `ANNEXQ_WORKERS` of them at a time (every core by default); `make -C tests/logic bench CASES="mid_minus_2 run_dropped"` runs a few cases by name, and `lint` and `synth` are targets too |

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `rx_slice.sp`, which wires them with the wire loads between blocks |
| `benches/` | signoff decks (`rin.sp`, `ctle.sp`, `levels.sp`), block benches, the channels and the bench driver, the device sweeps, and the stand-ins |
| `rtl/` | the logic, one module a file, under `rx_logic` |
| `model/annexq/` | the lane, front, pi, model and sampler benches, the statistical model, the loop copy and the measurement code |
| `tests/` | pytest; `logic/` holds the logic's benches, `faults/` the planted faults, `cases/` inputs we wrote |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, design notes and plots |

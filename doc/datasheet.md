# annex-quad datasheet

annex-quad is one PAM4 receiver slice at 16 GBd (32 Gb/s, UI 62.5 ps) on the ASAP7 models,
at 0.70 V ±5 % and 0 to 105 °C, with the logic that trains it. Transistor figures are from
the schematic in ngspice, with estimated wire loads and ideal resistors and capacitors that
move ±20 % with the corner. Model figures are from the statistical model, whose parameters
are measured on the schematic at the same corner. Nothing is drawn, so no figure comes from a
layout. Every figure names its bench: a bench is run by `signoff run signoff/lane.toml` in CI,
or alone by `signoff sim signoff/lane.toml BENCH --corner C`, and the figures here are from
the CI run that the README names unless the row says otherwise.

| Corner | Models | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | nominal |
| ss | slow | 0.665 V | 105 °C | +20 % |
| ff | fast | 0.735 V | 0 °C | −20 % |

## Lane

The lane carries the 127-symbol Gray-coded PRBS7 pattern from the bench driver through the
pads and the 40 mm channel into `rx_slice`, and compares 16 words of the demux (128 symbols,
256 bits) with the symbols sent. Its codes are the ones rx_logic settles on when it trains on
the model of the slice built from the lane's own block runs at the corner, as the README
explains. Each sub-eye is measured about its sampler's trip point at each sampler phase, and
the model's line is measured the same way at the same instants. The figures are from the CI
run that the README names.

| Figure (lane bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Bit errors | 0 of 256 | 0 of 256 | 0 of 256 |
| Smallest sub-eye height and width at the sampler inputs | 67.4 mV, 0.55 UI | 77.6 mV, 0.47 UI | 62.3 mV, 0.57 UI |
| Smallest sub-eye of the model at the same instants (model) | 77.9 mV, 0.55 UI | 80.8 mV, 0.46 UI | 64.0 mV, 0.59 UI |
| Model against transistors, height and width (agree_height, agree_width) | 15.6 %, 0.1 % | 4.1 %, 1.0 % | 2.7 %, 2.2 % |
| Sampling instants from the logic's lock on the model, largest (ps) | 0.69 | 0.87 | 1.84 |
| Supply current of the slice (mA) | 12.90 | 11.99 | 14.24 |
| Energy per bit (pJ) | 0.282 pJ | 0.249 pJ | 0.327 pJ |
| Boost setting, and line codes T2 / T1 / T0 / E from the logic | 2, +28 / 0 / −28 / +41 | 2, +31 / 0 / −32 / +47 | 1, +21 / 0 / −22 / +32 |
| Integral at ready, and PI span after ready in training | −32, 1 code | 0, 1 code | −272, 2 codes |
| Interpolator code from the logic | 2 | 1 | 45 |
| CPU time of the whole slice and of the corner (s) | 491, 888 | 456, 818 | 495, 869 |

Training keeps boost 2 at tt and boost 1 at ff, where the run on 22eb43e kept 1 and 2. rx_boost's
scan now compares signed, and the lane's error line sits a code or two below the middle during
the boost step, so the old scan ended early at some settings. At ff boosts 1 and 2 tie on clean
windows, and the lower one is kept.

Every phase carries four samplers and rx_div evens out rx_demux's clock pins. The instants are read against
the lock that the logic found on the model, through the clock-path probes' measured edges, so
the figure takes in the rounding to a whole code as well as the probes' error against the
whole slice. The probes are the slice's own back end with the front end left out, and the
bench clocks ramp in over 0.3 ns so that rx_c2c's self-bias starts settled.

## Short channel

`make lane-short` runs the same lane on the 12 mm channel (bench lane_short, `signoff sim` at
each corner), with the codes that the logic finds on the model of the slice at that corner.
Both columns are from `signoff sim signoff/lane.toml lane_short --corner C` on 8abd65e.

| Figure (lane_short bench, schematic) | tt | ss |
|---|---|---|
| Bit errors | 0 of 256 | 0 of 256 |
| Smallest sub-eye height and width | 73.2 mV, 0.42 UI | 61.3 mV, 0.57 UI |
| Boost chosen by training | low | middle |
| Line codes T2 / T1 / T0 / E | +31 / +1 / −28 / +47 | +38 / 0 / −38 / +57 |
| E code against full scale (63) | 75 % | 90 % |
| Sampling instants from the logic's lock, largest (ps) | 1.75 | 0.64 |
| Model against transistors, height and width | 24.1 %, 7.6 % | 20.9 %, 2.2 % |
| Energy per bit (pJ) | 0.280 | 0.246 |

Training chose low boost at tt and the middle setting at ss, so the short channel is not
over-equalised. At ss the top level sits high on the error DAC: E settles at code 57, six codes
short of full scale (63, where rx_dlev raises top_high). The model
matches the short channel less well than the long one (agree rows at 21 to 24 % against the
20 % that the long channel is held to).

## Channels between the two

The range bench checks the training on channels it was not tuned on. On one channel it makes
the lane's block runs (the front end at each boost, the line table, the aperture, the clock-path
probes and the sensitivity), builds the model of the slice from them as the lane does, and lets
the logic train on that model with seeds 1, 2 and 3. A training passes when it reaches ready,
the PRBS checker counts no error in the 300 words after ready, the PI code spans at most 4 codes
over the 2000 words after ready, and the logic's mean lock lies within 0.1 UI of the pulse
response's lock at the boost kept. The lane applies the same test to its own training and stops
before the whole slice when it fails. CI runs the bench on the 30 mm route, whose loss lies half
way between the two design channels' and whose best boost is the middle one, scanned before high.
Its rows (range_ready, range_prbs_errors, range_pi_span, range_lock) take the worst of the seeds.
`make range` runs all six channels at every corner and writes `doc/range.md`, a row for each
channel and corner with the run that `build/range/` holds for it, failed runs included.

Every one of the 18 runs of `make range` passes, on every seed (`doc/range.md`). Seventeen were
made on f04c9b5, four at a time beside each other, with the routes' table the only file changed
in the tree (marked `-dirty`). The short channel at tt failed there: two of its three seeds timed
out in the lock check, which then ran on the wide gear, whose limit cycle correlates the votes.
The lock check now runs on the quiet gear, and the row in the table is the rerun on b7ca2dd.
Across the runs the PI code spans 1 to 4 codes after ready, the PRBS checker counts no error,
and the logic locks at most 0.053 UI from the pulse response's lock (the 15 mm route at ss).
Training keeps low boost on the short channels at tt and ff, setting 1 or 2 in the middle, and
setting 2 on the long channel at tt and ss. The long channel at ff spans 4 codes in every seed,
the limit of the test. A corner costs 1026 to 1246 CPU s with four boost settings.

The CI run that the README names runs the bench on the 30 mm route at tt, ss and ff on the tree
as it stands, and its rows are in the README's results.

## Model

The model bench runs the front end on both channels at the four boost settings, rx_lvl's DC
table, the clock path and the sampler through the corner's header, fits a pulse response with a
compression term for the main symbol, and builds each sub-eye's error rate against phase. Each
line is placed at its code's mean offset from code 0 over the pattern, as the lane and the
training place it. The lock phase's spread comes from a run of the loop copy, with rx_seq's lock
check and READY, closed around the model's own phase detector at ±200 ppm. Every rate is an
estimate that assumes 0.01 UI rms random jitter, the loop copy's phase spread with Gaussian
tails, its tracking of sinusoidal jitter as a bounded offset at each phase of the sinusoid, the
sampler's sensitivity as a dead band, and the fit's residual as its own distribution, and no
other noise.

| Figure (model bench at ss, model, `signoff sim` on b7ca2dd) | Long channel | Short channel |
|---|---|---|
| Boost setting chosen (0 low to 3 high) | 2 | 1 |
| Top sub-eye at the lock, settings 0 / 1 / 2 / 3 (mV) | −15.3 / 34.3 / 83.8 / 70.2 | 47.2 / 78.8 / 56.6 / 31.0 |
| Sub-eye widths before jitter, T2 / T1 / T0 (UI) | 0.40 / 0.50 / 0.39 | 0.46 / 0.55 / 0.46 |
| Lock phase's spread from the loop copy, tracking gear (UI rms) | 0.018 | 0.031 |
| Smallest width at an estimated 1e-12 (UI) | 0.169 | 0.110 |
| Lock phase inside every sub-eye | yes | yes |
| Lock from the middle of each sub-eye's opening at 1e-12 (UI) | 0.003 to 0.019 early | within 0.012 |
| E code against full scale | 76 % | 89 % |
| Jitter tolerance at 1 MHz, +200 / −200 ppm (UIpp) | 0.742 / 0.703 | 0.195 / 0.195 |
| Jitter tolerance at 10 MHz, +200 / −200 ppm (UIpp) | 0.125 / 0.129 | 0.074 / 0.094 |
| Smallest width at 1e-12 with wire loads doubled (UI, model bench with wire = 2) | 0.140 | |

That run stopped in its 1 MHz jitter search on the long channel, on a grid mismatch that is
mended since (design notes, Logic). The jitter tolerances are its saved vote tables and rates
rerun offline through the bench's own jitter_tolerance after the fix, and every other figure is
printed by the run itself. The short channel's Mueller-Muller detector moves its mean vote 0.49
quarter units a code at lock, against 1.29 on the long channel, so on the same gains its loop
spreads more and follows less, and it sets both jitter rows.

## Channels

| Channel | Loss at 8 GHz | Delay with pads | Run |
|---|---|---|---|
| 12 mm substrate stripline | 3.00 dB | 90 ps | `benches/channels/loss.sp` |
| 40 mm substrate route, via and ball transitions | 8.00 dB | 288 ps | `benches/channels/loss.sp` |
| 15 mm route (route15) | 3.32 dB | 117 ps | `benches/channels/loss.sp` |
| 20 mm route (route20) | 4.05 dB | 158 ps | `benches/channels/loss.sp` |
| 30 mm route (route30) | 6.03 dB | 224 ps | `benches/channels/loss.sp` |
| 35 mm route (route35) | 7.07 dB | 253 ps | `benches/channels/loss.sp` |

The channels are 50 ohm single-ended RLGC ladders a side with skin-effect and dielectric
branches between lossless line segments, and no corner moves them. The four routes are the
40 mm route cut to 6, 8, 12 and 14 of its 2.5 mm sections, each keeping the ball and the via,
and `python3 -m annexq.routes` generates their decks from the long route's. They lie between
the two design channels and serve the range bench. The losses are from `make channels`
(the channels bench at tt), and each delay is the group delay at 8 GHz between matched ends
with the pads. `tests/test_channels.py` holds each channel's ngspice pulse response against an
FFT of its S21 (peak within 3 %, peak time within 2 ps) and each route's loss between the
design channels'. `doc/channel_loss.png` plots all six losses.

## Blocks

### rx_cg, common-gate input

A regulated common gate on each side. A 43 ohm resistor (times rfac) in series with each
input sets most of Rin, because the regulation loop divides the common-gate device's own
1/gm by about 5. Two NMOS gate capacitors in series bypass the resistor above about 4 GHz, and
they follow the devices rather than cfac. Each side carries 3.4 mA with no bleed.

| Figure (rin bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Rin per side, bias point and four levels (ohm) | 46.7 to 49.4 | 57.7 to 62.2 | 36.9 to 39.1 |
| Supply current (mA) | 6.81 | 6.60 | 7.21 |
| Outer over inner level at the output | 2.998 | 2.993 | 2.999 |
| Common-gate margin beyond saturation, outer level (V) | 0.077 | −0.013 | 0.164 |
| Tail margin beyond saturation, outer level (V) | 0.119 | 0.072 | 0.140 |

At ss the outer level leaves the common-gate device 13 mV inside the edge of saturation,
against the architecture's 0.1 V rule (listed).

### rx_ctle

An NMOS pair with 105 ohm source resistors and 150 ohm loads, AC coupled from rx_cg by 2 pF
a side and biased from a replica of one pair side. The peaking capacitor between the sources
is made of NMOS gates, about 0.6 pF in all, in three sections of 3700, 3275 and 2325 fins a
side. Each section has its own switch, and the pins boost0, boost1 and boost2 close them as a
thermometer, which gives four settings. cal first opens a PMOS switch of 800 fins between
each input and its coupling capacitor, and about 4 ns later shorts the inputs behind the
capacitors. When cal falls the short opens at once and the switches close after it. rx_cg and
the pair keep their bias throughout, so the trim sees the pair's own offset with no data on
it.

| boost2 | boost1 | boost0 | Setting | Sections closed |
|---|---|---|---|---|
| 0 | 0 | 0 | low (0) | none |
| 0 | 0 | 1 | 1 | first |
| 0 | 1 | 1 | 2 | first and second |
| 1 | 1 | 1 | high (3) | all three |

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Peaking at 8 GHz, high boost (dB) | 8.79 | 6.50 | 9.53 | ctle (`signoff sim` on 94886c3) |
| Peaking at 8 GHz, setting 2 (dB) | 7.65 | 5.40 | 8.42 | ctle (`signoff sim` on 94886c3) |
| Peaking at 8 GHz, setting 1 (dB) | 4.93 | 2.96 | 5.72 | ctle (`signoff sim` on 94886c3) |
| Peaking at 8 GHz, low boost (dB) | 1.14 | 0.15 | 1.92 | ctle (`signoff sim` on 94886c3) |
| Gain from the line with cal set, worst of 10 MHz to 8 GHz at low and high boost (dB) | −57.1 | −54.1 | −61.5 | ctle (`signoff sim` on 94886c3) |
| Peak-to-peak at rx_lvl's input with cal set, PRBS7 on the long channel (mV) | 0.160 | 0.260 | 0.107 | cal (`signoff sim` on 23f48fa) |
| Longest settling time constant at rx_lvl's input after a cal edge (ns) | 166 | 206 | 105 | cal (`signoff sim` on 23f48fa) |
| Outer over inner level at the output | 2.911 | 2.874 | 2.942 | levels (CI run on a9a4bad) |
| Outer over inner level on the line, through rx_lvl | 2.871 | 2.724 | 2.935 | levels (ss `signoff sim` on 04f2815; tt and ff from an earlier design run, before rx_lvl's offset cut) |
| Smallest sub-eye about its threshold at the lock phase, long channel, through one rx_lvl, at the boost kept | 81.9 mV, 0.56 UI, middle | 82.8 mV, 0.50 UI, setting 2 | 67.5 mV, 0.64 UI, middle | front (`signoff sim`; ss on 23f48fa) |

Every figure in this table comes from the schematic.

### rx_lvl

Two source followers, each behind a 2.1 kohm resistor (times rfac) bypassed by 50 fF to its
line, with a 7-bit sign-magnitude current DAC whose unit comes from a Vgs/R reference inside
the block. Every mirror from the bias carries a source resistor, and the pull-ups, followers,
sinks and upper DAC cells are split into unit instances, which keeps the line's offset down
under mismatch. Every switch gate has its own latch, opened by the falling edge of ck2g, so all
switches of a code step move together. The logic must change the code within 200 ps after a
rising edge of ck2g.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| DC gain | 0.873 | 0.829 | 0.873 | lvl |
| Step at the line (mV) | 4.39 | 4.14 | 4.39 | lvl |
| Range at the line (mV) | ±277 | ±261 | ±276 | lvl |
| Response at 8 GHz against 100 MHz (dB) | −0.31 | −0.12 | −0.43 | lvl |
| Line excursion on a 31/32 code step with data running (mV) | 4.39 | 3.75 | 4.80 | lvl_step |
| Offset at the line at code 0, sigma over 16 seeds (mV) | 10.1 | 9.0 | 10.5 | lvl_spread |
| Step, sigma over 16 seeds | 23.9 % | 17.8 % | 25.9 % | lvl_spread |

Every figure comes from `signoff sim signoff/lane.toml BENCH` at each corner on 04f2815
(schematic), while the block was designed. No row reads the lvl or lvl_spread figures in CI.
The step's spread is why each threshold line is calibrated against E in training (Training
sequence).

### rx_sampler

PMOS-input StrongARM with a one-stage SR latch, deciding on the rising edge of its clock. The
trim loads the integrating nodes with PMOS varactors.

| Figure (sampler_block bench, design run, schematic, inputs at 0.25 V common mode) | tt | ss | ff |
|---|---|---|---|
| Trim step at ±1 (mV) | 7.58 | 7.19 | 9.30 |
| Clock to a valid output, 5 mV (ps) | 43.4 | 57.9 | 34.3 |

The threshold lines sit higher in the slice, where the trim step and its range are smaller.

The sampler bench holds rx_bias, rx_cg, rx_ctle, a threshold line (rx_lvl with T2's four
samplers) and the error line (rx_lvl with E's two samplers), with delvtrand at 8 mV sigma on
every transistor over 16 seeds, each instance drawing on its own. It runs rx_offcal's searches
with cal set and the driver idle. A sampler's offset is its trip against its own line at the
code where rx_offcal trims it: T2's offset register, and for E the code at which its samplers
are trimmed. It is read to 0.5 mV after trim and to within 4.5 mV before trim. The placement is
each trimmed trip against the threshold that training places from dLev and dLow, with T2
calibrated against E as rx_linecal does it. It holds the line DACs' unequal steps as well as the
trim, so it is set beside half the lane's smallest sub-eye height, the most that a threshold can
move before its sub-eye closes on one side. Each figure is the largest size plus half its bracket
over the 16 seeds and the line's samplers.

| Figure (sampler bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Offset after trim, T2 (mV) | 5.77 | 4.39 | 6.49 |
| Offset after trim, E (mV) | 5.51 | 4.22 | 5.94 |
| Offset before trim, T2 (mV) | 35.56 | 35.38 | 34.31 |
| Offset before trim, E (mV) | 33.83 | 35.97 | 37.33 |
| Placement after trim, T2 (mV) | 14.60 | 12.78 | 12.01 |
| Placement after trim, E (mV) | 12.58 | 5.91 | 6.43 |
| Half the lane's smallest sub-eye height (mV) | 33.7 | 38.8 | 31.2 |
| Fewest codes left above E at the short channel's top level (sampler_e_margin) | | −9.89 | |
| CPU time in CI (s) | 1705 | 2144 | 1576 |

The offsets at every corner, the placement at ss, e_margin and the CPU times are from the
clean-clone CI run on a9a4bad, which read the same offsets as the design runs on f4c5000 and
8d1ab31. The placement at tt and ff is from `make sampler-placement` on fc840f8, which runs the same
bench with the placement added. Its table,
Sampler bench with training's placement, lists both runs. The half sub-eye is from the lane
bench in the same CI run (67.4, 77.6 and 62.3 mV).

The offset after trim holds the row's 8 mV at every corner, with 1.5 mV to spare at ff, and stays
within one trim step. The placement is 1.9 to 2.9 times as large, because E's line steps unequally
and training takes the levels and the calibration's points in E's codes. At tt it takes up to 43 %
of the half sub-eye (14.60 of 33.7 mV, on T2's samplers of one seed), which the lane must carry on
top of its noise and jitter.

### rx_pi, rx_c2c and rx_div

rx_pi has 16 unit cells, each with a degenerated pair for each of I, −I, Q and −Q, and
switched bias lines choose the polarity, so no switch sits in the clock's path. The Gray code
is decoded into a thermometer without XOR gates, and only cell 16 crosses between I and Q.

rx_pi takes quadrature sines of 0.15 V amplitude about 0.55 V through 50 ohm a side, with Q
(ckqp, ckqn) lagging I (ckip, ckin) by a quarter period, so that a higher code samples later, as
rx_loop assumes. Every figure of the pi bench below is taken with these clocks and holds for them.
The div bench drives rx_div alone, from a rail-to-rail 8 GHz pulse clock with 15 ps edges through
100 ohm.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Monotonic over 64 codes and every quadrant step both ways | 1 | 1 | 1 | pi (ss in CI, tt and ff design runs) |
| INL at ck0 (degrees of 8 GHz) | 2.03 | 1.80 | 2.94 | pi (ss in CI, tt and ff design runs) |
| rx_pi swing (mV a side) | 210 | 181 | 212 | pi (ss in CI, tt and ff design runs) |
| Spread of the four phases from even spacing (ps) | 0.94 | 1.17 | 1.13 | pi (ss in CI, tt and ff design runs) |
| rx_div start states that never toggle | 0 | 0 | 0 | div |
| rx_div worst phase error over 32 start states (ps) | 0.10 | 0.57 | 0.58 | div |

### rx_gray and rx_demux

| Figure (demux_block bench, design run, schematic) | tt | ss | ff |
|---|---|---|---|
| Output errors over 460 samples | 0 | 0 | 0 |
| Tightest hold margin, ck0 to ck2g hand-over (ps) | 10.3 | 12.6 | 8.7 |

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, under the top
`rx_logic`. It runs on ck2g (2 GHz) and on clk500, the registered divide-by-four of ck2g in
rx_deser. Yosys (`make -C tests/logic synth`, run by CI) maps it to 10,862 generic cells with no
latch (run on e9ec12e). rx_linecal took 1,084 of them on 645f109. It has not been through the OpenROAD flow yet.

### Ports of rx_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| ck2g | in | 1 | 2 GHz clock from rx_div |
| rst_n | in | 1 | reset, asserted asynchronously and released on ck2g |
| beat | in | 20 | rx_demux outputs q0..q19: 8 symbols as Gray msb and lsb, and 4 error bits on symbols 0, 2, 4 and 6 |
| clk500 | out | 1 | word clock, ck2g divided by four |
| address, write_data, write | in | 4, 16, 1 | register bus, on clk500 |
| read_data | out | 16 | register read data, registered |
| pi_gray | out | 6 | rx_pi code g5..g0, Gray-coded, one code at most an update |
| line_t2, line_t1, line_t0, line_e | out | 7 each | rx_lvl codes d6..d0, sign and magnitude with d6 set for a positive code (a higher threshold), registered on one edge |
| trim | out | 56 | 4-bit sampler trims t3..t0, sign and magnitude with t3 set for a negative trim (a higher trip): samplers 0 to 3 are T2 by phase, 4 to 7 T1, 8 to 11 T0, 12 E on ck0, 13 E on ck180 |
| boost | out | 3 | rx_ctle boost as a thermometer: bit i drives boost<i> (000 low, 001 and 011 between, 111 high) |
| cal | out | 1 | rx_ctle input short during offset trim |
| cg_trim | out | 7 | not connected: rx_cg has no trim input in this slice, so the code has no effect |
| ready, beyond_reach, top_high, bottom_low | out | 1 each | status |
| pattern_msb, pattern_lsb | out | 32 each | PRBS7 pattern of the generator, for a transmitter under test |

### Registers of rx_regs

| Address | Access | Contents |
|---|---|---|
| 0 | read and write | bit 0 run (1 after reset), bit 1 PRBS check, bit 2 rx_cg trim enable (1 after reset), which has no effect, since rx_cg has no trim input, bit 3 clear the PRBS error count (write only), bit 4 wide_loop, which keeps the wide loop gains after training (0 after reset) |
| 1 | read and write | top_minimum, the least top level in codes that rx_boost accepts (8 after reset) |
| 2 | read | status: bit 0 ready, 1 beyond_reach, 2 top_high, 3 locked, 4 trim active, 5 to 7 sequencer state, 8 to 10 boost setting (0 low to 3 high), 11 bottom_low |
| 3 | read | phase accumulator, bits 21 to 6 |
| 4 | read | integral register |
| 5 | read | dLow (high byte) and dLev (low byte) |
| 6 | read | T1 code (high byte) and T2 code (low byte) |
| 7 | read | E code (high byte) and T0 code (low byte) |
| 8 | read | offset registers of T1 and T2 |
| 9 | read | offset registers of E and T0 |
| 10 | read | PRBS error count |
| 11 | read | the unconnected cg_trim code (high byte) and the top sub-eye opening found by rx_boost (low 7 bits) |
| 12 to 15 | read | sampler trims, 16 bits a register, sampler 0 in the lowest bits |

### Training sequence

After reset rx_seq sets cal, which takes the line off the CTLE and shorts its inputs, and waits
1024 words (2 µs) for the front end to settle before rx_offcal bisects each line's DAC code to
find every sampler's trip. The median of a line's four trips goes into its offset register,
and each sampler is then trimmed at that code to the trim whose decisions split most evenly.
A sampler whose decisions never change over the trims keeps the end of the range that moves its
trip toward the line: -7 if it read ones at every trim and +7 if it read zeros.
The two E samplers are trimmed toward E's code 0 instead, so that their offset uses up their
trims rather than E's codes. Each one's trip is read at trims of -6 and +6, both are swept at the
code nearest 0 that both reach, and E's offset register gets the mean of their trimmed trips'
midpoints (half a code below each trip, a half rounded up).
rx_seq then clears cal and waits another 1024 words before anything adapts, since the coupling
capacitors need about five of their time constants to settle.
rx_boost then lets the loop pull in on its wide gains alone for 1024 words at the lowest
setting, runs the loops at each of the four boost settings and keeps the one with the
widest top sub-eye (the lower setting on a tie), read by stepping the error threshold in windows
of 32 words. After every change of setting, and after the jump back to the kept one, the votes
are held until dLev and dLow stay within a code over a 128-word check, so the loop never runs on
the levels of another setting. rx_linecal calibrates T2, T1 and T0 against E, as described
below, before the boost choice and again at the kept setting. rx_seq then checks the lock over
windows of 256 words, counted from the end of the second line calibration, and asserts ready
after two windows in a row in which the votes balance and are not correlated from word to word,
dLev and dLow move by a code at most and the integral is steady and off its limit. Once ready,
only the eye seen through E is watched: READY falls back to LOCK after two windows in which dLev
or dLow moved more than 4 codes from their values at lock, or the integral sat at its limit.
Each step has a time-out in words, and a step that times out, a trim at the end of its range, a
line calibrated to the end of its range, a top level below top_minimum at every setting, or both
levels stopped at E's full scale asserts beyond_reach.

Neither level follows its data level past the point where E's code (off_E + dLev, or off_E +
dLow) reaches ±63. A level stopped there raises its flag, top_high at the top and bottom_low at
the bottom, which clears once E's code is two codes back inside. While a flag is raised the
words with E at that level cast no vote, and from the lock step on E stays at the other level,
which then learns on every word. With both flags raised no word votes, so training stops at once
with beyond_reach. For example, a part with off_E at −5 and a top level of 67 codes trains
normally with E at 62, while one with off_E at 0 and levels near ±71 codes stops.

Clearing run (register 0 bit 0) stops training in any step. Within two words rx_seq is back in
its idle state with cal, adaptation and ready dropped, and the offset trim, the line calibration
and the boost choice are abandoned, with the CTLE at its lowest setting. The trims and offset
registers keep their last values. Setting run again starts a new training from the offset trim,
and beyond_reach is cleared as it starts, so a part that failed once can be trained again
without a reset.

| Step | Time-out (words of 2 ns) |
|---|---|
| wait after each cal edge (fixed, not a time-out) | 1024 |
| offset trim | 16384 |
| boost choice | 32768 |
| line calibration, each of the two | 8192 |
| lock | 8192 |

Each rx_lvl has its own DAC step and offset, so a threshold line placed in E's codes would land
off its level by the difference of the steps times its level. In the line calibration E is
parked on the outer data level next to the line and then on the inner one (+3 then +1 for T2,
+1 then −1 for T1, −3 then −1 for T0), and the line's code moves one code a window of 8 words
toward the code where its decisions and E's agree on the even symbols. Once the steps turn, the
line's code less E's level is summed over 8 windows at each point, and the sum of both points is
the line's relation to E, in 1/16 code. From then on the line's code is its relation plus its
level in E's codes (mid + third, mid, mid − third), where the level keeps the fractional bits of
dLev and dLow and is rounded once with the relation. A line whose own step cannot reach the
outer level stays at the end of its range while E comes in toward it, by at most a twelfth of
the spread between dLev and dLow (half the way to the sub-eye's middle), and the inner point
moves in by as much. A line that needs more raises beyond_reach. The first calibration starts
with 1,024 words in which the loops and the levels settle and the second with 256, and votes
and level updates are then held until the last line is back in its place. The two add about
2,700 words to the training on the logic bench, and the sequencer state reads 6 while they run.
Only the line's samplers on the even phases take part, because E samples only the even symbols.

rx_mmpd's word vote is the sum of its symbols' votes over 8, clipped to ±2 and counted in
quarter units (−8 to +8). The loop adds a proportional step and an integral register (limited
to just under 0.5 code a word) into a phase accumulator with 16 fractional bits, and sends its
top 6 bits Gray-coded to rx_pi, three words after the samples that voted. It has three gears:

| Gear | Vote taken | Proportional | Integral | When |
|---|---|---|---|---|
| wide | sign | 1/2 code | 1/512 code | first half of each boost settle |
| quiet | sign | 1/16 code | 1/4096 code | second half of each settle, the scan, the line calibration and the lock check |
| tracking | −8 to +8 quarter units | 5/32 code a unit | 3/1024 code a unit | ready |

wide_loop keeps the wide gear throughout. The Python copy in `model/annexq/loop.py` is
bit-exact with rx_mmpd, rx_loop and rx_seq's lock check, which the logic bench checks on every
word of its cases (row logic_loop_copy), and the model's loop runs take the same gears and
sequence.

## Not measured yet

The margins with every wire load doubled on the transistors, the schematics with junction
areas and the logic's OpenROAD flow are not measured, because their benches or parts are not
built yet. Each stands on `signoff/pending`.

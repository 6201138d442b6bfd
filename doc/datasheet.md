# annex-quad datasheet

annex-quad is one PAM4 receiver slice at 16 GBd (32 Gb/s, UI 62.5 ps) on the ASAP7 models,
at 0.70 V ±5 % and 0 to 105 °C. This page collects what the blocks and the lane measure
today. Every figure is from the schematic in ngspice, with estimated wire loads and ideal
resistors and capacitors that move ±20 % with the corner. The run that made each figure is
named beside it. Nothing here comes from the statistical model or from a layout, since
neither exists yet.

| Corner | Models | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | nominal |
| ss | slow | 0.665 V | 105 °C | +20 % |
| ff | fast | 0.735 V | 0 °C | −20 % |

## Lane

| Figure | tt | ss | ff |
|---|---|---|---|
| Bit errors | 0 of 256 | 13 of 256 | 0 of 256 |
| Sub-eye height at the sampler inputs, T2 / T1 / T0 (mV) | 46.3 / 68.5 / 47.6 | 5.0 (T2) / 12.4 / 16.2 | 66.0 / 79.8 / 67.3 |
| Sub-eye width at the sampler inputs, T2 / T1 / T0 (UI) | 0.34 / 0.38 / 0.38 | 0.12 (smallest) / 0.19 / 0.16 | 0.54 / 0.56 / 0.56 |
| Supply current of the slice (mA) | 12.7 | 11.8 | 14.1 |
| Energy per bit (pJ) | 0.28 | 0.25 | 0.32 |
| Sampler aperture after the clock's mid-rail crossing (ps) | 12.4 | 14.6 | 9.6 |
| Interpolator code found | 42 | 38 | 44 |
| CPU time of the corner (s) | 1955 | 2371 | 1806 |

The tt column is from `python3 -m annexq.lane --corner tt` and from the lane bench of
`signoff run`, which agree within 0.1 mV. The ss and ff columns are from the lane bench of
`signoff run`.

The slow corner misses its rows, and they stand on `signoff/pending` with these figures.

The lane carries the 127-symbol Gray-coded PRBS7 pattern from the bench driver through the
pads and the 40 mm channel into `rx_slice`, and compares 16 words of the demux (128
symbols, 256 bits) with the symbols sent. Its codes come from the lane script's own search
on the front end's pulse response at the corner, as the README explains. `doc/eye_tt.png`
shows the three threshold lines folded about the sampling instants of the tt run.

## Channels

| Channel | Loss at 8 GHz | Delay with pads | Run |
|---|---|---|---|
| 12 mm substrate stripline | 3.00 dB | 90 ps | `benches/channels/loss.sp` |
| 40 mm substrate route, via and ball transitions | 8.00 dB | 288 ps | `benches/channels/loss.sp` |

The channels are 50 ohm single-ended RLGC ladders a side with skin-effect and dielectric
branches between lossless line segments, and no corner moves them. `tests/test_channels.py`
holds each channel's ngspice pulse response against an FFT of its S21 (peak within 3 %, peak
time within 2 ps). `doc/channel_loss.png` plots both losses.

## Blocks

### rx_cg, common-gate input

A regulated common gate on each side. A 43 ohm resistor (times rfac) in series with each
input sets most of Rin, because the regulation loop divides the common-gate device's own
1/gm by about 5. A 1 pF capacitor bypasses the resistor above about 4 GHz. Each side carries
3.4 mA with no bleed, so the load resistor carries the whole current.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Rin per side, bias point and four levels (ohm) | 46.7 to 49.4 | 57.6 to 62.2 | 37.0 to 39.2 | `benches/rin.sp` |
| Supply current (mA) | 6.81 | 6.60 | 7.21 | `benches/rin.sp` |
| Input common mode (V) | 0.223 | 0.203 | 0.232 | `benches/rin.sp` |
| Output common mode (V) | 0.532 | 0.469 | 0.593 | `benches/rin.sp` |
| Differential output at the outer level (mV) | 223 | 265 | 179 | `benches/rin.sp` |
| Common-gate margin beyond saturation, outer level (V) | 0.077 | −0.013 | 0.164 | `benches/rin.sp` |

### rx_ctle

One degenerated CML stage with 0 dB at DC. boost switches 1.1 pF a side into the
degeneration, and cal shorts the inputs.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Peaking at 8 GHz, high boost (dB) | 8.93 | 7.08 | 8.15 | `benches/ctle.sp` |
| Peaking at 8 GHz, low boost (dB) | 1.03 | −0.51 | 1.10 | `benches/ctle.sp` |

### rx_lvl

Two source followers, each behind a resistor to its line, with a 7-bit sign-magnitude
current DAC whose unit comes from a Vgs/R reference inside the block.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Step at the line (mV) | 4.04 | 3.79 | 4.04 | `benches/blocks/rx_lvl_tb.sp` |
| Range at the line (mV) | ±254 | ±239 | ±254 | `benches/blocks/rx_lvl_tb.sp` |
| DNL (LSB) | +0.07 / −0.12 | +0.13 / −0.18 | +0.04 / −0.10 | `benches/blocks/rx_lvl_tb.sp` |
| Bandwidth at code 0 (GHz) | 14.9 | 12.6 | 18.0 | `benches/blocks/rx_lvl_tb.sp` |
| Supply current at code 0 (µA) | 475 | 373 | 602 | `benches/blocks/rx_lvl_tb.sp` |

### rx_sampler

PMOS-input StrongARM with a one-stage SR latch, deciding on the rising edge of its clock.
The trim loads the integrating nodes with PMOS varactors.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Clock to output, 20 mV (ps) | 34.6 | 45.4 | 27.4 | `benches/blocks/rx_sampler_tb.sp` |
| 5 mV to a valid level (ps) | 42.6 | 56.8 | 33.7 | `benches/blocks/rx_sampler_tb.sp` |
| Trim step at ±1 (mV) | 9.3 | 8.6 | 11.4 | `benches/blocks/rx_sampler_tb.sp` |
| Trim range at ±7 (mV) | ±53.6 | ±48.1 | ±65.0 | `benches/blocks/rx_sampler_tb.sp` |
| Supply current at 4 GHz (µA) | 26.8 | 24.4 | 31.1 | `benches/blocks/rx_sampler_tb.sp` |

### rx_pi, rx_c2c and rx_div

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| rx_pi INL (degrees of 8 GHz) | 1.20 (64 codes) | 0.88 (every 4th) | 1.94 (every 4th) | `benches/blocks/rx_pi_tb.sp` |
| rx_pi supply current (mA) | 1.23 | 1.20 | 1.25 | `benches/blocks/rx_pi_tb.sp` |
| rx_c2c duty-cycle error (ps) | 0.67 | 1.24 | 0.36 | `benches/blocks/rx_c2c_tb.sp` |
| rx_div worst phase error over 32 start states (ps) | 0.39 | 0.54 | 0.31 | `benches/blocks/rx_div_tb.sp` |
| rx_div start states that never toggle | 0 | 0 | 0 | `benches/blocks/rx_div_tb.sp` |

### rx_gray and rx_demux

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Output errors over 460 samples | 0 | 0 | 0 | `benches/blocks/rx_demux_tb.sp` |
| Tightest hold margin, ck0 latch (ps) | 18 | 21 | 14 | `benches/blocks/rx_demux_tb.sp` and a cell deck not kept |

## Not measured yet

The sampler offset with mismatch, the interpolator with codes stepping while it clocks, the
statistical model's eye at 1e-12 and jitter tolerance, the margins with every wire load
doubled, and everything of the logic are not measured, because their benches or parts are
not built. Each stands on `signoff/pending`.

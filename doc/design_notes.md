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

## rx_cg

- **First cut missed the rin row at ff and ss.** A plain common gate has a gm spread of
  about 1.9 between ss and ff, which alone equals the 35 to 65 ohm window. At ff 8 of 10
  values were 32 to 34 ohm, and at ss the side left with 1.25 mA read 66 ohm.
- **A plain series resistor widened the spread**, since lower current density raised gm's
  corner spread to about 2.3 and the resistor moves the same way. The stage became a
  regulated common gate, so the series resistor's own spread (43 ohm times rfac) sets Rin:
  46.7 to 49.4 ohm at tt, 57.6 to 62.2 at ss and 37.0 to 39.2 at ff (`benches/rin.sp`).
- **The regulated stage lost high-frequency gain**, and high-boost peaking at ss fell to
  2.4 dB, because the input rises towards Rs + 1/gm above the loop bandwidth. A 1 pF
  capacitor across each series resistor bypasses it above about 4 GHz, giving 7.1 dB at ss.
- **Headroom at ss is short on the outer level.** With no bleed, 5.6 mA through 60 ohm
  leaves about 0.33 V for the common-gate device and the tail. At ss on an outer level the
  common-gate device misses the 0.1 V rule by 113 mV and the tail by 28 mV, which is more
  than the 50 mV that the architecture allows (annex-quad architecture, Blocks). It is recorded here and not fixed: a bleed would move
  the failure to the outer level's compression, and a lower bias raises Rin on the light
  side to 65 ohm.
- **The ib pin was left unconnected** in the first netlist, so the tails were off. The pin
  is now the diode's gate and drain.

## rx_ctle

- **High boost reached 5.9 dB at ss.** A 200-fin boost switch had 33 ohm of on-resistance,
  comparable to the degeneration capacitor's reactance at 8 GHz. The capacitors grew to
  1.1 pF a side and the switch to 400 fins.
- **The cal switch was too weak** at 80 fins, leaving -8.4 dB of the line at the output.
  At 240 fins the line is 15 dB down at ss.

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
- **Range at ss is 239 mV**, short of 252 mV, because the low-side follower runs out of
  headroom at large codes. Not fixed in this cut.

## rx_demux and rx_gray

- **ck0 and ck2g raced.** ck2g lags ck0 by about one clock-to-output delay, so a ck0
  flip-flop feeding the ck2g flip-flops could hand over either word. The ck0 stage is a
  latch that closes on the rising edge of ck0, and the earlier word is held on the falling
  edge of ck2g.
- **Phase 0 retimed on ck270 was too tight** for the ck0 step that follows, so phase 0 goes
  through ck180 and then ck0.

## Channels

- **ngspice `.param` expressions have no `pi`**, so each section defines its own.
- **A least-squares fit of the skin and dielectric branches** gave uneven weights with some
  at zero. The weights now follow the square root of each corner frequency (skin) and the
  frequency (dielectric), with corners 4 times apart.

## Logic

Figures here are from the logic bench (`make -s -C tests/logic`, rx_logic in Icarus around the
stand-in front end, no corner). Besides its failed checks, the bench prints three figures that
guard the loop and the DACs: `loop_mismatches` (words of both lock cases on which rx_mmpd's vote
or rx_loop's next state differs from the model's loop copy fed the same samples and state),
`pi_step_max` and `line_step_max`. They read 0, 1 and 1. A planted fault that adds the integral
register's old value to the accumulator still reaches ready in both lock cases, and the copy
comparison reads 12746 mismatches.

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

**Locked peak-to-peak over 4 codes (Design review, DR5).** The design read 4.84 codes at
+200 ppm and 4.58 at -200 ppm, with 3 PRBS errors at +200 ppm, and now reads 5.27 and 4.92
codes with no PRBS error. The loop is unchanged, so that move comes with the rx_dlev changes
above. The limit cycle budget is 3.6 codes with quantisation, and noisy
votes add a random walk of the proportional path on top. Each attempt below kept the loop copy
equal to rx_loop and rx_mmpd, and none was kept because each broke a case that had passed.

| Attempt | +200 ppm | -200 ppm | 1 UIpp at 1 MHz | Result |
|---|---|---|---|---|
| 1/4 code, integral 1/128 code, no vote where the sum is within ±2 | 3.70 codes, 0 errors | 1455 codes, boost 0 chosen | 1334 codes | lock lost at -200 ppm |
| 5/16 code, integral 1/256 code, same dead band | 3.61 codes, 0 errors | 4.60 codes | 1473 codes | lock lost under jitter |
| dead band alone, 3/8 and 1/512 code kept | 4.05 codes, 0 errors | 4.23 codes | 22.2 codes | top_high case fails |

The dead band cuts the dither, but it also takes away loop gain, so the loop follows 1 UIpp at
1 MHz worse than before. A larger integral step with a smaller proportional step lost lock in
the -200 ppm and jitter cases.

**Boost scan over 2 codes (DR6).** The design moved 2.84 codes (+200 ppm) and 2.02 codes
(-200 ppm) through the scan of boost 1, and now moves 2.22 and 3.90 codes. The three loop runs above gave
2.14 and no lock before the scan, 2.07 and 2.53, and 2.10 and no lock before the scan (4.1
codes). The check measures against the mean over the 256 words before the scan, and with the
locked dither alone spanning about 4 codes, the phase already strays about 2 codes from that
mean.

**Phase under 1 UIpp at 1 MHz with -200 ppm (RA2).** The design tracked to 10.3 codes peak to
peak and now to 8.75 codes. The three loop runs above gave 1334, 1473 and 22.2 codes. With a
3/8-code step, the loop slews 0.375 code a word against a need of up to 0.4 code a word (0.2
for the frequency offset and 0.2 for the jitter), so the integral register has to carry the
jitter as well.

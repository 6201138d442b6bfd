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

## rx_sampler

- **Trim step 9.3 mV at tt against 7.5 mV.** The lvt varactors read 9.3 mV a step about code 0
  and 7.7 mV a step on average out to code 7 (`benches/blocks/rx_sampler_tb.sp`, schematic,
  before this change). rvt varactors alone gave 8.4 mV. With rvt varactors and a fixed
  always-on pair of 4 fins on xp and xn the block bench reads 7.58 mV at tt. The sampler
  slows by under 1 ps (clock to a valid output at 5 mV: 43.4 ps against 42.6 ps, tt).
- **The step follows the input pair's overdrive**, so it cannot hold +-10 % over the
  corners. The block bench reads 7.19 mV at ss and 9.30 mV at ff (`signoff sim
  signoff/lane.toml sampler_block --corner ss`, and ff), so ff is 24 % high. The crossed
  corners spread it further: 5.63 mV at ss with temp = 0 and 8.91 mV at ff with temp = 105
  and vdd = 0.665 (same bench with `--at`). Trial decks with slvt varactors spread more
  (8.9 to 11.9 mV from ss to ff). A share of ideal C × cfac would cancel the spread
  at the locked corners only, since cfac runs opposite at the crossed corners, so it was
  not used. Compression also remains: the average step out to code 7 is 6.5 mV at tt, so
  the range is +-45 mV, about 3.5 sigma of the 13 mV at a sampler input.
- **Singular-matrix warnings at the operating point are not the varactors' alone.** With
  every varactor removed, the operating point from the zero guess still needs gmin stepping
  and names a NAND output and an inverter's internal drain. Tying the varactor bulk to vdd,
  or NMOS varactors with the channel on xp, changed nothing. In the sampler bench the
  varactors' internal nodes (#di and #t of BSIM-CMG) make the matrix nearly singular now
  and then after a code step and the time step collapses. The bench restarts its transient
  from the operating point and counts the restarts. It needs the RC edges on its code
  inputs and a 2 ps step limit, since abrupt codes or a 5 ps limit collapse it more often.

## Sampler bench

The bench was run on fewer seeds than its 16 (`PYTHONPATH=model python3 -m
annexq.samplerbench --corner C --seeds N`, schematic, check at code 32). Every run misses the
8 mV row at tt and ss.

| Corner | Seeds | Before trim | After trim | CPU |
|---|---|---|---|---|
| tt | 2 | 35.8 mV | 17.7 mV | 391 s |
| ss | 2 | 36.6 mV | 22.4 mV | 329 s |
| ff | 1 (seed 2 stopped on nine collapsed steps) | 36.1 mV | 8.0 mV | not printed |

- **A trim at the dLev code cannot split.** With cal = 1 the line sits at minus the code
  times the LSB, about 140 mV at 32 codes, far beyond the trim's +-45 mV. The trims are
  therefore searched at the line's offset code, and the dLev-like code (32) is applied in
  the check, through rx_cg with cal = 0, against the threshold that training places.
- **Training leaves rx_cg's offset partly in place.** mid comes from the outer levels, which
  compress unevenly, so on seed 1 at tt rx_cg puts -11.0 mV on the line while mid removes one
  code (4.5 mV) and 6.5 mV stays. With the check at code 0 instead of 32 the four trimmed
  errors on that seed are +10.7, +4.7, +4.7 and +6.5 mV, so the trim itself leaves under
  4.5 mV and the rest is training's (`python3 -m annexq.samplerbench --corner tt --seeds 1
  --level 0`, schematic).
- **Thresholds move with the line's code.** At code 32 with the input that lifts the line
  back, the same samplers trip another 1 to 7 mV higher than at code 0 (seed 1, tt), which
  is the case the closed-loop trim at the line's own code was meant to cover.
- **The DAC's own error from mismatch** reaches about 6 mV over 32 codes (dac_error in the
  log). It is kept out of the sampler's figure by taking the intended threshold from the
  DAC's measured move between the two codes.
- **The levels settle slowly at ss.** A quarter of a nanosecond after a step of the outer
  level the line at ss still moves by 20 mV, so every static reading starts a fresh
  transient from the operating point.
- **The bench costs about 2.5 CPU minutes a seed**, 40 minutes for 16 seeds at a corner,
  against 5. The line has about 650 BSIM-CMG instances, a time point costs about 30 ms, and
  a seed needs 45 to 55 trials of one clock cycle each. The trims' and the DAC's static
  decoding gates are a third of the devices.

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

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
- **The step is still not clean.** The line now moves 7.5 to 8.0 mV, against 6 mV for the
  row lvl_step_excursion_mv (one LSB plus half an LSB of settling, so that the line never
  reaches a code two steps from either end). The rest comes from the steering gates: x falls
  before its complement xb rises, so for a few picoseconds the cells of bits 0 to 4 feed
  neither side and both follower sources jump by about 20 mV. The p line follows x and the n
  line follows xb, one gate apart, so the jump is not common mode. We tried latching both
  polarities of each bit with separate fast-rising gates for x and xb (291 devices, 11.6 mV at
  tt before any sizing), skewed gate sizes, hold capacitors on the cells and a 100 fF line
  capacitor, and none helped. Balanced complementary drivers remain the next step.

The step figures come from `signoff sim signoff/lane.toml lvl_step --corner C`
(`benches/blocks/rx_lvl_step_tb.sp`, schematic). Two instances see the same PAM4 data at
16 GBd, one steps 31 to 32 and back and the other holds 31, and the figure is the largest
distance of their difference from its value before each step.

| Corner | Before the latches | With the latches | Step at 31/32 |
|---|---|---|---|
| tt | 23.9 mV | 7.5 mV | 3.7 mV |
| ss | not run | 7.6 mV | 3.1 mV |
| ff | not run | 8.0 mV | 3.8 mV |

The block had 199 transistors and now has 231 (seven latches of 4 and a clock buffer of 4).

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

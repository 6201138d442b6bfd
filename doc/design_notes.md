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
  It is more than one PI code, so the row lane_phase_offset stays listed.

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
so its DC gain is near 0 dB. High boost switches a capacitor between the two sources. The
inputs are AC coupled from rx_cg by 2 pF a side, and the gates are biased from a 1:39
replica of one pair side and its source resistor, which carries the 25 uA of ib. The
replica sets the pair's current to 1 mA a side whatever rx_cg's output common mode.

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
- **The cal switch was too weak** at 80 fins, leaving -8.4 dB of the line at the output.
  Behind the coupling capacitors 40 fins of each type leave -36 dB at ss (ctle bench).

Results on the schematic, from `signoff sim signoff/lane.toml rin ctle levels front`:

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| Rin per side | rin | 46.7 to 49.4 ohm | 57.7 to 62.2 ohm | 36.9 to 39.1 ohm |
| High-boost peaking at 8 GHz | ctle | 8.81 dB | 6.49 dB | 9.55 dB |
| Low-boost peaking at 8 GHz | ctle | 1.19 dB | 0.20 dB | 1.96 dB |
| Outer over inner, rx_cg output | rin | 2.998 | 2.993 | 2.999 |
| Outer over inner, rx_ctle output | levels | 2.912 | 2.873 | 2.943 |
| Outer over inner, line | levels | 2.871 | 2.716 | 2.935 |
| Pair margin on the outer level | levels | 151 mV | 26 mV | 274 mV |
| Smallest sub-eye, high boost | front | 61.7 mV, 0.39 UI | 62.3 mV, 0.42 UI | 55.6 mV, 0.29 UI |
| Smallest sub-eye, low boost | front | -13.3 mV | -40.6 mV | 9.4 mV, 0.30 UI |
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
is independent of the device corner. A boost of more than two settings, chosen in training,
would cover it. rx_cg's common-gate margin on the outer level at ss at 0 C is -10.1 mV, as at
ss.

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

The sampler bench (`model/annexq/samplerbench.py`, bench sampler) draws delvtrand at 8 mV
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
with d6 set and the ruler needs a line that falls with the code. rx_dlev's sign_magnitude sets
d6 for a negative code, so on the RTL's port the line would rise with the code and rx_offcal
would find every trip at an end of the range (listed). The trims follow rx_offcal's own sign,
t3 for a negative trim, which only decides which trim wins an exact tie.

Results of `signoff sim signoff/lane.toml sampler --corner C` (schematic). The figures after
trim are the largest reach of a bracket, with the largest middle in parentheses.

| Corner | Clock | Seeds | After trim | Before trim | Widest bracket after trim | Restarts | CPU |
|---|---|---|---|---|---|---|---|
| tt | 120 ps | 16 | 6.74 mV (4.63 mV) | 82.48 mV | 5.69 mV | 5 | 1497 s |
| ff | 120 ps | 10, then a collapse before the read on seed 11 | at most 5.13 mV (4.0 mV) | 72.8 mV (middle) | 5.15 mV | 4 | not printed |
| ss | 120 ps | 6, stopped | 67.2 mV (65.6 mV) | 57.2 mV (middle) | 5.71 mV | 0 | not printed |
| ss | 250 ps | 16 | 7.14 mV (6.26 mV) | 65.85 mV | 4.75 mV | 0 | 1915 s |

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

## Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow: ss devices at 0 C, ff devices at 105 C and 0.665 V, and R and C against the
devices (ss with rfac = cfac = 0.8, ff with 1.2). Every figure is from the schematic, with
`signoff sim signoff/lane.toml BENCH --corner C --at ...`. The blocks' own sections give the
detail. What missed stands on `signoff/pending`.

| Block and bench | ss at 0 C | ff at 105 C, 0.665 V | ss, R and C at 0.8 | ff, R and C at 1.2 |
|---|---|---|---|---|
| rx_cg, rx_ctle (rin, ctle, levels, front) | met | met | high boost 4.71 dB, misses 6 dB | low boost 2.23 dB and a 11.8 mV, 0.26 UI opening, both miss |
| rx_lvl (lvl) | met, 302 mV range | range 228 mV, misses 252 mV | range 224 mV and gain 0.72, misses | met, 287 mV |
| rx_sampler (sampler_block) | trim step 5.63 mV, outside 7.5 mV ±10 % | trim step 8.91 mV, outside | no R or C in the block | no R or C in the block |
| rx_div (div) | 0 dead states, 0.56 ps | 0 dead states, 0.60 ps | no R or C in the block | no R or C in the block |
| rx_pi, rx_c2c, rx_div (pi) | monotonic, INL 2.19 deg, spread 1.12 ps | monotonic, INL 1.69 deg, spread 1.17 ps, swing 176 mV | not run | not run |
| rx_gray, rx_demux (demux_block) | 0 errors of 460, 12.3 ps hold margin | 0 errors of 460, 9.8 ps hold margin | no R or C in the blocks | no R or C in the blocks |

The front end's two misses come from the MOS peaking capacitors, which follow the devices
while the source resistors follow rfac, so the zero moves by the resistor spread alone when
the two are crossed. A boost of more than two settings chosen in training would cover both,
at the cost of a port on rx_ctle and a wider rx_boost. rx_lvl's DAC current is the Vgs of an
slvt device over a resistor, and that Vgs is lowest at ff, hot and low supply, which shrinks
the range there.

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
- **The loop's dither is random, not a limit cycle.** With the loop copy's 3/8-code
  proportional step, a word's vote is the sign of about four noisy terms near lock, so the
  phase random-walks against a weak restoring slope. The locked phase spreads by 0.041 UI
  rms (1.3 codes) on the long channel at tt and 0.025 UI on the short channel, against
  the plan's budget of 1.3 codes peak. With the tails continued to 1e-12 this alone
  takes about 0.29 UI at each edge of a sub-eye, so a smaller proportional step or votes
  summed over more words is needed before any sub-eye can meet the width row.
- **The Mueller-Muller lock is not at the sub-eyes' centre.** After jitter, the short
  channel's sub-eyes span -0.18 to -0.01 UI (T1) and -0.11 to -0.05 UI (T2, T0) about
  the lock at tt, and -0.17 to -0.02 UI (T2) at ff, so the lock sits late. On the long
  channel at ff the lock sits early: T2 spans +0.07 to +0.15 UI. Either way the lock lies
  outside the outer sub-eyes, so lock_inside fails even where the width is met (short
  channel at ff, 0.143 UI).
- **The loop follows 1 UIpp at 1 MHz only loosely.** At ss with +200 ppm the loop copy's
  phase error grows from 0.038 UI rms locked to 0.098 UI rms (0.47 UI peak to peak over
  5,000 words) on the long channel, and to 0.053 UI rms with 0.1 UIpp at 10 MHz. Near
  lock few words vote the same way, so the proportional path slews well below its
  5.9 x 10^6 UI/s, and the jitter rows would fail on tracking alone even with an open eye.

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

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

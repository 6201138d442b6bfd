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
with estimated wire loads. The logic (Mueller-Muller loop, LMS, calibration and sequencing)
and the statistical model are not built yet.

## Block diagram

```
 bench: PAM4 driver, 50 ohm a side, 150 fF ── channel (12 mm or 40 mm) ── 150 fF pad
   │
 rx_cg ── rx_ctle (boost, cal) ──┬── rx_lvl T2 ── 4 × rx_sampler ──┐
                                 ├── rx_lvl T1 ── 4 × rx_sampler ──┼── 4 × rx_gray ──┐
                                 ├── rx_lvl T0 ── 4 × rx_sampler ──┘                 ├── rx_demux ── q0..q19 @ 2 GHz
                                 └── rx_lvl E ─── 2 × rx_sampler ────────────────────┘
 bench I/Q 8 GHz ── rx_pi (Gray code) ── rx_c2c ── rx_div ── ck0 ck90 ck180 ck270 @ 4 GHz, ck2g @ 2 GHz
 rx_bias: 50 uA reference into every block's bias
```

## Results

Every figure here is from the schematic in ngspice on the ASAP7 models, from the run named
beside it. Nothing is drawn, so no figure comes from an extracted layout, and none comes
from the model, which does not exist yet.

| Figure | Result | Limit | Corner | From | Run |
|---|---|---|---|---|---|
| Bit errors, long channel, 40 mm, 8 dB at 8 GHz | 0 of 256 | 0 | tt | schematic | `make lane` (lane bench) |
| Smallest sub-eye height at the sampler inputs | 46 mV (T2 line) | at least 20 mV at ss | tt | schematic | `make lane` |
| Smallest sub-eye width at the sampler inputs | 0.34 UI (T2 line) | at least 0.30 UI at ss | tt | schematic | `make lane` |
| Energy per bit | 0.28 pJ (12.7 mA) | stretch, at most 0.6 pJ | tt | schematic | `make lane` |
| Input resistance per side, bias point and four levels | 37.0 to 62.2 ohm | 35 to 65 ohm | tt, ss, ff | schematic | `benches/rin.sp` |
| CTLE peaking at 8 GHz, high boost | 7.08 dB | at least 6 dB | ss | schematic | `benches/ctle.sp` |
| CTLE peaking at 8 GHz, low boost | −0.51 dB | at most 1.5 dB | ss | schematic | `benches/ctle.sp` |
| rx_cg outer over inner level | 2.99 to 3.00 | 2.85 to 3.15 (own row) | tt, ss, ff | schematic | `benches/rin.sp` |
| rx_div start states that never toggle | 0 of 32 | 0 (own row) | tt, ss, ff | schematic | `benches/blocks/rx_div_tb.sp` |
| Bit errors, long channel | 13 of 256 | 0 | ss | schematic | `signoff run`, lane bench |
| Smallest sub-eye height and width | 5.0 mV, 0.12 UI | 20 mV, 0.30 UI | ss | schematic | `signoff run`, lane bench |
| Bit errors, long channel | 0 of 256 | 0 | ff | schematic | `signoff run`, lane bench |
| Smallest sub-eye height and width | 66 mV, 0.54 UI | | ff | schematic | `signoff run`, lane bench |

The lane's tt figures come from one run of `python3 -m annexq.lane --corner tt` (38 CPU
minutes), and `signoff run` gave the same figures at tt within 0.1 mV. The slow corner does not
carry the pattern yet: its front end leaves a sub-eye of about 4 mV at the lock phase, and
the rows that it misses stand on `signoff/pending`. CI takes about 40 minutes, above the
30 minutes it aims at, because each corner's lane costs 30 to 40 CPU minutes and the three
corners run side by side. The lane found boost on, a lock phase 344 ps after each symbol leaves the driver,
line codes of +35, −1, −35 and +50 (T2, T1, T0, E), and interpolator code 42.
`doc/eye_tt.png` shows its three threshold lines about their sampling instants.

The lane compares 128 symbols (256 bits, every symbol of the 127-symbol pattern at least once)
after its lead-in. Such a short run proves no low error rate, and ngspice's devices are
silent in transient, so the errors column shows only that the lane carries the pattern.

Until the logic and the model exist, the lane bench finds its own codes. It runs the front
end on the pattern at both boosts and keeps the one with the larger opening, finds the
Mueller-Muller lock phase (where the first pre- and post-cursor balance) on the line's pulse
response, sets each line's DAC code from the levels at that phase through a DC table of
rx_lvl, measures the sampler's aperture, and picks the interpolator code whose ck0 edge lands
on the lock phase. The sampler trims stay at zero, since the lane has no mismatch. For the
same reason the rows that compare the model with the transistors stay pending.

## Running it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with the OSDI BSIM-CMG model | every simulation |
| ASAP7 models under `$PDK_ROOT/asap7/models` | devices |
| `signoff` | the project's sign-off, run by CI |
| Python 3.11 with the packages in `requirements.txt` | benches, measurement code, tests |

The main job is the transistor lane at tt on the long channel, which prints the errors, the
bits compared, the sub-eyes and the energy:

    make lane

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
| `make sweeps` | gm/ID, current density and capacitance tables of the kit's devices at every corner |
| `make channels` | the channel loss deck and `doc/channel_loss.png` |
| `make blocks` | every block bench in `benches/blocks/` at one corner |

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `rx_slice.sp`, which wires them with the wire loads between blocks |
| `benches/` | signoff decks (`rin.sp`, `ctle.sp`), block benches, the channels and the bench driver, the device sweeps, and the stand-ins |
| `model/annexq/` | the lane bench and the measurement code |
| `tests/` | pytest; `cases/` holds inputs we wrote |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, design notes and plots |

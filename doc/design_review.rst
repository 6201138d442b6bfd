Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the
specification and the architecture. They worked concrete cases through it and reported the
faults they could show. A second review of the architecture later added four cases (CR1 to
CR4). The
table keeps each case, how bad it was, what changed, and the test or run that covers it now.
Where that test belongs to a part that is not built yet, the row says so, and the part
stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - An error DAC that stops at about 155 mV pins dLev at full scale, because the top
       level at the line is 160 to 210 mV. The vote is then zero at every phase and the
       loop wanders, and T2 lands 20 to 30 mV low.
     - Line DACs of 7 bits (sign and 6), 4 mV a step at the line, about 252 mV of range.
       rx_ctle has 0 dB at DC.
     - rx_lvl is built with the 7-bit DAC. Its block bench (``benches/blocks/rx_lvl_tb.sp``)
       measures 4.04 mV a step and 254 mV of range at tt, and 239 mV at ss. The model
       bench that prints each line's code against full scale, and the logic case that
       must raise top_high, come with the model and the logic (not built yet).
   * - DR2
     - high
     - Offsets were lost between calibration and operation. cal shorted the CTLE
       outputs, so the CTLE's offset was never seen, and the threshold logic overwrote the
       offset codes that calibration had stored.
     - cal shorts the CTLE inputs. Each line has its own offset register, and each DAC
       code is offset plus threshold, saturated.
     - rx_ctle shorts its inputs on cal (``benches/ctle.sp`` prints the gain with cal set).
       The sampler bench with a whole line and a seed of large common offset, and the
       logic case with offsets on three lines, are not built yet.
   * - DR3
     - high
     - rx_cg biased at 2 mA a side nearly cuts off on a run of outer symbols, which put
       2.25 mA into a side. That side is no longer terminated, and the other side's tail
       drops into triode.
     - 3.5 mA a side, input common mode near 0.25 V, headroom checked at the common mode
       plus and minus the largest swing.
     - ``benches/rin.sp`` prints Rin per side at the bias point and at the DC current of
       each of the four levels, at every corner (row rin), with the tail and common-gate
       margins at each level.
   * - DR4
     - high
     - A binary PI code flips up to six bits at once, so with skew between the bits the
       edge jumps by up to half a UI or a runt reaches the divider.
     - The code is sent Gray-coded and decoded inside rx_pi into a quadrant and
       thermometer weights, so one step switches one unit cell.
     - rx_pi decodes a Gray code inside. The pi bench with one-code steps while clocking,
       and the logic assertion on successive codes, are not built yet.
   * - DR5
     - high
     - A one-code proportional step on votes six words old gives a limit cycle of about
       plus or minus 6.5 codes, and the width budget counted dither on one side only.
     - A proportional step of 3/8 code into a phase accumulator, at most 3 words of
       latency, and the lock spread taken from the loop copy's code histogram.
     - Model and logic benches, not built yet.
   * - DR6
     - medium
     - Stepping the error threshold to read the eye took away most of the vote's gain,
       so the proportional path random-walked over a 256-word scan step.
     - Scan windows of at most 64 words, holding the proportional path and dLev, with a
       relock between windows.
     - Logic bench at 200 ppm, not built yet.
   * - DR7
     - medium
     - The CPU budget left out the lane's lead-in, the sampler sweeps and the faults.
     - Lead-in counted, trips found by bisection, circuit faults aimed at short benches.
     - The lane prints the CPU seconds of each corner (``cpu_s``), and CI prints its own
       time.
   * - CR1
     - high
     - cal shorts the CTLE inputs, so rx_cg's offset stays outside the trim. A 2-sigma
       rx_cg offset of 16 mV moves T0 by 5/3 of it, 27 mV, more than half of a 40 mV
       sub-eye. The sampler bench leaves rx_cg out and the lane has no mismatch, so every
       row passes.
     - The error line also measures the bottom level, and T2, T1 and T0 are placed from
       both levels. A mismatch bench that includes rx_cg.
     - Not built yet (logic and sampler bench); listed on ``signoff/pending``.
   * - CR2
     - high
     - rx_dlev keeps adapting after lock, and T2 follows it through a binary code. A
       toggle between 31 and 32 switches all six magnitude bits, which arrive tens of
       picoseconds apart, so the DAC passes through codes up to 128 mV away while data
       runs.
     - Gray-coded threshold codes decoded into unit cells, as in rx_pi, and a bench that
       steps 31 and 32 both ways with data running.
     - Still open. rx_lvl is binary-weighted today, and the lane holds its codes static.
       Listed on ``signoff/pending``.
   * - CR3
     - high
     - A ring of four TSPC latches in which every input cycle swaps two nodes powers up
       dead in half its states (q1 to q4 equal to 1010), and rx_div has no reset port.
     - The divide-by-two loop is closed around two latches and the other two follow.
     - rx_div is built that way. ``benches/blocks/rx_div_tb.sp`` starts it from each of 32
       states of its latches and ck2g's stage and prints ``dead_states``, held to 0 at every
       corner by the project's row div_dead_states.
   * - CR4
     - high
     - A PMOS bleed carrying more than 1.75 mA of rx_cg's 3.5 mA leaves the load with
       negative current on an outer level, so the bleed leaves saturation and the outer
       level is compressed.
     - No bleed. The load resistor carries the whole tail current.
     - rx_cg has no bleed. ``benches/rin.sp`` prints the differential output at all four
       levels at every corner, and the project's row cg_level_ratio holds the outer level
       at 2.85 to 3.15 times the inner one (2.99 to 3.00 today).

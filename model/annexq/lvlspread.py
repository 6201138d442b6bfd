"""rx_lvl's DAC step and offset over seeded mismatch, one instance a seed (bench lvl_spread).

Each seed draws delvtrand for every transistor of one rx_lvl and sweeps its input at codes -48, 0
and +48. The step is the input threshold's rise from code -48 to +48 over 96 codes, times the
gain at code 0's threshold, so it is in mV at the line, as the lvl bench gives it."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from annexq import spice
from annexq.samplerbench import BenchError, flatten, read_cells, with_mismatch

SEEDS = 16
# At ss some seeds' lines no longer cross zero at code 63 within the sweep, and T2's and E's codes
# stay below 48 on the project's channels.
END = 48
CODES = (-END, 0, END)
SWEEP_V = 0.5
# a threshold read outside the sweep means the measure failed and kept this
UNSET = 99.0


def tag(code):
    return f"m{-code}" if code < 0 else f"p{code}"


def lvl_elements(cells):
    """One rx_lvl with its code pins on sources and ck parked low, so the code latches are transparent."""
    nodes = ["inp", "inn", "outp", "outn", *[f"d{bit}" for bit in range(6, -1, -1)], "ck", "ib", "vdd", "vss"]
    return flatten(cells, "rx_lvl", "lvl", nodes)


def control_lines(vdd):
    """DC sweeps at each code, each threshold and the gain at code 0's threshold echoed as figures."""
    lines = [".control"]
    for code in CODES:
        sign = 1 if code > 0 else 0
        magnitude = abs(code)
        bits = {6: sign, **{bit: (magnitude >> bit) & 1 for bit in range(6)}}
        lines += [f"alter vd{bit} dc = {value * vdd:g}" for bit, value in bits.items()]
        name = tag(code)
        lines += [f"let th_{name} = {UNSET:g}",
                  f"dc vdif -{SWEEP_V:g} {SWEEP_V:g} 1m",
                  "let line = v(outp)-v(outn)",
                  f"meas dc th_{name} when line=0",
                  f"let th_{name}_mv = th_{name}*1000",
                  f"echo \"th_{name}_mv = $&th_{name}_mv\""]
        if code == 0:
            lines += ["let slope = deriv(line)",
                      "let gain_p0 = 0",
                      "meas dc gain_p0 find slope when line=0",
                      "echo \"gain_p0 = $&gain_p0\""]
    return lines + [".endc"]


def deck_text(header, elements, seed, vdd):
    vcm = 0.55 + 1.43 * (vdd - 0.70)
    lines = [f"* rx_lvl step over seeded mismatch, seed {seed}", f".include {header}",
             *with_mismatch(elements, seed),
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", "Iib 0 ib 25u", "Vck ck 0 0",
             # CTLE output common mode, followed on vdd, and the differential input about it
             f"Vcm cm 0 {vcm:.4f}", "Vdif dif 0 0", "Ep inp cm dif 0 0.5", "En inn cm dif 0 -0.5",
             *[f"Vd{bit} d{bit} 0 0" for bit in range(7)],
             *control_lines(vdd), ".end"]
    return "\n".join(lines) + "\n"


def seed_figures(found, seed):
    """Thresholds (V, input), gain, step and offset (V, at the line) of one seed's run."""
    names = [f"th_{tag(code)}_mv" for code in CODES] + ["gain_p0"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"seed {seed}: ngspice printed no {', '.join(missing)}")
    thresholds = {code: found[f"th_{tag(code)}_mv"] * 1e-3 for code in CODES}
    if any(abs(value) >= SWEEP_V for value in thresholds.values()):
        raise BenchError(f"seed {seed}: a threshold lies outside the sweep: {thresholds}")
    gain = found["gain_p0"]
    if not 0.3 < gain < 1.5:
        raise BenchError(f"seed {seed}: gain {gain:g} at code 0, not a follower's")
    if not thresholds[-END] < thresholds[0] < thresholds[END]:
        raise BenchError(f"seed {seed}: thresholds do not rise with the code: {thresholds}")
    step = (thresholds[END] - thresholds[-END]) / (2 * END) * gain
    return {"thresholds": thresholds, "gain": gain, "step": step, "offset": thresholds[0] * gain}


def summary(results):
    """Mean and sigma of the step and of the offset over the seeds, with the extremes of the step."""
    steps = np.array([result["step"] for result in results])
    offsets = np.array([result["offset"] for result in results])
    if steps.size < 2:
        raise BenchError("the spread needs two seeds or more")
    mean, sigma = steps.mean(), steps.std(ddof=1)
    return {"step_mean_mv": mean * 1e3, "step_sigma_mv": sigma * 1e3, "step_sigma_pct": 100 * sigma / mean,
            "step_low_pct": 100 * (steps.min() / mean - 1), "step_high_pct": 100 * (steps.max() / mean - 1),
            "offset_mean_mv": offsets.mean() * 1e3, "offset_sigma_mv": offsets.std(ddof=1) * 1e3}


def run_seed(seed, header, elements, vdd, workdir):
    found, _ = spice.run(deck_text(header, elements, seed, vdd), workdir / f"seed{seed}", "lvl_spread",
                         rank=spice.BULK)
    return seed_figures(found, seed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=SEEDS, help="fewer seeds, for a short look")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist):
            raise BenchError("no $SIGNOFF_HEADER or $SIGNOFF_NETLIST: run this through "
                             "`signoff sim signoff/lane.toml lvl_spread --corner C`")
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        elements = lvl_elements(read_cells(Path(netlist).read_text()))
        seeds = range(1, args.seeds + 1)
        results = spice.side_by_side(lambda seed=seed: run_seed(seed, header, elements, vdd, workdir)
                                     for seed in seeds)
        figures = summary(results)
    except (BenchError, spice.SpiceError, KeyError, ValueError, OSError) as error:
        print(f"lvl spread bench failed: {error}", file=sys.stderr)
        return 1
    for seed, result in zip(seeds, results):
        print(f"seed {seed:2d}  step {result['step'] * 1e3:.3f} mV  gain {result['gain']:.3f}  "
              f"offset {result['offset'] * 1e3:+6.1f} mV  thresholds "
              + " ".join(f"{code:+d}: {value * 1e3:+7.1f} mV" for code, value in result["thresholds"].items()),
              flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seeds = {len(results)}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {time.process_time() - started + used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Command benches: trim the part at 27 C, 1.2 V and rate 0, then run one deck.

Every bench judges a trimmed part, so the production trim runs first on
the same process, passive corner and mismatch sample, and its code is
applied to the deck, which then runs at the point's own rate. Usage:
python3 -m coclite.bench NAME
"""

import sys

from . import eye, model_bench, part, prbs, response, spice, trim
from .part import code_params, production_trim
from .rates import PRODUCTION

BIT_TIME = PRODUCTION.bit_time
DATA_BITS = 2 * prbs.PRBS7_PERIOD
LEAD_BITS = prbs.LEAD_BITS


def run_trim(point, code):
    held = part.measure_codes(point, dict.fromkeys((code, trim.MID_CODE)), (), "trim_held")
    print(f"zt_kohm = {held[code] / 1e3:.5f}")
    print(f"zt_untrimmed_kohm = {held[trim.MID_CODE] / 1e3:.5f}")
    print(f"code = {code}")


def run_deck(point, name, code):
    found, _ = spice.run(spice.deck(name, point, code_params(code)), point.folder, name)
    return found


def run_ac(point, code):
    found = run_deck(point, "ac", code)
    freq, real, imag = spice.read_table(point.folder / "ac.txt", 3)
    gain = [complex(r, i) for r, i in zip(real, imag)]
    reference = response.magnitude_at(freq, gain, 50e6)
    print(f"zt_midband_kohm = {reference / 1e3:.4f}")
    bandwidth = response.bandwidth(freq, gain, 50e6)
    if bandwidth is None:
        raise response.ResponseError("ac: no -3 dB point inside the sweep")
    print(f"bw_mhz = {bandwidth / 1e6:.2f}")
    return found


def eye_deck(rate):
    return "eye" if rate.pin == 0 else f"eye_rate{rate.pin}"


def run_eye(point, code):
    rate = point.rate
    run_deck(point, eye_deck(rate), code)
    time, signal = spice.read_table(point.folder / "eye.txt", 2)
    bits = prbs.prbs7(DATA_BITS)
    figures = eye.measure_eye(time, signal, bits, rate.bit_time, LEAD_BITS * rate.bit_time)
    print(f"height_mv = {figures['height'] * 1e3:.2f}")
    print(f"jitter_ui = {figures['jitter']:.4f}")
    print(f"bit_errors = {figures['bit_errors']}")
    print(f"latency_bits = {figures['latency']}")
    print(f"compared_bits = {figures['compared']}")


def run_tia_loop(point, code):
    run_deck(point, "tia_loop", code)
    freq, main_re, main_im, _, replica_re, replica_im = spice.read_table(
        point.folder / "tia_loop.txt", 6)
    loops = {"main": [complex(r, i) for r, i in zip(main_re, main_im)],
             "replica": [complex(r, i) for r, i in zip(replica_re, replica_im)]}
    margins, worst = response.loop_margins(freq, loops)
    for label, margin in margins.items():
        print(f"pm_{label}_deg = {margin:.2f}")
    print(f"pm_deg = {worst:.2f}")


def settling_time(time, value, final, start, tolerance=0.01):
    """Time after start until value stays within tolerance of final; None if never."""
    band = tolerance * abs(final)
    outside = [t for t, v in zip(time, value) if t >= start and abs(v - final) > band]
    if not outside:
        return 0.0
    if outside[-1] >= time[-1]:
        return None
    return outside[-1] - start


def run_dcoc_loop(point, code):
    found = run_deck(point, "dcoc_loop", code)
    freq, loop_re, loop_im = spice.read_table(point.folder / "dcoc_return.txt", 3)
    loop_gain = [complex(r, i) for r, i in zip(loop_re, loop_im)]
    _, margin = response.loop_margins(freq, {"offset": loop_gain})
    print(f"pm_deg = {margin:.2f}")

    freq, chain_re, chain_im = spice.read_table(point.folder / "dcoc_chain.txt", 3)
    corner = response.low_corner(freq, [complex(r, i) for r, i in zip(chain_re, chain_im)], 50e6)
    if corner is None:
        raise response.ResponseError("dcoc_loop: no low-frequency corner inside the sweep")
    print(f"corner_khz = {corner / 1e3:.3f}")

    final = found.get("vint_settled")
    release = found.get("release_s")
    if final is None or release is None:
        raise spice.SimulationError("dcoc_loop: vint_settled or release_s was not printed")
    times = []
    for label, start in (("test", release), ("high", 0.0)):
        time, value = spice.read_table(point.folder / f"dcoc_acquire_{label}.txt", 2)
        settled = settling_time(time, value, final, start)
        if settled is None:
            raise response.ResponseError(
                f"dcoc_loop: the acquisition from {label} did not settle to 1% inside the run")
        print(f"acquire_{label}_us = {settled * 1e6:.3f}")
        times.append(settled)
    print(f"acquire_us = {max(times) * 1e6:.3f}")


RUNNERS = {
    "ac": run_ac,
    "model": model_bench.run_model,
    "eye": run_eye,
    "tia_loop": run_tia_loop,
    "dcoc_loop": run_dcoc_loop,
    "trim": run_trim,
}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m coclite.bench NAME", file=sys.stderr)
        return 2
    name = argv[1]
    try:
        point = spice.Point()
        code = production_trim(point)
        print(f"trim_code = {code}")
        runner = RUNNERS.get(name)
        if runner:
            runner(point, code)
        else:
            run_deck(point, name, code)
            for line in (point.folder / f"{name}.log").read_text().splitlines():
                if spice.FIGURE.match(line):
                    print(line.strip())
    except (spice.SimulationError, eye.EyeError, response.ResponseError,
            trim.TrimError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

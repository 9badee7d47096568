"""Command benches: trim the part at 27 C, 1.2 V and rate 0, then run one deck.

Every bench judges a trimmed part, so the production trim runs first on
the same process, passive corner and mismatch sample, and its code is
applied to the deck, which then runs at the point's own rate. Usage:
python3 -m coclite.bench NAME
"""

import sys

import numpy as np

from . import eye, headroom, model_bench, part, prbs, response, spice, toggle, trim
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


def run_deck(point, name, code, extra=()):
    found, _ = spice.run(spice.deck(name, point, code_params(code) + list(extra)),
                         point.folder, name)
    return found


def starting_point(point, code):
    """.nodeset lines from the receiver's operating point at the point's mean light.

    A transient bench's own operating point can fail to converge where this
    one, with the light as a plain DC source, does; started from it, the
    bench's op converges in a few iterations.
    """
    run_deck(point, "operating_point", code)
    return spice.nodeset_lines(spice.node_voltages(point.folder / "operating_point.txt"))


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
    for name, value in stage_gains(point.folder / "ac_stages.txt", freq, gain).items():
        print(f"{name} = {value:.4f}")
    return found


def stage_gains(path, freq, chain, at=50e6):
    """Mid-band TIA transimpedance (kOhm) and the gain of each stage after it."""
    columns = spice.read_table(path, 9)
    if not all(np.allclose(columns[0], columns[index]) for index in (3, 6)) \
            or not np.allclose(columns[0], freq):
        raise spice.SimulationError(f"{path.name}: the stages were swept unlike the chain")
    levels = [response.magnitude_at(freq, [complex(r, i) for r, i in zip(real, imag)], at)
              for real, imag in (columns[1:3], columns[4:6], columns[7:9])]
    levels.append(response.magnitude_at(freq, chain, at))
    tia, la1, la2, out = levels
    return {"zt_tia_kohm": tia / 1e3, "gain_la1": la1 / tia, "gain_la2": la2 / la1,
            "gain_buffer": out / la2, "gain_after_tia": out / tia}


def run_noise(point, code):
    run_deck(point, "noise", code)
    print(f"in_rms_na = {model_bench.chain_noise(point.folder, point.rate) * 1e9:.3f}")


def eye_deck(rate):
    return "eye" if rate.pin == 0 else f"eye_rate{rate.pin}"


def read_outputs(path):
    """Time, difference, outp and outn of an eye run, written on one time axis."""
    columns = spice.read_table(path, 6)
    if not all(np.array_equal(columns[0], columns[index]) for index in (2, 4)):
        raise spice.SimulationError(f"{path.name}: the outputs lie on different time axes")
    time, difference, positive, negative = columns[0], columns[1], columns[3], columns[5]
    if not np.allclose(difference, np.subtract(positive, negative), rtol=0, atol=1e-6):
        raise spice.SimulationError(f"{path.name}: the difference is not outp - outn")
    return time, difference, positive, negative


# The offset bench's op and ac each solve an operating point; their stage currents
# must agree to this fraction, or the offset divides one state's output by another's gain.
OFFSET_STATE_TOLERANCE = 0.01


def run_offset(point, code):
    found = run_deck(point, "offset", code, starting_point(point, code))
    ratio = found.get("ac_op_current_ratio")
    if ratio is None or not abs(ratio - 1.0) <= OFFSET_STATE_TOLERANCE:
        raise spice.SimulationError(f"offset: the ac's operating point is not the op's "
                                    f"(stage currents in the ratio {ratio})")
    for name in ("ioffset_ua", "offset_signed_ua", "vint_v", "vint_margin_mv"):
        if name not in found:
            raise spice.SimulationError(f"offset: the deck printed no {name}")
        print(f"{name} = {found[name]:.6g}")


def run_eye(point, code):
    rate = point.rate
    run_deck(point, eye_deck(rate), code, starting_point(point, code))
    time, signal, positive, negative = read_outputs(point.folder / "eye.txt")
    bits = prbs.prbs7(DATA_BITS)
    start = LEAD_BITS * rate.bit_time
    figures = eye.measure_eye(time, signal, bits, rate.bit_time, start)
    print(f"height_mv = {figures['height'] * 1e3:.2f}")
    print(f"jitter_ui = {figures['jitter']:.4f}")
    print(f"bit_errors = {figures['bit_errors']}")
    print(f"latency_bits = {figures['latency']}")
    print(f"compared_bits = {figures['compared']}")

    swing = eye.flat_top(time, positive, negative, bits[:figures["compared"]], rate.bit_time,
                         start, figures["phase"], figures["latency"])
    print(f"swing_outp_mv = {swing['swing_positive'] * 1e3:.2f}")
    print(f"swing_outn_mv = {swing['swing_negative'] * 1e3:.2f}")
    print(f"high_outp_mv = {swing['positive_one'] * 1e3:.2f}")
    print(f"low_outp_mv = {swing['positive_zero'] * 1e3:.2f}")
    print(f"high_outn_mv = {swing['negative_zero'] * 1e3:.2f}")
    print(f"low_outn_mv = {swing['negative_one'] * 1e3:.2f}")
    # signoff judges every value printed under one name, so the swing rows see both sides
    for side in ("swing_positive", "swing_negative"):
        print(f"swing_mv = {swing[side] * 1e3:.2f}")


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


SWITCH_DELAY = 20e-6


def sink_transconductance(gm, gmb, ids, source_voltage):
    """Drain current per volt of gate of the offset sink with its source resistor."""
    if not ids > 0 or not source_voltage > 0 or not gm > 0:
        raise response.ResponseError("the offset sink carries no current")
    resistance = source_voltage / ids
    return gm / (1 + (gm + gmb) * resistance)


def switch_errors(found, time, la2, vint, delay=SWITCH_DELAY):
    """Input-referred errors of LA2 and the integrator a delay after each rate toggle.

    LA2's differential output is compared with its settled value at the new
    rate and divided by the mid-band gain from iin; the integrator is compared
    likewise and multiplied by the sink's transconductance. Returns amperes
    and the raw deviations in volts, keyed up (0 to 1) and down (1 to 0).
    """
    names = ("rise_s", "fall_s") + tuple(
        f"{name}_{rate}" for rate in (0, 1)
        for name in ("la2_settled", "vint_settled", "la2_gain", "sink_gm", "sink_gmb",
                     "sink_ids", "sink_source"))
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError("rate_switch: " + ", ".join(missing) + " not printed")
    time = np.asarray(time, dtype=float)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise spice.SimulationError("rate_switch: the transient has no rising time axis")
    errors, deviations = {}, {}
    for label, start, rate in (("up", found["rise_s"], 1), ("down", found["fall_s"], 0)):
        at = start + delay
        if not time[0] <= at <= time[-1]:
            raise spice.SimulationError(f"rate_switch: the run ends before {at * 1e6:g} us")
        gain = found[f"la2_gain_{rate}"]
        if not gain > 0:
            raise response.ResponseError(f"rate_switch: no gain from iin to LA2 at rate {rate}")
        sink = sink_transconductance(*(found[f"sink_{name}_{rate}"]
                                       for name in ("gm", "gmb", "ids", "source")))
        la2_off = float(np.interp(at, time, la2)) - found[f"la2_settled_{rate}"]
        vint_off = float(np.interp(at, time, vint)) - found[f"vint_settled_{rate}"]
        deviations[f"la2_{label}"], deviations[f"vint_{label}"] = la2_off, vint_off
        errors[f"la2_{label}"] = abs(la2_off) / gain
        errors[f"vint_{label}"] = abs(vint_off) * sink
    return errors, deviations


def run_rate_switch(point, code):
    found = run_deck(point, "rate_switch", code)
    time, la2, _, vint = spice.read_table(point.folder / "rate_switch.txt", 4)
    errors, deviations = switch_errors(found, time, la2, vint)
    for name, value in deviations.items():
        print(f"{name}_mv = {value * 1e3:.4f}")
    for name, value in errors.items():
        print(f"error_{name}_ua = {value * 1e6:.4f}")
    print(f"error_ua = {max(errors.values()) * 1e6:.4f}")


def run_rate_toggle(point, code):
    toggle.run_rate_toggle(point, code, starting_point(point, code))


def start_up(time, vint, idd, stop):
    """Settling time of the integrator after a supply ramp, its final level and the final current."""
    time = np.asarray(time, dtype=float)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise spice.SimulationError("startup: the transient has no rising time axis")
    if not abs(time[-1] - stop) <= 1e-3 * stop:
        raise spice.SimulationError(f"startup: the run ends at {time[-1]:g} s, not {stop:g} s")
    final = float(vint[-1])
    settled = settling_time(time, vint, final, 0.0)
    if settled is None or settled > 0.8 * stop:
        raise response.ResponseError("startup: the offset loop had not settled before the last fifth")
    if not idd[-1] > 0:
        raise response.ResponseError("startup: the receiver draws no current at the end")
    return settled, final, float(idd[-1])


def run_startup(point, code):
    found = run_deck(point, "startup", code)
    if "stop_s" not in found:
        raise spice.SimulationError("startup: stop_s was not printed")
    time, vint, _, la2, _, idd = spice.read_table(point.folder / "startup.txt", 6)
    settled, final, current = start_up(time, vint, idd, found["stop_s"])
    print(f"settle_us = {settled * 1e6:.3f}")
    print(f"vint_final_v = {final:.5f}")
    print(f"la2_final_mv = {la2[-1] * 1e3:.4f}")
    print(f"idd_final_ma = {current * 1e3:.4f}")


SUPPLY_POINTS = (1e6, 10e6, 100e6)


def supply_rejection(path):
    """Frequency and input-referred supply rejection (A/V) at rate 0 and rate 1."""
    freq, rate_0, freq_again, rate_1 = (np.array(column) for column in spice.read_table(path, 4))
    if not np.allclose(freq, freq_again):
        raise spice.SimulationError(f"{path.name}: the two rates were swept differently")
    if np.any(rate_0 <= 0) or np.any(rate_1 <= 0):
        raise response.ResponseError(f"{path.name}: a rejection that is not positive")
    return freq, rate_0, rate_1


def run_supply(point, code):
    run_deck(point, "supply", code)
    freq, *rejection = supply_rejection(point.folder / "supply_rejection.txt")
    for pin, values in enumerate(rejection):
        for at in SUPPLY_POINTS:
            value = response.magnitude_at(freq, values, at)
            print(f"supply_rate{pin}_{at / 1e6:g}mhz_na_per_v = {value * 1e9:.3f}")


RUNNERS = {
    "ac": run_ac,
    "offset": run_offset,
    "noise": run_noise,
    "model": model_bench.run_model,
    "eye": run_eye,
    "tia_loop": run_tia_loop,
    "dcoc_loop": run_dcoc_loop,
    "trim": run_trim,
    "rate_switch": run_rate_switch,
    "supply": run_supply,
    "startup": run_startup,
    "rate_toggle": run_rate_toggle,
    "tail_headroom": headroom.run_tail_headroom,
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

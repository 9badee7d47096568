"""The part under test: its trim code, and the production trim that picks it."""

from . import spice, trim

# The trim runs at 27 C, 1.2 V and rate 0 whatever the point, so these come after its header.
TRIM_POINT = (".temp 27", ".param vdd=1.2", ".param rate=0")
TABLE_CODES = tuple(range(1 << trim.CODE_BITS))


def code_params(code):
    bits = trim.code_bits(code)
    return [".param " + " ".join(f"bit{index}={bit}" for index, bit in enumerate(bits)),
            f".param trim_code={code}"]


def control_lines(codes):
    """Control lines that measure the test voltages of each code in one run."""
    lines = [".control"]
    for code in codes:
        lines += [f"alter vtrim{index} dc = {bit}*supply"
                  for index, bit in enumerate(trim.code_bits(code))]
        for level in ("low", "high"):
            lines += [f"alter iph dc = itest_{level}", "op",
                      f"let vtest_{level}_{code} = v(atestp) - v(atestn)",
                      f'echo "vtest_{level}_{code} = $&vtest_{level}_{code}"']
        lines.append("destroy all")
    lines.append(".endc")
    return lines


def transimpedances(found, codes, name):
    """Transimpedance of each code from the printed test voltages."""
    table = {}
    for code in codes:
        try:
            low, high = found[f"vtest_low_{code}"], found[f"vtest_high_{code}"]
        except KeyError as missing:
            raise spice.SimulationError(f"{name}: {missing.args[0]} was not printed") from None
        table[code] = trim.transimpedance(low, high)
    return table


def measure_codes(point, codes, extra, name):
    """Transimpedance of several codes from the two-current test, in one ngspice run."""
    codes = list(codes)
    if not codes:
        raise trim.TrimError("no code to measure")
    low, high = trim.TEST_CURRENTS
    lines = code_params(codes[0]) + [f".param itest_low={low} itest_high={high}", *extra]
    found, _ = spice.run(spice.deck("trim", point, lines + control_lines(codes)), point.folder, name)
    return transimpedances(found, codes, name)


def production_trim(point):
    """Code picked at the trim point for this part, from one table of every code."""
    table = measure_codes(point, TABLE_CODES, TRIM_POINT, "trim_table")
    return trim.search(table.__getitem__)

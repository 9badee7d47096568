"""The part under test: its trim code, and the production trim that picks it."""

import re

from . import spice, trim

# The trim runs at 27 C, 1.2 V and rate 0 whatever the point, so these come after its header.
TRIM_POINT = (".temp 27", ".param vdd=1.2", ".param rate=0")
MEASURED = re.compile(r"^vtest_low_(\d+)$")


def code_params(code):
    bits = trim.code_bits(code)
    return [".param " + " ".join(f"bit{index}={bit}" for index, bit in enumerate(bits)),
            f".param trim_code={code}"]


def measure_lines(bits=trim.CODE_BITS):
    """Control lines that set the trim pins to the vector trial and print its test voltages.

    Every vector that outlives an op is kept in the const plot, because a
    vector made after an op lands in that op's plot and the next op hides it.
    """
    lines = [f"let bit{bit} = floor(trial / {1 << bit}) - 2 * floor(trial / {2 << bit})"
             for bit in range(bits)]
    lines += [f"alter vtrim{bit} dc = bit{bit} * supply" for bit in range(bits)]
    lines.append('set trial_text = "$&trial"')
    for level in ("low", "high"):
        lines += [f"alter iph dc = itest_{level}", "op",
                  "let vtest = v(atestp) - v(atestn)",
                  f'set {level}_text = "$&vtest"',
                  f'echo "vtest_{level}_$trial_text = $&vtest"',
                  "setplot const"]
    lines.append("let zt = -($high_text - $low_text) / (itest_high - itest_low)")
    return lines


def control_lines(codes):
    """A control block that measures the given codes."""
    lines = [".control"]
    for code in codes:
        trim.code_bits(code)
        lines += [f"let trial = {code}", *measure_lines()]
    return lines + [".endc"]


def search_lines(target=trim.TARGET_OHM, bits=trim.CODE_BITS):
    """A control block that runs the successive approximation of trim.search in ngspice.

    It measures only the codes that the search visits, and prints the code
    it reached as approximation_code; the nearer-neighbour choice is left to
    trim.search. That needs the reached code and the next one up, and the
    search has measured both: the next one up is the trial that was refused
    at the lowest bit still clear. Only code 0, when no bit was kept, is
    measured after the search.
    """
    return [".control", f"let target = {target:g}", "let code = 0", f"let step = {1 << (bits - 1)}",
            "while step >= 1", "let trial = code + step", *measure_lines(bits),
            "if zt >= target", "let code = trial", "end", "let step = step / 2", "end",
            "if code < 0.5", "let trial = 0", *measure_lines(bits), "end",
            'echo "approximation_code = $&code"', ".endc"]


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


def trim_deck(point, control, extra, name):
    low, high = trim.TEST_CURRENTS
    lines = code_params(0) + [f".param itest_low={low} itest_high={high}", *extra]
    found, _ = spice.run(spice.deck("trim", point, lines + control), point.folder, name)
    return found


def measure_codes(point, codes, extra, name):
    """Transimpedance of several codes from the two-current test, in one ngspice run."""
    codes = list(codes)
    if not codes:
        raise trim.TrimError("no code to measure")
    return transimpedances(trim_deck(point, control_lines(codes), extra, name), codes, name)


def searched_code(found, name):
    """The code that trim.search picks from the codes the deck measured.

    The deck's own search must have measured every code that trim.search
    asks for and must agree with it; anything else fails the trim.
    """
    measured = sorted(int(match.group(1)) for match in map(MEASURED.match, found) if match)
    table = transimpedances(found, measured, name)

    def lookup(code):
        if code not in table:
            raise spice.SimulationError(f"{name}: the deck did not measure code {code}")
        return table[code]

    code = trim.search(lookup)
    reached = found.get("approximation_code")
    if reached is None or code not in (reached, reached + 1):
        raise spice.SimulationError(f"{name}: the deck's search reached code {reached}, "
                                    f"which trim.search does not end beside ({code})")
    return code


TRIM_SEARCH = "trim_search"


def production_trim(point):
    """Code picked at the trim point for this part, in one ngspice run."""
    return searched_code(trim_deck(point, search_lines(), TRIM_POINT, TRIM_SEARCH), TRIM_SEARCH)


def trimmed_transimpedance(point, code):
    """Transimpedance that the production trim of this point measured at code."""
    path = point.folder / f"{TRIM_SEARCH}.log"
    if not path.is_file():
        raise spice.SimulationError(f"{path.name} was not written; the trim did not run")
    return transimpedances(spice.figures(path.read_text()), [code], TRIM_SEARCH)[code]

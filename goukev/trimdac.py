from goukev.runlog import BenchError, figure, main, records

CODES = 32
NOMINAL = 0b10000


def differences(rows):
    """IOUTP - IOUTN in A, indexed by code, from rows with code, ioutp_a and ioutn_a."""
    by_code = {}
    for row in rows:
        if not {"code", "ioutp_a", "ioutn_a"} <= set(row):
            raise BenchError(f"a code line lacks a field: {row}")
        code = row["code"]
        if code != int(code) or not 0 <= code < CODES:
            raise BenchError(f"no such code: {code}")
        if int(code) in by_code:
            raise BenchError(f"code {int(code):05b} read twice")
        by_code[int(code)] = row["ioutp_a"] - row["ioutn_a"]
    missing = [f"{code:05b}" for code in range(CODES) if code not in by_code]
    if missing:
        raise BenchError(f"codes missing: {' '.join(missing)}")
    return [by_code[code] for code in range(CODES)]


def steps(values):
    return [high - low for low, high in zip(values, values[1:])]


def lsb(values):
    """Mean step; negative when the difference falls as the code rises."""
    step = (values[-1] - values[0]) / (len(values) - 1)
    if step == 0:
        raise BenchError("the difference does not move with the code")
    return step


def dnl_lsb(values):
    step = lsb(values)
    return max(abs(each - step) for each in steps(values)) / abs(step)


def nonmonotonic_steps(values):
    """Steps that do not raise the difference, which must rise with the code."""
    return sum(1 for each in steps(values) if each <= 0)


def zero_code_lsb(values):
    return values[NOMINAL] / lsb(values)


def check_state(rows, supplies):
    """The comparator must hold HIT low at every code."""
    if len(supplies) != 1:
        raise BenchError(f"expected one supply line, read {len(supplies)}")
    if any("hit_v" not in row for row in rows):
        raise BenchError("a code line lacks HIT")
    high = [row["code"] for row in rows if row["hit_v"] > 0.5 * supplies[0]["vdd_v"]]
    if high:
        raise BenchError(f"HIT left its low state at {len(high)} codes")


def measure(text):
    rows = records(text, "trim")
    check_state(rows, records(text, "supply"))
    values = differences(rows)
    figure("lsb_na", lsb(values) * 1e9)
    figure("dnl_lsb", dnl_lsb(values))
    figure("nonmonotonic_steps", nonmonotonic_steps(values))
    figure("zero_code_lsb", zero_code_lsb(values))


if __name__ == "__main__":
    main(measure)

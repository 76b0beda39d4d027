from goukev.runlog import BenchError, figure, main, records


def residual_pct(residual_v, full_scale_v):
    """Largest deviation from the idle baseline after a full-scale pulse, in percent of full scale."""
    if full_scale_v <= 0:
        raise BenchError(f"full scale {full_scale_v} V is not positive")
    return 100 * abs(residual_v) / full_scale_v


def reading_error_pct(alone_v, after_v):
    """Error of a pulse read from the idle baseline behind a full-scale one, against the same pulse alone."""
    if alone_v <= 0:
        raise BenchError(f"the pulse alone reads {alone_v} V")
    return 100 * abs(after_v - alone_v) / alone_v


def measure(text):
    alone = {row["leak_na"]: row["peak_v"] for row in records(text, "alone")}
    full = {row["leak_na"]: row for row in records(text, "full")}
    pair = {row["leak_na"]: row["reading_v"] for row in records(text, "pair")}
    if not alone or set(alone) != set(full) or set(alone) != set(pair) or set(alone) != {0.0, 2.0}:
        raise BenchError("expected 'alone', 'full' and 'pair' lines at 0 and 2 nA")
    residuals = [residual_pct(full[leak]["residual_v"], full[leak]["fs_v"]) for leak in alone]
    readings = [reading_error_pct(alone[leak], pair[leak]) for leak in alone]
    figure("residual_pct", max(residuals))
    figure("reading_err_pct", max(readings))


if __name__ == "__main__":
    main(measure)

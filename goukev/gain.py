from goukev.runlog import BenchError, figure, main, records


def slope_uv_per_ke(charge_low_e, peak_low_v, charge_high_e, peak_high_v):
    """Gain between two charges, in uV per 1,000 e-."""
    if charge_high_e <= charge_low_e:
        raise BenchError("the charges must rise")
    slope = (peak_high_v - peak_low_v) / (charge_high_e - charge_low_e)
    if slope <= 0:
        raise BenchError(f"the peak does not grow with charge ({peak_low_v} V, {peak_high_v} V)")
    return slope * 1e6 * 1e3


def measure(text):
    points = sorted(records(text, "point"), key=lambda point: point["q_e"])
    if len(points) != 2:
        raise BenchError(f"expected two charges, read {len(points)}")
    low, high = points
    figure("slope_uv_per_ke", slope_uv_per_ke(low["q_e"], low["peak_v"], high["q_e"], high["peak_v"]))


if __name__ == "__main__":
    main(measure)

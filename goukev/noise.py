from goukev.runlog import BenchError, figure, main, records


def enc_e(noise_v_rms, peak_v, charge_e):
    """Equivalent noise charge: output rms noise over the peak gain per electron."""
    if noise_v_rms <= 0 or peak_v <= 0 or charge_e <= 0:
        raise BenchError(f"noise {noise_v_rms} V, peak {peak_v} V and charge {charge_e} e- must be positive")
    return noise_v_rms * charge_e / peak_v


def measure(text):
    gains = records(text, "gain")
    noises = {row["leak_na"]: row["noise_v"] for row in records(text, "noise")}
    if len(gains) != 1 or set(noises) != {0.0, 1.0}:
        raise BenchError("expected one gain line and noise lines at 0 and 1 nA")
    peak, charge = gains[0]["peak_v"], gains[0]["q_e"]
    with_leakage = enc_e(noises[1.0], peak, charge)
    without = enc_e(noises[0.0], peak, charge)
    # the leakage's shot noise must show, or the sensor model has gone silent
    if with_leakage <= without:
        raise BenchError(f"ENC with 1 nA ({with_leakage:.1f} e-) is not above ENC without leakage ({without:.1f} e-)")
    figure("enc_e", with_leakage)
    figure("enc_no_leakage_e", without)


if __name__ == "__main__":
    main(measure)

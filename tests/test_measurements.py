import numpy as np
import pytest

from goukev.counting import count_errors
from goukev.gain import slope_uv_per_ke
from goukev.leakage import largest_shift_e, thresholds_by_leakage
from goukev.linearity import inl_pct, measure as linearity_measure
from goukev.noisegen import noise_series
from goukev.noise import band_name, band_rms, decade_bands, enc_e, leakage_share, read_spectrum, remainder
from goukev.recovery import reading_error_pct, residual_pct
from goukev.runlog import BenchError, check_operating_point, records
from goukev.settle import settle_time
from goukev.operating import converged
from goukev.probe import channel_with, probed_copy
from goukev.stability import overshoot, phase_margin_deg, printed, wrapped_deg
from goukev.threshold import bisect, threshold_from_trials
from goukev.trimcheck import trim_errors
from goukev.trim import predicted_threshold_e
from goukev.waves import rising_edges


# INL
def test_inl_of_a_straight_line_is_zero():
    charges = np.geomspace(500, 36000, 20)
    assert inl_pct(charges, 12e-6 * charges + 1e-3) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_bent_middle_point():
    # fit through (0,0) (1,1+d) (2,2): residuals -d/3, 2d/3, -d/3; full scale 2
    assert inl_pct([0, 1, 2], [1e-9, 1.03, 2]) == pytest.approx(100 * 0.02 / 2, rel=1e-3)


def test_inl_refers_to_the_largest_charge_whatever_the_order():
    assert inl_pct([2, 1, 0], [2, 1.03, 1e-9]) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("charges, peaks", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 2, 3], [1, -2, 3])])
def test_inl_refuses_short_or_garbled_input(charges, peaks):
    with pytest.raises(BenchError):
        inl_pct(charges, peaks)


CHARGES = np.geomspace(500, 36000, 20).round()
LEVELS = {1: 0.745, 2: 0.70, 3: 0.45}


def linearity_log(bends=None, levels=LEVELS, trains=(1, 2, 3), charges=CHARGES):
    """Three straight trains at 12 uV/e-, with one peak raised by a fraction of full scale where asked."""
    bends = bends or {}
    lines = [f"threshold set {train} vthr_v {level}" for train, level in levels.items()]
    for train in trains:
        peaks = 12e-6 * np.asarray(charges)
        if train in bends:
            index, fraction = bends[train]
            peaks[index] += fraction * peaks[-1]
        lines += [f"point set {train} q_e {charge:.0f} peak_v {peak:.9e}" for charge, peak in zip(charges, peaks)]
    return "\n".join(lines) + "\n"


def printed_figures(text, capsys):
    linearity_measure(text)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_straight_trains_have_no_inl(capsys):
    figures = printed_figures(linearity_log(), capsys)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["fs_30ke_mv"] == pytest.approx(432, rel=1e-3)


@pytest.mark.parametrize("bent, other", [(3, 1), (1, 3), (2, 3)])
def test_inl_is_the_worst_train_in_either_order(capsys, bent, other):
    # a 2 % bend in one train and a 1 % bend in another: the row reads the larger
    figures = printed_figures(linearity_log({bent: (10, 0.02), other: (10, 0.01)}), capsys)
    names = {1: "inl_low_pct", 2: "inl_4ke_pct", 3: "inl_30ke_pct"}
    assert figures["inl_pct"] == pytest.approx(figures[names[bent]])
    assert figures[names[bent]] == pytest.approx(2 * figures[names[other]], rel=0.05)
    assert 1.0 < figures["inl_pct"] < 2.0


@pytest.mark.parametrize("log", [
    linearity_log(trains=(1, 2)),
    linearity_log(levels={1: 0.745, 2: 0.70}),
    linearity_log(levels={1: 0.745, 2: 0.45, 3: 0.70}),
    linearity_log(charges=CHARGES[:19]),
    linearity_log().replace("point set 3 q_e 500", "point set 3 q_e 501"),
    linearity_log().replace("point set 2 ", "point "),
    linearity_log().replace("vthr_v 0.45", "vthr_v n/a"),
])
def test_linearity_refuses_a_missing_garbled_or_swapped_train(log):
    with pytest.raises(BenchError):
        linearity_measure(log)


# ENC
def test_enc_is_noise_over_gain_per_electron():
    assert enc_e(1.2e-3, 12e-3, 1000) == pytest.approx(100)


@pytest.mark.parametrize("noise, peak", [(0, 12e-3), (1e-3, -12e-3)])
def test_enc_refuses_a_silent_or_inverted_input(noise, peak):
    with pytest.raises(BenchError):
        enc_e(noise, peak, 1000)


# GAIN
def test_slope_in_microvolts_per_thousand_electrons():
    assert slope_uv_per_ke(5000, 60e-3, 30000, 360e-3) == pytest.approx(12000)


def test_slope_refuses_swapped_charges_and_a_falling_peak():
    with pytest.raises(BenchError):
        slope_uv_per_ke(30000, 360e-3, 5000, 60e-3)
    with pytest.raises(BenchError):
        slope_uv_per_ke(5000, 360e-3, 30000, 60e-3)


# THRESHOLD
def test_bisection_finds_a_known_threshold_within_tolerance():
    trials = bisect(lambda charge: charge >= 4321, 2000, 8000)
    found = threshold_from_trials(trials)
    assert 4321 <= found <= 4326


def test_threshold_takes_the_lowest_hit_in_any_order():
    trials = [(4004, True), (2000, False), (8000, True), (4000, False), (4100, True)]
    assert threshold_from_trials(trials) == 4004
    assert threshold_from_trials(list(reversed(trials))) == 4004


@pytest.mark.parametrize("trials", [
    [(2000, False), (3000, False)],                  # no hit
    [(2000, False), (8000, True)],                   # bracket too wide
    [(4000, True), (4003, False), (8000, True)],     # a miss above a hit
])
def test_threshold_refuses_bad_trials(trials):
    with pytest.raises(BenchError):
        threshold_from_trials(trials)


def test_bisection_refuses_a_missing_bracket():
    with pytest.raises(BenchError):
        bisect(lambda charge: True, 2000, 8000)
    with pytest.raises(BenchError):
        bisect(lambda charge: False, 2000, 8000)


# LEAKAGE
def test_largest_shift_either_way():
    assert largest_shift_e({0.0: 4000, 1.0: 4050, 2.0: 3900}) == 100
    assert largest_shift_e({0.0: 4000, 1.0: 3900, 2.0: 4050}) == 100


def test_thresholds_group_by_leakage():
    rows = [{"leak_na": leak, "q_e": q, "hit": hit} for leak, q, hit in
            [(0, 3998, 0), (0, 4001, 1), (2, 4198, 0), (2, 4200, 1)]]
    assert thresholds_by_leakage(rows) == {0: 4001, 2: 4200}


def test_shift_needs_the_reference_without_leakage():
    with pytest.raises(BenchError):
        largest_shift_e({1.0: 4000, 2.0: 4100})


# RECOVERY
def test_residual_and_reading_in_percent():
    assert residual_pct(0.4e-3, 0.4) == pytest.approx(0.1)
    assert reading_error_pct(24e-3, 24.48e-3) == pytest.approx(2.0)
    assert reading_error_pct(24e-3, 23.52e-3) == pytest.approx(2.0)


def test_recovery_refuses_a_dead_pulse():
    with pytest.raises(BenchError):
        reading_error_pct(0, 1e-3)
    with pytest.raises(BenchError):
        residual_pct(1e-3, 0)


# EDGES AND COUNTS
def test_rising_edges_ignore_falling_ones():
    time = np.arange(10.0)
    signal = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 0, 0, 0])
    assert rising_edges(time, signal, 0.36, 0.84) == [2.0, 6.0]
    assert rising_edges(time, 1.2 - signal, 0.36, 0.84) == [4.0, 7.0]


def test_count_errors_for_misses_doubles_and_strays():
    pulses = [(1.0, True), (4.0, False), (7.0, True)]
    assert count_errors([1.1, 7.2], pulses, 2.0) == 0
    assert count_errors([1.1], pulses, 2.0) == 1
    assert count_errors([1.1, 1.5, 7.2], pulses, 2.0) == 1
    assert count_errors([1.1, 4.2, 7.2], pulses, 2.0) == 1
    assert count_errors([0.5, 1.1, 7.2], pulses, 2.0) == 1


def test_count_refuses_unordered_pulses():
    with pytest.raises(BenchError):
        count_errors([], [(4.0, True), (1.0, True)], 2.0)


# SETTLING
def test_settle_time_is_the_last_exit_from_the_band():
    time = np.arange(6.0)
    assert settle_time(time, [False, True, False, True, True, True], 5.0) == 3.0
    assert settle_time(time, [True] * 6, 5.0) == 0.0
    assert settle_time(time, [True, True, True, True, True, False], 5.0) is None


def test_settle_refuses_a_short_run():
    with pytest.raises(BenchError):
        settle_time(np.arange(3.0), [False, True, True], 5.0)


# TRIM DECISIONS
def test_a_consistent_search_has_no_error():
    assert trim_errors([(16, True), (24, False), (20, False), (18, True), (19, False)], 18) == 0


def test_a_swapped_keep_rule_is_caught():
    # the search cleared a bit it should have kept and ended at 0
    assert trim_errors([(16, True), (8, True), (4, True), (2, True), (1, True)], 0) >= 1


def test_inconsistent_decisions_and_range_ends_are_errors():
    assert trim_errors([(16, True), (24, False), (20, True), (22, False), (21, False)], 20) == 0
    assert trim_errors([(16, False), (8, True), (12, True), (14, True), (15, True)], 15) == 0
    assert trim_errors([(16, False), (8, True), (12, True), (14, True), (15, True)], 14) == 1
    assert trim_errors([(16, True), (24, True), (28, True), (30, True), (31, True)], 31) == 1


# RUN LOG
def test_records_read_tagged_lines_and_refuse_garbled_ones():
    assert records("point q_e 500 peak_v 6e-3\nother 1\n", "point") == [{"q_e": 500.0, "peak_v": 6e-3}]
    with pytest.raises(BenchError):
        records("point q_e 500 peak_v\n", "point")
    with pytest.raises(BenchError):
        records("point q_e five\n", "point")


def test_a_transient_operating_point_is_refused():
    check_operating_point("Doing analysis at TEMP = 27\n")
    with pytest.raises(BenchError):
        check_operating_point("Note: Transient op started\n")


# NOISE SPECTRA
def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)))
    return path


def test_flat_spectrum_rms_grows_with_the_root_of_the_band():
    frequency = np.geomspace(1, 1e4, 81)
    density = np.full_like(frequency, 1e-6)
    assert band_rms(frequency, density, 10, 1000) == pytest.approx(1e-6 * np.sqrt(990), rel=1e-9)
    assert band_rms(frequency, 2 * density, 10, 1000) == pytest.approx(2e-6 * np.sqrt(990), rel=1e-9)


def test_flicker_spectrum_gives_equal_power_per_decade():
    frequency = np.geomspace(1, 1e4, 81)
    density = np.sqrt(1e-10 / frequency)
    bands = decade_bands(frequency, density)
    assert [low for low, _ in bands] == [1, 10, 100, 1000]
    for _, rms in bands:
        assert rms == pytest.approx(np.sqrt(1e-10 * np.log(10)), rel=1e-9)
    whole = band_rms(frequency, density, 1, 1e4)
    assert np.sqrt(sum(rms ** 2 for _, rms in bands)) == pytest.approx(whole, rel=1e-9)


def test_band_outside_the_spectrum_is_refused():
    frequency = np.geomspace(1, 1e4, 81)
    with pytest.raises(BenchError):
        band_rms(frequency, np.ones_like(frequency), 0.1, 10)


def test_spectrum_file_reads_and_refuses_garbled_ones(tmp_path):
    frequency = np.geomspace(1, 100, 5)
    good = write_spectrum(tmp_path / "good.txt", frequency, np.ones(5))
    assert list(read_spectrum(good)[0]) == pytest.approx(list(frequency))
    with pytest.raises(BenchError):
        read_spectrum(tmp_path / "missing.txt")
    with pytest.raises(BenchError):
        read_spectrum(write_spectrum(tmp_path / "falling.txt", frequency[::-1], np.ones(5)))
    with pytest.raises(BenchError):
        read_spectrum(write_spectrum(tmp_path / "negative.txt", frequency, -np.ones(5)))
    (tmp_path / "words.txt").write_text("frequency density\n1 2\n")
    with pytest.raises(BenchError):
        read_spectrum(tmp_path / "words.txt")


def test_remainder_takes_out_uncorrelated_parts_in_any_order():
    assert remainder(5, 3) == pytest.approx(4)
    assert remainder(13, 5, 12) == pytest.approx(0, abs=1e-6)
    assert remainder(13, 12, 5) == pytest.approx(0, abs=1e-6)
    with pytest.raises(BenchError):
        remainder(3, 5)


def test_leakage_share_needs_the_leakage_to_be_heard():
    assert leakage_share(130, 126) == pytest.approx(np.sqrt(130 ** 2 - 126 ** 2))
    with pytest.raises(BenchError):
        leakage_share(126, 130)


def test_band_names_carry_their_unit():
    assert [band_name(low) for low in (1, 10, 1e3, 1e5, 1e6, 1e9)] == [
        "band_1hz_e", "band_10hz_e", "band_1khz_e", "band_100khz_e", "band_1mhz_e", "band_1ghz_e"]


# STEP OVERSHOOT
def second_order_step(damping, start=100e-9, natural_hz=60e6, decay_s=None, height=-4e-3):
    time = np.linspace(0, 300e-9, 6001)
    omega = 2 * np.pi * natural_hz
    after = np.clip(time - start, 0, None)
    damped = omega * np.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * omega * after) * (np.cos(damped * after) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * after))
    if decay_s:
        response = response * np.exp(-after / decay_s)
    return time, 0.75 + height * response


@pytest.mark.parametrize("damping, margin", [(0.5, 51.8), (0.7, 65.2)])
def test_margin_from_the_overshoot_of_a_known_loop(damping, margin):
    time, signal = second_order_step(damping)
    fraction = overshoot(time, signal, 100e-9)
    assert fraction == pytest.approx(np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2)), abs=2e-3)
    assert phase_margin_deg(fraction) == pytest.approx(margin, abs=0.5)


def test_overshoot_reads_a_rising_step_on_a_decaying_plateau():
    time, signal = second_order_step(0.5, decay_s=240e-9, height=4e-3)
    assert phase_margin_deg(overshoot(time, signal, 100e-9)) == pytest.approx(51.8, abs=1.5)


def test_an_overdamped_step_gives_the_critical_bound():
    time = np.linspace(0, 300e-9, 3001)
    signal = 0.4 + 4e-3 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 3e-9))
    assert overshoot(time, signal, 100e-9) == pytest.approx(0, abs=1e-3)
    assert phase_margin_deg(0.0) == pytest.approx(76.35, abs=0.05)


def test_more_overshoot_means_less_margin():
    assert phase_margin_deg(0.3) < phase_margin_deg(0.1) < phase_margin_deg(0.01)


def test_a_step_record_without_a_plateau_is_refused():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(BenchError):
        overshoot(time, np.full_like(time, 0.75), 100e-9)
    with pytest.raises(BenchError):
        overshoot(time[:500], np.full(500, 0.75), 100e-9)
    with pytest.raises(BenchError):
        phase_margin_deg(1.2)


# TRIMMED THRESHOLD PREDICTION
def test_a_higher_trip_point_needs_more_charge():
    # 48 mV for 4,000 e-: 12 uV/e-, so 1.2 mV more trip is 100 e- more
    assert predicted_threshold_e(4500, 0.7512, 0.7500, 48e-3, 4000) == pytest.approx(4600)
    assert predicted_threshold_e(4500, 0.7500, 0.7512, 48e-3, 4000) == pytest.approx(4400)
    assert predicted_threshold_e(4500, 0.7512, 0.7500, 96e-3, 4000) == pytest.approx(4550)


def test_a_prediction_needs_a_gain():
    with pytest.raises(BenchError):
        predicted_threshold_e(4500, 0.75, 0.75, 0, 4000)


# SEEDED NOISE
def test_seeded_noise_has_the_spectrum_rms_and_repeats():
    frequency = np.geomspace(1e3, 1e8, 101)
    density = np.full_like(frequency, 100e-9)
    series = noise_series(frequency, density, 5e-9, 200000, seed=1)
    # flat 100 nV/sqrt(Hz) from 1 kHz to the 100 MHz Nyquist limit
    assert np.std(series) == pytest.approx(100e-9 * np.sqrt(1e8), rel=0.03)
    assert np.std(noise_series(frequency, 2 * density, 5e-9, 200000, seed=1)) == pytest.approx(2 * np.std(series), rel=1e-9)
    assert np.array_equal(series, noise_series(frequency, density, 5e-9, 200000, seed=1))
    assert not np.array_equal(series, noise_series(frequency, density, 5e-9, 200000, seed=2))


def test_seeded_noise_puts_its_power_where_the_spectrum_does():
    frequency = np.geomspace(1e3, 1e8, 101)
    low = np.where(frequency < 1e6, 1e-6, 1e-9)
    series = noise_series(frequency, low, 5e-9, 200000, seed=3)
    # nearly all of the power lies below 1 MHz: the series barely moves from one sample to the next
    assert np.std(np.diff(series)) < 0.1 * np.std(series)


def test_pre_emphasis_raises_only_the_fast_part():
    frequency = np.geomspace(1e3, 1e8, 101)
    density = np.full_like(frequency, 100e-9)
    plain = noise_series(frequency, density, 5e-9, 200000, seed=1)
    emphasised = noise_series(frequency, density, 5e-9, 200000, seed=1, filter_s=10e-9)
    assert np.std(emphasised) > 1.5 * np.std(plain)


def test_seeded_noise_refuses_a_garbled_spectrum():
    with pytest.raises(BenchError):
        noise_series([1e6, 1e3], [1e-9, 1e-9], 5e-9, 100, seed=1)
    with pytest.raises(BenchError):
        noise_series([1e3, 1e6], [1e-9, -1e-9], 5e-9, 100, seed=1)
    with pytest.raises(BenchError):
        noise_series([1e3, 1e6], [1e-9, 1e-9], 5e-9, 1000, seed=1, span_s=1e-6)


# LOOP PROBE
CELL = """* other cells
.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XM3 X OUT VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XC1 IN OUT cap_cmim w=1.826e-6 l=1.826e-6 m=1
.ends amp
.subckt other A
XM9 A IN A A sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends other
"""


def test_probed_copy_moves_only_the_gates_on_the_summing_net():
    copy = probed_copy(CELL, "amp", "IN").splitlines()
    assert copy[0] == ".subckt amp_probed VDD VSS IN OUT"
    assert copy[1].split()[:3] == ["XM1", "OUT", "probe_gate"]
    assert copy[2].split()[:3] == ["XM2", "OUT", "probe_gate"]
    assert copy[3].split()[:3] == ["XM3", "X", "OUT"]
    assert copy[4].startswith("XC1 IN OUT")
    # the series source runs from the network's side to the gate, the current source into the network's side
    assert "vprobe IN probe_gate dc 0 ac 1" in copy and "iprobe 0 IN dc 0 ac 0" in copy
    assert copy[-1] == ".ends amp"
    assert "XM9" not in "\n".join(copy)


def test_probed_copy_refuses_a_missing_cell_or_gate():
    with pytest.raises(BenchError):
        probed_copy(CELL, "shaper", "IN")
    with pytest.raises(BenchError):
        probed_copy(CELL, "amp", "SUM")


def test_the_channel_takes_the_probed_copy_once():
    channel = "xcsa VDD VSS IN OUT csa\nxcsum OUT VSS cap_cmim\nxshaper OUT SH shaper\n"
    assert channel_with(channel, "csa").splitlines()[0] == "xcsa VDD VSS IN OUT csa_probed"
    assert channel_with(channel, "shaper").splitlines()[2] == "xshaper OUT SH shaper_probed"
    with pytest.raises(BenchError):
        channel_with(channel, "comparator")


def test_deck_figures_are_read_by_name():
    log = "pm_deg = 62.5\nnoise v(out)\ncrossover_mhz = 2.1e+01\nstep start_s 1e-7\n"
    assert printed(log) == {"pm_deg": 62.5, "crossover_mhz": 21.0}


# OPERATING POINTS
def test_an_operating_point_is_converged_failed_or_an_error():
    assert converged("Doing analysis\npoint baseline_v 0.75\n")
    assert not converged("Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(BenchError):
        converged("Doing analysis\nsegmentation fault\n")


def test_a_margin_with_a_whole_turn_is_brought_back():
    assert wrapped_deg(-299.0) == pytest.approx(61.0)
    assert wrapped_deg(421.0) == pytest.approx(61.0)
    assert wrapped_deg(61.0) == 61.0
    assert wrapped_deg(-20.0) == -20.0
    assert wrapped_deg(200.0) == pytest.approx(-160.0)
    with pytest.raises(BenchError):
        wrapped_deg(float("nan"))

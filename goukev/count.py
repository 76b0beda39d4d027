from goukev.counting import count_errors
from goukev.runlog import BenchError, figure, main, records, run_folder
from goukev.waves import read_columns, rising_edges

WINDOW_S = 2e-6


def train_errors(pulses, hit_file, vdd):
    wave = read_columns(hit_file, ["hit"])
    edges = rising_edges(wave["time"], wave["hit"], 0.3 * vdd, 0.7 * vdd)
    expected = [(row["t_s"], row["q_e"] > row["thr_e"]) for row in pulses]
    return count_errors(edges, expected, WINDOW_S)


def measure(text):
    pulses = records(text, "pulse")
    supplies = records(text, "supply")
    if not pulses or len(supplies) != 1:
        raise BenchError("expected pulse lines and one supply line")
    trains = sorted({int(row["train"]) for row in pulses})
    if trains != [1, 2, 3]:
        raise BenchError(f"expected trains 1, 2 and 3, read {trains}")
    total = 0
    for train in trains:
        errors = train_errors([row for row in pulses if row["train"] == train],
                              run_folder() / f"hit_train{train}.txt", supplies[0]["vdd_v"])
        figure(f"count_errors_train{train}", errors)
        total += errors
    figure("count_errors", total)


if __name__ == "__main__":
    main(measure)

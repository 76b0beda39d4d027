from goukev.runlog import BenchError


def count_errors(edges, pulses, window_s):
    """Missed and extra HIT edges: a pulse above threshold owes one edge in its window, one below owes none.

    pulses are (start time, expected hit); an edge outside every window is an error too.
    """
    if not pulses:
        raise BenchError("no pulses")
    starts = [start for start, _ in pulses]
    if sorted(starts) != starts:
        raise BenchError("pulses must be in time order")
    errors, used = 0, set()
    for start, expected in pulses:
        inside = [edge for edge in edges if start <= edge < start + window_s]
        used.update(inside)
        errors += abs(len(inside) - (1 if expected else 0))
    errors += len([edge for edge in edges if edge not in used])
    return errors

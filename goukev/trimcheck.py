from goukev.runlog import BenchError

CODES = 32


def trim_errors(trials, final_code):
    """Wrong trim decisions: a trial that disagrees with one threshold, a final code that is not the one the
    trials point to, or a code at either end of the range (the search ran out of range).

    trials are (code, hit) pairs, hit meaning the threshold sits inside the baseline at that code.
    """
    if not trials:
        raise BenchError("no trim decisions")
    if not 0 <= final_code < CODES:
        raise BenchError(f"trim code {final_code} is outside 0..31")
    highs = [code for code, hit in trials if hit]
    lows = [code for code, hit in trials if not hit]
    boundary = max(highs) if highs else 0
    errors = len([code for code in lows if code <= boundary])
    if final_code != boundary:
        errors += 1
    if final_code in (0, CODES - 1):
        errors += 1
    return errors

# ------------------------------------------------------------------------------
# trim.py    trim code search at 27 C, trips at the row's temperature
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tripsearch  # noqa: E402

SEARCH_TEMP = 27.0


def main():
    root = Path(__file__).resolve().parent.parent
    include = root / "benches" / "trip.inc"
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    # the levels above the leaves; a test replaces them with a stand-in macro
    parents = os.environ.get("TRIM_PARENTS", str(root / "benches" / "macro.inc"))
    netlists = [os.environ["SIGNOFF_NETLIST"], parents]
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # code search, always at 27 C
    def falling_trip(code):
        deck = tripsearch.build_deck(header, netlists, include, code, False, SEARCH_TEMP)
        log = tripsearch.run_deck(deck, folder, f"search_code{code}")
        tripsearch.check_temperature(log, SEARCH_TEMP)
        return tripsearch.parse_figures(log, ["trip_fall_mv"])["trip_fall_mv"]

    code, trips = tripsearch.nearest_code(falling_trip)
    for probe in sorted(trips):
        print(f"search: code {probe} falls at {trips[probe]:.2f} mV")

    # trips with that code at the row's temperature
    deck = tripsearch.build_deck(header, netlists, include, code, True)
    log = tripsearch.run_deck(deck, folder, "trimmed")
    tripsearch.check_temperature(log, temperature)
    figures = tripsearch.parse_figures(log, ["trip_fall_mv", "trip_rise_mv"])

    print(f"fall_mv = {figures['trip_fall_mv']:.3f}")
    print(f"rise_mv = {figures['trip_rise_mv']:.3f}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (tripsearch.SearchError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

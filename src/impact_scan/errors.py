# ---------------------------------------------------------------------------
# errors.py   Numbered errors of the tool
# ---------------------------------------------------------------------------


class ScanError(Exception):
    """An error that stops a stage, printed with its number."""

    def __init__(self, number: int, message: str):
        super().__init__(f"IS-{number:03d} {message}")
        self.number = number
        self.message = message

    # a worker process hands its error back pickled
    def __reduce__(self):
        return ScanError, (self.number, self.message)


# Numbers in use
#   1xx  kit and corners
#   2xx  functions and arcs
#   3xx  decks, runs and cache
#   4xx  characterisation and tables
#   5xx  Liberty writer
#   6xx  stages of the command line
#   7xx  pending list
#   8xx  mapping onto written libraries
#   9xx  reports from signoff's output (96x: the three-state kit probe)
#   10xx path stage (100x-102x OpenSTA, 103x-106x logic and transistor-level paths, 107x-109x stage and report)
#   11xx CharLib peer (110x launcher, 112x-114x configuration, reader and batch decks, 115x paired timing),
#        116x CI budget
#   12xx supply and temperature (120x fits, 121x sweep, 122x fit file and m, 123x inversion, 124x worst
#        corner, 125x stages read from the netlist)
#   13xx Monte Carlo (130x statistical sections)

"""Errors that the command line turns into one-line messages and exit codes.

Exit codes: 0 every gate met, 1 a specification miss (a gate FAILed), 2 an error
(bad input, missing kit or tool, a run that did not produce its figures).
"""


class LvfError(Exception):
    """Bad input or a failed run: one line for the user, exit code 2."""

    exit_code = 2


class KitError(LvfError):
    """The process kit or a tool is missing. The message starts with 'nokit:'."""

    def __init__(self, msg):
        super().__init__(msg if msg.startswith("nokit") else f"nokit: {msg}")


class SimError(LvfError):
    """ngspice failed, did not converge, or did not write a figure."""

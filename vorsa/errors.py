# ----------------------------------------------------------------------
# errors.py             Errors reported as one line
# ----------------------------------------------------------------------


class VorsaError(Exception):
    """An error that the command line prints as one line and exits on."""

# ---------------------------------------------------------------------------
# errors.py
# Characteriser error with its cause
# ---------------------------------------------------------------------------


class CharacteriserError(Exception):
    """A fault that stops the characterisation, named for the user."""


class TimestepAbort(CharacteriserError):
    """ngspice stopped a transient with 'timestep too small'."""

# ---------------------------------------------------------------------------
# errors.py
# Characteriser error with its cause
# ---------------------------------------------------------------------------


class CharacteriserError(Exception):
    """A fault that stops the characterisation, named for the user."""

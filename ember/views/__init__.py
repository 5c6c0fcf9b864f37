"""View writers"""

COMMAND = "python -m ember.views"


def header(comment, cell):
    """First line of a committed view: the command that wrote it."""
    return f"{comment} Written by `{COMMAND}` from ember/cells/{cell.__name__.rsplit('.', 1)[-1]}.py; do not edit."

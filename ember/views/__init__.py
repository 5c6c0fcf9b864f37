"""View writers, datasheets and gdsfactory components of the cells"""

COMMAND = "python -m ember.views"


def header(comment, cell, command=COMMAND, extra=""):
    """First line of a committed view: the command that wrote it."""
    source = f"ember/cells/{cell.__name__.rsplit('.', 1)[-1]}.py{extra}"
    return f"{comment} Written by `{command}` from {source}; do not edit."

"""Second of the two"""

WIDTH = 1.0


def area():
    # read the other module only when asked, as a cell's recipe might
    from imports_circle import first

    return WIDTH * first.HEIGHT

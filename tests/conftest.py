"""Shared helpers of the measurement tests"""


def parse_figures(text):
    """Figures that a post step printed as 'name = value' lines."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


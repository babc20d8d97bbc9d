#------------------------------------------------------------------------------
# __init__.py  ustpa measurement package
#------------------------------------------------------------------------------

import math
import sys


class MeasureError(Exception):
    """An input that cannot yield a figure (missing, truncated or malformed)."""


def print_figures(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def run_command(program, measure):
    """Run measure() and print its figures, or print one line on stderr and return 1.

    measure() returns the figures, or a pair of comment text and figures; the
    comment is printed ahead of the figures once they have passed. A figure
    that is not finite is treated as a failure, because the sign-off reader
    would otherwise judge a placeholder.
    """
    try:
        result = measure()
        comment, figures = result if isinstance(result, tuple) else ("", result)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except (MeasureError, OSError, ValueError) as error:
        if isinstance(error, OSError) and error.filename and error.strerror:
            message = f"{error.filename}: {error.strerror}"
        else:
            message = str(error).replace("\n", " ")
        print(f"{program}: error: {message}", file=sys.stderr)
        return 1
    if comment:
        print(comment, end="" if comment.endswith("\n") else "\n")
    print_figures(figures)
    return 0

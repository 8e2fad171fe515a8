import decimal
import math
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"


class WriterError(Exception):
    pass


# significant digits of every written number; the cell grids are rounded to them, so that an index is a simulated point
DIGITS = 7


def check(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WriterError(f"{value!r} is not a finite number")


def number(value):
    check(value)
    # never in exponent form
    text = format(decimal.Decimal(f"{value:.{DIGITS}g}"), "f")
    return "0" if text in ("-0", "0") else text


def rounded_down(value):
    """The largest value of DIGITS significant digits that is not above value."""
    check(value)
    return float(decimal.Context(prec=DIGITS, rounding=decimal.ROUND_FLOOR).create_decimal(repr(value)))


def numbers(values):
    return ", ".join(number(value) for value in values)


def rows(table):
    """Quoted rows of a values attribute, one a line under the first."""
    return (", \\\n" + " " * 24).join(f'"{numbers(row)}"' for row in table)


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    env.filters["number"] = number
    env.filters["numbers"] = numbers
    env.filters["rows"] = rows
    return env


def render(template, **context):
    return environment().get_template(template).render(**context)


def write(text, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target

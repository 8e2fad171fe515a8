import jinja2

from .. import paths


class DeckError(Exception):
    pass


def _finalize(value):
    if value is None:
        raise DeckError("a deck value is None")
    return value


def environment(folder=None):
    folder = folder or paths.DECKS
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              finalize=_finalize, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, folder=None, **values):
    try:
        return environment(folder).get_template(template).render(**values)
    except jinja2.UndefinedError as error:
        raise DeckError(f"{template}: {error}") from None
    except DeckError as error:
        raise DeckError(f"{template}: {error}") from None

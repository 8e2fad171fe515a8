import re
from dataclasses import dataclass, field

from liberty.parser import parse_multi_liberty
from liberty.types import EscapedString


class LibertyError(Exception):
    pass


def name_of(value):
    if isinstance(value, EscapedString):
        value = value.value
    return value if isinstance(value, str) and value.strip() else None


# Only comments, quoted strings and braces matter for finding the groups. The
# comment and quote rules follow the lexer of liberty-parser (it also takes
# '#' to the end of a line as a comment), so both agree on the brace depth.
STRUCTURE = re.compile(r"""/\*.*?(?:\*/|\Z)|//[^\n]*|\#[^\n]*
                           |"[^"]*(?:(?<=\\)"[^"]*)*"|'[^']*(?:(?<=\\)'[^']*)*'
                           |[{}"']""", re.S | re.X)

TOKEN = re.compile(r"""(?P<skip>\s+|\\\r?\n|/\*.*?(?:\*/|\Z)|//[^\n]*|\#[^\n]*)
                     |(?P<string>"[^"]*(?:(?<=\\)"[^"]*)*"|'[^']*(?:(?<=\\)'[^']*)*')
                     |(?P<mark>[{}()\[\];:,])
                     |(?P<word>[^\s{}()\[\];:,]+)""", re.S | re.X)


@dataclass
class Node:
    name: str
    line: int
    groups: list = field(default_factory=list)
    attributes: list = field(default_factory=list)

    def group_nodes(self, name):
        return [node for node in self.groups if node.name == name]

    def attribute_lines(self, name):
        return [line for key, line, start in self.attributes if key == name]


def outline(text, start, end, line):
    """Statements of a stretch of text as liberty-parser splits them, with their lines."""
    items = []
    position = start
    for match in TOKEN.finditer(text, start, end):
        if match.lastgroup != "skip":
            line += text.count("\n", position, match.start())
            position = match.start()
            items.append((match[0], position, line))

    root = Node("", line)
    stack = [root]
    index = 0

    def peek(offset=0):
        return items[index + offset][0] if index + offset < len(items) else None

    def skip_to(mark):
        nonlocal index
        while index < len(items) and peek() != mark:
            index += 1

    while index < len(items):
        word, position, at = items[index]
        index += 1
        if word == "}":
            if len(stack) > 1:
                stack.pop()
            if peek() == ";":
                index += 1
        elif peek() == "(":
            skip_to(")")
            index += 1
            if peek() == "{":
                node = Node(word, at)
                stack[-1].groups.append(node)
                stack.append(node)
                index += 1
                continue
            stack[-1].attributes.append((word, at, position))
            if peek() == ";":
                index += 1
        elif peek() == ":":
            stack[-1].attributes.append((word, at, position))
            value = peek(1)
            index += 2
            if peek() == "[":
                skip_to("]")
                index += 1
            if value in ("(", "-", "!") or peek() in ("*", "+", "-"):
                skip_to(";")
            if peek() == ";":
                index += 1
        else:
            stack[-1].attributes.append((word, at, position))
    return root


@dataclass
class Layout:
    library_line: int
    header: str
    cells: dict


def layout(text, path):
    depth = 0
    library_open = library_close = None
    spans = []
    line, counted = 1, 0

    def line_at(position):
        nonlocal line, counted
        line += text.count("\n", counted, position)
        counted = position
        return line

    for match in STRUCTURE.finditer(text):
        mark = match[0]
        if mark == "{":
            if depth == 0:
                if library_open is not None:
                    raise LibertyError(f"{path}:{line_at(match.start())}: library: a second top-level group follows it")
                library_open = match.start()
            elif depth == 1:
                opened = match.start()
            depth += 1
        elif mark == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{path}:{line_at(match.start())}: library: closing brace without a group")
            if depth == 1:
                spans.append((opened, match.end()))
            elif depth == 0:
                library_close = match.end()
        elif mark in "\"'":
            raise LibertyError(f"{path}:{line_at(match.start())}: library: quoted string never closed")
    if library_open is None:
        raise LibertyError(f"{path}:1: library: no library group")
    if depth:
        raise LibertyError(f"{path}:{line_at(len(text))}: library: group never closed")

    heads = outline(text, 0, library_open, 1).attributes
    if not heads or heads[-1][0] != "library":
        raise LibertyError(f"{path}:{heads[-1][1] if heads else 1}: library: the top-level group is not a library group")
    library_line = heads[-1][1]
    line_at(library_open)

    # the head of every group of the library, to find the cells
    cells, header_end = {}, library_close
    previous = library_open + 1
    for opened, closed in spans:
        heads = outline(text, previous, opened, line_at(previous)).attributes
        previous = closed
        if not heads or heads[-1][0] != "cell":
            continue
        _, at, start = heads[-1]
        header_end = min(header_end, start)
        try:
            name = name_of(parse_multi_liberty(text[start:opened] + "{}")[0].args[0])
        except Exception as error:
            raise LibertyError(f"{path}:{at}: cell: group head does not parse ({error})") from error
        if name in cells:
            raise LibertyError(f"{path}:{at}: cell {name}: given twice, first at line {cells[name][2]}")
        cells[name] = (start, closed, at)

    header = text[:header_end] + ("\n}\n" if header_end < library_close else "")
    return Layout(library_line, header, cells)

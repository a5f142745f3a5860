#!/usr/bin/env python3
"""Pins of a macro's LEF abstract, and the datasheet's pin table made from them."""

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK", "TIEOFF", "SCAN", "RESET")
SKIPPED_SECTIONS = ("UNITS", "PROPERTYDEFINITIONS")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


class LefError(Exception):
    pass


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = "SIGNAL"
    ports: list = field(default_factory=list)

    @property
    def shapes(self):
        return [rect for port in self.ports for rect in port]


@dataclass
class Macro:
    name: str
    size: tuple = None
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


class Tokens:
    def __init__(self, text, source):
        self.source = source
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            self.items += [(token, number) for token in TOKEN.findall(line)]
        self.position = 0

    def error(self, message):
        if self.position < len(self.items):
            where = f"line {self.items[self.position][1]}"
        else:
            where = "end of file"
        return LefError(f"{self.source}, {where}: {message}")

    def peek(self, ahead=0):
        if self.position + ahead >= len(self.items):
            return None
        return self.items[self.position + ahead][0]

    def next(self, what):
        token = self.peek()
        if token is None:
            raise self.error(f"file ends, expected {what}")
        self.position += 1
        return token

    def statement(self):
        """Words up to the next ';', which is consumed."""
        words = []
        while True:
            token = self.next("';'")
            if token == ";":
                if not words:
                    raise self.error("empty statement")
                return words
            if token == "END":
                self.position -= 1
                raise self.error(f"END inside the statement {' '.join(words)!r}, missing ';'")
            words.append(token)

    def end(self, name, what):
        self.next("END")
        found = self.next(f"END {name}")
        if found != name:
            self.position -= 1
            raise self.error(f"{what} {name} ends with END {found}")

    def number(self, word):
        if not NUMBER.match(word):
            raise self.error(f"{word!r} is not a number")
        return float(word)


def read_rect(tokens, words, layer):
    if layer is None:
        raise tokens.error("RECT before any LAYER")
    if words[:1] == ["MASK"]:
        words = words[2:]
    if len(words) != 4:
        raise tokens.error(f"RECT has {len(words)} numbers, expected 4")
    x0, y0, x1, y1 = (tokens.number(word) for word in words)
    return Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def read_shapes(tokens, what):
    """LAYER and RECT statements up to a bare END, which is consumed."""
    rects = []
    layer = None
    while True:
        keyword = tokens.peek()
        if keyword == "END":
            tokens.next("END")
            return rects
        if keyword in ("PIN", "PORT", "OBS", "MACRO", None):
            raise tokens.error(f"{what} has no END before {keyword or 'the end of the file'}")
        words = tokens.statement()
        if words[0] == "LAYER":
            if len(words) < 2:
                raise tokens.error("LAYER without a name")
            layer = words[1]
        elif words[0] == "RECT":
            rects.append(read_rect(tokens, words[1:], layer))
        elif words[0] in ("POLYGON", "VIA", "PATH"):
            raise tokens.error(f"{words[0]} in {what} is not read, only RECT")
        elif words[0] != "CLASS":
            raise tokens.error(f"unknown statement {words[0]} in {what}")


def read_pin(tokens, name):
    pin = Pin(name)
    while True:
        keyword = tokens.peek()
        if keyword == "END":
            tokens.end(name, "PIN")
            break
        if keyword == "PORT":
            tokens.next("PORT")
            pin.ports.append(read_shapes(tokens, f"PORT of PIN {name}"))
            continue
        if keyword in ("PIN", "OBS", "MACRO", None):
            raise tokens.error(f"PIN {name} has no END before {keyword or 'the end of the file'}")
        words = tokens.statement()
        if words[0] == "DIRECTION":
            if words[1:] != ["OUTPUT", "TRISTATE"] and (len(words) != 2 or words[1] not in DIRECTIONS):
                raise tokens.error(f"PIN {name}: can't read DIRECTION {' '.join(words[1:])}")
            pin.direction = words[1]
        elif words[0] == "USE":
            if len(words) != 2 or words[1] not in USES:
                raise tokens.error(f"PIN {name}: can't read USE {' '.join(words[1:])}")
            pin.use = words[1]

    if pin.direction is None:
        raise tokens.error(f"PIN {name} has no DIRECTION")
    if not pin.shapes:
        raise tokens.error(f"PIN {name} has no RECT")
    return pin


def read_macro(tokens, name):
    macro = Macro(name)
    while True:
        keyword = tokens.peek()
        if keyword == "END":
            tokens.end(name, "MACRO")
            break
        if keyword == "PIN":
            tokens.next("PIN")
            pin_name = tokens.next("a pin name")
            if pin_name in macro.pins:
                raise tokens.error(f"PIN {pin_name} appears twice")
            macro.pins[pin_name] = read_pin(tokens, pin_name)
            continue
        if keyword == "OBS":
            tokens.next("OBS")
            macro.obstructions += read_shapes(tokens, "OBS")
            continue
        if keyword in ("MACRO", None):
            raise tokens.error(f"MACRO {name} has no END before {keyword or 'the end of the file'}")
        words = tokens.statement()
        if words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise tokens.error(f"can't read SIZE {' '.join(words[1:])}")
            macro.size = (tokens.number(words[1]), tokens.number(words[3]))
        elif words[0] == "ORIGIN":
            if len(words) != 3:
                raise tokens.error(f"can't read ORIGIN {' '.join(words[1:])}")
            macro.origin = (tokens.number(words[1]), tokens.number(words[2]))

    if macro.size is None:
        raise tokens.error(f"MACRO {name} has no SIZE")
    if not macro.pins:
        raise tokens.error(f"MACRO {name} has no PIN")
    return macro


def parse(text, source="LEF"):
    """Every MACRO of a LEF text, by name."""
    tokens = Tokens(text, source)
    macros = {}
    while True:
        keyword = tokens.peek()
        if keyword is None:
            raise tokens.error("no END LIBRARY")
        if keyword == "END":
            tokens.end("LIBRARY", "LEF")
            if tokens.peek() is not None:
                raise tokens.error("text after END LIBRARY")
            break
        if keyword == "MACRO":
            tokens.next("MACRO")
            name = tokens.next("a macro name")
            if name in macros:
                raise tokens.error(f"MACRO {name} appears twice")
            macros[name] = read_macro(tokens, name)
        elif keyword in SKIPPED_SECTIONS:
            while (tokens.peek(), tokens.peek(1)) != ("END", keyword):
                tokens.next(f"END {keyword}")
            tokens.end(keyword, keyword)
        elif keyword in ("PIN", "PORT", "OBS"):
            raise tokens.error(f"{keyword} outside a MACRO")
        else:
            tokens.statement()
    if not macros:
        raise tokens.error("no MACRO")
    return macros


def read(path):
    """The one MACRO of a LEF file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LefError(f"{path}: {error.strerror}") from None
    macros = parse(text, path)
    if len(macros) != 1:
        raise LefError(f"{path}: {len(macros)} macros, expected 1")
    return next(iter(macros.values()))


# pin table

EDGE_ORDER = ("left", "bottom", "right", "top")


def exact(value):
    """A coordinate as the decimal written in the LEF."""
    return Decimal(repr(value))


def um(value):
    return str(value.quantize(Decimal("0.01"), ROUND_HALF_UP))


@dataclass
class Place:
    edge: str
    trunk: bool
    axis: str
    start: Decimal
    stop: Decimal


def place(rect, size, pin):
    """Edge of one pin shape and its range along that edge.

    A shape across the whole macro is a supply trunk: its edge is the nearer
    one, and its range is taken across the trunk.
    """
    width, height = size
    if rect.x0 < 0 or rect.y0 < 0 or rect.x1 > width or rect.y1 > height:
        raise LefError(f"pin {pin}: {rect.layer} shape sticks out of the macro")
    touches = {edge for edge, hit in (("left", rect.x0 == 0), ("bottom", rect.y0 == 0),
                                      ("right", rect.x1 == width), ("top", rect.y1 == height)) if hit}
    x_range = (exact(rect.x0), exact(rect.x1))
    y_range = (exact(rect.y0), exact(rect.y1))

    across = {"left", "right"} <= touches
    along = {"bottom", "top"} <= touches
    if across and not along:
        return Place("bottom" if rect.y0 + rect.y1 < height else "top", True, "y", *y_range)
    if along and not across:
        return Place("left" if rect.x0 + rect.x1 < width else "right", True, "x", *x_range)
    if len(touches) != 1:
        found = " and ".join(edge for edge in EDGE_ORDER if edge in touches) or "no"
        raise LefError(f"pin {pin}: {rect.layer} shape touches {found} edge, expected one")
    edge = touches.pop()
    if edge in ("left", "right"):
        return Place(edge, False, "y", *y_range)
    return Place(edge, False, "x", *x_range)


def describe_edges(places, pin):
    edges = [edge for edge in EDGE_ORDER if edge in {found.edge for found in places}]
    text = " and ".join(edges) + (" edges" if len(edges) > 1 else "")
    trunks = {found.trunk for found in places}
    if trunks == {False}:
        return text
    if trunks == {True} and len({found.axis for found in places}) == 1:
        return text + (", full width" if places[0].axis == "y" else ", full height")
    raise LefError(f"pin {pin}: trunks and edge shapes mixed")


def without_trunk_pieces(shapes, size, pin):
    """Drop the pieces of a trunk that lie within a whole trunk of the same pin.

    A trunk drawn on several metals with vias between them shows its lower
    metals as short pieces at the ends, beside the via array.
    """
    trunks = [rect for rect in shapes if place(rect, size, pin).trunk]

    def inside(rect, trunk):
        return trunk.x0 <= rect.x0 and rect.x1 <= trunk.x1 and trunk.y0 <= rect.y0 and rect.y1 <= trunk.y1

    return [rect for rect in shapes if rect in trunks or not any(inside(rect, trunk) for trunk in trunks)]


def rows(macro):
    """One row a pin: supplies first, then counter-clockwise from the top left corner."""
    if macro.origin != (0.0, 0.0):
        raise LefError(f"MACRO {macro.name}: ORIGIN {macro.origin} is not 0 0")

    entries = []
    for pin in macro.pins.values():
        shapes = sorted(pin.shapes, key=lambda rect: (rect.layer, rect.x0, rect.y0))
        shapes = without_trunk_pieces(shapes, macro.size, pin.name)
        places = [place(rect, macro.size, pin.name) for rect in shapes]
        layers = dict.fromkeys(rect.layer for rect in shapes)
        positions = [f"{found.axis} = {um(found.start)} to {um(found.stop)}" for found in places]
        widths = dict.fromkeys(um(found.stop - found.start) for found in places)

        first = places[0]
        middle = (first.start + first.stop) / 2
        if pin.use in ("POWER", "GROUND"):
            key = (0, ("POWER", "GROUND").index(pin.use), 0)
        else:
            key = (1, EDGE_ORDER.index(first.edge), -middle if first.edge in ("left", "top") else middle)
        entries.append((key, [pin.name.upper(), pin.direction.lower(), pin.use.lower(),
                              ", ".join(layers), describe_edges(places, pin.name),
                              ", ".join(positions), ", ".join(widths)]))
    return [row for _, row in sorted(entries, key=lambda entry: entry[0])]


def rst(macro, source):
    width, height = macro.size
    intro = (f"The macro {macro.name} is {um(exact(width))} um wide and {um(exact(height))} um tall "
             "(LEF SIZE), with its origin at the lower left corner. A pin's position is its "
             "range along the edge it sits on, and a supply trunk's is its range across the trunk.")
    lines = [f".. Generated by tools/lef_pins.py from {source}, the LEF abstract of make macro.",
             "", *textwrap.wrap(intro, 78), "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    header = ["Pin", "Direction", "Use", "Layer", "Edge", "Position (um)", "Width (um)"]
    for row in [header] + rows(macro):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


MARKDOWN_START = "<!-- pin table: generated by tools/lef_pins.py from the LEF of make macro -->"
MARKDOWN_END = "<!-- end of pin table -->"


def markdown(macro):
    """The pin table as a Markdown block between two marker comments."""
    header = ["Pin", "Direction", "Use", "Layer", "Edge", "Position (um)", "Width (um)"]
    lines = [MARKDOWN_START, "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows(macro)]
    return "\n".join(lines + [MARKDOWN_END]) + "\n"


def replace_block(text, block, source):
    """Text with its marked pin table replaced by block."""
    start, end = text.find(MARKDOWN_START), text.find(MARKDOWN_END)
    if start < 0 or end < start or text.count(MARKDOWN_START) != 1:
        raise LefError(f"{source}: no single pin table between the marker comments")
    return text[:start] + block + text[end + len(MARKDOWN_END) + 1:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef")
    parser.add_argument("--rst", help="write the pin table here")
    parser.add_argument("--markdown", help="replace the marked pin table in this Markdown file")
    args = parser.parse_args()
    try:
        macro = read(args.lef)
        table = rst(macro, args.lef)
        if args.markdown:
            with open(args.markdown) as handle:
                text = replace_block(handle.read(), markdown(macro), args.markdown)
    except (LefError, OSError) as error:
        sys.exit(f"lef_pins: {error}")
    if args.rst:
        with open(args.rst, "w") as handle:
            handle.write(table)
    if args.markdown:
        with open(args.markdown, "w") as handle:
            handle.write(text)
    if not args.rst and not args.markdown:
        for pin in macro.pins.values():
            print(pin.name, pin.direction, pin.use, " ".join(sorted({rect.layer for rect in pin.shapes})))


if __name__ == "__main__":
    main()

"""Liberty reader and edits for the tests."""

import re
from pathlib import Path

TABLE = re.compile(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\w+\)\s*\{\s*"
                   r'index_1\s*\("([^"]*)"\);\s*index_2\s*\("([^"]*)"\);\s*values\s*\(([^;]*)\);')


def body_end(text, start):
    """Position of the brace that closes the group opened at or after start."""
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position
    raise AssertionError(f"the group at {text[start:start + 40]!r} is not closed")


def groups(text, kind):
    """(name, start, end, body) of every group of that kind in the text."""
    for match in re.finditer(rf'\b{kind}\s*\(\s*"?(\w*)"?\s*\)\s*\{{', text):
        end = body_end(text, match.start())
        yield match.group(1), match.start(), end + 1, text[match.end():end]


def numbers(text):
    return [float(value) for value in text.split(",")]


def read(path):
    """Delay tables {(cell, output, related pin, when): {group: (index_1, index_2, rows)}} and
    capacitance ranges {(cell, pin, edge): (least, greatest)} of a Liberty file."""
    text = re.sub(r"/\*.*?\*/", " ", Path(path).read_text(), flags=re.S).replace("\\\n", " ")
    arcs, ranges = {}, {}
    for cell, _, _, cell_body in groups(text, "cell"):
        for pin, _, _, pin_body in groups(cell_body, "pin"):
            for edge in ("rise", "fall"):
                found = re.search(rf"\b{edge}_capacitance_range\s*\(([^,]+),([^)]+)\)", pin_body)
                if found:
                    ranges[(cell, pin, edge)] = (float(found.group(1)), float(found.group(2)))
            for _, _, _, timing in groups(pin_body, "timing"):
                related = re.search(r'\brelated_pin\s*:\s*"(\w+)"', timing).group(1)
                when = re.search(r'\bwhen\s*:\s*"([^"]*)"', timing)
                tables = {}
                for match in TABLE.finditer(timing):
                    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match.group(4))]
                    tables[match.group(1)] = (numbers(match.group(2)), numbers(match.group(3)), rows)
                arcs[(cell, pin, related, when.group(1) if when else "")] = tables
    return arcs, ranges


# Edits that break one timing group

def timing_span(text, related, cell=None):
    """Start and end of the first timing group with that related pin, in the named cell if one is given."""
    offset = 0
    if cell is not None:
        spans = [(start, end) for name, start, end, _ in groups(text, "cell") if name == cell]
        assert spans, f"no cell {cell}"
        offset, close = spans[0]
        text = text[offset:close]
    for _, start, end, body in groups(text, "timing"):
        if re.search(rf'\brelated_pin\s*:\s*"{related}"', body):
            return offset + start, offset + end
    raise AssertionError(f"no timing group related to {related}")


def without_arc(text, related, cell=None):
    start, end = timing_span(text, related, cell)
    return text[:start] + text[end:]


def with_when(text, related, when, cell=None):
    start, end = timing_span(text, related, cell)
    group = re.sub(rf'(related_pin\s*:\s*"{related}";)', rf'\1\n        when : "{when}";', text[start:end])
    return text[:start] + group + text[end:]


def shrunk(text, related, name, size, cell=None):
    """The named table of one timing group cut to its last size x size entries, indexes and values alike."""
    start, end = timing_span(text, related, cell)
    group = text[start:end]
    match = TABLE.search(group)
    while match and match.group(1) != name:
        match = TABLE.search(group, match.end())
    assert match, f"no {name} table related to {related}"

    def cut(values):
        return ", ".join(values.split(", ")[-size:])

    rows = re.findall(r'"([^"]*)"', match.group(4))[-size:]
    table = (f'{name} (TIMING_DELAY_7x7) {{\n'
             f'          index_1 ("{cut(match.group(2))}");\n'
             f'          index_2 ("{cut(match.group(3))}");\n'
             '          values ( \\\n'
             + ", \\\n".join(f'            "{cut(row)}"' for row in rows) + " \\\n          );")
    group = group[:match.start()] + table + group[match.end():]
    return text[:start] + group + text[end:]

"""Reads an xschem symbol (.sym): its K block's attributes and its pins (B lines on layer 5), in file order,
which is the order of @pinlist in the netlist that xschem writes for the symbol."""
import re
from pathlib import Path


class SymbolError(Exception):
    """The file is no xschem symbol, or a pin has no name."""


def attributes(text):
    """{key: value} of an xschem attribute string: key=value or key="value with spaces" (\\" inside)."""
    out = {}
    for m in re.finditer(r'(\w+)\s*=\s*("((?:[^"\\]|\\.)*)"|\S+)', text):
        out[m.group(1)] = m.group(3) if m.group(3) is not None else m.group(2)
    return out


def braced(text, start):
    """The text inside the braces that open at text[start], and the index after them (xschem escapes \\{ \\})."""
    if text[start] != "{":
        raise SymbolError(f"'{{' expected at {start}")
    depth, k = 0, start
    while k < len(text):
        c = text[k]
        if c == "\\":
            k += 2
            continue
        depth += c == "{"
        depth -= c == "}"
        if depth == 0:
            return text[start + 1:k], k + 1
        k += 1
    raise SymbolError("a brace is not closed")


def read(path):
    """{'K': {attributes}, 'pins': [(name, dir)]} of the symbol at path."""
    text = Path(path).read_text()
    if not text.startswith("v {xschem version="):
        raise SymbolError(f"{path}: no xschem header (v {{xschem version=...}})")
    k, pins, i = None, [], 0
    while i < len(text):
        while i < len(text) and text[i] in " \t\r\n":
            i += 1
        if i >= len(text):
            break
        tag = text[i]
        j = text.find("{", i)
        nl = text.find("\n", i)
        if j < 0 or (0 <= nl < j and tag not in "vGKVSFE"):
            # a line whose attributes do not open on it: skip it whole
            i = len(text) if nl < 0 else nl + 1
            continue
        words = text[i:j].split()
        body, i = braced(text, j)
        if tag == "K":
            k = attributes(body)
        elif tag == "B" and len(words) >= 2 and words[1] == "5":
            a = attributes(body)
            if "name" not in a:
                raise SymbolError(f"{path}: a pin (B 5 ...) with no name")
            pins.append((a["name"], a.get("dir", "")))
        elif tag == "T" and i < len(text):
            # T {text} x y rot flip hsize vsize {attributes}
            j2 = text.find("{", i)
            if j2 >= 0:
                _, i = braced(text, j2)
    if k is None:
        raise SymbolError(f"{path}: no K block")
    return {"K": k, "pins": pins}

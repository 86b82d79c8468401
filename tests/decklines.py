"""Reading a SPICE deck's element lines in the tests that tie a bench to ip/."""


def lines(path):
    """Non-comment lines, single-spaced and lower case."""
    out = []
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words and not words[0].startswith("*"):
            out.append(" ".join(words).lower())
    return out


def instance(path, name):
    """The one line whose first word is NAME (an assertion names the count otherwise)."""
    found = [ln for ln in lines(path) if ln.split()[0] == name]
    assert len(found) == 1, f"{path.name}: {len(found)} instances named {name}"
    return found[0]

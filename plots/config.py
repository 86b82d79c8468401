"""The rows and corners, read from the project's configuration files (never typed in again)."""
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ConfigError(Exception):
    """A configuration file is missing or does not hold what the run needs."""


@dataclass(frozen=True)
class Row:
    """One [[spec]] row: its figure is BENCH.NAME, judged against min and/or max."""
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    at: tuple = ()
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def figure_name(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        return " and ".join(parts)

    @property
    def scope(self):
        """Where the specification asks the row: 'every corner', or why it only informs elsewhere."""
        if self.stretch:
            return "stretch (gates nothing)"
        if self.corners:
            return "asked at " + ", ".join(self.corners) + " only (information here)"
        return "every corner"

    @property
    def binding(self):
        return not self.stretch and not self.corners and not self.samples


def load_chain(path, root):
    """Every table of a configuration and of the files it includes (recursively), in reading order."""
    out, seen = [], set()

    def visit(rel):
        p = (root / rel).resolve()
        if p in seen:
            return
        seen.add(p)
        if not p.is_file():
            raise ConfigError(f"{rel}: missing")
        try:
            data = tomllib.loads(p.read_text())
        except tomllib.TOMLDecodeError as e:
            raise ConfigError(f"{rel}: not valid TOML ({e})") from e
        inc = data.get("include", [])
        for r in [inc] if isinstance(inc, str) else inc:
            visit(r)
        out.append((rel, data))

    visit(path)
    return out


def rows(path, root):
    """The [[spec]] rows of a configuration and its includes."""
    found = []
    for rel, data in load_chain(path, root):
        for s in data.get("spec", []):
            if "name" not in s or "figure" not in s or "." not in s["figure"]:
                raise ConfigError(f"{rel}: a [[spec]] row without a name or a BENCH.NAME figure: {s}")
            if "min" not in s and "max" not in s:
                raise ConfigError(f"{rel}: row {s['name']} has neither min nor max")
            found.append(Row(name=s["name"], figure=s["figure"], min=s.get("min"), max=s.get("max"),
                             unit=s.get("unit", ""), stretch=bool(s.get("stretch", False)),
                             corners=tuple(s.get("corners", ())), samples=int(s.get("samples", 0)),
                             at=tuple(sorted(s.get("at", {}))), about=s.get("about", "")))
    names = [r.name for r in found]
    if len(set(names)) != len(names):
        raise ConfigError(f"{path}: a row name appears twice")
    return found


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def words(self):
        passives = "typical passives" if self.res == "typ" else f"{self.res} passives (res {self.res}, " \
            f"cap {self.cap}, hbt {self.hbt})"
        return f"{self.process} MOS, {self.vdd:g} V, {self.temp:g} C, {passives}"


def corners(path, root):
    """The [[corner]] entries of a corners file, each with a process, a supply and a temperature."""
    found = []
    for rel, data in load_chain(path, root):
        for c in data.get("corner", []):
            missing = [k for k in ("name", "process", "vdd", "temp") if k not in c]
            if missing:
                raise ConfigError(f"{rel}: a [[corner]] without {', '.join(missing)}: {c}")
            found.append(Corner(name=c["name"], process=c["process"], vdd=float(c["vdd"]),
                                temp=float(c["temp"]), res=c.get("res", "typ"), cap=c.get("cap", "typ"),
                                hbt=c.get("hbt", "typ")))
    if not found:
        raise ConfigError(f"{path}: no [[corner]]")
    return found


def root_of(start=None):
    p = Path(start or Path.cwd()).resolve()
    for q in (p, *p.parents):
        if (q / "signoff" / "lna.toml").is_file():
            return q
    raise ConfigError(f"no project root (signoff/lna.toml) above {p}")

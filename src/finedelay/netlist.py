"""Reader for a cell's schematic, cells/NAME.spice."""
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .errors import FinedelayError

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Parameters of a device line. w, l, ng and m are kept; ad, as, pd and ps are the
# diffusion areas and perimeters the kit's netlists carry: they are checked as numbers
# and dropped, since the extraction, not the schematic, gives the parasitics.
KEPT = ("w", "l", "ng", "m")
CHECKED_ONLY = ("ad", "as", "pd", "ps")

# Bounds on W and L in um. Wide enough for any device a cell draws, narrow enough to
# catch a number in the wrong unit: `w=0.42` without a suffix is 0.42 m, not 0.42 um.
MIN_SIZE_UM = Decimal("0.01")
MAX_SIZE_UM = Decimal("1000")

# SPICE scale suffixes. 'm' is milli and 'meg' mega, as SPICE reads them.
SCALES = {
    "f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"),
    "u": Decimal("1e-6"), "m": Decimal("1e-3"), "k": Decimal("1e3"),
    "meg": Decimal("1e6"), "g": Decimal("1e9"), "t": Decimal("1e12"),
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    """One MOS device; w and l in um."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    origin: str = "<text>"

    def nets(self):
        """Every net: the ports in their order, then inner nets in order of first use."""
        seen = list(self.ports)
        for device in self.devices:
            for net in device.terminals():
                if net not in seen:
                    seen.append(net)
        return seen


class _Token(str):
    """A word of the file that remembers its line, so that an error in a `+` line
    names that line and not the first line of the card."""

    def __new__(cls, text, line):
        token = super().__new__(cls, text)
        token.line = line
        return token


def _fail(origin, line, message):
    raise FinedelayError(f"{origin}:{line}: {message}")


def _strip_comment(text):
    """Drop an inline `$` or `;` comment; either must start a word, so that a `$` inside
    a net name is kept."""
    match = re.search(r"(^|\s)[$;]", text)
    return text[:match.start()] if match else text


def _cards(text, origin):
    """Join `+` lines to their card; yield each card as a list of tokens."""
    card = None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue  # a comment between a card and its `+` line does not end the card
        body = _strip_comment(stripped)
        # `w = 0.42u` is one parameter, as SPICE reads it.
        body = re.sub(r"\s*=\s*", "=", body)
        if body.startswith("+"):
            if card is None:
                _fail(origin, number, "'+' continuation line with no card before it")
            card.extend(_Token(word, number) for word in body[1:].split())
            continue
        if card:
            yield card
        card = [_Token(word, number) for word in body.split()]
    if card:
        yield card


def _number(token, origin, what):
    """A SPICE number as a Decimal (exact, so 420n is 0.42 um and not 0.42000000000000004)."""
    match = NUMBER.fullmatch(token)
    if not match:
        _fail(origin, token.line, f"bad number '{token}' for {what}")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        _fail(origin, token.line, f"bad number '{token}' for {what}")
    suffix = (match.group(2) or "").lower()
    return value * SCALES[suffix] if suffix else value


def _size_um(token, origin, what):
    value_um = _number(token, origin, what) * Decimal("1e6")
    if not MIN_SIZE_UM <= value_um <= MAX_SIZE_UM:
        _fail(origin, token.line,
              f"{what}={token} is {value_um.normalize():f} um, outside "
              f"{MIN_SIZE_UM} to {MAX_SIZE_UM} um (a number without a suffix is in metres)")
    return float(value_um)


def _count(token, origin, what):
    value = _number(token, origin, what)
    if value != value.to_integral_value() or value < 1:
        _fail(origin, token.line, f"{what}={token} must be a whole number of at least 1")
    return int(value)


def _device(card, origin):
    name = card[0]
    words = card[1:]
    positional = []
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            key = key.lower()
            if not key:
                _fail(origin, word.line, f"parameter '{word}' has no name")
            if "=" in value:
                # 'w= l=0.13u' reads as 'w=l=0.13u' once spaces around '=' are closed
                _fail(origin, word.line, f"garbled parameter '{word}' (one name=value each)")
            if key in params:
                _fail(origin, word.line, f"parameter '{key}' given twice on device {name}")
            params[key] = _Token(value, word.line)
        elif params:
            _fail(origin, word.line,
                  f"parameter '{word}' of device {name} has no '=' (name=value)")
        else:
            positional.append(word)
    if not positional:
        _fail(origin, name.line, f"device {name} has no nodes and no model")
    # The model is the first accepted model name; with none, the last word is taken
    # as the model, which names it in the error.
    where = next((i for i, word in enumerate(positional) if word.lower() in MODELS), None)
    if where is None:
        _fail(origin, positional[-1].line,
              f"device {name} has model '{positional[-1]}': only "
              f"{' and '.join(MODELS)} are accepted")
    model = positional[where].lower()
    nodes = positional[:where]
    if len(nodes) != 4:
        amount = "too few" if len(nodes) < 4 else "too many"
        _fail(origin, name.line,
              f"device {name} has {amount} nodes ({len(nodes)}; drain gate source bulk wanted)")
    if positional[where + 1:]:
        extra = positional[where + 1]
        _fail(origin, extra.line, f"parameter '{extra}' of device {name} has no '=' (name=value)")
    for key, value in params.items():
        if key not in KEPT and key not in CHECKED_ONLY:
            _fail(origin, value.line, f"unknown parameter '{key}' on device {name}")
        if not value:
            _fail(origin, value.line, f"parameter '{key}' of device {name} has no value")
    for key in ("w", "l"):
        if key not in params:
            _fail(origin, name.line, f"device {name} has no {key}=")
    for key in CHECKED_ONLY:
        if key in params:
            _number(params[key], origin, key)
    drain, gate, source, bulk = (str(node) for node in nodes)
    return Device(
        name=str(name), model=model, drain=drain, gate=gate, source=source, bulk=bulk,
        w=_size_um(params["w"], origin, "w"), l=_size_um(params["l"], origin, "l"),
        ng=_count(params["ng"], origin, "ng") if "ng" in params else 1,
        m=_count(params["m"], origin, "m") if "m" in params else 1)


def read_text(text, origin="<text>"):
    """Read the one subckt of a SPICE text; origin names the text in errors."""
    # Every line is understood or fails with its number: this file is the LVS reference, so a
    # skipped line would be a device missing from every view made from it.
    subckt = None
    closed = False
    names = set()
    for card in _cards(text, origin):
        head = card[0]
        keyword = head.lower()
        if keyword == ".subckt":
            if subckt is not None:
                _fail(origin, head.line,
                      f"a second .subckt: the file must hold one subckt, {subckt.name}")
            if len(card) < 2:
                _fail(origin, head.line, ".subckt without a name")
            ports = [str(word) for word in card[2:]]
            for word in card[2:]:
                if "=" in word:
                    _fail(origin, word.line, f"subckt parameter '{word}' is not accepted")
            if not ports:
                _fail(origin, head.line, f"subckt {card[1]} has no ports")
            twice = sorted({port for port in ports if ports.count(port) > 1})
            if twice:
                _fail(origin, head.line, f"port {twice[0]} listed twice in subckt {card[1]}")
            subckt = Subckt(name=str(card[1]), ports=ports, origin=origin)
            opened = head.line
        elif keyword == ".ends":
            if subckt is None or closed:
                _fail(origin, head.line, ".ends without an open .subckt")
            if len(card) > 2 or (len(card) == 2 and card[1].lower() != subckt.name.lower()):
                _fail(origin, head.line,
                      f"'{' '.join(card)}' does not close subckt {subckt.name}")
            closed = True
        elif keyword.startswith("."):
            _fail(origin, head.line, f"unknown card '{head}'")
        elif keyword[0] in "xm":
            if subckt is None or closed:
                _fail(origin, head.line, f"device {head} outside the subckt")
            if keyword in names:
                _fail(origin, head.line, f"device name {head} used twice")
            names.add(keyword)
            subckt.devices.append(_device(card, origin))
        else:
            _fail(origin, head.line,
                  f"unparsed line starting '{head}': only X or M lines of "
                  f"{' or '.join(MODELS)} are accepted")
    if subckt is None:
        raise FinedelayError(f"{origin}: no .subckt found")
    if not closed:
        _fail(origin, opened, f"subckt {subckt.name} has no .ends")
    if not subckt.devices:
        _fail(origin, opened, f"subckt {subckt.name} has no devices")
    return subckt


def source_text(path, what="SPICE file"):
    """The UTF-8 text of a SPICE file; a missing or unreadable file fails with one line."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise FinedelayError(f"missing {what} {path}") from None
    except UnicodeDecodeError as error:
        raise FinedelayError(f"{path}: not UTF-8 text ({error.reason})") from None
    except OSError as error:
        raise FinedelayError(f"cannot read {what} {path}: {error.strerror}") from None


def read(path):
    """Read cells/NAME.spice; a missing or unreadable file fails."""
    return read_text(source_text(path), str(path))


def expect_cell(path, name):
    """Read path and fail unless its subckt is the cell name."""
    subckt = read(path)
    if subckt.name != name:
        raise FinedelayError(
            f"{path}: subckt is named {subckt.name}, but the file is for cell {name}")
    return subckt


def _plain_cards(text):
    """(line number, words) of each card of a SPICE text, `+` lines joined, comments out."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and cards:
            cards[-1][1].extend(raw.strip()[1:].split())
        else:
            cards.append((number, words))
    return cards


def subckt_ports(text, subckt, origin="netlist"):
    """The port names of the one closed subckt of that name, compared without case."""
    names, found, closed = [], [], False
    for number, words in _plain_cards(text):
        keyword = words[0].lower()
        if keyword == ".end":
            raise FinedelayError(f"{origin}:{number}: a .end card would cut a deck that includes it short")
        if keyword == ".subckt" and len(words) > 1:
            names.append(words[1])
            if words[1].lower() == subckt.lower():
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word)
                found.append((number, ports))
                closed = False
        elif keyword == ".ends" and found:
            closed = True
    if not found:
        raise FinedelayError(f"{origin}: no {subckt} subckt "
                             f"(subckts: {', '.join(names) or 'none'})")
    if len(found) > 1:
        raise FinedelayError(f"{origin}: {len(found)} {subckt} subckts, one wanted")
    if not closed:
        raise FinedelayError(f"{origin}:{found[0][0]}: {subckt} subckt has no .ends")
    return found[0][1]

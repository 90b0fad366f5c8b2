import json
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "rules.toml"
KINDS = ("min", "max", "exact")


class RuleError(Exception):
    pass


def kit_drc_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    if not folder.is_dir():
        raise RuleError(f"{folder}: the kit's KLayout DRC folder is missing")
    return folder


def _json_key(rule):
    # the values file folds Metal2..Metal5 and Via2..Via4 into one entry each
    if rule.startswith("OffGrid."):
        return "grid"
    key = re.sub(r"^M[2-5]\.", "Mn.", rule)
    key = re.sub(r"^V[2-4]\.", "Vn.", key)
    return key.replace(".", "_")


def kit_rules(folder=None):
    """Rule name to value, from the kit's rule tables and its values file."""
    folder = Path(folder) if folder else kit_drc_folder()
    values_file = folder / "rule_decks" / "sg13g2_tech_default.json"
    try:
        values = json.loads(values_file.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"{values_file}: cannot read the kit's rule values ({error})")

    rules = {}
    for document in sorted((folder / "docs").glob("*.md")):
        for line in document.read_text().splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 3 or not re.fullmatch(r"[A-Za-z][\w.]*\.[\w.]+", cells[0]):
                continue
            number = re.fullmatch(r"-?\d+(\.\d+)?", cells[-1])
            rules[cells[0]] = float(cells[-1]) if number else None
    if not rules:
        raise RuleError(f"{folder / 'docs'}: no rule tables found")

    # some rules are only named by the deck itself
    for deck in sorted((folder / "rule_decks").rglob("*.drc")):
        for name in re.findall(r"output\(\s*['\"]([A-Za-z][\w.]*\.[\w.]+)['\"]", deck.read_text()):
            rules.setdefault(name, None)

    for name in list(rules):
        key = _json_key(name)
        if isinstance(values.get(key), (int, float)):
            rules[name] = float(values[key])
    return rules


def load(path=RULES, kit=None):
    """Read the rule table, checked against the kit, as name -> value in um."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}")

    kit = kit_rules() if kit is None else kit
    lines = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=", line)
        if match:
            lines[match.group(1)] = number

    result = {}
    for name, entry in table.items():
        where = f"{path}:{lines.get(name, '?')}"
        if not isinstance(entry, dict) or set(entry) - {"value", "rule", "kind"} \
                or "value" not in entry or "rule" not in entry:
            raise RuleError(f"{where}: {name} needs value and rule (and optionally kind)")
        value, rule, kind = entry["value"], entry["rule"], entry.get("kind", "min")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise RuleError(f"{where}: {name} has no usable value")
        if kind not in KINDS:
            raise RuleError(f"{where}: {name} has kind {kind!r}, not one of {', '.join(KINDS)}")
        if rule not in kit:
            raise RuleError(f"{where}: {name} names {rule}, which the kit does not have")
        limit = kit[rule]
        if limit is None:
            raise RuleError(f"{where}: the kit gives no value for {rule}")
        looser = {
            "min": value < limit - 1e-9,
            "max": value > limit + 1e-9,
            "exact": abs(value - limit) > 1e-9,
        }[kind]
        if looser:
            raise RuleError(f"{where}: {name} = {value} breaks {rule} ({kind} {limit})")
        result[name] = float(value)
    return result

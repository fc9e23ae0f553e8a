"""Crossing configuration writer"""

import argparse
import sys
import tomllib
from pathlib import Path

# process, temperature, supply and passives of each crossing that the specification's ranges allow
CROSSINGS = {
    "ss_cold_3v0": ("ss", -40, 3.0, "wcs"),
    "ss_cold_3v3": ("ss", -40, 3.3, "wcs"),
    "ff_hot_3v0": ("ff", 125, 3.0, "bcs"),
}
ROW_KEYS = ("name", "figure", "min", "max", "unit", "cell", "samples", "statistic", "about")


class ConfigError(Exception):
    pass


def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} is not valid TOML: {error}") from None


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(element) for element in item) + "]"
    raise ConfigError(f"cannot write {item!r}")


def table(header, items):
    lines = [header]
    lines += [f"{key} = {value(item)}" for key, item in items.items()]
    return "\n".join(lines)


def config(crossings, benches, limits, project, rows=False):
    """Text of a configuration with the crossings as its corners"""
    unknown = [name for name in crossings if name not in CROSSINGS]
    if unknown or not crossings:
        raise ConfigError(f"unknown crossing {unknown[0] if unknown else '(none given)'}; "
                          f"choose from {', '.join(CROSSINGS)}")
    parts = [f'kind = {value(limits.get("kind", "analog"))}', f'kit = {value(limits["kit"])}']
    for name in crossings:
        process, temp, vdd, passives = CROSSINGS[name]
        parts.append(table("[[corner]]", {"name": name, "process": process, "vdd": vdd, "temp": temp,
                                          "res": passives, "cap": passives}))
    for section in ("vars", "library"):
        if section not in project:
            raise ConfigError(f"the project's configuration has no [{section}]")
        parts.append(table(f"[{section}]", project[section]))
    known = {bench["name"]: bench for bench in project.get("bench", [])}
    for name in benches:
        if name not in known:
            raise ConfigError(f"the project's configuration has no bench {name}")
        parts.append(table("[[bench]]", known[name]))

    # the specification's own rows of these benches, each at every crossing
    if rows:
        chosen = [row for row in limits.get("spec", [])
                  if row.get("figure", "").split(".")[0] in benches and not row.get("stretch")]
        if not chosen:
            raise ConfigError(f"the limits hold no row of {', '.join(benches)}")
        for row in chosen:
            parts.append(table("[[spec]]", {key: row[key] for key in ROW_KEYS if key in row}))
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossing_config.py",
                                     description="Write a configuration whose corners are crossings")
    parser.add_argument("crossings", nargs="+")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--rows", action="store_true", help="hold the benches' rows of the specification")
    parser.add_argument("--limits", default="signoff/fqam.limits.toml")
    parser.add_argument("--project", default="signoff/fqam.toml")
    args = parser.parse_args(argv)
    try:
        text = config(args.crossings, args.bench, load(args.limits), load(args.project), args.rows)
    except (ConfigError, KeyError) as error:
        print(f"crossing_config.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

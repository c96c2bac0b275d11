#!/usr/bin/env python3
"""Write a configuration that runs some benches of signoff/ldo.toml on our own copies of extracted netlists."""

import argparse
import sys
import tomllib
from pathlib import Path


def quoted(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    raise ValueError(f"cannot write {value!r}")


def table(header, entries):
    return [header] + [f"{key} = {quoted(value)}" for key, value in entries.items()] + [""]


def variant(config, extracted, benches):
    """Text of the new configuration: the same cells, the named benches, extracted netlists replaced."""
    cells = {cell["name"]: dict(cell) for cell in config.get("cell", [])}
    for name, path in extracted.items():
        if name not in cells or not cells[name].get("layout"):
            raise ValueError(f"{name} has no layout in the configuration")
        cells[name]["extracted"] = path
    chosen = [bench for bench in config.get("bench", []) if bench["name"] in benches]
    missing = set(benches) - {bench["name"] for bench in chosen}
    if missing:
        raise ValueError(f"no bench named {', '.join(sorted(missing))}")

    lines = [f"include = {quoted(config['include'])}", ""]
    lines += table("[library]", config["library"])
    for cell in cells.values():
        lines += table("[[cell]]", cell)
    for bench in chosen:
        lines += table("[[bench]]", bench)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("signoff/ldo.toml"))
    parser.add_argument("--extracted", action="append", default=[], metavar="CELL=PATH")
    parser.add_argument("--bench", action="append", default=[], required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        extracted = dict(item.split("=", 1) for item in arguments.extracted)
        config = tomllib.loads(arguments.config.read_text())
        arguments.output.write_text(variant(config, extracted, arguments.bench))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"variant_config: {error}")


if __name__ == "__main__":
    main()

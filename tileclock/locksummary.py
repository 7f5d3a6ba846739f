"""Summary of the lock rows from signoff's table of a settle and tenref run (make lock)."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LOCK_PREFIX = "lock_"
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


class SummaryError(Exception):
    pass


@dataclass
class Line:
    name: str
    figure: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str

    @property
    def met(self):
        return self.status.startswith("met")


def rows_by_about(config):
    """Row name and figure of every row of a configuration and the files it includes, by its about text."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"cannot read {config}: {error}") from error
    specs = list(data.get("spec", []))
    include = data.get("include")
    if include:
        specs += rows_by_about_file(config.parent.parent / include)
    found = {}
    for spec in specs:
        about = spec.get("about")
        if not about or "name" not in spec or "figure" not in spec:
            raise SummaryError(f"a row of {config} lacks a name, figure or about")
        if about in found:
            raise SummaryError(f"rows {found[about][0]} and {spec['name']} share one about text")
        found[about] = (spec["name"], spec["figure"])
    return found


def rows_by_about_file(path):
    try:
        return list(tomllib.loads(Path(path).read_text()).get("spec", []))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"cannot read {path}: {error}") from error


def read_table(path, rows):
    """Lines of signoff's spec/table.md, each matched to its row through the about text."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path} is missing, so the run did not finish")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or tuple(cell.strip() for cell in lines[0].strip("|").split("|")) != COLUMNS:
        raise SummaryError(f"{path} does not start with signoff's table header")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise SummaryError(f"{path}: cannot read the line {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        if about not in rows:
            raise SummaryError(f"{path}: no row of the configuration reads {about!r}")
        name, figure = rows[about]
        table.append(Line(name, figure, limit, worst, unit, where, status))
    if not table:
        raise SummaryError(f"{path} holds no row")
    return table


def lock_rows(rows, benches):
    """Names of the lock rows whose figures come from BENCHES."""
    return sorted(name for name, figure in rows.values()
                  if name.startswith(LOCK_PREFIX) and figure.split(".")[0] in benches)


def summary(table, wanted):
    """Text of the summary and whether every row named in WANTED was run and met."""
    run = {line.name for line in table}
    missing = [name for name in wanted if name not in run]
    text = ["Lock rows:"]
    text += [_format(line) for line in table if line.name in wanted]
    text += [f"  {name:22s} not run" for name in missing]
    others = [line for line in table if line.name not in wanted]
    if others:
        text.append("Other rows of the run (they do not decide this target):")
        text += [_format(line) for line in others]
    ok = bool(wanted) and not missing and all(line.met for line in table if line.name in wanted)
    text.append("lock: every lock row met" if ok else "lock: a lock row is not met or did not run")
    return "\n".join(text), ok


def _format(line):
    return (f"  {line.name:22s} {line.worst:>10s} {line.unit:4s} limit {line.limit:14s} "
            f"{line.where:12s} {line.status}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, for the rows' names")
    parser.add_argument("table", help="spec/table.md of the signoff sim run")
    parser.add_argument("benches", nargs="+", help="benches that the run held")
    args = parser.parse_args(argv)
    try:
        rows = rows_by_about(args.config)
        text, ok = summary(read_table(args.table, rows), lock_rows(rows, args.benches))
    except SummaryError as error:
        print(f"lock summary: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

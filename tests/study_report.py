#!/usr/bin/env python3
# usage: tests/study_report.py TABLE REPORT_JSON PENDING
import json
import re
import sys
from dataclasses import dataclass

COLUMNS = ["case", "cell", "routed", "asked", "generated", "licon9", "iterations", "spares", "cpu_s", "metal1_um2",
           "reason"]
CELL = re.compile(r"gasc_[a-z0-9_]+")
SITES = re.compile(r"[1-9][0-9]*")
COUNT = re.compile(r"0|[1-9][0-9]*")
DECIMAL = re.compile(r"[0-9]+(\.[0-9]+)?")

# the share of all cases that must be clean, in percent
CLEAN_SHARE = 90


class Refused(Exception):
    pass


@dataclass
class Case:
    name: str
    cell: str
    routed: bool
    asked: int
    generated: int
    licon9: str
    iterations: object
    spares: object
    cpu_s: object
    metal1_um2: object
    reason: str
    drc: str = "-"
    lvs: str = "-"
    drc_reason: str = ""
    lvs_reason: str = ""

    @property
    def clean(self):
        return self.routed and self.drc == self.lvs == self.licon9 == "pass"

    def miss_reason(self):
        if not self.routed:
            return self.reason
        reasons = []
        if self.drc != "pass":
            reasons.append(self.drc_reason)
        if self.lvs != "pass":
            reasons.append(self.lvs_reason)
        if self.licon9 != "pass":
            reasons.append(self.reason)
        return "; ".join(reasons)


def sites(text, where):
    if text == "-":
        return None
    if not SITES.fullmatch(text):
        raise Refused(f"{where}: '{text}' is not a count of sites")
    return int(text)


def figure(text, pattern, kind, where, column):
    if text == "-":
        return None
    if not pattern.fullmatch(text):
        raise Refused(f"{where}: {column} '{text}' is not {kind}")
    return int(text) if pattern is COUNT else float(text)


def read_table(path):
    try:
        with open(path, encoding="utf-8") as table:
            lines = table.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"cannot read {path}: {error}")

    if not lines or lines[0].split("\t") != COLUMNS:
        raise Refused(f"{path}:1: the header is not " + " ".join(COLUMNS))

    cases = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise Refused(f"{where}: {len(fields)} columns, expected {len(COLUMNS)}")
        name, cell, routed, asked, generated, licon9, iterations, spares, cpu_s, metal1_um2, reason = fields
        if not name or any(character.isspace() for character in name):
            raise Refused(f"{where}: bad case name '{name}'")
        if cell != "-" and not CELL.fullmatch(cell):
            raise Refused(f"{where}: bad cell name '{cell}'")
        if routed not in ("yes", "no"):
            raise Refused(f"{where}: routed is '{routed}', not yes or no")
        if not reason:
            raise Refused(f"{where}: empty reason, '-' stands for none")
        case = Case(name, cell, routed == "yes", sites(asked, where), sites(generated, where), licon9,
                    figure(iterations, COUNT, "a count", where, "iterations"),
                    figure(spares, COUNT, "a count", where, "spares"),
                    figure(cpu_s, DECIMAL, "a time", where, "cpu_s"),
                    figure(metal1_um2, DECIMAL, "an area", where, "metal1_um2"), reason)

        if case.routed:
            if cell == "-" or case.asked is None or case.generated is None:
                raise Refused(f"{where}: a routed case needs its cell, asked and generated sites")
            if None in (case.iterations, case.spares, case.cpu_s, case.metal1_um2):
                raise Refused(f"{where}: a routed case needs its iterations, spares, CPU time and met1 area")
            if licon9 not in ("pass", "fail"):
                raise Refused(f"{where}: licon9 is '{licon9}', not pass or fail")
        else:
            if case.generated is not None or licon9 != "-":
                raise Refused(f"{where}: a case that did not route has no generated sites or licon9 result")
            if reason == "-":
                raise Refused(f"{where}: a case that did not route needs a reason")
        if any(case.name == other.name or (cell != "-" and cell == other.cell) for other in cases):
            raise Refused(f"{where}: case {name} or cell {cell} is repeated")
        cases.append(case)

    if not cases:
        raise Refused(f"{path}: no case")
    return cases


def read_items(path):
    try:
        with open(path, encoding="utf-8") as report:
            checks = json.load(report)["checks"]
        items = {name: [(item["name"], item["status"], item.get("text", ""))
                         for item in checks[name]["items"]]
                 for name in ("drc", "lvs")}
    except (OSError, ValueError) as error:
        raise Refused(f"cannot read {path}: {error}")
    except (KeyError, TypeError, AttributeError) as error:
        raise Refused(f"{path}: no drc and lvs checks with named items ({type(error).__name__}: {error})")
    for check, entries in items.items():
        if not all(isinstance(name, str) and isinstance(status, str) for name, status, _ in entries):
            raise Refused(f"{path}: a {check} item without a name or status")
    return items


def judge(items, cell, check):
    # a cell is judged by its own item and its sub-items (CELL/port_order); a drc fault comes only as CELL/RULE
    own = [item for item in items if item[0] == cell or item[0].startswith(cell + "/")]
    if not own:
        return "absent", f"{check} has no item {cell}"
    failed = [f"{check} {name} {status}: {text}" for name, status, text in own if status != "pass"]
    return ("fail", failed[0]) if failed else ("pass", "")


def read_pending(path):
    try:
        with open(path, encoding="utf-8") as pending:
            return {line.split()[0] for line in pending if line.strip()}
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"cannot read {path}: {error}")


def percent(part, whole):
    return f"{100 * part / whole:.1f}%"


def gate(table_path, report_path, pending_path):
    cases = read_table(table_path)
    keys = read_pending(pending_path)
    problems = []

    if any(case.routed for case in cases):
        items = read_items(report_path)
        for case in cases:
            if case.routed:
                case.drc, case.drc_reason = judge(items["drc"], case.cell, "drc")
                case.lvs, case.lvs_reason = judge(items["lvs"], case.cell, "lvs")
                for check in ("drc", "lvs"):
                    if getattr(case, check) == "absent":
                        problems.append(f"{case.name}: {report_path} has no {check} item {case.cell}")

    def shown(value, form="{}"):
        return "-" if value is None else form.format(value)

    rows = [["case", "routed", "drc", "lvs", "licon9", "asked", "generated", "iterations", "spares", "cpu_s",
             "metal1_um2", "result"]]
    for case in cases:
        key = f"brief:study:{case.cell}"
        if case.clean:
            result = "clean"
            if key in keys:
                problems.append(f"{case.name}: {case.cell} is clean, so the row {key} must leave {pending_path}")
        elif key in keys:
            result = f"listed miss: {case.miss_reason()}"
        else:
            result = f"miss: {case.miss_reason()}"
            if case.cell == "-":
                problems.append(f"{case.name}: a miss with no cell, which no row of {pending_path} can list")
            else:
                problems.append(f"{case.name}: {case.cell} is a miss that {pending_path} does not list as {key}")
        rows.append([case.name, "yes" if case.routed else "no", case.drc, case.lvs, case.licon9,
                     shown(case.asked), shown(case.generated), shown(case.iterations), shown(case.spares),
                     shown(case.cpu_s, "{:.2f}"), shown(case.metal1_um2, "{:.3f}"), result])

    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]) - 1)]
    for row in rows:
        print("  ".join(field.ljust(width) for field, width in zip(row, widths)) + "  " + row[-1])

    clean = sum(case.clean for case in cases)
    print(f"clean: {clean} of {len(cases)} cases ({percent(clean, len(cases))})")
    if clean * 100 < CLEAN_SHARE * len(cases):
        problems.append(f"{clean} of {len(cases)} cases clean, under the {CLEAN_SHARE}% that the study needs")

    routed = [case for case in cases if case.routed]
    asked = sum(case.asked for case in routed)
    generated = sum(case.generated for case in routed)
    if routed:
        print(f"width: {generated} sites generated for {asked} asked over {len(routed)} routed cases "
              f"(ratio {generated / asked:.2f})")
    else:
        print("width: no case routed")
    print(f"router: {sum(case.iterations or 0 for case in cases)} iterations, "
          f"{sum(case.spares or 0 for case in cases)} spare columns, "
          f"{sum(case.cpu_s or 0 for case in cases):.2f} s of CPU over {len(cases)} cases; "
          f"met1 {sum(case.metal1_um2 for case in routed):.3f} um2 over {len(routed)} routed cases")

    return problems


def main(arguments):
    if len(arguments) != 3:
        print("usage: tests/study_report.py TABLE REPORT_JSON PENDING", file=sys.stderr)
        return 2
    try:
        problems = gate(*arguments)
    except Refused as error:
        problems = [str(error)]
    for problem in problems:
        print(f"study: {problem}")
    print("study: gate " + ("failed" if problems else "passed"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ============================================================================
# __main__.py    command line of the project's layout rules
# ============================================================================

import argparse
import sys

from titrate.rules import guard_ring, shielding
from titrate.rules.gds import RuleError, read_cell

RULES = {
    "guard-ring": guard_ring.check,
    "shielding":  shielding.check,
}


def judge(rule, path, cell_name):
    try:
        layout, cell = read_cell(path, cell_name)
        result = RULES[rule](layout, cell)
    except (RuleError, RuntimeError) as error:
        print(f"{path}: {rule} FAIL, cannot judge: {error}")
        return False

    where = f"{path} {cell.name}"
    for violation in result.violations:
        print(f"{where}: {violation}")
    if result.violations:
        print(f"{where}: {rule} FAIL, {len(result.violations)} violations, {result.summary}")
        return False
    print(f"{where}: {rule} pass, {result.summary}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m titrate.rules")
    parser.add_argument("rule", choices=sorted(RULES))
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to judge, else the single top cell")
    options = parser.parse_args(argv)

    verdicts = [judge(options.rule, path, options.cell) for path in options.gds]
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# =============================================================================
# readme_results.py  README results table from a sign-off run
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_tables import ROOT, TableError, limit_text, results_of, typical_text, worst_text  # noqa: E402


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the README's results table from a sign-off run.")
    parser.add_argument("run_dir", type=Path, help="the regulator's sign-off output folder")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/pudl.toml")
    args = parser.parse_args(argv)
    try:
        _, results = results_of(args.run_dir, args.config)
    except (OSError, TableError, KeyError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print("| row | limit | tt | worst | verdict |")
    print("|---|---|---|---|---|")
    for result in results:
        verdict = result.report_status or "not judged"
        if result.pending:
            verdict += ", pending"
        print(f"| {result.row.name} | {limit_text(result.row)} | {typical_text(result)} | "
              f"{worst_text(result)} | {verdict} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

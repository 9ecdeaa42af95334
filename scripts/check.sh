#!/usr/bin/env bash
# =============================================================================
# check.sh  Unit tests, the drawn core, then both sign-off runs
# =============================================================================
set -u -o pipefail
cd "$(dirname "$0")/.."

start=$(date +%s)
status=0

echo "== unit tests"
python3 -m pytest -q tests || status=1

echo "== make layout"
make layout || status=1

# one sign-off run, judged by its exit code and its verdict line
run_signoff() {
  echo "== signoff run $1"
  local log rc last
  log=$(mktemp)
  signoff run "$1" 2>&1 | tee "$log"
  rc=${PIPESTATUS[0]}
  last=$(grep -v '^\s*$' "$log" | tail -n 1)
  rm -f "$log"
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$rc" -eq 0 ] || status=1 ;;
    *) status=1 ;;
  esac
}

run_signoff signoff/pudl.toml
run_signoff signoff/pudl_core.toml

echo "== signoff/pending"
cat signoff/pending

echo "== wall time $(( $(date +%s) - start )) s"
exit $status

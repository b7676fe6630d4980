#!/bin/sh
# ----------------------------------------------------------------------------
# record_runs.sh    one signoff sim run written out as a note
# ----------------------------------------------------------------------------
set -eu
note=$1
title=$2
shift 2
mkdir -p build
log=$(mktemp build/record_runs.XXXXXX)

# misses and failed runs are recorded as printed
status=0
signoff sim "$@" > "$log" 2>&1 || status=$?
lines=$(grep -E '^[a-z_0-9]+ [a-z_0-9]+( [a-z_]+=[^:]*)?: ' "$log" || true)
rows=$(grep -E '^row ' "$log" || true)
if [ -z "$lines" ]; then
  echo "record_runs: signoff sim printed no bench line, see $log" >&2
  exit 1
fi

# commit, and whether the tree differed from it
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain -- cells benches tools signoff layout model)" ]; then
  commit="$commit with uncommitted changes"
fi

{
  echo "$title"
  echo "$title" | sed 's/./=/g'
  echo
  echo "This file is written by \`sh tools/record_runs.sh\` from a make target."
  echo "It ran \`signoff sim $*\` at commit $commit, on $(date -u +%Y-%m-%d); signoff sim exited $status."
  echo "The lines below are what \`signoff sim\` printed for each run and row."
  echo
  echo '```'
  echo "$lines"
  [ -n "$rows" ] && echo "$rows"
  echo '```'
} > "$note"
rm -f "$log"
echo "record_runs: recorded in $note"

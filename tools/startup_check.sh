#!/bin/sh
# ----------------------------------------------------------------------------
# startup_check.sh    start-up and wake without the start-up device
# ----------------------------------------------------------------------------
set -eu
config=$1
corners=$(echo "$2" | tr ' ' ',')
note=$3
copy=build/startup-check

# copy of the tracked tree
rm -rf "$copy"
mkdir -p "$copy"
git ls-files | tar -cf - -T - | tar -xf - -C "$copy"

# remove the start-up devices; finding none is an error
bias="$copy/cells/clover_bias.spice"
grep -v -i '^xmstart' "$bias" > "$bias.new"
removed=$(( $(wc -l < "$bias") - $(wc -l < "$bias.new") ))
if [ "$removed" -eq 0 ]; then
  echo "startup-check: no start-up device found in clover_bias" >&2
  exit 1
fi
mv "$bias.new" "$bias"

# the drawn core, which the configuration simulates extracted
( cd "$copy" && make layout ) > "$copy-layout.log" 2>&1 || {
  echo "startup-check: the core layout did not build in the copy, see $copy-layout.log" >&2
  exit 1
}

# both benches at every corner
( cd "$copy" && signoff sim "$config" startup wake --corner "$corners" -j 4 --out build/nostart ) > "$copy.log" 2>&1 || true
lines=$(grep -E '^(startup|wake) [a-z_]+:' "$copy.log" || true)
if [ -z "$lines" ]; then
  echo "startup-check: signoff sim printed no bench line, see $copy.log" >&2
  exit 1
fi

# a run that gave no figure is a failed check, not a record
if echo "$lines" | grep -v -E '(settle_ns|t_wake_ns)=' >/dev/null; then
  echo "startup-check: a run gave no settle_ns or t_wake_ns, see $copy.log" >&2
  exit 1
fi

# record
{
  echo "Start-up check without the start-up device"
  echo "=========================================="
  echo
  echo "This note is written by \`make startup-check\` (tools/startup_check.sh)."
  echo "It ran \`startup\` and \`wake\` at $corners on a copy of the tracked tree"
  echo "with the $removed start-up device lines deleted from clover_bias, at commit $(git rev-parse --short HEAD), on $(date -u +%Y-%m-%d)."
  echo "Each bench must print 1e6 (settle_ns, t_wake_ns) when the reference stays dead."
  echo "The lines below are the figures that \`signoff sim\` printed."
  echo
  echo '```'
  echo "$lines"
  echo '```'
} > "$note"
echo "startup-check: recorded in $note"

#!/bin/sh
# ----------------------------------------------------------------------------
# tank_sensitivity.sh    tank peak with the M13 junctions scaled
# ----------------------------------------------------------------------------
set -eu
config=$1
corners=$(echo "$2" | tr ' ' ',')
note=$3
out=build/tank-sensitivity
scales="0.5 1 1.5"

rm -rf "$out"
mkdir -p "$out"

commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain -- cells benches tools signoff layout model)" ]; then
  commit="$commit with uncommitted changes"
fi

for scale in $scales; do
  copy="$out/x$scale"

  # copy of the tracked tree
  mkdir -p "$copy"
  git ls-files | tar -cf - -T - | tar -xf - -C "$copy"

  # scale ad, as, pd and ps of XM13A and XM13B; two changed lines or none is an error
  python3 - "$copy/cells/clover_bias.spice" "$scale" <<'PY'
import re, sys
path, scale = sys.argv[1], float(sys.argv[2])
lines = open(path).read().split("\n")
changed = 0
for index, line in enumerate(lines):
    if re.match(r"(?i)xm13[ab]\s", line):
        device, _, comment = line.partition("$")
        new = re.sub(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)",
                     lambda m: "%s=%.6g" % (m.group(1), float(m.group(2)) * scale), device)
        if len(re.findall(r"\b(ad|as|pd|ps)=", device)) != 4:
            sys.exit("tank-sensitivity: %s lacks one of ad, as, pd, ps" % line.split()[0])
        lines[index] = new + ("$" + comment if comment else "")
        changed += 1
if changed != 2:
    sys.exit("tank-sensitivity: found %d M13 lines in clover_bias, expected 2" % changed)
open(path, "w").write("\n".join(lines))
PY
  grep -i '^xm13' "$copy/cells/clover_bias.spice" | cut -d'$' -f1 | sed 's/ *$//' > "$copy.devices"

  # the drawn core, which the configuration simulates extracted
  ( cd "$copy" && make layout ) > "$copy-layout.log" 2>&1 || {
    echo "tank-sensitivity: the core layout did not build in $copy, see $copy-layout.log" >&2
    exit 1
  }

  ( cd "$copy" && signoff sim "$config" tank tankcm --corner "$corners" -j 2 --out build/runs ) > "$copy.log" 2>&1 || true
  lines=$(grep -E '^(tank|tankcm) [a-z_]+:' "$copy.log" || true)
  rows=$(grep -E '^row ' "$copy.log" || true)
  if [ -z "$lines" ]; then
    echo "tank-sensitivity: signoff sim printed no bench line, see $copy.log" >&2
    exit 1
  fi

  # a run that gave no figure is a failed check, not a record
  if echo "$lines" | grep -v -E '(f_peak_ghz|zcm_ratio_db)=' >/dev/null; then
    echo "tank-sensitivity: a run gave no f_peak_ghz or zcm_ratio_db, see $copy.log" >&2
    exit 1
  fi
  { echo "$lines"; [ -n "$rows" ] && echo "$rows"; } > "$copy.lines"
done

# record
{
  echo "Tank sensitivity to the M13 junctions"
  echo "====================================="
  echo
  echo "This note is written by \`make tank-sensitivity\` (tools/tank_sensitivity.sh)."
  echo "It ran \`signoff sim $config tank tankcm --corner $corners -j 2\` at commit $commit,"
  echo "on $(date -u +%Y-%m-%d), on three copies of the tracked tree whose XM13A and XM13B"
  echo "junction areas and perimeters (ad, as, pd, ps) were scaled by $scales."
  echo "The core is extracted from the drawn layout, and the other blocks are schematics."
  echo "The lines below are what \`signoff sim\` printed for each run and row."
  for scale in $scales; do
    echo
    echo "## Junctions times $scale"
    echo
    echo '```'
    cat "$out/x$scale.devices"
    echo
    cat "$out/x$scale.lines"
    echo '```'
  done
} > "$note"
echo "tank-sensitivity: recorded in $note"

#!/bin/sh
# ----------------------------------------------------------------------------
# injection_compare.sh    gain and noise with the injection on and off
# ----------------------------------------------------------------------------
set -eu
config=$1
note=$2
patch_file=benches/variants/injection_off.patch
copy=build/injection-off
out=build/injection

# copy of the tracked tree with M13A and M13B off
rm -rf "$copy" "$out"
mkdir -p "$copy" "$out"
git ls-files | tar -cf - -T - | tar -xf - -C "$copy"
( cd "$copy" && patch -p1 -F0 --quiet < "$OLDPWD/$patch_file" ) || {
  echo "injection: $patch_file does not apply" >&2
  exit 1
}

# the drawn core in both trees
make layout > "$out/layout-on.log" 2>&1 || {
  echo "injection: the core layout did not build, see $out/layout-on.log" >&2
  exit 1
}
( cd "$copy" && make layout ) > "$out/layout-off.log" 2>&1 || {
  echo "injection: the core layout did not build in the copy, see $out/layout-off.log" >&2
  exit 1
}

# model and gain transient at tt, each tree
signoff sim "$config" model gain --corner tt -j 2 --out "$out/on" > "$out/on.log" 2>&1 || true
( cd "$copy" && signoff sim "$config" model gain --corner tt -j 2 --out "../injection/off" ) \
  > "$out/off.log" 2>&1 || true

# every run must have given its figures
for side in on off; do
  for figure in 'model tt:.*cg_db=.*nf_dsb_db=' 'gain tt:.*cg_db='; do
    if ! grep -q -E "^$figure" "$out/$side.log"; then
      echo "injection: the $side run printed no '$figure', see $out/$side.log" >&2
      exit 1
    fi
  done
done

commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain -- cells benches tools signoff layout model)" ]; then
  commit="$commit with uncommitted changes"
fi

{
  echo "Injection comparison runs"
  echo "========================="
  echo
  echo "This file is written by \`make injection\` (tools/injection_compare.sh)."
  echo "It ran \`signoff sim $config model gain --corner tt\` at commit $commit, on $(date -u +%Y-%m-%d),"
  echo "once on the tracked tree (injection on) and once on a copy with $patch_file"
  echo "applied (M13A and M13B off, so the quad and load carry the whole transconductor current)."
  echo "The core is extracted from the drawn layout in both. nf_dsb_db is an estimate from .noise"
  echo "runs with switching weights, because ngspice has no periodic noise analysis."
  echo
  for side in on off; do
    echo "Injection $side:"
    echo
    echo '```'
    grep -E '^(model|gain) tt:' "$out/$side.log"
    echo '```'
    echo
  done
} > "$note"
echo "injection: recorded in $note"

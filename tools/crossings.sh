#!/usr/bin/env bash
# Nahlo corner crossings
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossings/nahlo_crossings.toml
table=build/signoff/nahlo_crossings/spec/table.md
log=build/crossings/signoff.log
doc=doc/crossings.md

# Name the source of the run
commit=$(git rev-parse --short HEAD) || { echo "crossings: no git commit to name" >&2; exit 1; }
if [ -n "$(git status --porcelain -- cells benches layout nahlo crossings signoff/nahlo.cells.toml tools/crossings.sh)" ]; then
  source="commit $commit with uncommitted changes under cells, benches, layout, nahlo, crossings, tools or signoff/nahlo.cells.toml"
else
  source="commit $commit"
fi
echo "== crossings: $source"

# List the corners from the configuration, so the doc cannot drift from it
corners=$(python3 - "$config" <<'PY'
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    for c in tomllib.load(f)["corner"]:
        rc = c["res"] if c["res"] == c["cap"] else f"R {c['res']}, C {c['cap']}"
        print(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['params']['vpump']} | {c['temp']} | {rc} |")
PY
) || { echo "crossings: cannot read the corners of $config" >&2; exit 1; }

# Run every crossing
mkdir -p build/crossings
rm -f "$table"
echo "== signoff run $config"
signoff run "$config" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
verdict=$(grep -E '^SIGNOFF [A-Z]+' "$log" | tail -n 1)

# Fail when signoff left no table, since the doc would then be empty
if [ ! -s "$table" ] || [ -z "$verdict" ]; then
  echo "crossings: signoff (status $status) left no table or verdict, $doc not written" >&2
  [ "$status" -ne 0 ] && exit "$status"
  exit 1
fi

# Write the doc
echo "== writing $doc"
{
  cat <<HEAD
# Corner crossings

This file is written by \`tools/crossings.sh\`, which ran \`signoff run $config\` on $source. Every figure below comes from the core (\`nahlo_pass\`, \`nahlo_cgpair\` and \`nahlo_mirror\`) extracted from its layout for capacitance, with the bias and the reference buffer from their schematics. None comes from the model. The status column says "on the schematic" for every transistor-level run, extracted or not.

The shortest testbench of each block (\`dc\`, \`refbuf_loop\`, \`loop\`, \`load_step\` and \`function\`) and the clocked load at 5 MHz (\`clocked\`, at VIN 2.3 and 3.6 V) were run once at the crossings of the specified ranges that the CI corners do not reach. The \`offset\`, \`psrr\`, \`dropout\`, \`iq\` and \`load_burst\` testbenches were not run at these corners. Rows that name a VIN range run at VIN 2.3 and 3.6 V at every corner but ff_hot_low_vin, which runs at 2.05 V alone. The corners ss_cold_low_rc and ff_hot_high_rc put the resistors and capacitors of the kit at the opposite extreme to the transistors.

| Corner | Process | VIN (V) | VPUMP (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
$corners

The verdict of the run was $verdict (exit status $status). These corners are outside CI. A missed row fails the run unless \`signoff/pending\` lists it under \`nahlo_crossings\`. The design notes under \`doc/notes/\` give the cause of each miss.

## Results

HEAD
  cat "$table"
} > "$doc"

echo "== crossings: $verdict, status $status"
exit "$status"

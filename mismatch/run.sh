#!/usr/bin/env bash
# The whole biquad's 2 MHz tone under mismatch, outside CI (`make mismatch`): tb_biquad_tone at
# typical over 30 fixed-seed mismatch samples, INT1 extracted, by `signoff sim` with
# mismatch/muntjac_mismatch.toml, then doc/mismatch.md (muntjac/mismatch.py) from signoff's own
# outputs of that run (spec/values.csv, spec/table.md, each run folder). A run that leaves no
# values.csv or table stops the script: samples that did not run are never a pass.
set -euo pipefail
cd "$(dirname "$0")/.."
config=mismatch/muntjac_mismatch.toml
samples=30
jobs="${JOBS:-3}"
out=build/mismatch
command="signoff sim $config tb_biquad_tone --samples $samples --corner typical -j $jobs --out $out"
rm -rf "$out" && mkdir -p "$(dirname "$out")"
commit=$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- xschem spice benches signoff layout muntjac mismatch || echo "+changes")
start=$(date -u '+%Y-%m-%d %H:%M UTC')
t0=$(date +%s)
# signoff sim exits 1 when a row is missed: its table says which, and the record keeps it
rc=0
/usr/bin/time -f "%U %S" -o build/mismatch.cpu $command > build/mismatch.log 2>&1 || rc=$?
wall=$(( $(date +%s) - t0 ))
test -s "$out/spec/values.csv" && test -s "$out/spec/table.md" \
  || { echo "mismatch: the run left no values.csv or table.md (see build/mismatch.log)"; exit 1; }
read -r user sys < <(tail -n 1 build/mismatch.cpu)   # time writes a line of its own first on exit 1
run="Run: \`$command\` on $start from commit $commit; exit code $rc; wall time $((wall / 60)) min $((wall % 60)) s, CPU time $(python3 -c "print(f'{($user + $sys) / 60:.1f}')") min."
python3 -m muntjac.mismatch "$out" "$config" "$samples" "$run" > doc/mismatch.md.tmp \
  || { rm -f doc/mismatch.md.tmp; exit 1; }
mv doc/mismatch.md.tmp doc/mismatch.md
echo "wrote doc/mismatch.md (signoff sim exit code $rc)"

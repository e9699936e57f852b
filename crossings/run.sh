#!/usr/bin/env bash
# ==============================================================================
# run.sh  Block benches and the extracted residue stage at the crossings
# ==============================================================================
set -u
cd "$(dirname "$0")/.."

benches="startup bootstrap phase comparator sub_adc switch loop nulling offset residue"
mkdir -p build/crossings

# case name and signoff sim options
while read -r name options; do
  [ -n "$name" ] || continue
  echo "signoff sim crossings/crossings.toml $benches --samples 0 $options" > "build/crossings/$name.command"
  # shellcheck disable=SC2086
  signoff sim crossings/crossings.toml $benches --samples 0 $options \
    --out "build/crossings/$name" > "build/crossings/$name.log" 2>&1
  echo "$name: exit $?"
done <<'CASES'
slow_hot        --corner slow --at temp=85
fast_hot_low    --corner fast --at vdd=1.08
fast_cold_high  --corner fast --at temp=-40
slow_bcs        --corner slow_bcs
fast_wcs        --corner fast_wcs
CASES

# The residue stage's extracted step at every crossing and corner of its
# crossings configuration
echo "signoff sim crossings/residue_stage.toml residue" > build/crossings/residue_stage.command
signoff sim crossings/residue_stage.toml residue --out build/crossings/residue_stage \
  > build/crossings/residue_stage.log 2>&1
echo "residue_stage: exit $?"

#!/usr/bin/env bash
# runs outside CI: the shortest bench of each block at the crossings, and mismatch at the extremes
set -uo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
PYTHON=${PYTHON:-python3}
CROSSINGS=ff_hot_1v62,ss_cold_1v98,ss_cold_passives_low,ff_hot_passives_high

# the runs simulate the working tree, so the table names what differs from the commit
describe() {
  local commit changed
  commit=$(git rev-parse --short HEAD)
  changed=$(git status --porcelain --untracked-files=no | cut -c4- | tr '\n' ' ')
  if [ -n "$changed" ]; then
    echo "$commit with uncommitted changes to ${changed% }"
  else
    echo "$commit"
  fi
}

crossings() {
  local out=build/crossings status=0 blocks
  rm -rf "$out"
  mkdir -p "$out"
  local commit
  commit=$(describe)

  # blocks on two cores and the whole loop on a third
  "$SIGNOFF" sim crossings/padchop_crossings.toml startup ota_ac ota_noise ota_start comparator frame_transfer trim_span \
    --corner "$CROSSINGS" --samples 0 -j 2 --out "$out/blocks" >"$out/blocks.log" 2>&1 &
  blocks=$!
  "$SIGNOFF" sim crossings/padchop_crossings.toml loop \
    --corner ff_hot_1v62 --samples 0 -j 1 --out "$out/loop" >"$out/loop.log" 2>&1 || status=1
  wait "$blocks" || status=1

  "$PYTHON" crossings/summary.py crossings "$out/blocks/spec" "$out/loop/spec" \
    --config crossings/padchop_crossings.toml --commit "$commit" \
    --log "$out/blocks.log" --log "$out/loop.log" -o "$out/crossings.md" || status=1
  return $status
}

mismatch() {
  local out=build/mismatch status=0
  rm -rf "$out"
  mkdir -p "$out"
  local commit
  commit=$(describe)

  "$SIGNOFF" sim crossings/padchop_mismatch.toml loop_extremes model_extremes comparator_extremes startup_extremes ota_ac_extremes \
    -j 3 --out "$out/runs" >"$out/runs.log" 2>&1 || status=1

  "$PYTHON" crossings/summary.py mismatch "$out/runs/spec" --config crossings/padchop_mismatch.toml \
    --commit "$commit" --log "$out/runs.log" -o "$out/mismatch.md" || status=1
  return $status
}

transfer() {
  local out=build/transfer status=0 benches
  rm -rf "$out"
  mkdir -p "$out"
  describe > "$out/commit.txt"
  benches=$(grep -o '^name = "loop_dc_[0-9p]*"' crossings/padchop_transfer.toml | cut -d'"' -f2 | tr '\n' ' ')
  "$SIGNOFF" sim crossings/padchop_transfer.toml $benches --corner tt --samples 0 -j 6 \
    --out "$out/runs" >"$out/runs.log" 2>&1 || status=1
  return $status
}

case "${1:-}" in
  crossings) crossings ;;
  mismatch) mismatch ;;
  transfer) transfer ;;
  *) echo "usage: $0 crossings|mismatch|transfer" >&2; exit 2 ;;
esac

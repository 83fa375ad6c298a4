#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh              Compiles and runs the vq_ctrl bench (Icarus 13)
# ------------------------------------------------------------------------------
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
DIR="${SIGNOFF_DIR:-$ROOT/build/ctrl_tb}"
mkdir -p "$DIR"
cd "$DIR"

# ---- tools -------------------------------------------------------------------
IVERILOG=/usr/local/bin/iverilog  # Icarus 13 (Debian's 12 is also on the PATH)
VVP=/usr/local/bin/vvp
CELLS="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

"$IVERILOG" -V 2>/dev/null | head -n 1 | grep -q "version 13\." || {
  echo "Error: ctrl_tb: $IVERILOG is not Icarus 13" >&2; exit 1; }

# ---- compile -----------------------------------------------------------------
rm -f ctrl_tb.vvp compile.log sim.log
# the kit's models make Icarus print 'sorry: ifnone ...' for cells that the bench doesn't use
if ! "$IVERILOG" -g2012 -s ctrl_tb -o ctrl_tb.vvp \
    "$ROOT/rtl/vq_ctrl.sv" "$ROOT/benches/ctrl/vq_pixel_beh.sv" "$ROOT/benches/ctrl/ctrl_tb.sv" \
    "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" > compile.log 2>&1; then
  grep -v "sorry: ifnone" compile.log >&2 || true
  echo "Error: ctrl_tb: the compile failed" >&2
  exit 1
fi
grep -v "sorry: ifnone" compile.log || true

# ---- simulation --------------------------------------------------------------
status=0
"$VVP" -n ctrl_tb.vvp > sim.log 2>&1 || status=$?
cat sim.log
if [ "$status" -ne 0 ]; then
  echo "Error: ctrl_tb: vvp exited with $status" >&2
  exit 1
fi
# one summary line of each figure
for name in failures reset_unknowns; do
  n=$(grep -c -E "^$name = [0-9]+$" sim.log || true)
  if [ "$n" -ne 1 ]; then
    echo "Error: ctrl_tb: $n lines '$name = N' in the log (one expected)" >&2
    exit 1
  fi
done

#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Loop bench: ten transistor cycles started in lock
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${SIGNOFF_DIR:?run through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
exec /usr/bin/python3 "$root/benches/loop/loop.py" --root "$root"

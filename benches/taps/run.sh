#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   taps bench, started by signoff
# ------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${SIGNOFF_DIR:?run through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
exec /usr/bin/python3 "$root/benches/taps/taps.py" --root "$root" "$@"

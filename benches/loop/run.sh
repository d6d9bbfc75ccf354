#!/usr/bin/env bash
# loop: the whole transistor deck of Kusari-Ring (kusari_analog with the logic in d_cosim),
# ten reference cycles started in lock with a phase error. A signoff command bench: it runs in
# $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and prints its figures as
# `name = number`. See loop.py for the passes and the figures.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${SIGNOFF_DIR:?run through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
exec /usr/bin/python3 "$root/benches/loop/loop.py" --root "$root"

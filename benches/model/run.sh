#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Model bench: block fit, then the loop model
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${SIGNOFF_DIR:?run through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"

# KR_MODEL may name another build of the model program.
# A planted fault runs in a copy of the project that may hold no build, so the model is then
# built in the run's folder.
model=${KR_MODEL:-$root/build/model/kr_model}
if [ -z "${KR_MODEL:-}" ] && [ ! -x "$model" ]; then
    model=$SIGNOFF_DIR/model/kr_model
    if ! make -C "$root/model" BUILD="$SIGNOFF_DIR/model" "$model" > "$SIGNOFF_DIR/model_build.log" 2>&1; then
        tail -n 30 "$SIGNOFF_DIR/model_build.log" >&2
        echo "model: model build failed" >&2
        exit 1
    fi
fi
if [ ! -x "$model" ]; then
    echo "model: $model is missing (make -C model)" >&2
    exit 1
fi

/usr/bin/python3 "$root/benches/model/fit.py" --root "$root" --out "$SIGNOFF_DIR/model.fit"

ring=$(awk '$1 == "source" { print $2; exit }' "$SIGNOFF_DIR/model.fit")
echo "model: the figures below come from the loop model fitted to the $ring ring's transistors at $SIGNOFF_CORNER"
"$model" --fit "$SIGNOFF_DIR/model.fit" figures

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

# ---- block fit and noise estimates, side by side
# Each piece writes its own log; the logs are printed in order once all have ended, so every
# figure appears once on stdout.
piece() {
    case $1 in
        fit)           /usr/bin/python3 "$root/benches/model/fit.py" --root "$root" --out "$SIGNOFF_DIR/model.fit" ;;
        ring_noise)    /usr/bin/python3 "$root/benches/noise/ring_noise.py" --out "$SIGNOFF_DIR/ring_noise.txt" ;;
        sampler_noise) /usr/bin/python3 "$root/benches/noise/sampler_noise.py" --out "$SIGNOFF_DIR/sampler_noise.txt" ;;
    esac
}
pieces=(fit ring_noise sampler_noise)
pids=()
for name in "${pieces[@]}"; do
    piece "$name" > "$SIGNOFF_DIR/piece_$name.txt" 2>&1 &
    pids+=($!)
done
failed=()
for i in "${!pieces[@]}"; do
    wait "${pids[$i]}" || failed+=("${pieces[$i]}")
done
for piece in "${pieces[@]}"; do
    cat "$SIGNOFF_DIR/piece_$piece.txt"
done
if [ ${#failed[@]} -gt 0 ]; then
    echo "model: ${failed[*]} failed" >&2
    exit 1
fi

# ---- loop model, with the noise of the ring and the samplers
cat "$SIGNOFF_DIR/ring_noise.txt" "$SIGNOFF_DIR/sampler_noise.txt" > "$SIGNOFF_DIR/noise.txt"
ring=$(awk '$1 == "source" { print $2; exit }' "$SIGNOFF_DIR/model.fit")
echo "model: the figures below come from the loop model fitted to the $ring ring's transistors at $SIGNOFF_CORNER"
echo "model: rj_ps and its shares are estimates from the ISF and .noise fed to the model"
"$model" --fit "$SIGNOFF_DIR/model.fit" --noise "$SIGNOFF_DIR/noise.txt" figures

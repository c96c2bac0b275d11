#!/usr/bin/env bash
# Benches on our own copies of the drawn cells' extracted netlists, outside CI
#   plates     loop at ff_hot and psrr at ss_cold without the MIM plate overlap
#   junctions  psrr at every corner with the pass device's full well junctions
set -euo pipefail
cd "$(dirname "$0")/.."

python_klayout=${PYTHON_EXE:-python3}
work=build/checks/$1
rm -rf "$work"
mkdir -p "$work/magic"

# bench CONFIG NAME CORNER: run one bench and keep its figures line
bench() {
    signoff sim "$1" "$2" --corner "$3" --out "$work/run_$(basename "$1" .toml)_$2_$3" | grep "^$2 $3:"
}

case $1 in
plates)
    signoff extract signoff/ldo_analog.toml ldo_ea ldo_buf ldo_cout --to "$work/magic" --out "$work/extract" >/dev/null
    options=()
    for cell in ldo_ea ldo_buf ldo_cout; do
        "$python_klayout" scripts/mim_plates.py "$work/magic/$cell.spice" "build/layout/$cell.gds" -o "$work/$cell.spice"
    done

    # signoff refuses an extraction that keeps under half of Magic's
    # capacitance, which ldo_cout's copy does, so it stays Magic's here
    for cell in ldo_ea ldo_buf; do
        options+=(--extracted "$cell=$work/$cell.spice")
    done
    python3 scripts/variant_config.py "${options[@]}" --bench loop --bench psrr -o "$work/plates.toml"
    for config in signoff/ldo.toml "$work/plates.toml"; do
        bench "$config" loop ff_hot
        bench "$config" psrr ss_cold
    done
    ;;
junctions)
    signoff extract signoff/ldo_analog.toml ldo_pass --to "$work/magic" --out "$work/extract" >/dev/null
    for corner in tt:tt ss_cold:ss ff_hot:ff; do
        name=${corner%%:*}
        "$python_klayout" scripts/pass_junctions.py "$work/magic/ldo_pass.spice" build/layout/ldo_pass.gds \
            --process "${corner##*:}" -o "$work/ldo_pass_$name.spice"
        python3 scripts/variant_config.py --extracted "ldo_pass=$work/ldo_pass_$name.spice" \
            --bench psrr -o "$work/junctions_$name.toml"
        bench signoff/ldo.toml psrr "$name"
        bench "$work/junctions_$name.toml" psrr "$name"
    done
    ;;
*)
    echo "usage: $0 plates|junctions" >&2
    exit 2
    ;;
esac

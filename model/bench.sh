#!/usr/bin/env bash
# model bench: block runs of lpw_core, the fit, lpw_model and the channel at one corner
set -euo pipefail

fail() {
    echo "model bench: $*" >&2
    exit 1
}

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER; do
    [[ -n "${!name:-}" ]] || fail "$name is not set; signoff runs this bench"
done
for tool in ngspice iverilog vvp python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
export ROOT
work="$SIGNOFF_DIR"
cosim="$ROOT/build/cosim/lpw_control.vvp"
[[ -f "$cosim" ]] || fail "$cosim is missing; run make rtl first"
[[ -f "$SIGNOFF_HEADER" && -f "$SIGNOFF_NETLIST" ]] || fail "header or netlist missing"

# top deck of one run: title, the corner's models and cells, then the given lines
write_deck() {
    local name="$1"
    shift
    mkdir -p "$work/$name"
    {
        echo "* model bench: $name at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        printf '%s\n' "$@"
        echo ".end"
    } > "$work/$name/run.sp"
}

# one ngspice process in its own folder
simulate() {
    local name="$1"
    if ! (cd "$work/$name" && ngspice -b run.sp > run.log 2>&1); then
        echo "model bench: ngspice failed in $name, last lines of $work/$name/run.log:" >&2
        tail -n 20 "$work/$name/run.log" >&2
        return 1
    fi
    if grep -q -i -E "timestep too small|simulation\(s\) aborted|no such (node|vector)" \
            "$work/$name/run.log"; then
        echo "model bench: ngspice reported a failed analysis in $work/$name/run.log" >&2
        return 1
    fi
}

# block runs of lpw_core, driven directly
write_deck levels ".include $ROOT/model/decks/levels.sp"

block_runs() {
    simulate levels || return 1
    local level
    level="$(python3 "$ROOT/model/fit.py" "$work" --level)" || return 1
    local run current
    for run in block_31n6:31.6n block_3n16:3.16n block_316p:316p block_100p:100p; do
        current="${run#*:}"
        write_deck "${run%%:*}" ".param iin=$current" ".param pd_level=$level" \
            ".include $ROOT/model/decks/conversion.sp"
        simulate "${run%%:*}" || return 1
    done
}

# channel runs: lipwmfront with lpw_control in d_cosim, each at one light for the whole run.
# tstop leaves room for the wake of 20 us and two conversions of 200 counts at 10 nA and of
# 1,280 counts at 1 nA, and the deck stops after the second result.
channel_deck() {
    local name="$1" light="$2" stop="$3"
    write_deck "$name" ".include $ROOT/spice/lpw_driver.sp" ".include $ROOT/spice/lipwmfront.sp" \
        ".param light_level=$light" ".param tstop=$stop" ".include $ROOT/model/decks/channel.sp"
    # ngspice lowercases the path in sim_args, so the build is linked into the run folder
    ln -sf "$cosim" "$work/$name/lpw_control.vvp"
}
channel_deck channel_10n 10n 105u
channel_deck channel_1n 1n 375u

# two processes at a time: the long channel run beside everything else
simulate channel_1n > "$work/slow.out" 2>&1 &
slow=$!
status=0
{ block_runs && simulate channel_10n; } || status=1
wait "$slow" || status=1
cat "$work/slow.out" >&2
[[ $status -eq 0 ]] || fail "a simulation failed"

# fit and corner file
corner_file="$work/lpw_model.params"
python3 "$ROOT/model/fit.py" "$work" "$corner_file" \
    --title "lpw_model at $SIGNOFF_CORNER, fitted by model/fit.py from the block runs of the model bench" \
    > "$work/fit.out" || fail "the fit failed"

# lpw_model with lpw_control in Icarus
mkdir -p "$work/icarus"
iverilog -g2012 -Wall -s model_bench_tb -o "$work/icarus/model_bench.vvp" \
    "$ROOT/rtl/lpw_clock_gate.sv" "$ROOT/rtl/lpw_control.sv" "$ROOT/model/lpw_model.sv" "$ROOT/model/model_bench_tb.sv" \
    > "$work/icarus/build.log" 2>&1 || { cat "$work/icarus/build.log" >&2; fail "Icarus build failed"; }
for light in 10n:10e-9 1n:1e-9; do
    (cd "$work/icarus" && vvp -n model_bench.vvp "+light=${light#*:}" "+model_corner=$corner_file" \
        > "model_${light%%:*}.log" 2>&1) || { cat "$work/icarus/model_${light%%:*}.log" >&2; fail "the model run failed"; }
done

# model against the channel
python3 "$ROOT/model/compare.py" "$work/channel_10n/run.log" "$work/channel_1n/run.log" \
    "$work/icarus/model_10n.log" "$work/icarus/model_1n.log" > "$work/compare.out" || fail "the comparison failed"

cat "$work/compare.out" "$work/fit.out"

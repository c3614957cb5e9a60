#!/usr/bin/env bash
# Logic bench: lpw_control with the behavioural model, in Icarus
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
run_dir="${SIGNOFF_DIR:-${root}/build/logic}"
mkdir -p "${run_dir}"
run_dir="$(cd "${run_dir}" && pwd)"

sources=("${root}/rtl/lpw_clock_gate.sv" "${root}/rtl/lpw_control.sv" "${root}/model/lpw_model.sv" "${root}/tests/logic/tb_logic.sv")
corner="${root}/model/corners/tt.params"

for file in "${sources[@]}" "${corner}"; do
    if [[ ! -f "${file}" ]]; then
        echo "logic bench: missing ${file}" >&2
        exit 1
    fi
done

echo "logic bench: corner file ${corner#"${root}/"}, $(head -n 1 "${corner}")" >&2

cd "${run_dir}"
rm -f tb_logic.vvp tb_logic.log
iverilog -g2012 -Wall -s tb_logic -o tb_logic.vvp "${sources[@]}"

# vvp can exit 0 when the testbench dies early, so the summary must be in the log
status=0
vvp -n tb_logic.vvp "+model_corner=${corner}" > tb_logic.log 2>&1 || status=$?
grep -E '^(FAIL|UNKNOWN)' tb_logic.log >&2 || true

summary=()
for name in checks failures unknown_outputs; do
    lines="$(grep -cE "^${name} = [0-9]+$" tb_logic.log || true)"
    if [[ "${lines}" != 1 ]]; then
        echo "logic bench: ${lines} summary lines for ${name} in ${run_dir}/tb_logic.log, vvp status ${status}" >&2
        exit 1
    fi
    summary+=("$(grep -E "^${name} = [0-9]+$" tb_logic.log)")
done

if [[ ${status} -ne 0 ]]; then
    echo "logic bench: vvp ended with status ${status}" >&2
    exit 1
fi

printf '%s\n' "${summary[@]}"

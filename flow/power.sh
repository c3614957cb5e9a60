#!/usr/bin/env bash
# Energy of the routed lpw_control over one conversion from sleep at 100 pA, 1 nA and 10 nA
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

if [ $# -ne 1 ]; then
  echo "usage: flow/power.sh WORK_HOME" >&2
  exit 2
fi
work_home=$(cd "$1" && pwd)
results=$work_home/results/ihp-sg13g2/lpw_control/base
power_dir=$work_home/power
cells=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell

for file in "$results/6_final.v" "$results/6_final.sdc" "$results/6_final.spef" \
            "$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib" "$cells/verilog/sg13g2_stdcell.v" \
            "$cells/verilog/sg13g2_udp.v" "$root/model/corners/tt.params"; do
  if [ ! -f "$file" ]; then
    echo "flow/power.sh: missing $file" >&2
    exit 1
  fi
done

rm -rf "$power_dir"
mkdir -p "$power_dir"

# Icarus stops on the cells' specify blocks, so they are left out.
if ! iverilog -g2012 -gno-specify -s power_tb -o "$power_dir/power_tb.vvp" \
     "$root/flow/power_tb.sv" "$root/model/lpw_model.sv" "$results/6_final.v" \
     "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v" > "$power_dir/iverilog.log" 2>&1; then
  grep -v "sorry: ifnone" "$power_dir/iverilog.log" >&2 || true
  echo "flow/power.sh: the routed netlist does not compile" >&2
  exit 1
fi

for light in 100p 1n 10n; do
  case $light in
    100p) amps=100e-12 ;;
    1n) amps=1e-9 ;;
    10n) amps=10e-9 ;;
  esac
  run_dir=$power_dir/$light
  mkdir -p "$run_dir"

  if ! vvp -n "$power_dir/power_tb.vvp" "+light=$amps" "+vcd=$run_dir/window.vcd" \
       "+model_corner=$root/model/corners/tt.params" > "$run_dir/testbench.log" 2>&1; then
    tail -n 20 "$run_dir/testbench.log" >&2
    echo "flow/power.sh: gate-level simulation at $light failed" >&2
    exit 1
  fi

  if ! POWER_LIBERTY="$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib" POWER_RESULTS="$results" \
       POWER_VCD="$run_dir/window.vcd" POWER_SCOPE=power_tb/dut \
       sta -no_init -exit "$root/flow/power.tcl" > "$run_dir/sta.log" 2>&1; then
    tail -n 20 "$run_dir/sta.log" >&2
    echo "flow/power.sh: report_power at $light failed" >&2
    exit 1
  fi
done

python3 "$root/flow/power.py" "$power_dir"

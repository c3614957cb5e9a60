#!/usr/bin/env bash
# lpw_control through the stock ORFS flow; prints slack, routing violations, energy and leakage
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# work folder: the argument, or the signoff run folder
if [ $# -ge 1 ]; then
  work_home=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work_home=$SIGNOFF_DIR/orfs
else
  echo "usage: flow/run.sh WORK_HOME, or set SIGNOFF_DIR" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow/run.sh: no ORFS Makefile under FLOW_HOME" >&2
  exit 2
fi

# fresh run
mkdir -p "$work_home"
work_home=$(cd "$work_home" && pwd)
rm -rf "$work_home"/{logs,objects,reports,results}

# Make runs in the work folder because some steps write to the current directory.
started=$(date +%s)
if ! (cd "$work_home" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work_home" NUM_CORES=2 finish) > "$work_home/flow.log" 2>&1; then
  tail -n 40 "$work_home/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work_home/flow.log" >&2
  exit 1
fi
echo "flow wall time $(( $(date +%s) - started )) s"

python3 "$root/flow/metrics.py" \
  "$work_home/logs/ihp-sg13g2/lpw_control/base" \
  "$work_home/reports/ihp-sg13g2/lpw_control/base/6_corner_slack.rpt"

bash "$root/flow/power.sh" "$work_home"

#!/usr/bin/env bash
# Flow bench: cal_fsm through the stock OpenROAD flow, then its slack and violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

bash flow/run.sh

reports=build/flow/reports/ihp-sg13g2/cal_fsm/base
logs=build/flow/logs/ihp-sg13g2/cal_fsm/base
python3 -m measure.flow_reports --reports "$reports" --logs "$logs"

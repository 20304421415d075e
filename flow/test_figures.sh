#!/usr/bin/env bash
# Known answers for the report readers of flow/run.sh
set -uo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
cases=$(mktemp -d)
trap 'rm -rf "$cases"' EXIT
failures=0

# Each case runs in a subshell, because a reader that fails exits
expect() {
  local label=$1 wanted=$2 got
  shift 2
  got=$(source "$flow/figures.sh"; "$@" 2> /dev/null) && status=ok || status=failed
  if [ "$wanted" = failed ]; then
    [ "$status" = failed ] || { echo "FAIL $label: read '$got', should fail"; failures=$((failures + 1)); }
  elif [ "$status" != ok ] || [ "$got" != "$wanted" ]; then
    echo "FAIL $label: got '$got' ($status), want '$wanted'"
    failures=$((failures + 1))
  fi
}

# Timing logs of two corners
printf 'setup_slack_ns slow 0.4928\nhold_slack_ns slow 0.5387\n' > "$cases/slow.log"
printf 'setup_slack_ns fast 4.2992\nhold_slack_ns fast -0.1278\n' > "$cases/fast.log"
expect "setup, slow first" 0.4928 worst setup_slack_ns "$cases/slow.log" "$cases/fast.log"
expect "setup, fast first" 0.4928 worst setup_slack_ns "$cases/fast.log" "$cases/slow.log"
expect "hold, slow first" -0.1278 worst hold_slack_ns "$cases/slow.log" "$cases/fast.log"
expect "hold, fast first" -0.1278 worst hold_slack_ns "$cases/fast.log" "$cases/slow.log"
printf 'setup_slack_ns fast -2.5\n' > "$cases/negative.log"
expect "figures below -1 and above 1" -2.5 worst setup_slack_ns "$cases/slow.log" "$cases/negative.log"

printf 'setup_slack_ns fast 4.2992\n' > "$cases/no_hold.log"
expect "hold missing in one corner" failed worst hold_slack_ns "$cases/slow.log" "$cases/no_hold.log"
expect "missing report" failed worst hold_slack_ns "$cases/slow.log" "$cases/none.log"
printf 'setup_slack_ns slow 0.49\nsetup_slack_ns slow 0.12\n' > "$cases/twice.log"
expect "figure twice" failed figure setup_slack_ns "$cases/twice.log"
printf 'logic_power_uw nan\n' > "$cases/garbled.log"
expect "not a number" failed figure logic_power_uw "$cases/garbled.log"
printf 'logic_power_uw 309.125\n' > "$cases/power.log"
expect "power" 309.125 figure logic_power_uw "$cases/power.log"

# Detailed-route report and log
printf 'violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\nviolation type: Metal Spacing\n\tsrcs: net3\n' > "$cases/two.rpt"
printf '[INFO DRT-0199]   Number of violations = 562.\n[INFO DRT-0199]   Number of violations = 2.\n' > "$cases/two.log"
printf '[INFO DRT-0199]   Number of violations = 40.\n[INFO DRT-0199]   Number of violations = 0.\n' > "$cases/clean.log"
: > "$cases/clean.rpt"
expect "two violations" 2 route_violations "$cases/two.rpt" "$cases/two.log"
expect "clean route" 0 route_violations "$cases/clean.rpt" "$cases/clean.log"
expect "report and log disagree" failed route_violations "$cases/clean.rpt" "$cases/two.log"
expect "no report" failed route_violations "$cases/none.rpt" "$cases/clean.log"
expect "no log" failed route_violations "$cases/clean.rpt" "$cases/none.log"

echo "failures = $failures"
[ "$failures" -eq 0 ]

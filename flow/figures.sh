# Figures read from the flow's reports, sourced by flow/run.sh and its tests

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# The value after NAME on a line 'NAME [corner] value' of a report, exactly once
figure() {
  local name=$1 file=$2 value
  [ -s "$file" ] || fail "report $file is missing or empty"
  value=$(awk -v name="$name" '$1 == name { print $NF; count++ } END { if (count != 1) exit 1 }' "$file") \
    || fail "no single '$name' in $file"
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "'$name' in $file is not a number ($value)"
  echo "$value"
}

# The smallest NAME over several reports, each holding it exactly once
worst() {
  local name=$1 file value best=
  shift
  for file in "$@"; do
    value=$(figure "$name" "$file") || exit 1
    if [ -z "$best" ] || awk -v a="$value" -v b="$best" 'BEGIN { exit !(a + 0 < b + 0) }'; then
      best=$value
    fi
  done
  [ -n "$best" ] || fail "no report for $name"
  echo "$best"
}

# Violation records in the detailed router's report, which must agree with
# the count on the last pass of its log
route_violations() {
  local report=$1 log=$2 count last
  [ -f "$report" ] || fail "the flow wrote no $report"
  [ -s "$log" ] || fail "the flow wrote no $log"
  count=$(grep -c '^ *violation type' "$report" || true)
  last=$(awk '/Number of violations =/ { value = $NF } END { sub(/\.$/, "", value); print value }' "$log")
  [ "$last" = "$count" ] || fail "the route log ends on '$last' violations, its report holds $count"
  echo "$count"
}

#!/usr/bin/env bash
# Run one build step and print its time

set -u

if [ $# -lt 2 ]; then
    echo "usage: scripts/timed.sh STEP COMMAND [ARGUMENT ...]" >&2
    echo "  Runs COMMAND and prints \"step STEP: cpu U s wall W s\", where U is the user and" >&2
    echo "  system time of COMMAND and every process it waited for. Exits with COMMAND's status." >&2
    exit 2
fi
step=$1
shift

# Run the command
start=$EPOCHREALTIME
"$@"
status=$?
end=$EPOCHREALTIME

# Sum the children's user and system time
# The second line of the times builtin holds the times of waited-for children
# in the form 0m1.234s 0m0.056s. The builtin must run in this shell, because a
# subshell has no children's times, so it writes to a file.
record=$(mktemp) || exit 1
times >"$record"
read -r user system < <(sed -n 2p "$record")
rm -f -- "$record"
seconds() {
    local value=$1
    local minutes=${value%%m*}
    local rest=${value#*m}
    echo "$minutes ${rest%s}"
}
cpu=$(awk -v u="$(seconds "$user")" -v s="$(seconds "$system")" 'BEGIN {
    split(u, a, " "); split(s, b, " ");
    printf "%.1f", a[1] * 60 + a[2] + b[1] * 60 + b[2] }')
wall=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }')

# Report
if [ $status -eq 0 ]; then
    echo "step $step: cpu $cpu s wall $wall s"
else
    echo "step $step: cpu $cpu s wall $wall s (failed with status $status)"
fi
exit $status

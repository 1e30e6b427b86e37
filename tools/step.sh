#!/bin/sh
# Timed build step

steps=$1
name=$2
shift 2

# Run the step
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)

# Record its wall time
seconds=$(awk -v a="$start" -v b="$end" 'BEGIN {printf "%.1f", b - a}')
mkdir -p "$(dirname "$steps")"
echo "$name $seconds $status" >> "$steps"
echo "step $name: $seconds s, exit $status" >&2
exit $status

#!/bin/bash
# vitra_cal through the stock OpenROAD flow
set -uo pipefail

root=$(pwd)
design=$root/flow/vitra_cal
work=${SIGNOFF_DIR:-$root/build/flow}/vitra_cal

# Check the flow and its tools
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "flow: FLOW_HOME holds no flow Makefile" >&2
  exit 1
fi
for tool in make timeout yosys openroad klayout; do
  if ! command -v "$tool" > /dev/null; then
    echo "flow: $tool is not on PATH" >&2
    exit 1
  fi
done

# Start from an empty work folder, so every step runs on the RTL as it is now
rm -rf "$work"
mkdir -p "$work"

# Drop the flags of a calling make
# The stock flow is not safe with parallel jobs: under make test's -j 3 it inherited the
# jobserver and failed on a missing floorplan SDC.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run every step on two threads
# A run takes 1.5 minutes alone and should stay under 6 on a loaded machine, so 9 minutes means
# it hangs. The bound stays below the bench's 10 minutes so this script reports it.
echo "flow: running the flow in $work" >&2
timeout --kill-after=30 9m make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 < /dev/null 2>&1 \
  | tee "$work/flow.log" \
  | awk '/^Running / { print "flow: " $0 > "/dev/stderr"; fflush("/dev/stderr") }'
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
  if [ "$status" -eq 124 ]; then
    echo "flow: the flow ran out of time" >&2
  fi
  echo "flow: make failed with status $status; the end of $work/flow.log:" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi

# Read the figures
exec /usr/bin/python3 -m vitra.flow "$work"

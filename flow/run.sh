#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/flow"

# the stock flow up to the merged GDS; its lvs target fails as installed, so the run ends before it
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" \
  WORK_HOME="$root/build/flow" \
  NUM_CORES=2 \
  finish

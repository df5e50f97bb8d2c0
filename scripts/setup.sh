#!/usr/bin/env bash
set -euo pipefail

PYTHON=${PYTHON:-python3}

# SYSTEM PACKAGES
# apt runs only for a missing package, so a second run does not wait on the package lock.
if ! command -v make >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make >/dev/null
fi

# PYTHON PACKAGES
"$PYTHON" -m pip install -q -r requirements.txt

# TOOLS THAT COME WITH THE MACHINE
missing=0
for tool in klayout xschem ngspice magic netgen openroad signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        missing=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    missing=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "setup: FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts (with its Makefile and" \
        "platforms/ihp-sg13g2), and it is '${FLOW_HOME:-}'" >&2
    missing=1
fi
[ "$missing" = 0 ]

# xschem refuses to start in batch without this folder
mkdir -p "${HOME:?}/.xschem"

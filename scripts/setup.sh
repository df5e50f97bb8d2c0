#!/usr/bin/env bash
set -euo pipefail

PYTHON=${PYTHON:-python3}

# SYSTEM PACKAGES
apt-get update -qq
apt-get install -y -qq make >/dev/null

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
[ "$missing" = 0 ]

# xschem refuses to start in batch without this folder
mkdir -p "${HOME:?}/.xschem"

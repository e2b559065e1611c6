#!/usr/bin/env bash
# ============================================================================
# test.sh   project tests: measurement, sequencer RTL, ideal bench
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
python3 -m pytest -q tests
make -s seq-check
python3 benches/ideal_flip.py

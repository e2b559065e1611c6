#!/usr/bin/env bash
# The project's test command (README): the measurement's tests and the ideal bench once.
set -euo pipefail
cd "$(dirname "$0")/.."
python3 -m pytest -q tests
python3 benches/ideal_flip.py

#!/usr/bin/env bash
# Installs what the build and the tests use; the EDA tools and the kit come with the machine.
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in make patch rsync; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in klayout xschem ngspice magic netgen signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: ihp-sg13g2 not found under PDK_ROOT" >&2; exit 1; }

python3 -m venv build/venv
build/venv/bin/python -m pip install -q -e ".[test]"
mkdir -p "${HOME}/.xschem"
touch build/venv/.done

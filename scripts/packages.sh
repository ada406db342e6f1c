#!/usr/bin/env bash
# Debian packages that the build needs before make can run; the EDA tools come with the machine.
set -euo pipefail

missing=()
for tool in make patch rsync; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done

# klayout-pex needs Python 3.12 or later, which Debian 13 has as /usr/bin/python3
if ! /usr/bin/python3 -c 'import ensurepip, venv' 2>/dev/null; then
  missing+=(python3-venv)
fi

if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

#!/usr/bin/env bash
# Installs what the build and the tests use; the EDA tools and the kit come with the machine.
set -euo pipefail
cd "$(dirname "$0")/.."

KPEX_VERSION=0.11.1

bash scripts/packages.sh

for tool in klayout xschem ngspice magic netgen signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: ihp-sg13g2 not found under PDK_ROOT" >&2; exit 1; }

python3 -m venv build/venv
build/venv/bin/python -m pip install -q -e ".[test]"
# CACE for the datasheet, pinned in pyproject.toml. Where it does not install, tia.cace runs
# the same table with its plain ngspice runner, and the datasheet says which one ran.
rm -f build/venv/.cace_missing
if ! build/venv/bin/python -m pip install -q -e ".[test,datasheet]"; then
  echo "setup: CACE did not install; the datasheet will come from the plain ngspice runner" >&2
  echo "pip install of the datasheet extra (cace==2.13.0) failed" > build/venv/.cace_missing
  build/venv/bin/python -m pip install -q "matplotlib>=3.8" "scipy>=1.11" "numpy>=1.26"
fi

# klayout-pex in a venv of its own, as it needs Python 3.12 or later
kpex_python=""
for candidate in /usr/bin/python3 /usr/bin/python3.13 /usr/bin/python3.12; do
  if [ -x "$candidate" ] && "$candidate" -c 'import sys; sys.exit(sys.version_info < (3, 12))'; then
    kpex_python=$candidate
    break
  fi
done
[ -n "$kpex_python" ] || { echo "setup: no Python 3.12 or later for klayout-pex" >&2; exit 1; }
rm -rf build/kpex
"$kpex_python" -m venv build/kpex
build/kpex/bin/python -m pip install -q "klayout-pex==$KPEX_VERSION"
build/kpex/bin/kpex --version | grep -q "$KPEX_VERSION" \
  || { echo "setup: build/kpex/bin/kpex is not klayout-pex $KPEX_VERSION" >&2; exit 1; }

mkdir -p "${HOME}/.xschem"
touch build/venv/.done

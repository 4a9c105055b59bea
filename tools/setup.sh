#!/usr/bin/env bash
# Installs what the benches and tests use on a fresh machine of the project's kind.
set -euo pipefail
cd "$(dirname "$0")/.."

if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch python3-venv >/dev/null
fi

# The Python packages go into a virtual environment under build/, because a distribution's own Python
# refuses pip (externally managed). It sees the interpreter's packages, so NumPy is not fetched twice.
# The Makefile and .ci/run put its bin folder first on the PATH.
venv=build/venv
if [ ! -x "$venv/bin/python3" ]; then
  python3 -m venv --system-site-packages "$venv"
fi
"$venv/bin/python3" -m pip install -q --disable-pip-version-check pytest numpy matplotlib
"$venv/bin/python3" -c "import pytest, numpy, matplotlib"

# The EDA tools come with the machine image; a missing one stops here.
missing=()
for tool in ngspice iverilog signoff; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/asap7/models/ngspice" ] || missing+=("ASAP7 models under \$PDK_ROOT")
[ -f /usr/local/lib/ngspice/ivlng.so ] || missing+=("ngspice's ivlng.so (d_cosim with Icarus)")
if [ ${#missing[@]} -gt 0 ]; then
  printf 'error: missing %s\n' "${missing[@]}" >&2
  exit 1
fi

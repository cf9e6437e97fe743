#!/usr/bin/env bash
# =============================================================================
# setup.sh             packages the build, benches and tests use
# =============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# Debian packages
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make coreutils rsync >/dev/null

# Python packages for the measurements, plots and tests
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r "$root/requirements.txt"

# tools that come with the machine image: a missing one fails here
for tool in ngspice xschem signoff iverilog vvp yosys; do
  command -v $tool >/dev/null || { echo "setup.sh: $tool is not installed" >&2; exit 1; }
done
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "setup.sh: sky130A not found under PDK_ROOT" >&2; exit 1; }
mkdir -p "$HOME/.xschem"

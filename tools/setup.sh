#!/usr/bin/env bash
# Debian packages that the build, the benches and the controller's tests use, installed where one is missing
set -euo pipefail

packages=(g++ make python3 python3-numpy coreutils patch time iverilog verilator)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
fi

# Tools that must be on PATH, and the kit: fail at once where one is missing
for tool in g++ make python3 ngspice signoff iverilog verilator patch yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
python3 -c "import numpy" 2>/dev/null || { echo "setup: python3 has no numpy"; exit 1; }
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || { echo "setup: the ASAP7 kit is not under PDK_ROOT"; exit 1; }
[ -f "${FLOW_HOME:-}/platforms/asap7/config.mk" ] || { echo "setup: ORFS with its ASAP7 platform is not at FLOW_HOME"; exit 1; }

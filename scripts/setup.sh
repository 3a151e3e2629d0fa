#!/usr/bin/env bash
# Installs what the build and tests use, where it is missing.
set -euo pipefail

packages=()
command -v make >/dev/null || packages+=(make)
command -v tclsh >/dev/null || packages+=(tcl)
command -v patch >/dev/null || packages+=(patch)
command -v git >/dev/null || packages+=(git)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${packages[@]}"
fi

# EDA TOOLS
# These come with the machine image and have no Debian package of the same version.
missing=()
for tool in ngspice openvaf openroad yosys yosys-abc iverilog vvp sby yices-smt2 magic netgen klayout signoff; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: missing tools: ${missing[*]}" >&2
    exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

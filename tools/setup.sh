#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh
# Debian packages and tools that the build needs
# ---------------------------------------------------------------------------
set -euo pipefail

# Tools of the machine
for tool in signoff klayout magic netgen ngspice openroad yosys iverilog vvp python3; do
  if ! command -v "$tool" > /dev/null; then
    echo "setup: $tool is not on PATH; this machine cannot run the sign-off" >&2
    exit 1
  fi
done

# Flow and kit
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "setup: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts (the one with its Makefile); the block stage stops without it" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: PDK_ROOT must name the folder that holds the ihp-sg13g2 kit; the characteriser, the sign-off and the block flow read it" >&2
  exit 1
fi

# Debian packages
packages=(cmake g++ make libboost-dev patch)
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" > /dev/null 2>&1 || missing+=("$package")
done
if [ "${#missing[@]}" -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
fi
echo "setup: packages installed now: ${missing[*]:-none}"

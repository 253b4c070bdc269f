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

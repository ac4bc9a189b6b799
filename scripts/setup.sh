#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Give tools a home when the environment has none
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ]; then
  export HOME="$(mktemp -d)"
fi

# Install the simulators and make where they are missing
missing=()
for tool in make ngspice iverilog verilator magic; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "installing ${missing[*]}"
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
fi
for tool in openroad yosys; do
  if ! command -v "$tool" >/dev/null; then
    echo "$tool, which the counter's flow bench runs, is not installed on this machine" >&2
    exit 1
  fi
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "FLOW_HOME does not point at the OpenROAD flow scripts, which the counter's flow bench runs" >&2
  exit 1
fi
if ! command -v signoff >/dev/null; then
  echo "signoff, the sign-off command, is not installed on this machine" >&2
  exit 1
fi

# Install the Python packages the measurements import
python3 -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

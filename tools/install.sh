#!/usr/bin/env bash
# Install what the build and tests use
set -euo pipefail
venv=${1:-build/venv}

# Add missing system packages
need=()
for package in make g++ python3-venv python3-pip; do
    dpkg -s "$package" >/dev/null 2>&1 || need+=("$package")
done
if [ ${#need[@]} -gt 0 ]; then
    echo "install: apt packages ${need[*]}"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need[@]}"
fi

# Check the tools that come with the machine
for tool in ngspice verilator iverilog vvp klayout magic signoff; do
    command -v "$tool" >/dev/null || { echo "install: $tool is missing from PATH"; exit 1; }
done

# Make the Python environment
if [ ! -x "$venv/bin/python" ]; then
    echo "install: Python environment in $venv"
    /usr/bin/python3 -m venv "$venv"
fi
echo "install: Python packages of tools/requirements.txt"
"$venv/bin/pip" install --no-cache-dir -q -r tools/requirements.txt
touch "$venv/bin/pytest"

#!/usr/bin/env bash
# Install what HERD uses
set -euo pipefail

# install Debian packages that are missing
packages=()
for tool in make patch rsync git; do
  command -v "$tool" >/dev/null 2>&1 || packages+=("$tool")
done
if [ ${#packages[@]} -gt 0 ]; then
  echo "install: apt-get install ${packages[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${packages[@]}"
fi

# install Python packages
echo "install: pip packages"
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r .ci/requirements.txt

# check the tools that come with the machine
for tool in ngspice verilator iverilog openroad yosys signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "install: $tool is missing from PATH" >&2; exit 1; }
done
echo "install: done"

#!/bin/sh
# Tools and packages the project uses, on a fresh Debian machine
set -eu

need_apt=""
for tool in make git patch; do
    command -v "$tool" >/dev/null 2>&1 || need_apt="$need_apt $tool"
done
if [ -n "$need_apt" ]; then
    apt-get update
    apt-get install -y --no-install-recommends $need_apt
fi

# ngspice, Icarus, Verilator, yosys and signoff come with the machine; check, never skip
for tool in ngspice iverilog vvp verilator yosys signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; exit 1; }

python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

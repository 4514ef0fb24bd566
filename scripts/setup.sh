#!/bin/sh
# ----------------------------------------------------------------------------
# setup.sh               Install the tools and packages eladda uses
# ----------------------------------------------------------------------------
set -eu

# Debian packages, only where the machine lacks the command
missing=""
command -v ngspice >/dev/null 2>&1 || missing="$missing ngspice"
command -v patch   >/dev/null 2>&1 || missing="$missing patch"
command -v make    >/dev/null 2>&1 || missing="$missing make"
if [ -n "$missing" ]; then
    apt-get update
    apt-get install -y $missing
fi

# the sign-off command, OpenVAF and the kit come with the machine
command -v signoff >/dev/null 2>&1 || { echo "setup: error: signoff is not installed" >&2; exit 1; }
command -v openvaf >/dev/null 2>&1 || { echo "setup: error: openvaf is not installed" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: error: no ihp-sg13g2 kit under PDK_ROOT" >&2; exit 1; }

# Python packages
python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

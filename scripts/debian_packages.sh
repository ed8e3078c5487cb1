#!/usr/bin/env bash
# Install missing Debian packages

set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: scripts/debian_packages.sh PACKAGE [PACKAGE ...]" >&2
    echo "  Installs each named Debian package that dpkg does not list as installed." >&2
    exit 2
fi

# Find the missing packages
missing=()
for package in "$@"; do
    if dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        continue
    fi
    missing+=("$package")
done
if [ ${#missing[@]} -eq 0 ]; then
    echo "debian_packages.sh: installed: $*"
    exit 0
fi
echo "debian_packages.sh: installing ${missing[*]}"

# Install them, through sudo when not root
if [ "$(id -u)" -eq 0 ]; then
    as_root=()
elif command -v sudo >/dev/null 2>&1; then
    as_root=(sudo)
else
    echo "debian_packages.sh: error: ${missing[*]} missing, and installing needs root or sudo" >&2
    exit 1
fi
"${as_root[@]}" apt-get update
"${as_root[@]}" env DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${missing[@]}"

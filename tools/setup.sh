#!/usr/bin/env bash
# Machine set-up for make qa and make test
set -euo pipefail

usage="usage: tools/setup.sh qa|test"
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }

# Pick the packages
qa_packages=(cmake g++ make flex bison libeigen3-dev libsqlite3-dev libssl-dev nlohmann-json3-dev gnuplot-nox rsync jq)
case "$1" in
  qa) packages=("${qa_packages[@]}") ;;
  test) packages=("${qa_packages[@]}" libgtest-dev) ;;
  *) echo "$usage" >&2; exit 2 ;;
esac

# Find the missing packages
missing=()
for package in "${packages[@]}"; do
  status=$(dpkg-query -W -f='${Status}' "$package" 2>/dev/null || true)
  [ "$status" = "install ok installed" ] || missing+=("$package")
done

# Install them
if [ ${#missing[@]} -eq 0 ]; then
  echo "setup: all ${#packages[@]} packages for $1 are installed"
elif [ "$(id -u)" -ne 0 ]; then
  echo "setup: missing packages: ${missing[*]}" >&2
  echo "setup: run tools/setup.sh $1 as root, or install them with apt-get" >&2
  exit 1
else
  echo "setup: installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
  echo "setup: installed ${missing[*]}"
fi

# Check the machine's own tools and the kit
for tool in ngspice signoff sta yosys; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on the PATH" >&2; exit 1; }
done
pdk_root=${PDK_ROOT:-/opt/pdk}
[ -d "$pdk_root/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under $pdk_root (set PDK_ROOT)" >&2; exit 1; }
echo "setup: ngspice, signoff, sta, yosys and $pdk_root/ihp-sg13g2 are present"

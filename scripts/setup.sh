#!/usr/bin/env bash
# the project's set-up on a fresh machine: the Debian packages that its commands use, then a
# virtual environment in build/venv, made with the first python3 on PATH, holding requirements.txt.
# A stamp in the environment records what was installed; a second run does nothing, and a changed
# requirements.txt or another python3 first on PATH remakes the environment from nothing.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
venv=$root/build/venv
stamp=$venv/setup.stamp
# make, tclsh and tcllib's json for the drivers, python3 and its venv module for the environment
packages=(make tcl tcllib python3 python3-venv)
# scripts/cpu_table.py and its tests import tomllib, new in Python 3.11
need_major=3
need_minor=11

fail() {
    echo "setup: $*" >&2
    exit 1
}

# the Debian packages that are not installed, installed as root or through sudo -n
debian() {
    if ! command -v dpkg-query >/dev/null; then
        local tool missing=()
        for tool in make tclsh python3; do
            command -v "$tool" >/dev/null || missing+=("$tool")
        done
        [ ${#missing[@]} -eq 0 ] || fail "not a Debian system (no dpkg-query), and ${missing[*]} missing: install them by hand"
        return
    fi
    local package missing=()
    for package in "${packages[@]}"; do
        if [ "$(dpkg-query -W -f='${db:Status-Abbrev}' "$package" 2>/dev/null)" != "ii " ]; then
            missing+=("$package")
        fi
    done
    [ ${#missing[@]} -eq 0 ] && return
    local as=()
    if [ "$(id -u)" -ne 0 ]; then
        if command -v sudo >/dev/null && sudo -n true 2>/dev/null; then
            as=(sudo -n)
        else
            fail "the Debian packages ${missing[*]} are missing, and this user is not root and has no sudo without a password: run apt-get install ${missing[*]} as root"
        fi
    fi
    echo "setup: installing the Debian packages ${missing[*]}"
    "${as[@]}" env DEBIAN_FRONTEND=noninteractive apt-get update -qq \
        || fail "apt-get update failed, so ${missing[*]} could not be installed"
    "${as[@]}" env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null \
        || fail "apt-get install ${missing[*]} failed"
}

# PATH without the environment's own bin, so that the environment is made from the python3 after it
base_path() {
    local entry kept=() IFS=:
    for entry in $PATH; do
        [ "$entry" = "$venv/bin" ] || kept+=("$entry")
    done
    echo "${kept[*]}"
}

debian

python=$(PATH=$(base_path) command -v python3) || fail "python3 is not on PATH"
info=$("$python" -c 'import os, sys; print("%d.%d.%d" % sys.version_info[:3]); print(os.path.realpath(sys.executable))') \
    || fail "$python does not run"
version=$(sed -n 1p <<<"$info")
executable=$(sed -n 2p <<<"$info")
IFS=. read -r major minor _ <<<"$version"
if [ "$major" -ne "$need_major" ] || [ "$minor" -lt "$need_minor" ]; then
    fail "python3 first on PATH ($python, $executable) is Python $version; the project needs Python $need_major.$need_minor or later (tomllib), so put a newer python3 first on PATH"
fi

# what the environment must hold; the stamp holds these lines, then what pip installed
key="setup 1
python $executable $version
requirements $(sha256sum "$root/requirements.txt" | cut -d' ' -f1)"

ready() {
    [ -f "$stamp" ] && [ "$(sed '/^installed:$/,$d' "$stamp")" = "$key" ] \
        && "$venv/bin/python3" -c '' 2>/dev/null
}

mkdir -p "$root/build"
# one set-up at a time in this folder
if command -v flock >/dev/null; then
    exec 9>"$root/build/setup.lock"
    flock 9
fi

if ready; then
    exit 0
fi

echo "setup: making build/venv with $python (Python $version, $executable) and requirements.txt"
rm -rf "$venv"
"$executable" -m venv "$venv" \
    || fail "$executable -m venv failed (on Debian, the python3-venv package gives the system Python its venv module)"
"$venv/bin/python3" -m pip install -q --disable-pip-version-check -r "$root/requirements.txt" \
    || fail "pip could not install requirements.txt into build/venv, which is left without its stamp"
"$venv/bin/python3" -m pip check -q >/dev/null \
    || fail "pip check found broken requirements in build/venv, which is left without its stamp"
{
    echo "$key"
    echo "installed:"
    "$venv/bin/python3" -m pip freeze --disable-pip-version-check
} > "$stamp.new"
mv "$stamp.new" "$stamp"
echo "setup: build/venv is ready ($(sed '1,/^installed:$/d' "$stamp" | tr '\n' ' '))"

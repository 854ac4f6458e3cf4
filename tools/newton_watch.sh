#!/bin/sh
# usage: tools/newton_watch.sh DECK [OUT_DIR]
# runs ngspice -b on DECK from the deck's folder with the OSDI evaluations watched,
# and leaves excursions.txt, unknowns.txt and, on a non-finite device result, the
# last iterates in OUT_DIR (default: the deck's folder)
# the start-up file is the deck's own or the one signoff writes beside spec/; the
# shim keeps no locks, so it must set one thread
set -e
if [ ! -f "$1" ]; then
  echo "newton_watch: no deck $1" >&2
  exit 1
fi
root=$(cd "$(dirname "$0")/.." && pwd)
library=$root/build/tools/newton_watch.so
mkdir -p "$root/build/tools"
if [ ! -f "$library" ] || [ "$root/tools/newton_watch.c" -nt "$library" ]; then
  gcc -O2 -Wall -shared -fPIC -o "$library" "$root/tools/newton_watch.c" -ldl -lm
fi
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
out=${2:-$(dirname "$deck")}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$(dirname "$deck")"

if [ -z "$SPICE_USERINIT_DIR" ] && [ ! -f .spiceinit ] && [ -f ../../../spice/.spiceinit ]; then
  SPICE_USERINIT_DIR=$(cd ../../../spice && pwd)
  export SPICE_USERINIT_DIR
fi
init=${SPICE_USERINIT_DIR:-.}/.spiceinit
if ! grep -qs "num_threads *= *1" "$init"; then
  echo "newton_watch: $init does not set num_threads=1" >&2
  exit 1
fi

NEWTON_WATCH_DIR=$out LD_PRELOAD=$library ngspice -b "$deck"

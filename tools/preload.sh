#!/bin/sh
# usage: tools/preload.sh NAME DECK
# runs ngspice -b on DECK from the deck's folder with build/tools/NAME.so preloaded,
# built from tools/NAME.c when missing or older
# the start-up file is the deck's own or the one signoff writes beside spec/; the
# libraries keep no locks, so it must set one thread
set -e
name=$1
if [ ! -f "$2" ]; then
  echo "$name: no deck $2" >&2
  exit 1
fi
root=$(cd "$(dirname "$0")/.." && pwd)
library=$root/build/tools/$name.so
mkdir -p "$root/build/tools"
if [ ! -f "$library" ] || [ "$root/tools/$name.c" -nt "$library" ]; then
  gcc -O2 -Wall -shared -fPIC -o "$library" "$root/tools/$name.c" -ldl -lm
fi
deck=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
cd "$(dirname "$deck")"

if [ -z "$SPICE_USERINIT_DIR" ] && [ ! -f .spiceinit ] && [ -f ../../../spice/.spiceinit ]; then
  SPICE_USERINIT_DIR=$(cd ../../../spice && pwd)
  export SPICE_USERINIT_DIR
fi
init=${SPICE_USERINIT_DIR:-.}/.spiceinit
if ! grep -qs "num_threads *= *1" "$init"; then
  echo "$name: $init does not set num_threads=1" >&2
  exit 1
fi

LD_PRELOAD=$library exec ngspice -b "$deck"

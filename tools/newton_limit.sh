#!/bin/sh
# usage: tools/newton_limit.sh DECK
# runs ngspice -b on DECK from the deck's folder with every OSDI device's node voltages
# held within NEWTON_LIMIT_VOLTS (default 1) of its previous newton iterate in a transient;
# NEWTON_LIMIT_VOLTS=0 wraps the models but limits nothing
# the start-up file is the deck's own or the one signoff writes beside spec/; the
# shim keeps no locks, so it must set one thread
set -e
if [ ! -f "$1" ]; then
  echo "newton_limit: no deck $1" >&2
  exit 1
fi
root=$(cd "$(dirname "$0")/.." && pwd)
library=$root/build/tools/newton_limit.so
mkdir -p "$root/build/tools"
if [ ! -f "$library" ] || [ "$root/tools/newton_limit.c" -nt "$library" ]; then
  gcc -O2 -Wall -shared -fPIC -o "$library" "$root/tools/newton_limit.c" -ldl -lm
fi
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
cd "$(dirname "$deck")"

if [ -z "$SPICE_USERINIT_DIR" ] && [ ! -f .spiceinit ] && [ -f ../../../spice/.spiceinit ]; then
  SPICE_USERINIT_DIR=$(cd ../../../spice && pwd)
  export SPICE_USERINIT_DIR
fi
init=${SPICE_USERINIT_DIR:-.}/.spiceinit
if ! grep -qs "num_threads *= *1" "$init"; then
  echo "newton_limit: $init does not set num_threads=1" >&2
  exit 1
fi

LD_PRELOAD=$library ngspice -b "$deck"

#!/bin/sh
# usage: tools/newton_watch.sh DECK [OUT_DIR]
# runs ngspice -b on DECK from the deck's folder with the OSDI evaluations watched,
# and leaves excursions.txt, unknowns.txt and, on a non-finite device result, the
# last iterates in OUT_DIR (default: the deck's folder)
set -e
if [ ! -f "$1" ]; then
  echo "newton_watch: no deck $1" >&2
  exit 1
fi
out=${2:-$(dirname "$1")}
mkdir -p "$out"
NEWTON_WATCH_DIR=$(cd "$out" && pwd) exec "$(dirname "$0")/preload.sh" newton_watch "$1"

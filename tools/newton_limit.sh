#!/bin/sh
# usage: tools/newton_limit.sh DECK
# runs ngspice -b on DECK from the deck's folder with every OSDI device's node voltages
# held within NEWTON_LIMIT_VOLTS (default 1) of its previous newton iterate in a transient;
# NEWTON_LIMIT_VOLTS=0 wraps the models but limits nothing; NEWTON_BYPASS_VOLTS (default 0)
# skips the evaluation of a device whose voltages stay within it of its last one
exec "$(dirname "$0")/preload.sh" newton_limit "$1"

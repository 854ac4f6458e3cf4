#!/bin/sh
# usage: tools/newton_limit.sh DECK
# runs ngspice -b on DECK from the deck's folder with every OSDI device's node voltages
# held within NEWTON_LIMIT_VOLTS (default 1) of its previous newton iterate in a transient;
# NEWTON_LIMIT_VOLTS=0 wraps the models but limits nothing
exec "$(dirname "$0")/preload.sh" newton_limit "$1"

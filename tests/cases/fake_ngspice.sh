#!/bin/sh
# Prints a stored ngspice log and exits with a chosen status, so the run path is tested without a simulation.
if [ -n "$FAKE_NGSPICE_SLEEP" ]; then
    exec sleep "$FAKE_NGSPICE_SLEEP"
fi
cat "$FAKE_NGSPICE_LOG"
exit "${FAKE_NGSPICE_STATUS:-0}"

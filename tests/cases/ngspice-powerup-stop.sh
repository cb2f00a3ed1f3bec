#!/usr/bin/env bash
# Deliberate test stand-in for ngspice: a lane power-up deck stops as on a too-small time step,
# only at the 5 ns step or, with STOP_EVERY_POWERUP=1, at any step. Every other deck goes to the
# ngspice named by REAL_NGSPICE.
deck=${*: -1}
if [[ $(basename "$deck") == powerup_* ]]; then
    if [[ ${STOP_EVERY_POWERUP:-0} == 1 ]] || grep -q '^tran 100p [^ ]* 0 5n uic$' "$deck"; then
        echo "doAnalyses: TRAN:  Timestep too small; time = 5.10509e-08, timestep = 6.25e-21"
        echo "tran simulation(s) aborted"
        exit 1
    fi
fi
exec "$REAL_NGSPICE" "$@"

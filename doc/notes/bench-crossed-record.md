# Crossed-corner record lost in a fresh clone

`tools/crossed.sh` reruns the benches named on its command line and was meant to keep the last results of the others. It read those results from its run folders under `build/crossed`, which a fresh clone does not have, so rerunning one bench rewrote every other bench of `doc/crossed.md` as "no figure". The record of the crossings that the retiming capture and the saturation rows rest on would have been lost at the next partial run.

The script now takes every bench that it does not rerun from `doc/crossed.md` itself, as text, and never from an old run folder. Each run is numbered in a run table with its command, commit and date, and every row, figure table and CPU time names its run. A bench that fails at a crossing is written as failed with the new run, never replaced by its old figure. `tests/crossed/check_crossed.py` reruns one bench on a made-up record and checks that only its figures change.

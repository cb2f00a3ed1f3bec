# Presets that never answered

The first sequencer raised training_fault and fell back to preset 6 only when all 17 trials had
timed out. A far end that answered the short trial, with errors, but none of the presets then left
every preset at the all-errors score, and the tie-break chose preset 0 with no flag.

The fallback now looks at the 16 preset trials alone. If short mode did not pass and every preset
timed out, the lane stays in long mode at preset 6 and training_fault is raised, as with a silent
far end. A short trial that passes still chooses short mode. The logic bench's own choice rule was
changed to match, and the bench gave failures 0 in 16 cases afterwards.

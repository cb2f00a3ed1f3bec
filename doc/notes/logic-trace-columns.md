# Model trace columns

The logic bench read the model's trial trace by fixed column positions. When the model's trace gained two columns (margin_mv and delay_ps) before the counts, the bench stopped on every case with "trials header is not ...", and the first fault run reported the clean copy as failing. The bench now finds the trial and count columns by name in the header and refuses a trace that lacks any of them, a row whose field count differs from the header, or a trial that is only partly reported.

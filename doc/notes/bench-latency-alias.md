# Latency search found a PRBS-7 alias

With the latency search running from 0 to 200 UI, a synthetic record with one reversed frame measured 0 errors. PRBS-7 repeats every 127 bits, so the alignment 127 UI later compares the same sequence on fewer bits. That shorter compare ended before the bad frame and had a lower error rate than the true alignment.

The search now stops at 120 UI, and `measure` refuses any search that reaches the repeat period of the sent bits. The real latency (pipeline plus the long channel) is a few nanoseconds, far below 7.9 ns.

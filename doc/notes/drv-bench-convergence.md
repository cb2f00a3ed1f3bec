# Scan decks failing in a mismatch sample

The driver bench steps the tap codes in DC sweeps of 64 points. Most steps change several DAC bits at once (main follows pre and post as the presets set it), and a plain Newton solve from the previous point fails, so ngspice falls back to gmin stepping. In the second mismatch sample at tt the fallback failed too, with gmin stepping, source stepping and the transient operating point all giving up in the bias cell's core transistor (`xbias.xq1`) at pre code 2. The same sweep with the default iteration limit failed in the same place.

The FFE scans and the impedance run now take the driver block bench's bias stand-in, which holds `ndac` as the cell does (host current in a DAC unit diode behind 10 kohm) and `nbias` from a fixed voltage through rppd. With it the failing sweep of that sample ran through. At tt the stand-in moved Rout by 0.01 ohm and the FFE figures by under 0.01 dB. The replica table, the trim ends, short mode and both power-up sweeps keep the bias cell, whose start-up matters there.

A short iteration limit (`itl2=12`) sends the failing steps to gmin stepping sooner and cut a 16-point sweep at ss from 14.4 to 9.2 CPU seconds with the same levels.

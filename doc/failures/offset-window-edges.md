# Offset mean missed whole periods

## Failure

The Tcl test of the mean over whole LO periods read 3.0047 mV for a record with a 3 mV level and LO ripple of 50 mV and 20 mV, an error of 4.7 uV, which is half the 10 uV limit on the trim's repeat of code 0.

## Cause

The mean integrated only between the first and last samples inside the window. With ngspice's uneven time steps those samples do not fall on the window's edges, so the window was not a whole number of LO periods and kept part of the ripple.

## Fix

The record is now cut at exactly the start and end of the window by linear interpolation, for the mean and for the tone DFT alike. The same test then reads 3 mV within 2 uV (`tclsh tests/run.tcl`).

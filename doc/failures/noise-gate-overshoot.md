# Quad-gate levels beyond the LO buffer's DC transfer

## Failure

The first noise bench that held the quad gates at levels sampled from its own transient mapped each level through a DC sweep of the LO source from minus to plus the LO peak. At tt the sampled levels reached 0.5781 V while the sweep ended at 0.5715 V, so the highest and lowest states lay outside the transfer, 1.1 percent of the half swing beyond its ends.

## Cause

With a 120 mV peak LO the limiter is saturated at the sine's peak, and the transient output of the second stage swings a little wider than its DC output at the same input, because the cross-coupled pair and the load capacitance overshoot at each edge.

## Fix

A sampled level up to 5 percent of the half swing beyond the ends of the transfer is held at the end. A level farther out fails the run, as does a transfer that is not monotonic, both covered by Tcl tests, and the bench prints the overshoot as gate_overshoot. A sweep to twice the LO peak was tried first. On the whole extracted IP at tt it ended at 0.5682 V against sampled levels of up to 0.5765 V, an overshoot of 1.5 percent, so it did not remove the hold (``signoff sim signoff/ribmix.toml noise --corner tt``, 6.22 dB with 64 states). With a 400 mV LO at ff_hot_3v0 the wider sweep turned back near -0.8 V and the bench failed as not monotonic (``make crossings``), because the LO buffer's DC transfer falls again at such large inputs. The sweep therefore spans the sine at the pins, from minus to plus the LO peak.

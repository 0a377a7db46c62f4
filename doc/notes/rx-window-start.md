# Transient window start

## Problem

The first whole-receiver run at tt stopped in its post-processing with "window 1e-07 to 3.5e-07 s lies outside the data". The deck started saving at 100 ns with `.tran 4p 350n 100n`, and ngspice stores its first point after that time, not at it. The window of the coherent DFT therefore began a few femtoseconds before the first sample, and the tone extraction refused it, as it must for any window that the data does not cover.

## Fix

The rx and iip3 decks now save from 99 ns, and the noise bench's switching runs from 1 ns before their window. The window itself is unchanged (100 ns to 350 ns), so the DFT stays coherent at 4 MHz.

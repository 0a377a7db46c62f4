# CI wall time

Failure. The clean-clone CI run on 2026-12-23 took 33 minutes of wall time on 8 cores, against an aim of 30. It used 151 CPU minutes, an average of 4.6 cores.

Cause. Two benches ran their transients one after another inside a single job:
- **iip3:** four whole-receiver transients of 300 ns each. signoff started it only after the first rx corner had finished, about 5 minutes in. It then ran for 26 minutes and ended last, with the machine mostly idle around it.
- **nf:** two switching transients of 540 ns, about 9 minutes each. Each corner took 16 to 23 minutes.

Fix.
- The iip3 bench is now a command, megrim/iip3.py. It runs benches/iip3.sp four times at once, one folder and one ngspice thread for each run. Each run now spans 175 ns: 50 ns of settling and one 8 MHz period (see the note on the IM3 slope). At tt this took 1317 CPU seconds and 5.7 minutes of wall time.
- The nf bench now runs its two switching transients at once.

Neither change alters what a run simulates, apart from the iip3 window. The CPU total is about the same. What shrinks is the longest chain of runs, which sets the wall time.

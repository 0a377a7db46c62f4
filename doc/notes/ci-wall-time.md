# CI wall time

Failure. The clean-clone CI run on 2026-12-23 took 33 minutes of wall time on 8 cores, against an aim of 30. It used 151 CPU minutes, an average of 4.6 cores.

Cause. Two benches ran their transients one after another inside a single job:
- **iip3:** four whole-receiver transients of 300 ns each. signoff started it only after the first rx corner had finished, about 5 minutes in. It then ran for 26 minutes and ended last, with the machine mostly idle around it.
- **nf:** two switching transients of 540 ns, about 9 minutes each. Each corner took 16 to 23 minutes.

Fix.
- The iip3 bench is now a command, megrim/iip3.py. It runs benches/iip3.sp four times at once, one folder and one ngspice thread for each run. Each run now spans 175 ns: 50 ns of settling and one 8 MHz period (see the note on the IM3 slope). At tt this took 1317 CPU seconds and 5.7 minutes of wall time.
- The nf bench now runs one switching transient in place of two. The RF tones still give the conversion at 2 and 8 MHz. The R_mix test voltages moved from 2 and 8 MHz to 4 and 6 MHz, on bins that no converted RF tone reaches, and R_mix at 2 and 8 MHz is the straight line through them. R_mix read 2250 and 2253 ohm at 2 and 8 MHz at tt, so the line costs little.

  The same bench at tt, from `signoff sim signoff/megrim_quad.toml nf --corner tt --samples 0` (extracted core, 2026-12-23):

  | Figure | Two transients | One transient |
  |---|---|---|
  | nf_dsb_db | 8.967 | 8.965 |
  | R_mix at 2 / 8 MHz (ohm) | 2250 / 2253 | 2255 / 2239 (2250 and 2245 measured at 4 and 6 MHz) |
  | gain at 2 MHz (dB) | 24.884 | 24.876 |
  | CPU minutes | 25 | 13.6 |

  The straight line misses R_mix at 8 MHz by 0.6%, which moves the noise figure at 8 MHz by 0.008 dB.

First try. The first fix ran nf's two transients at once, alongside iip3's four. The next clean-clone run was no shorter: 31.7 minutes of wall time and 216 CPU minutes. With up to about 16 ngspice processes on 8 cores, every run slowed down, and each nf corner took 21 to 28 minutes. So the second transient was removed rather than run beside the first.

The iip3 change shortens the longest chain of runs, which sets the wall time. The nf change saves one transient of about 12 CPU minutes at each corner.

## With the behavioural model

Failure. The clean-clone run of commit 6b34276 took 29.1 minutes of wall time, inside the aim, but 194 CPU minutes against the 180 that CI aims at.

Cause. The model benches add about 41 CPU minutes: a single-tone receiver transient in model_gain at each corner (about 5 CPU minutes each) and 200 model_iip2 draws of 5.8 CPU seconds. The repaired noise estimate adds about 1.5 CPU minutes a corner. Removing the gm bench's switching run for k, which the model now gives, took back about 18.

Fix. None yet. A larger maximum time step in the receiver transient saved nothing, since the simulator's error control already sets the step (300 CPU seconds at tt with 6 ps and with 8 ps). The item stays on the pending list (ci_cpu).
